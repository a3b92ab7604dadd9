// Ennead-Loop sequencer testbench

module seq_tb;

    timeunit 1fs;
    timeprecision 1fs;

    // Clock and wake-up schedule, in rising edges after EN rises
    localparam real PERIOD_FS = 195312500.0;
    localparam real HALF_PERIOD_FS = PERIOD_FS / 2;
    localparam real NEAR_FS = 1000.0;
    localparam int SYNC_EDGE = 2;
    localparam int RELEASE_EDGE = SYNC_EDGE + 12;
    localparam int READY_EDGE = SYNC_EDGE + 44;
    localparam int BLANKED = 32;
    localparam real READY_MIN_CYCLES = 45.0;
    localparam real READY_MAX_CYCLES = 46.0;
    localparam int WAIT_EDGES = READY_EDGE + 12;
    localparam int LIMIT_PERIODS = 20000;

    // Stimulus and case sizes
    localparam real FULL_SCALE_V = 0.6;
    localparam real COMMON_MODE_V = 0.9;
    localparam real DC_FS = 0.4;
    localparam int DENSITY_BITS = 400;
    localparam real DENSITY_LOW = 0.68;
    localparam real DENSITY_HIGH = 0.72;
    localparam int DOWN_EDGES = 4;
    localparam int STOP_PERIODS = 20;
    localparam int TRIALS = 24;
    localparam int unsigned TRIAL_SEED = 32'd12345;
    localparam int unsigned BIT_SEED = 32'd67890;

    real VIP, VIN;
    logic CLK = 1'b0;
    logic EN = 1'b1;
    logic [3:0] T1 = 4'd6;
    logic [3:0] T2 = 4'd6;
    logic DOUT, READY;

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

    // Tallies and generator states
    int checks = 0;
    int failures = 0;
    bit clock_running = 1'b1;
    int edges = 0;
    real enable_rise_fs = 0.0;
    real enable_fall_fs = 0.0;
    int unsigned trial_state = TRIAL_SEED;
    int unsigned bit_state = BIT_SEED;

    // Events of the wake-up under way
    int en_b_edge, release_edge, clock_enable_edge, ready_edge;
    bit clock_enable_low;
    real ready_fs;
    int decisions, first_decision, last_decision, decisions_at_first;
    int sampled, ones;
    int blanked_misses = 0;

    // Power-down samples of the case under way
    int down_samples = 0;
    int down_misses = 0;
    int down_bit_high = 0;
    int down_bit_low = 0;

    // Count one check and report it when it misses
    function automatic void check(bit pass, string name, string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("seq_tb: miss in %s: %s", name, what);
        end
    endfunction

    // Step a xorshift generator
    function automatic int unsigned xorshift(int unsigned state);
        int unsigned next;
        next = state ^ (state << 13);
        next = next ^ (next >> 17);
        return next ^ (next << 5);
    endfunction

    function automatic real fraction(int unsigned state);
        return real'(state) / 4294967296.0;
    endfunction

    // Sample the outputs just before each rising edge
    // A bit counts only where READY was already high before its edge.
    function automatic void sample_edge();
        edges++;
        if (READY === 1'b1) begin
            if (sampled == 0)
                decisions_at_first = decisions;
            sampled++;
            ones += (DOUT === 1'b1);
        end else if (DOUT !== 1'b0)
            blanked_misses++;
    endfunction

    // Run the clock, which a case may stop at either level
    initial
        forever begin
            #(HALF_PERIOD_FS);
            wait (clock_running);
            if (CLK === 1'b0)
                sample_edge();
            CLK = !CLK;
        end

    // Record the wake-up's events
    always @(negedge dut.EN_B)
        en_b_edge = edges;

    always @(negedge dut.RST)
        release_edge = edges;

    always @(posedge dut.CK_EN) begin
        clock_enable_edge = edges;
        clock_enable_low = (CLK === 1'b0);
    end

    always @(posedge READY) begin
        ready_edge = edges;
        ready_fs = $realtime;
    end

    // Count the comparator's decisions as the model retimes them
    always @(dut.dac_clocked)
        if (READY !== 1'b1) begin
            decisions++;
            if (first_decision < 0)
                first_decision = edges;
            last_decision = edges;
        end

    // Toggle BIT at random in power-down and check the outputs
    // The model holds BIT low in power-down, so BIT is forced here to show
    // that DOUT and READY stay low whatever it does.
    initial
        forever begin
            #(PERIOD_FS / 7);
            if (EN === 1'b0 && $realtime > enable_fall_fs) begin
                bit_state = xorshift(bit_state);
                if (bit_state[8])
                    force dut.bit_value = 1'b1;
                else
                    force dut.bit_value = 1'b0;
                #(NEAR_FS);
                if (EN === 1'b0) begin
                    down_samples++;
                    down_bit_high += (dut.sequencer.BIT === 1'b1);
                    down_bit_low += (dut.sequencer.BIT === 1'b0);
                    if (READY !== 1'b0 || DOUT !== 1'b0)
                        down_misses++;
                end else
                    release dut.bit_value;
            end
        end

    // Stop a run that hangs
    initial begin
        #(real'(LIMIT_PERIODS) * PERIOD_FS);
        $fatal(1, "seq_tb: no summary after %0d clock periods", LIMIT_PERIODS);
    end

    // Raise EN and clear the wake-up's events
    task automatic raise_enable();
        edges = 0;
        en_b_edge = -1;
        release_edge = -1;
        clock_enable_edge = -1;
        clock_enable_low = 1'b0;
        ready_edge = -1;
        ready_fs = -1.0;
        decisions = 0;
        first_decision = -1;
        last_decision = -1;
        decisions_at_first = -1;
        sampled = 0;
        ones = 0;
        release dut.bit_value;
        enable_rise_fs = $realtime;
        EN = 1'b1;
    endtask

    task automatic drop_enable();
        EN = 1'b0;
        enable_fall_fs = $realtime;
    endtask

    // Wait for a number of rising edges
    task automatic wait_edges(int count);
        repeat (count) @(posedge CLK);
    endtask

    // Hold EN low for a few cycles
    task automatic power_down();
        if (EN !== 1'b0)
            drop_enable();
        wait_edges(DOWN_EDGES);
    endtask

    // Check that every output went to power-down at once
    task automatic check_dropped(string name);
        #(NEAR_FS);
        check(dut.RST === 1'b1 && dut.EN_B === 1'b1 && dut.CK_EN === 1'b0 && READY === 1'b0 && DOUT === 1'b0, name,
              $sformatf("outputs RST %b, EN_B %b, CK_EN %b, READY %b, DOUT %b just after EN fell",
                        dut.RST, dut.EN_B, dut.CK_EN, READY, DOUT));
    endtask

    // Wait for READY and the first bit sampled with it, within a count of edges
    task automatic wait_ready();
        while (sampled == 0 && edges < WAIT_EDGES)
            @(posedge CLK);
    endtask

    // Check the wake-up against the schedule
    task automatic check_schedule(string name);
        real delay_cycles;
        delay_cycles = ready_fs < 0.0 ? -1.0 : (ready_fs - enable_rise_fs) / PERIOD_FS;
        check(en_b_edge == SYNC_EDGE, name, $sformatf("EN_B fell at edge %0d after EN, not %0d", en_b_edge, SYNC_EDGE));
        check(clock_enable_edge == RELEASE_EDGE - 1 && clock_enable_low, name,
              $sformatf("CK_EN rose after edge %0d with CLK %s, not while CLK was low before edge %0d",
                        clock_enable_edge, clock_enable_low ? "low" : "high", RELEASE_EDGE));
        check(release_edge == RELEASE_EDGE, name,
              $sformatf("RST fell at edge %0d after EN, not %0d", release_edge, RELEASE_EDGE));
        check(ready_edge == READY_EDGE, name,
              $sformatf("READY rose at edge %0d after EN, not %0d", ready_edge, READY_EDGE));
        check(delay_cycles >= READY_MIN_CYCLES && delay_cycles <= READY_MAX_CYCLES, name,
              $sformatf("READY rose %.6f cycles after EN, not 45 to 46", delay_cycles));
        check(decisions_at_first == BLANKED, name,
              $sformatf("%0d comparator decisions before the first bit with READY high, not %0d",
                        decisions_at_first, BLANKED));
        check(first_decision == RELEASE_EDGE && last_decision == READY_EDGE - 1, name,
              $sformatf("blanked decisions at edges %0d to %0d after EN, not %0d to %0d",
                        first_decision, last_decision, RELEASE_EDGE, READY_EDGE - 1));
        $display("seq_tb: %s: READY at edge %0d, %.4f cycles after EN, %0d blanked decisions",
                 name, ready_edge, delay_cycles, decisions_at_first);
    endtask

    // Close a case with its power-down and blanking checks
    task automatic finish_case(string name);
        check(down_samples > 0 && down_misses == 0, name,
              $sformatf("READY or DOUT high in %0d of %0d power-down samples", down_misses, down_samples));
        check(down_bit_high > 0 && down_bit_low > 0, name,
              $sformatf("BIT took only one level in power-down (%0d high, %0d low)", down_bit_high, down_bit_low));
        check(blanked_misses == 0, name, $sformatf("DOUT high at %0d edges with READY low", blanked_misses));
        down_samples = 0;
        down_misses = 0;
        down_bit_high = 0;
        down_bit_low = 0;
        blanked_misses = 0;
    endtask

    // Wake with EN rising at an offset after a rising edge
    task automatic wake_case(string name, real offset_fs);
        power_down();
        @(posedge CLK);
        #(offset_fs);
        raise_enable();
        wait_ready();
        check_schedule(name);
        finish_case(name);
    endtask

    // Drop EN during the wake-up, then check the restart
    task automatic drop_case(string name, int drop_edge, real drop_offset_fs, real low_fs);
        power_down();
        @(posedge CLK);
        #(PERIOD_FS / 4);
        raise_enable();
        while (edges < drop_edge)
            @(posedge CLK);
        #(drop_offset_fs);
        drop_enable();
        check_dropped(name);
        #(low_fs - NEAR_FS);
        raise_enable();
        wait_ready();
        check_schedule({name, ", restart"});
        finish_case(name);
    endtask

    // Stop CLK in power-down at a level, restart it and wake
    task automatic stop_case(string name, logic level);
        power_down();
        if (level)
            @(posedge CLK);
        else
            @(negedge CLK);
        clock_running = 1'b0;
        #(real'(STOP_PERIODS) * PERIOD_FS);
        check(CLK === level && dut.RST === 1'b1 && dut.EN_B === 1'b1 && dut.CK_EN === 1'b0
              && READY === 1'b0 && DOUT === 1'b0, name,
              $sformatf("outputs RST %b, EN_B %b, CK_EN %b, READY %b, DOUT %b with CLK stopped at %b",
                        dut.RST, dut.EN_B, dut.CK_EN, READY, DOUT, CLK));
        clock_running = 1'b1;
        wait_edges(DOWN_EDGES);
        @(posedge CLK);
        #(PERIOD_FS / 3);
        raise_enable();
        wait_ready();
        check_schedule(name);
        finish_case(name);
    endtask

    // Take the ones density after READY
    task automatic density_case(string name);
        real density;
        power_down();
        @(posedge CLK);
        #(PERIOD_FS / 4);
        raise_enable();
        wait_ready();
        check_schedule(name);
        while (sampled < DENSITY_BITS && edges < WAIT_EDGES + DENSITY_BITS)
            @(posedge CLK);
        density = sampled > 0 ? real'(ones) / sampled : -1.0;
        check(sampled == DENSITY_BITS, name, $sformatf("%0d bits sampled with READY high, not %0d", sampled, DENSITY_BITS));
        check(density >= DENSITY_LOW && density <= DENSITY_HIGH, name,
              $sformatf("ones density %.4f over %0d bits at DC %.2f of full scale, not %.2f to %.2f",
                        density, sampled, DC_FS, DENSITY_LOW, DENSITY_HIGH));
        $display("seq_tb: %s: ones density %.4f over %0d bits", name, density, sampled);
        finish_case(name);
    endtask

    // Cases of the wake-up and the drops of EN
    // Each case runs from one call in a loop, since Verilator inlines a task
    // at every call and separate calls double the build time.
    localparam int PHASES = 9;
    localparam int DROPS = 8;
    localparam int STOPS = 2;
    localparam real PHASE_FS [PHASES] = '{
        NEAR_FS, PERIOD_FS / 8, PERIOD_FS / 4, HALF_PERIOD_FS - NEAR_FS, HALF_PERIOD_FS + NEAR_FS,
        PERIOD_FS * 5 / 8, PERIOD_FS * 3 / 4, PERIOD_FS * 7 / 8, PERIOD_FS - NEAR_FS};
    localparam int DROP_EDGE [DROPS] = '{1, 6, RELEASE_EDGE - 1, 30, READY_EDGE - 1, RELEASE_EDGE, 25, READY_EDGE + 3};
    localparam real DROP_OFFSET_FS [DROPS] = '{
        PERIOD_FS * 0.45, PERIOD_FS / 3, PERIOD_FS * 3 / 4, PERIOD_FS / 8, PERIOD_FS - 10 * NEAR_FS,
        PERIOD_FS / 5, PERIOD_FS * 2 / 3, HALF_PERIOD_FS + NEAR_FS};
    localparam real DROP_CYCLES [DROPS] = '{1.0, 1.0, 1.0, 1.0, 1.0, 5.0, 5.0, 5.0};
    string phase_names [PHASES] = '{
        "EN just after an edge", "EN 1/8 period after an edge", "EN 1/4 period after an edge",
        "EN just before a falling edge", "EN just after a falling edge", "EN 5/8 period after an edge",
        "EN 3/4 period after an edge", "EN 7/8 period after an edge", "EN just before an edge"};
    string drop_names [DROPS] = '{
        "one-cycle drop before synchronisation", "one-cycle drop while counting",
        "one-cycle drop with CK_EN high before release", "one-cycle drop during blanking",
        "one-cycle drop just before READY", "five-cycle drop at release", "five-cycle drop during blanking",
        "five-cycle drop after READY"};

    // Run the cases
    initial begin
        string name;
        int drop_edge;
        real drop_offset_fs, low_fs;
        VIP = COMMON_MODE_V + DC_FS * FULL_SCALE_V / 2.0;
        VIN = COMMON_MODE_V - DC_FS * FULL_SCALE_V / 2.0;

        // reset the two-state flops with a falling edge of EN
        #(NEAR_FS);
        drop_enable();

        // wake at phases of EN against CLK
        $display("seq_tb: wake-up at %0d phases of EN", PHASES);
        for (int index = 0; index < PHASES; index++)
            wake_case(phase_names[index], PHASE_FS[index]);

        // drop EN at chosen points, then at seeded random ones
        $display("seq_tb: EN dropped during the wake-up at %0d chosen points and %0d random ones, seed %0d",
                 DROPS, TRIALS, TRIAL_SEED);
        for (int index = 0; index < DROPS + TRIALS; index++) begin
            if (index < DROPS) begin
                name = drop_names[index];
                drop_edge = DROP_EDGE[index];
                drop_offset_fs = DROP_OFFSET_FS[index];
                low_fs = DROP_CYCLES[index] * PERIOD_FS;
            end else begin
                trial_state = xorshift(trial_state);
                drop_edge = int'(trial_state % 50);
                trial_state = xorshift(trial_state);
                drop_offset_fs = NEAR_FS + fraction(trial_state) * (PERIOD_FS - 2.0 * NEAR_FS);
                trial_state = xorshift(trial_state);
                low_fs = (0.25 + 5.75 * fraction(trial_state)) * PERIOD_FS;
                name = $sformatf("random drop %0d at edge %0d for %.2f cycles", index - DROPS, drop_edge,
                                 low_fs / PERIOD_FS);
            end
            drop_case(name, drop_edge, drop_offset_fs, low_fs);
        end

        // stop the clock in power-down at each level
        $display("seq_tb: CLK stopped in power-down");
        for (int level = 0; level < STOPS; level++)
            stop_case(level == 0 ? "CLK stopped low" : "CLK stopped high", level == 0 ? 1'b0 : 1'b1);

        // take the ones density at a DC input
        $display("seq_tb: ones density at DC %.2f of full scale", DC_FS);
        density_case("density after READY");

        $display("seq_tb summary: checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
