// Ennead-Loop sequencer reset testbench

`timescale 1ns / 1ps

module seq_reset_tb;

    // Clock and wake-up schedule, in rising edges after EN rises
    localparam real PERIOD_NS = 195.3125;
    localparam real HALF_PERIOD_NS = PERIOD_NS / 2;
    localparam int RELEASE_EDGE = 14;
    localparam int READY_EDGE = 46;
    localparam int DOWN_EDGES = 16;
    localparam int WAKE_EDGES = READY_EDGE + 16;
    localparam real BIT_DELAY_NS = 8.4;
    localparam real SETTLE_NS = 5.0;
    localparam int unsigned BIT_SEED = 32'd24680;

    logic CLK;
    logic EN;
    logic BIT;
    wire RST, EN_B, CK_EN, READY, DOUT;

    seq dut (
        .CLK  (CLK),
        .EN   (EN),
        .BIT  (BIT),
        .RST  (RST),
        .EN_B (EN_B),
        .CK_EN(CK_EN),
        .READY(READY),
        .DOUT (DOUT)
    );

    // Tallies
    int checks = 0;
    int failures = 0;
    int samples = 0;
    int unknowns = 0;
    int edges = 0;
    int ready_edge = -1;
    int unsigned bit_state = BIT_SEED;
    string phase = "reset from time zero";

    // Count one check and report it when it misses
    function automatic void check(bit pass, string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("seq_reset_tb: miss in %s: %s", phase, what);
        end
    endfunction

    // Count the unknown outputs at one sample
    // Each unknown is reported with its time, since the first one locates
    // the flop or gate that starts it.
    function automatic void sample(string at);
        int found;
        found = 0;
        found += $isunknown(RST);
        found += $isunknown(EN_B);
        found += $isunknown(CK_EN);
        found += $isunknown(READY);
        found += $isunknown(DOUT);
        samples++;
        if (found > 0 && unknowns < 20)
            $display("seq_reset_tb: unknown output in %s at %.3f ns before the %s edge: RST %b, EN_B %b, CK_EN %b, READY %b, DOUT %b",
                     phase, $realtime, at, RST, EN_B, CK_EN, READY, DOUT);
        unknowns += found;
    endfunction

    // Step a xorshift generator
    function automatic int unsigned xorshift(int unsigned state);
        int unsigned next;
        next = state ^ (state << 13);
        next = next ^ (next >> 17);
        return next ^ (next << 5);
    endfunction

    // Run the clock and sample just before each edge
    initial begin
        CLK = 1'b0;
        forever begin
            #(HALF_PERIOD_NS);
            sample(CLK ? "falling" : "rising");
            if (!CLK)
                edges++;
            CLK = !CLK;
        end
    end

    // Drive BIT unknown until the comparator is clocked, then at random
    // BIT follows a rising edge as the retiming flop's output does.
    always @(posedge CLK) begin
        #(BIT_DELAY_NS);
        if (EN === 1'b1 && CK_EN === 1'b1) begin
            bit_state = xorshift(bit_state);
            BIT = bit_state[8];
        end else
            BIT = 1'bx;
    end

    always @(negedge EN)
        BIT = 1'bx;

    always @(posedge READY)
        ready_edge = edges;

    // Check the power-down levels
    task automatic check_power_down();
        check(RST === 1'b1 && EN_B === 1'b1 && CK_EN === 1'b0 && READY === 1'b0 && DOUT === 1'b0,
              $sformatf("outputs RST %b, EN_B %b, CK_EN %b, READY %b, DOUT %b in power-down",
                        RST, EN_B, CK_EN, READY, DOUT));
    endtask

    // Raise EN at an offset after a rising edge and run through READY
    task automatic wake(string name, real offset_ns);
        @(posedge CLK);
        #(offset_ns);
        phase = name;
        $display("seq_reset_tb: %s", phase);
        edges = 0;
        ready_edge = -1;
        EN = 1'b1;
        repeat (WAKE_EDGES) @(posedge CLK);
        check(ready_edge == READY_EDGE, $sformatf("READY rose at edge %0d after EN, not %0d", ready_edge, READY_EDGE));
        check(READY === 1'b1 && RST === 1'b0 && EN_B === 1'b0 && CK_EN === 1'b1,
              $sformatf("outputs RST %b, EN_B %b, CK_EN %b, READY %b after the wake-up", RST, EN_B, CK_EN, READY));
    endtask

    // Drop EN from the running state and hold power-down
    task automatic power_down(string name, real offset_ns);
        @(posedge CLK);
        #(offset_ns);
        phase = name;
        $display("seq_reset_tb: %s", phase);
        EN = 1'b0;
        #(SETTLE_NS);
        check_power_down();
        repeat (DOWN_EDGES) @(posedge CLK);
        check_power_down();
    endtask

    // Run the phases
    initial begin
        EN = 1'b0;
        BIT = 1'bx;
        $display("seq_reset_tb: %s", phase);
        repeat (DOWN_EDGES) @(posedge CLK);
        check_power_down();

        // Keep EN a few unit delays clear of the clock edges
        // The gate netlist takes a rising EN within the flops' 1 ns unit delay
        // of an edge one edge later, and the schedule check would count that
        // as a late READY.
        wake("wake-up after the reset", PERIOD_NS / 4);
        power_down("EN fallen with CLK high", PERIOD_NS / 8);
        wake("wake-up shortly before an edge", PERIOD_NS - SETTLE_NS);
        power_down("EN fallen with CLK low", PERIOD_NS * 3 / 4);
        wake("wake-up shortly after an edge", SETTLE_NS);

        $display("seq_reset_tb: %0d samples of five outputs", samples);
        $display("seq_reset_tb summary: checks %0d failures %0d unknowns %0d", checks, failures, unknowns);
        $finish;
    end

endmodule
