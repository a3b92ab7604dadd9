// Ennead-Loop wake-up sequencer

module seq (
    input  logic CLK,
    input  logic EN,
    input  logic BIT,
    output logic RST,
    output logic EN_B,
    output logic CK_EN,
    output logic READY,
    output logic DOUT
);

    localparam logic [5:0] RELEASE_CYCLE = 6'd12;
    localparam logic [5:0] READY_CYCLE = 6'd44;

    logic enable_meta;
    logic enable_sync;
    logic gated_clock;
    logic [5:0] cycle;
    logic reset_hold;
    logic clock_enable;
    logic ready;

    // Synchronise EN
    always_ff @(posedge CLK or negedge EN)
        if (!EN) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end

    // Gate the clock of the remaining flops
    // Only the synchroniser and this gate see CLK in power-down, so that the
    // running clock stays within the power-down budget.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (CLK),
        .GATE(enable_sync),
        .GCLK(gated_clock)
    );

    // Count cycles until READY
    always_ff @(posedge gated_clock or negedge EN)
        if (!EN)
            cycle <= '0;
        else if (!ready)
            cycle <= cycle + 6'd1;

    // Release the integrators
    always_ff @(posedge gated_clock or negedge EN)
        if (!EN)
            reset_hold <= 1'b1;
        else if (cycle == RELEASE_CYCLE - 6'd1)
            reset_hold <= 1'b0;

    // Enable the comparator clock
    // This flop takes the falling edge before the release edge, so CK_EN
    // rises while CLK is low and the first decision falls on that edge.
    always_ff @(negedge gated_clock or negedge EN)
        if (!EN)
            clock_enable <= 1'b0;
        else if (cycle == RELEASE_CYCLE - 6'd1)
            clock_enable <= 1'b1;

    // Assert READY after the blanked bits
    always_ff @(posedge gated_clock or negedge EN)
        if (!EN)
            ready <= 1'b0;
        else if (cycle == READY_CYCLE - 6'd1)
            ready <= 1'b1;

    // Drive the outputs
    assign EN_B = !enable_sync;
    assign RST = reset_hold;
    assign CK_EN = clock_enable;
    assign READY = ready;
    assign DOUT = BIT & ready;

endmodule
