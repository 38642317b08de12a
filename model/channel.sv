`timescale 1ns / 1ps

// real-number model of one channel: bias, core and comparator
module channel_model #(
    parameter string PARAMS = "model/params_tt.txt",
    parameter int    SEED = 1,
    parameter real   DT_NS = 0.5
) (
    input  logic       en,
    input  logic       strobe,
    input  logic [4:0] trim,
    input  real        vth,
    input  real        vinj_lo,
    input  real        vinj_hi,
    input  logic       photon,
    input  real        photon_fc,
    output logic       ready,
    output logic       hit,
    output real        shp
);

    localparam real FEMTO = 1e-15;
    localparam real MIDDLE_CODE = 16.0;

    // parameters from the block runs
    real ref_us, release_us, settle_us, ready_us, park_v;
    real cf_f, line_ohm, line_f, amp_tau_s;
    real shaper_k_s, shaper_c1_s, shaper_c2_s2, shaper_tau_s;
    real baseline_v, noise_v;
    real offset_v, step_v, cinj_f;

    localparam int COUNT = 18;
    localparam int SEGMENTS = 10;

    task automatic load_parameters(input string file);
        int fd, found;
        string line;
        logic [8*32-1:0] name;
        real value;

        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "channel_model: cannot open %s", file);
        found = 0;
        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n") continue;
            if ($sscanf(line, "%s = %f", name, value) != 2) $fatal(1, "channel_model: unreadable line in %s: %s", file, line);
            found++;
            case (name)
                "ref_us":        ref_us = value;
                "release_us":    release_us = value;
                "settle_us":     settle_us = value;
                "ready_us":      ready_us = value;
                "park_v":        park_v = value;
                "cf_f":          cf_f = value;
                "line_ohm":      line_ohm = value;
                "line_f":        line_f = value;
                "amp_tau_s":     amp_tau_s = value;
                "shaper_k_s":    shaper_k_s = value;
                "shaper_c1_s":   shaper_c1_s = value;
                "shaper_c2_s2":  shaper_c2_s2 = value;
                "shaper_tau_s":  shaper_tau_s = value;
                "baseline_v":    baseline_v = value;
                "noise_v":       noise_v = value;
                "offset_v":      offset_v = value;
                "step_v":        step_v = value;
                "cinj_f":        cinj_f = value;
                default: $fatal(1, "channel_model: unknown parameter %s in %s", name, file);
            endcase
        end
        $fclose(fd);
        if (found != COUNT) $fatal(1, "channel_model: %s holds %0d of the %0d parameters", file, found, COUNT);
        if (cf_f <= 0 || line_ohm <= 0 || line_f <= 0 || amp_tau_s <= 0 || shaper_c2_s2 <= 0 || shaper_tau_s <= 0
            || release_us > settle_us)
            $fatal(1, "channel_model: parameters in %s are out of range", file);
    endtask

    // seeded gaussian, Box-Muller
    int seed;

    function automatic real gaussian();
        real u1, u2;
        u1 = ($urandom(seed) % 1000000 + 1) / 1000001.0;
        seed = seed + 1;
        u2 = ($urandom(seed) % 1000000) / 1000000.0;
        seed = seed + 1;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // preamplifier, ideal gain with the reset as a line of equal segments from in (0 V) to pre
    //   cf dx/dt = -i - u[1] / r_segment,   c_segment du[j]/dt = (u[j-1] - 2 u[j] + u[j+1]) / r_segment,   u[n] = x
    //   amp_tau dpre/dt = x - pre
    // shaper
    //   c2 y'' + c1 y' + y = pre,   shaper_tau dz/dt = -k y' - z,   shp = baseline + z
    localparam int STATES = SEGMENTS + 4;
    localparam int X = SEGMENTS;
    localparam int PRE = SEGMENTS + 1;
    localparam int Y = SEGMENTS + 2;
    localparam int DY = SEGMENTS + 3;

    real state[0:STATES], trial[0:STATES], rate[0:STATES];
    real k1[0:STATES], k2[0:STATES], k3[0:STATES], k4[0:STATES];
    real noise;
    real enabled_at;
    string params_file;
    logic awake;

    function automatic real line_node(input int j);
        if (j == 0) return 0.0;
        if (j == SEGMENTS) return trial[X];
        return trial[j];
    endfunction

    task automatic derivatives();
        real segment_ohm, segment_f;
        segment_ohm = line_ohm / SEGMENTS;
        segment_f = line_f / SEGMENTS;
        rate[0] = 0.0;
        for (int j = 1; j < SEGMENTS; j++)
            rate[j] = (line_node(j - 1) - 2.0 * trial[j] + line_node(j + 1)) / (segment_ohm * segment_f);
        rate[X] = -line_node(1) / segment_ohm / cf_f;
        rate[PRE] = (trial[X] - trial[PRE]) / amp_tau_s;
        rate[Y] = trial[DY];
        rate[DY] = (trial[PRE] - trial[Y] - shaper_c1_s * trial[DY]) / shaper_c2_s2;
        rate[STATES] = (-shaper_k_s * trial[DY] - trial[STATES]) / shaper_tau_s;
    endtask

    // fourth-order Runge-Kutta step
    task automatic step(input real h);
        for (int i = 0; i <= STATES; i++) trial[i] = state[i];
        derivatives();
        for (int i = 0; i <= STATES; i++) begin
            k1[i] = rate[i];
            trial[i] = state[i] + 0.5 * h * rate[i];
        end
        derivatives();
        for (int i = 0; i <= STATES; i++) begin
            k2[i] = rate[i];
            trial[i] = state[i] + 0.5 * h * rate[i];
        end
        derivatives();
        for (int i = 0; i <= STATES; i++) begin
            k3[i] = rate[i];
            trial[i] = state[i] + h * rate[i];
        end
        derivatives();
        for (int i = 0; i <= STATES; i++) state[i] = state[i] + h / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + rate[i]);
    endtask

    task automatic clear_state();
        for (int i = 0; i <= STATES; i++) state[i] = 0.0;
    endtask

    // a charge into in steps the output of the ideal amplifier by -q / cf
    task automatic charge(input real coulombs);
        if (awake) state[X] = state[X] - coulombs / cf_f;
    endtask

    initial begin
        params_file = PARAMS;
        void'($value$plusargs("params=%s", params_file));
        seed = SEED;
        void'($value$plusargs("seed=%d", seed));
        load_parameters(params_file);
        clear_state();
        noise = noise_v * gaussian();
        awake = 1'b0;
        enabled_at = 0.0;
        ready = 1'b0;
        hit = 1'b0;
        shp = park_v;
    end

    // injector and detector
    always @(posedge strobe) charge(cinj_f * (vinj_hi - vinj_lo));
    always @(negedge strobe) charge(-cinj_f * (vinj_hi - vinj_lo));
    always @(posedge photon) charge(photon_fc * FEMTO);

    // wake-up: reference, release of the park, baseline settling, ready
    always @(posedge en) enabled_at = $realtime;

    always @(negedge en) begin
        awake = 1'b0;
        ready = 1'b0;
        clear_state();
    end

    function automatic real wake_baseline(input real since_us);
        real tau_us;
        tau_us = (settle_us - release_us) / $ln(10.0);
        if (since_us < release_us) return park_v;
        return baseline_v + 0.030 * $exp(-(since_us - release_us) / tau_us);
    endfunction

    // time steps
    real threshold, since_us, decay;

    always begin
        #(DT_NS);
        if (en) begin
            since_us = ($realtime - enabled_at) * 1e-3;
            awake = since_us >= ref_us;
            ready = since_us >= ready_us;
        end

        if (awake) step(DT_NS * 1e-9);

        // output noise correlated over the shaper's natural time
        decay = $exp(-DT_NS * 1e-9 / $sqrt(shaper_c2_s2));
        noise = decay * noise + $sqrt(1.0 - decay * decay) * noise_v * gaussian();

        if (en) shp = wake_baseline(since_us) + state[STATES];
        else shp = park_v;

        // comparator against the trimmed switching level
        threshold = vth - offset_v - (real'(trim) - MIDDLE_CODE) * step_v;
        hit = en && ready && (shp + noise > threshold);
    end

endmodule
