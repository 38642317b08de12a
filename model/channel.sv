`timescale 1ns / 1ps

// real-number model of one channel: bias, core and comparator
module channel_model #(
    parameter string PARAMS = "model/params_tt.txt",
    parameter int    SEED = 1,
    parameter real   DT_NS = 1.0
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
    localparam real RELEASE_V = 0.030;
    localparam real SETTLED_V = 0.003;
    localparam real MIDDLE_CODE = 16.0;

    // parameters from the block runs
    real ref_us, release_us, settle_us, ready_us, park_v;
    real cf_f, line_ohm, line_f, amp_tau_s;
    real shaper_k_s, shaper_k0, shaper_c1_s, shaper_c2_s2, shaper_tau_s;
    real baseline_v, noise_v;
    real offset_v, step_v, cinj_f;
    real charge_scale, charge_offset_c;

    localparam int COUNT = 21;
    localparam int SEGMENTS = 5;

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
                "shaper_k0":     shaper_k0 = value;
                "shaper_c1_s":   shaper_c1_s = value;
                "shaper_c2_s2":  shaper_c2_s2 = value;
                "shaper_tau_s":  shaper_tau_s = value;
                "baseline_v":    baseline_v = value;
                "noise_v":       noise_v = value;
                "offset_v":      offset_v = value;
                "step_v":        step_v = value;
                "cinj_f":        cinj_f = value;
                "charge_scale":  charge_scale = value;
                "charge_offset_c": charge_offset_c = value;
                default: $fatal(1, "channel_model: unknown parameter %s in %s", name, file);
            endcase
        end
        $fclose(fd);
        if (found != COUNT) $fatal(1, "channel_model: %s holds %0d of the %0d parameters", file, found, COUNT);
        if (cf_f <= 0 || line_ohm <= 0 || line_f <= 0 || amp_tau_s <= 0 || shaper_c2_s2 <= 0 || shaper_tau_s <= 0
            || ref_us <= 0 || ref_us >= release_us || release_us >= settle_us || ready_us <= 0
            || $abs(park_v - baseline_v) <= RELEASE_V)
            $fatal(1, "channel_model: parameters in %s are out of range", file);
    endtask

    // seeded gaussian
    int seed;

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) * 1e-6;
    endfunction

    // preamplifier, ideal gain with the reset as a line of five equal segments from in (0 V) to pre
    //   cf dx/dt = -i - u1 / r,   c du[j]/dt = (u[j-1] - 2 u[j] + u[j+1]) / r,   u0 = 0, u5 = x
    //   amp_tau dpre/dt = x - pre
    // shaper
    //   c2 y'' + c1 y' + y = pre,   shaper_tau dz/dt = -k y' - k0 y - z,   shp = baseline + z
    //   (k y' from C1, k0 y from the copy of the feedback, whose zero cancels the reset's decay)
    // Five segments fit the circuit's ten within a few percent up to 10 MHz, at half the cost.
    real u1, u2, u3, u4, x, pre, y, dy, z;
    real noise;
    real enabled_at;
    string params_file;
    logic awake;

    task rates(input real a1, a2, a3, a4, ax, apre, ay, ady, az,
               output real r1, r2, r3, r4, rx, rpre, ry, rdy, rz);
        real line_tau;
        line_tau = line_ohm * line_f / (SEGMENTS * SEGMENTS);
        r1 = (-2.0 * a1 + a2) / line_tau;
        r2 = (a1 - 2.0 * a2 + a3) / line_tau;
        r3 = (a2 - 2.0 * a3 + a4) / line_tau;
        r4 = (a3 - 2.0 * a4 + ax) / line_tau;
        rx = -a1 * SEGMENTS / line_ohm / cf_f;
        rpre = (ax - apre) / amp_tau_s;
        ry = ady;
        rdy = (apre - ay - shaper_c1_s * ady) / shaper_c2_s2;
        rz = (-shaper_k_s * ady - shaper_k0 * ay - az) / shaper_tau_s;
    endtask

    // fourth-order Runge-Kutta step
    real k1[9], k2[9], k3[9], k4[9];

    task step(input real h);
        rates(u1, u2, u3, u4, x, pre, y, dy, z,
              k1[0], k1[1], k1[2], k1[3], k1[4], k1[5], k1[6], k1[7], k1[8]);
        rates(u1 + 0.5 * h * k1[0], u2 + 0.5 * h * k1[1], u3 + 0.5 * h * k1[2], u4 + 0.5 * h * k1[3],
              x + 0.5 * h * k1[4], pre + 0.5 * h * k1[5], y + 0.5 * h * k1[6], dy + 0.5 * h * k1[7],
              z + 0.5 * h * k1[8],
              k2[0], k2[1], k2[2], k2[3], k2[4], k2[5], k2[6], k2[7], k2[8]);
        rates(u1 + 0.5 * h * k2[0], u2 + 0.5 * h * k2[1], u3 + 0.5 * h * k2[2], u4 + 0.5 * h * k2[3],
              x + 0.5 * h * k2[4], pre + 0.5 * h * k2[5], y + 0.5 * h * k2[6], dy + 0.5 * h * k2[7],
              z + 0.5 * h * k2[8],
              k3[0], k3[1], k3[2], k3[3], k3[4], k3[5], k3[6], k3[7], k3[8]);
        rates(u1 + h * k3[0], u2 + h * k3[1], u3 + h * k3[2], u4 + h * k3[3],
              x + h * k3[4], pre + h * k3[5], y + h * k3[6], dy + h * k3[7], z + h * k3[8],
              k4[0], k4[1], k4[2], k4[3], k4[4], k4[5], k4[6], k4[7], k4[8]);
        u1 = u1 + h / 6.0 * (k1[0] + 2.0 * k2[0] + 2.0 * k3[0] + k4[0]);
        u2 = u2 + h / 6.0 * (k1[1] + 2.0 * k2[1] + 2.0 * k3[1] + k4[1]);
        u3 = u3 + h / 6.0 * (k1[2] + 2.0 * k2[2] + 2.0 * k3[2] + k4[2]);
        u4 = u4 + h / 6.0 * (k1[3] + 2.0 * k2[3] + 2.0 * k3[3] + k4[3]);
        x = x + h / 6.0 * (k1[4] + 2.0 * k2[4] + 2.0 * k3[4] + k4[4]);
        pre = pre + h / 6.0 * (k1[5] + 2.0 * k2[5] + 2.0 * k3[5] + k4[5]);
        y = y + h / 6.0 * (k1[6] + 2.0 * k2[6] + 2.0 * k3[6] + k4[6]);
        dy = dy + h / 6.0 * (k1[7] + 2.0 * k2[7] + 2.0 * k3[7] + k4[7]);
        z = z + h / 6.0 * (k1[8] + 2.0 * k2[8] + 2.0 * k3[8] + k4[8]);
    endtask

    task clear_state();
        u1 = 0.0;
        u2 = 0.0;
        u3 = 0.0;
        u4 = 0.0;
        x = 0.0;
        pre = 0.0;
        y = 0.0;
        dy = 0.0;
        z = 0.0;
    endtask

    // a charge into in steps the output of the ideal amplifier by -q / cf
    // The peak follows a straight line in the charge, as the transistors' does, so each charge
    // enters scaled to it: q' = scale q + offset, with the sign of q.
    task automatic charge(input real coulombs);
        real scaled;
        scaled = charge_scale * (coulombs < 0 ? -coulombs : coulombs) + charge_offset_c;
        if (scaled < 0) scaled = 0.0;
        if (coulombs < 0) scaled = -scaled;
        if (awake) x = x - scaled / cf_f;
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

    // shp comes from its sleep level to its own once the reference is up, reaching RELEASE_V from
    // its level at the release and SETTLED_V at the settling time, each stretch exponential; the
    // sleep level lies above the level or below it, as the corner leaves the unparked output
    function automatic real wake_baseline(input real since_us);
        real fall_us, tail_us, side;
        if (since_us < ref_us) return park_v;
        side = (park_v > baseline_v) ? 1.0 : -1.0;
        fall_us = (release_us - ref_us) / $ln($abs(park_v - baseline_v) / RELEASE_V);
        tail_us = (settle_us - release_us) / $ln(RELEASE_V / SETTLED_V);
        if (since_us < release_us) return baseline_v + (park_v - baseline_v) * $exp(-(since_us - ref_us) / fall_us);
        return baseline_v + side * RELEASE_V * $exp(-(since_us - release_us) / tail_us);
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

        if (en) shp = wake_baseline(since_us) + z;
        else shp = park_v;

        // comparator against the trimmed switching level
        threshold = vth - offset_v - (real'(trim) - MIDDLE_CODE) * step_v;
        hit = en && ready && (shp + noise > threshold);
    end

endmodule
