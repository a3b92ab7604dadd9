// Ennead-Loop real-number model

module ennead_model #(
    parameter real RC1_UNIT = 1.0 / (0.78 + 0.036 * 6),
    parameter real RC2_UNIT = 1.0 / (0.78 + 0.036 * 6),
    parameter real OTA1_GAIN_DB = 200.0,
    parameter real OTA2_GAIN_DB = 200.0,
    parameter real OTA1_UGF_MHZ = 25.0,
    parameter real OTA2_UGF_MHZ = 15.0,
    parameter real CLIP1_V = 10.0,
    parameter real CLIP2_V = 10.0,
    parameter real SUM_TAU_NS = 2.1,
    parameter real DAC_DELAY_NS = 8.4,
    parameter real DAC_LEVEL_FS = 1.0,
    parameter real NOISE_NV_RTHZ = 0.0,
    parameter int SEED = 1
) (
    input  real        VIP,
    input  real        VIN,
    input  logic       CLK,
    input  logic       EN,
    input  logic [3:0] T1,
    input  logic [3:0] T2,
    output logic       DOUT,
    output logic       READY
);

    timeunit 1fs;
    timeprecision 1fs;

    // Design constants of the scaled loop
    localparam real FULL_SCALE_V = 0.6;
    localparam real TRIM_FIXED = 0.78;
    localparam real TRIM_UNIT = 0.036;
    localparam real TAU1_NOMINAL_NS = 405.5596880004627;
    localparam real TAU2_NOMINAL_NS = 950.6773045646435;
    localparam real G1 = 3.1146984038435535;
    localparam real G2 = 10.10712945697378;

    // Step control
    localparam real PERIOD_FS = 195312500.0;
    localparam real TICK_FS = PERIOD_FS / 8;
    localparam real PI = 3.14159265358979323846;
    localparam int MAP_SLOTS = 64;

    // State order
    localparam int X1 = 0;
    localparam int Y1 = 1;
    localparam int X2 = 2;
    localparam int Y2 = 3;
    localparam int Q = 4;
    localparam int N = 5;

    // Parameters in effect
    real rc1_unit = RC1_UNIT;
    real rc2_unit = RC2_UNIT;
    real ota1_gain_db = OTA1_GAIN_DB;
    real ota2_gain_db = OTA2_GAIN_DB;
    real ota1_ugf_mhz = OTA1_UGF_MHZ;
    real ota2_ugf_mhz = OTA2_UGF_MHZ;
    real clip1_v = CLIP1_V;
    real clip2_v = CLIP2_V;
    real sum_tau_ns = SUM_TAU_NS;
    real dac_delay_ns = DAC_DELAY_NS;
    real dac_level_fs = DAC_LEVEL_FS;
    real noise_nv_rthz = NOISE_NV_RTHZ;
    int seed = SEED;
    bit configured = 1'b0;

    // Loop states in volts differential
    // The states follow the scaling model's non-inverting signs. Each
    // transistor integrator inverts, so compare its states by magnitude.
    real state [N];
    real x1, y1, x2, y2, q;
    real u;
    real int1_peak_v, int2_peak_v;
    real tau1_ns, tau2_ns;

    // Loop matrices, per ns, and the cached step maps
    real loop_matrix [N][N];
    real drive [N];
    longint map_key [MAP_SLOTS];
    real map_transition [MAP_SLOTS][N][N];
    real map_from_start [MAP_SLOTS][N];
    real map_from_end [MAP_SLOTS][N];
    int maps_used;
    int map_next;
    int map_last;

    // Held drive of the step under way
    real time_last_fs;
    real input_last;
    real dac_v;
    bit held_reset;
    bit held_power_down;
    logic [3:0] held_t1, held_t2;
    bit last_step_free;
    int last_slot;

    // Comparator, retiming flop and wake-ups
    logic bit_value = 1'b0;
    bit decision;
    bit decision_pending = 1'b0;
    bit retimed;
    logic ready_last;
    bit rising = 1'b0;
    bit rising_last = 1'b0;
    bit dac_clock = 1'b0;
    bit dac_clock_last = 1'b0;
    bit tick = 1'b0;
    longint tick_count = 0;
    event dac_clocked;

    // Noise source
    longint unsigned noise_state;
    bit spare_ready = 1'b0;
    real spare_normal;

    // Sequencer
    logic RST, EN_B, CK_EN;

    seq sequencer (
        .CLK  (CLK),
        .EN   (EN),
        .BIT  (bit_value),
        .RST  (RST),
        .EN_B (EN_B),
        .CK_EN(CK_EN),
        .READY(READY),
        .DOUT (DOUT)
    );

    // Draw uniform then normal samples
    function automatic real uniform();
        longint unsigned z;
        noise_state = noise_state + 64'h9E3779B97F4A7C15;
        z = noise_state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real radius, angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare_normal;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare_normal = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    // Build the exact map of one step with the drive moving linearly
    // The augmented exponential carries the drive's start value and slope.
    // Scaling and squaring keep the Taylor series short.
    function automatic void step_map(int slot, real length_ns);
        real m [N + 2][N + 2];
        real term [N + 2][N + 2];
        real next [N + 2][N + 2];
        real result [N + 2][N + 2];
        real norm, row;
        int squarings;

        // fill the augmented matrix
        for (int i = 0; i < N + 2; i++)
            for (int j = 0; j < N + 2; j++)
                m[i][j] = 0.0;
        for (int i = 0; i < N; i++) begin
            for (int j = 0; j < N; j++)
                m[i][j] = loop_matrix[i][j] * length_ns;
            m[i][N] = drive[i] * length_ns;
        end
        m[N][N + 1] = length_ns;

        // scale to a small norm
        norm = 0.0;
        for (int i = 0; i < N + 2; i++) begin
            row = 0.0;
            for (int j = 0; j < N + 2; j++)
                row += (m[i][j] < 0.0) ? -m[i][j] : m[i][j];
            if (row > norm)
                norm = row;
        end
        squarings = 0;
        while (norm > 0.25) begin
            norm = norm / 2.0;
            squarings++;
        end
        for (int i = 0; i < N + 2; i++)
            for (int j = 0; j < N + 2; j++) begin
                m[i][j] = m[i][j] / (2.0 ** squarings);
                term[i][j] = (i == j) ? 1.0 : 0.0;
                result[i][j] = term[i][j];
            end

        // sum the Taylor series
        for (int k = 1; k <= 16; k++) begin
            for (int i = 0; i < N + 2; i++)
                for (int j = 0; j < N + 2; j++) begin
                    next[i][j] = 0.0;
                    for (int l = 0; l < N + 2; l++)
                        next[i][j] += term[i][l] * m[l][j];
                end
            for (int i = 0; i < N + 2; i++)
                for (int j = 0; j < N + 2; j++) begin
                    term[i][j] = next[i][j] / k;
                    result[i][j] += term[i][j];
                end
        end

        // square back
        for (int s = 0; s < squarings; s++) begin
            for (int i = 0; i < N + 2; i++)
                for (int j = 0; j < N + 2; j++) begin
                    next[i][j] = 0.0;
                    for (int l = 0; l < N + 2; l++)
                        next[i][j] += result[i][l] * result[l][j];
                end
            for (int i = 0; i < N + 2; i++)
                for (int j = 0; j < N + 2; j++)
                    result[i][j] = next[i][j];
        end

        // split into the state and drive maps
        for (int i = 0; i < N; i++) begin
            for (int j = 0; j < N; j++)
                map_transition[slot][i][j] = result[i][j];
            map_from_end[slot][i] = result[i][N + 1] / length_ns;
            map_from_start[slot][i] = result[i][N] - map_from_end[slot][i];
        end
    endfunction

    // Find the slot of a step length, building its map when new
    function automatic int find_map(longint key);
        if (maps_used > 0 && map_key[map_last] == key)
            return map_last;
        for (int slot = 0; slot < maps_used; slot++)
            if (map_key[slot] == key) begin
                map_last = slot;
                return slot;
            end
        map_last = map_next;
        map_next = (map_next + 1) % MAP_SLOTS;
        if (maps_used < MAP_SLOTS)
            maps_used++;
        map_key[map_last] = key;
        step_map(map_last, real'(key) * 1e-6);
        return map_last;
    endfunction


    // Set the loop matrices at the trim codes
    function automatic void build_loop();
        real gain1, gain2, pole1, pole2;
        tau1_ns = TAU1_NOMINAL_NS * rc1_unit * (TRIM_FIXED + TRIM_UNIT * held_t1);
        tau2_ns = TAU2_NOMINAL_NS * rc2_unit * (TRIM_FIXED + TRIM_UNIT * held_t2);
        gain1 = 10.0 ** (ota1_gain_db / 20.0);
        gain2 = 10.0 ** (ota2_gain_db / 20.0);
        pole1 = 2.0 * PI * ota1_ugf_mhz * 1e-3;
        pole2 = 2.0 * PI * ota2_ugf_mhz * 1e-3;
        for (int i = 0; i < N; i++) begin
            drive[i] = 0.0;
            for (int j = 0; j < N; j++)
                loop_matrix[i][j] = 0.0;
        end

        // x1' = (u + n - d)/tau1 - 2 y1/(A1 tau1)
        drive[X1] = 1.0 / tau1_ns;
        loop_matrix[X1][Y1] = -2.0 / (gain1 * tau1_ns);

        // y1' = 2 pi f1 (x1 - y1)
        loop_matrix[Y1][X1] = pole1;
        loop_matrix[Y1][Y1] = -pole1;

        // x2' = y1/tau2 - y2/(A2 tau2)
        loop_matrix[X2][Y1] = 1.0 / tau2_ns;
        loop_matrix[X2][Y2] = -1.0 / (gain2 * tau2_ns);

        // y2' = 2 pi f2 (x2 - y2)
        loop_matrix[Y2][X2] = pole2;
        loop_matrix[Y2][Y2] = -pole2;

        // q' = (g1 y1 + g2 y2 - q)/tau_s
        loop_matrix[Q][Y1] = G1 / sum_tau_ns;
        loop_matrix[Q][Y2] = G2 / sum_tau_ns;
        loop_matrix[Q][Q] = -1.0 / sum_tau_ns;

        maps_used = 0;
        map_next = 0;
        map_last = 0;
        last_step_free = 1'b0;
        if (configured)
            $display("ennead_model: T1 code %0d, T2 code %0d, tau1 %.4f ns, tau2 %.4f ns", held_t1, held_t2, tau1_ns, tau2_ns);
    endfunction

    // Clip the integrator outputs
    function automatic void clip();
        state[X1] = (state[X1] > clip1_v) ? clip1_v : (state[X1] < -clip1_v) ? -clip1_v : state[X1];
        state[Y1] = (state[Y1] > clip1_v) ? clip1_v : (state[Y1] < -clip1_v) ? -clip1_v : state[Y1];
        state[X2] = (state[X2] > clip2_v) ? clip2_v : (state[X2] < -clip2_v) ? -clip2_v : state[X2];
        state[Y2] = (state[Y2] > clip2_v) ? clip2_v : (state[Y2] < -clip2_v) ? -clip2_v : state[Y2];
    endfunction

    // Integrate one step of the free-running loop
    function automatic void step(real length_fs, real input_start, real input_end);
        longint key;
        int slot;
        real noise, start, finish;
        real next [N];

        // look up the step's map
        key = longint'(length_fs);
        slot = find_map(key);

        // hold one noise sample of variance S/(2h) over the step
        noise = 0.0;
        if (noise_nv_rthz > 0.0)
            noise = noise_nv_rthz * 1e-9 * $sqrt(1.0 / (2.0 * real'(key) * 1e-15)) * normal();

        start = input_start + noise - dac_v;
        finish = input_end + noise - dac_v;
        for (int i = 0; i < N; i++) begin
            next[i] = map_from_start[slot][i] * start + map_from_end[slot][i] * finish;
            for (int j = 0; j < N; j++)
                next[i] += map_transition[slot][i][j] * state[j];
        end
        for (int i = 0; i < N; i++)
            state[i] = next[i];
        last_slot = slot;
        last_step_free = 1'b1;
    endfunction

    // Integrate from the last update to now
    function automatic void integrate();
        real now_fs, input_now, length_fs;
        now_fs = $realtime;
        input_now = VIP - VIN;
        length_fs = now_fs - time_last_fs;
        if (length_fs > 0.0) begin
            if (held_power_down) begin
                for (int i = 0; i < N; i++)
                    state[i] = 0.0;
                last_step_free = 1'b0;
            end else if (held_reset) begin
                state[X1] = 0.0;
                state[Y1] = 0.0;
                state[X2] = 0.0;
                state[Y2] = 0.0;
                state[Q] = state[Q] * $exp(-length_fs * 1e-6 / sum_tau_ns);
                last_step_free = 1'b0;
            end else
                step(length_fs, input_last, input_now);
            time_last_fs = now_fs;
        end

        // Correct the step just ended when the input changed at its end
        // The order of events within one instant is not defined, so the
        // input's new sample can arrive after another event has stepped.
        else if (input_now != input_last && last_step_free)
            for (int i = 0; i < N; i++)
                state[i] += map_from_end[last_slot][i] * (input_now - input_last);
        input_last = input_now;
    endfunction

    // Take the switches, DAC level and trim that hold from now
    function automatic void take_held();
        held_power_down = (EN_B !== 1'b0);
        held_reset = (RST !== 1'b0);
        if (held_power_down) begin
            for (int i = 0; i < N; i++)
                state[i] = 0.0;
            bit_value = 1'b0;
            decision_pending = 1'b0;
        end else if (held_reset) begin
            state[X1] = 0.0;
            state[Y1] = 0.0;
            state[X2] = 0.0;
            state[Y2] = 0.0;
        end
        clip();
        dac_v = held_power_down ? 0.0 : dac_level_fs * FULL_SCALE_V * (bit_value ? 1.0 : -1.0);
        if (T1 !== held_t1 || T2 !== held_t2) begin
            held_t1 = $isunknown(T1) ? 4'd0 : T1;
            held_t2 = $isunknown(T2) ? 4'd0 : T2;
            build_loop();
        end
    endfunction

    // Read the parameters
    initial begin
        void'($value$plusargs("rc1_unit=%f", rc1_unit));
        void'($value$plusargs("rc2_unit=%f", rc2_unit));
        void'($value$plusargs("ota1_gain_db=%f", ota1_gain_db));
        void'($value$plusargs("ota2_gain_db=%f", ota2_gain_db));
        void'($value$plusargs("ota1_ugf_mhz=%f", ota1_ugf_mhz));
        void'($value$plusargs("ota2_ugf_mhz=%f", ota2_ugf_mhz));
        void'($value$plusargs("clip1_v=%f", clip1_v));
        void'($value$plusargs("clip2_v=%f", clip2_v));
        void'($value$plusargs("sum_tau_ns=%f", sum_tau_ns));
        void'($value$plusargs("dac_delay_ns=%f", dac_delay_ns));
        void'($value$plusargs("dac_level_fs=%f", dac_level_fs));
        void'($value$plusargs("noise_nv_rthz=%f", noise_nv_rthz));
        void'($value$plusargs("seed=%d", seed));

        // check them
        if (!(rc1_unit > 0.0 && rc2_unit > 0.0 && ota1_ugf_mhz > 0.0 && ota2_ugf_mhz > 0.0
              && clip1_v > 0.0 && clip2_v > 0.0 && sum_tau_ns > 0.0 && dac_level_fs > 0.0
              && ota1_gain_db > 0.0 && ota2_gain_db > 0.0 && noise_nv_rthz >= 0.0
              && dac_delay_ns > 0.0 && dac_delay_ns * 1e6 < PERIOD_FS))
            $fatal(1, "ennead_model: a parameter is out of range");

        $display("ennead_model: rc1_unit %.6f, rc2_unit %.6f", rc1_unit, rc2_unit);
        $display("ennead_model: OTA1 %.2f dB, %.3f MHz; OTA2 %.2f dB, %.3f MHz",
                 ota1_gain_db, ota1_ugf_mhz, ota2_gain_db, ota2_ugf_mhz);
        $display("ennead_model: clip %.4f V and %.4f V, sum node %.4f ns", clip1_v, clip2_v, sum_tau_ns);
        $display("ennead_model: DAC %.4f ns after CLK at %.6f of full scale, noise %.3f nV/rtHz, seed %0d",
                 dac_delay_ns, dac_level_fs, noise_nv_rthz, seed);

        // start the loop in power-down
        noise_state = longint'(seed);
        for (int i = 0; i < N; i++)
            state[i] = 0.0;
        held_power_down = 1'b1;
        held_reset = 1'b1;
        held_t1 = $isunknown(T1) ? 4'd0 : T1;
        held_t2 = $isunknown(T2) ? 4'd0 : T2;
        time_last_fs = $realtime;
        input_last = VIP - VIN;
        int1_peak_v = 0.0;
        int2_peak_v = 0.0;
        configured = 1'b1;
        build_loop();
    end

    // Wake the update on the tick
    initial
        forever begin
            tick_count++;
            #(real'(longint'(real'(tick_count) * TICK_FS)) - $realtime);
            tick = !tick;
        end

    // Wake the update at the rising edge and at the retiming flop's clock
    always @(posedge CLK) begin
        rising = !rising;
        #(dac_delay_ns * 1e6);
        dac_clock = !dac_clock;
    end

    // Update on every event of the loop
    // All events run through this one process, so that the integration is
    // built once, since Verilator inlines every call of a function. The
    // falling edge of CLK wakes nothing: at an update the input is taken at
    // its present value, and a wake-up between input samples would hold it.
    always @(configured, VIP, VIN, RST, EN_B, T1, T2, READY, tick, rising, dac_clock) begin
        if (configured) begin
            retimed = 1'b0;
            integrate();

            // decide at the rising edge
            if (rising != rising_last) begin
                rising_last = rising;
                if (CK_EN === 1'b1 && EN_B === 1'b0) begin
                    decision = state[Q] > 0.0;
                    decision_pending = 1'b1;
                end
            end

            // retime the decision to the DAC
            if (dac_clock != dac_clock_last) begin
                dac_clock_last = dac_clock;
                if (decision_pending) begin
                    bit_value = decision;
                    decision_pending = 1'b0;
                    retimed = 1'b1;
                end
            end
            take_held();

            // keep the peaks while READY is high
            x1 = state[X1];
            y1 = state[Y1];
            x2 = state[X2];
            y2 = state[Y2];
            q = state[Q];
            u = input_last;
            if (READY === 1'b1 && ready_last !== 1'b1) begin
                int1_peak_v = 0.0;
                int2_peak_v = 0.0;
            end
            ready_last = READY;
            if (READY === 1'b1) begin
                if ((y1 < 0.0 ? -y1 : y1) > int1_peak_v)
                    int1_peak_v = y1 < 0.0 ? -y1 : y1;
                if ((y2 < 0.0 ? -y2 : y2) > int2_peak_v)
                    int2_peak_v = y2 < 0.0 ? -y2 : y2;
            end
            if (retimed)
                ->dac_clocked;
        end
    end

endmodule
