// Ennead-Loop model testbench

module ennead_model_tb;

    timeunit 1fs;
    timeprecision 1fs;

    // Schedule of the loop benches
    // This testbench runs one period ahead of the benches' clock, so that the
    // synchroniser sees an edge before their edge 0. RST then falls at their
    // edge 12 and READY rises at their edge 44.
    localparam real PERIOD_FS = 195312500.0;
    localparam real HALF_PERIOD_FS = PERIOD_FS / 2;
    localparam real SHIFT_FS = PERIOD_FS;
    localparam real EDGE0_FS = 100e6 + SHIFT_FS;
    localparam real TICK_FS = PERIOD_FS / 8;
    localparam real COMMON_MODE_V = 0.9;
    localparam real FULL_SCALE_V = 0.6;
    localparam real PI = 3.14159265358979323846;
    localparam int RELEASE_EDGE = 12;
    localparam int READY_EDGE = 44;
    localparam int READY_LIMIT_EDGE = 60;

    real VIP, VIN;
    logic CLK = 1'b0;
    logic EN = 1'b1;
    logic [3:0] T1, T2;
    logic DOUT, READY;

    // Record settings
    int bits = 8192;
    int t1_code = 6;
    int t2_code = 6;
    real amplitude_fs = 0.0;
    real tone_hz = 0.0;
    real phase_deg = 0.0;
    real dc_fs = 0.0;
    real dac_delay_ns = 8.4;
    int input_division = 1;
    string out_name = "dout.txt";
    string trace_name = "";
    int out_file, trace_file;
    real trace_time_ns, trace_input_v;
    int counted = 0;
    int ones = 0;
    int edge_index = -2;
    longint tick_count = 0;

    ennead_model dut (
        .VIP  (VIP),
        .VIN  (VIN),
        .CLK  (CLK),
        .EN   (EN),
        .T1   (T1),
        .T2   (T2),
        .DOUT (DOUT),
        .READY(READY)
    );

    // Differential input at a bench time in seconds
    function automatic real input_v(real time_s);
        return FULL_SCALE_V * (dc_fs + amplitude_fs * $sin(2.0 * PI * tone_hz * time_s + phase_deg * PI / 180.0));
    endfunction

    function automatic real bench_time_s();
        return ($realtime - SHIFT_FS) * 1e-15;
    endfunction

    // Set both input pins around the common mode
    function automatic void drive_input();
        real value;
        value = input_v(bench_time_s());
        VIP = COMMON_MODE_V + value / 2.0;
        VIN = COMMON_MODE_V - value / 2.0;
    endfunction

    // Read the settings and open the files
    initial begin
        void'($value$plusargs("bits=%d", bits));
        void'($value$plusargs("t1_code=%d", t1_code));
        void'($value$plusargs("t2_code=%d", t2_code));
        void'($value$plusargs("amplitude_fs=%f", amplitude_fs));
        void'($value$plusargs("tone_hz=%f", tone_hz));
        void'($value$plusargs("phase_deg=%f", phase_deg));
        void'($value$plusargs("dc_fs=%f", dc_fs));
        void'($value$plusargs("dac_delay_ns=%f", dac_delay_ns));
        void'($value$plusargs("input_division=%d", input_division));
        void'($value$plusargs("out=%s", out_name));
        void'($value$plusargs("trace=%s", trace_name));
        if (bits < 1 || t1_code < 0 || t1_code > 15 || t2_code < 0 || t2_code > 15 || input_division < 1)
            $fatal(1, "ennead_model_tb: bits, trim codes or input division out of range");
        T1 = 4'(t1_code);
        T2 = 4'(t2_code);
        drive_input();
        out_file = $fopen(out_name, "w");
        if (out_file == 0)
            $fatal(1, "ennead_model_tb: cannot write %s", out_name);
        if (trace_name != "") begin
            trace_file = $fopen(trace_name, "w");
            if (trace_file == 0)
                $fatal(1, "ennead_model_tb: cannot write %s", trace_name);
            $fwrite(trace_file, "# time_ns u_v bit x1_v y1_v x2_v y2_v q_v\n");
        end
        $display("ennead_model_tb: %0d bits, codes %0d and %0d, %.6f of full scale at %.3f Hz and %.3f deg, DC %.6f",
                 bits, t1_code, t2_code, amplitude_fs, tone_hz, phase_deg, dc_fs);
    end

    // Pulse EN low at the start
    // A two-state simulator starts EN at 0 without an edge, and the
    // sequencer's flops reset only on the falling edge of EN.
    initial begin
        #1e6 EN = 1'b0;
        #49e6 EN = 1'b1;
    end

    // Run the clock, rising at EDGE0_FS + k PERIOD_FS from k = -1
    initial begin
        #(EDGE0_FS - PERIOD_FS);
        forever begin
            CLK = 1'b1;
            #(HALF_PERIOD_FS);
            CLK = 1'b0;
            #(HALF_PERIOD_FS);
        end
    end

    // Drive the input on the model's tick, or on a finer division of it
    initial
        forever begin
            tick_count++;
            #(real'(longint'(real'(tick_count) * TICK_FS / input_division)) - $realtime);
            drive_input();
        end

    // Drive the input at each edge and DAC instant
    // The model takes the input as a straight line between its updates,
    // so every update needs a fresh sample of the sine.
    always @(posedge CLK) begin
        drive_input();
        #(dac_delay_ns * 1e6);
        drive_input();
    end

    // Take DOUT at each edge where READY was already high
    always @(posedge CLK) begin
        edge_index++;
        if (READY === 1'b1) begin
            $fwrite(out_file, "%0d", DOUT);
            ones += (DOUT === 1'b1);
            counted++;
            if (counted == bits) begin
                $fwrite(out_file, "\n");
                $fclose(out_file);
                if (trace_name != "")
                    $fclose(trace_file);
                $display("bits = %0d", counted);
                $display("ones_density = %.6f", real'(ones) / counted);
                $display("int1_peak_v = %.6f", dut.int1_peak_v);
                $display("int2_peak_v = %.6f", dut.int2_peak_v);
                $finish;
            end
        end else if (edge_index > READY_LIMIT_EDGE)
            $fatal(1, "ennead_model_tb: READY is still low at edge %0d", edge_index);
    end

    // Check the sequencer against the benches' schedule
    always @(negedge dut.RST)
        if (edge_index != RELEASE_EDGE)
            $fatal(1, "ennead_model_tb: RST fell at edge %0d, not %0d", edge_index, RELEASE_EDGE);

    always @(posedge READY)
        if (edge_index != READY_EDGE)
            $fatal(1, "ennead_model_tb: READY rose at edge %0d, not %0d", edge_index, READY_EDGE);

    // Trace the model at each DAC instant
    // The line is written at the end of the instant, after the input's own
    // sample there has reached the model.
    always @(dut.dac_clocked)
        if (trace_name != "") begin
            trace_time_ns = bench_time_s() * 1e9;
            trace_input_v = input_v(bench_time_s());
            $fstrobe(trace_file, "%.6f %.12e %0d %.12e %.12e %.12e %.12e %.12e", trace_time_ns, trace_input_v,
                     dut.bit_value, dut.x1, dut.y1, dut.x2, dut.y2, dut.q);
        end

endmodule
