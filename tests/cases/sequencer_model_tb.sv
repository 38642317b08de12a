`timescale 1ns / 1ps

module sequencer_model_tb;

    localparam real CLOCK_NS = 50.0;
    localparam int SETTLE_CYCLES = 80;
    localparam int HIGH_CYCLES = 40;
    localparam int LOW_CYCLES = 40;
    localparam real FEMTO = 1e-15;
    localparam realtime TIMEOUT_NS = 3e6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [7:0] n_strobes = '0;
    logic       shift = 1'b0;
    logic       strobe, busy, sdo;

    logic       en = 1'b0;
    logic [4:0] trim = 5'd16;
    real        vth = 1.8;
    real        vinj_lo = 0.4;
    real        vinj_hi = 0.4;
    logic       photon = 1'b0;
    real        photon_fc = 0.0;
    logic       ready, channel_hit;
    real        shp;

    logic       strobe_glitch = 1'b0;
    logic       idle_glitch = 1'b0;
    wire        hit = channel_hit | strobe_glitch | idle_glitch;

    int         failures = 0;

    sequencer dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .n_strobes (n_strobes),
        .hit       (hit),
        .shift     (shift),
        .strobe    (strobe),
        .busy      (busy),
        .sdo       (sdo)
    );

    channel_model channel (
        .en        (en),
        .strobe    (strobe),
        .trim      (trim),
        .vth       (vth),
        .vinj_lo   (vinj_lo),
        .vinj_hi   (vinj_hi),
        .photon    (photon),
        .photon_fc (photon_fc),
        .ready     (ready),
        .hit       (channel_hit),
        .shp       (shp)
    );

    // The clock is offset by 1.37 ns so that its edges, and the strobe edges behind them,
    // never share a time step with the model's hit, which moves on a grid of its step.
    initial begin
        #1.37;
        forever #(CLOCK_NS / 2) clk = ~clk;
    end

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            $display("FAIL: %s", message);
            failures++;
        end
    endtask

    // reference count
    // A strobe counts when hit rises while the strobe is high.
    logic strobe_hit = 1'b0;
    int   expected_count = 0;

    always @(posedge strobe) strobe_hit = 1'b0;
    always @(posedge hit) if (strobe) strobe_hit = 1'b1;
    always @(negedge strobe) if (strobe_hit && expected_count < 255) expected_count++;

    // strobe timing in clock cycles
    realtime busy_rose, strobe_rose, strobe_fell;
    int      strobes_seen = 0;
    int      timing_errors = 0;
    string   timing_error;

    task automatic time_interval(input string name, input realtime from, input int cycles);
        int measured;
        measured = $rtoi(($realtime - from) / CLOCK_NS + 0.5);
        if (measured != cycles) begin
            if (timing_errors == 0)
                timing_error = $sformatf("%s of %0d cycles at %.1f ns, %0d expected", name, measured, $realtime, cycles);
            timing_errors++;
        end
    endtask

    always @(posedge busy) begin
        busy_rose = $realtime;
        strobes_seen = 0;
    end

    always @(posedge strobe) begin
        if (strobes_seen == 0) time_interval("settle", busy_rose, SETTLE_CYCLES);
        else time_interval("strobe low", strobe_fell, LOW_CYCLES);
        if (!busy) begin
            if (timing_errors == 0) timing_error = $sformatf("strobe at %.1f ns while not busy", $realtime);
            timing_errors++;
        end
        strobes_seen++;
        strobe_rose = $realtime;
    end

    always @(negedge strobe) begin
        time_interval("strobe high", strobe_rose, HIGH_CYCLES);
        strobe_fell = $realtime;
    end

    always @(negedge busy) begin
        if (strobes_seen == 0) time_interval("settle", busy_rose, SETTLE_CYCLES);
        else time_interval("last strobe low", strobe_fell, LOW_CYCLES);
    end

    // comparator chatter
    // Each strobe gets one of five kinds of activity on hit, and the low time between
    // strobes and the settle time get pulses of their own.
    logic chatter = 1'b0;
    int   chatter_index = 0;

    task automatic strobe_pulse(input realtime delay, input realtime width);
        #(delay) strobe_glitch = 1'b1;
        #(width) strobe_glitch = 1'b0;
    endtask

    task automatic idle_pulse(input realtime delay, input realtime width);
        #(delay) idle_glitch = 1'b1;
        #(width) idle_glitch = 1'b0;
    endtask

    initial forever begin
        @(posedge strobe);
        if (chatter) begin
            case (chatter_index % 5)
                0: strobe_pulse(61.3, 3.1);
                1: begin
                    strobe_pulse(103.7, 8.2);
                    strobe_pulse(6.1, 12.4);
                    strobe_pulse(4.3, 7.7);
                    strobe_pulse(3.9, 2.6);
                end
                2: begin
                    strobe_pulse(211.1, 73.4);
                    strobe_pulse(121.9, 140.6);
                    strobe_pulse(400.3, 2.2);
                    strobe_pulse(611.7, 380.9);
                end
                3: ;
                4: strobe_pulse(1961.7, 180.3);
            endcase
            chatter_index++;
        end
    end

    initial forever begin
        @(negedge strobe);
        if (chatter) begin
            idle_pulse(0.7, 3.3);
            idle_pulse(290.1, 31.7);
            idle_pulse(420.3, 460.9);
            idle_pulse(300.7, 7.1);
            idle_pulse(5.3, 9.9);
            idle_pulse(3.1, 1.3);
        end
    end

    initial forever begin
        @(posedge busy);
        if (chatter) begin
            idle_pulse(501.7, 47.3);
            idle_pulse(1500.9, 3.3);
        end
    end

    // run steps
    task automatic set_charge(input real charge_fc);
        vinj_hi = vinj_lo + charge_fc * FEMTO / channel.cinj_f;
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic begin_run(input string name, input int strobes, input real charge_fc);
        set_charge(charge_fc);
        n_strobes = 8'(strobes);
        expected_count = 0;
        timing_errors = 0;
        pulse_start();
        check(busy === 1'b1, $sformatf("%s: busy not raised by start", name));
    endtask

    task automatic end_run(input string name, input int strobes);
        int cycles;
        cycles = 0;
        while (busy !== 1'b0 && cycles < SETTLE_CYCLES + (HIGH_CYCLES + LOW_CYCLES) * strobes + 10) begin
            @(negedge clk);
            cycles++;
        end
        check(busy === 1'b0, $sformatf("%s: busy still high %0d cycles after start", name, cycles));
        check(strobes_seen == strobes, $sformatf("%s: %0d strobes, %0d expected", name, strobes_seen, strobes));
        check(timing_errors == 0, $sformatf("%s: %0d timing errors, first %s", name, timing_errors, timing_error));
    endtask

    task automatic shift_out(output logic [7:0] value);
        repeat (4) @(negedge clk);
        shift = 1'b1;
        for (int i = 0; i < 8; i++) begin
            value = {value[6:0], sdo};
            @(negedge clk);
        end
        shift = 1'b0;
    endtask

    task automatic check_count(input string name, input int low, input int high);
        logic [7:0] shifted;
        shift_out(shifted);
        $display("%s: count %0d, reference %0d", name, shifted, expected_count);
        check(shifted == expected_count, $sformatf("%s: count %0d shifted out, reference %0d", name, shifted, expected_count));
        check(shifted >= low && shifted <= high, $sformatf("%s: count %0d shifted out, %0d to %0d expected", name, shifted, low, high));
        check(sdo === 1'b0, $sformatf("%s: sdo %b after eight shifts", name, sdo));
    endtask

    task automatic run(input string name, input int strobes, input real charge_fc, input int low, input int high);
        begin_run(name, strobes, charge_fc);
        end_run(name, strobes);
        check_count(name, low, high);
    endtask

    // gain at shp
    real level, peak, gain_v_fc, threshold_fc;

    always @(posedge strobe) begin
        level = shp;
        peak = shp;
    end

    always @(shp) if (strobe && shp > peak) peak = shp;

    logic [7:0] saturated;

    initial begin
        #10 rst_n = 1'b0;
        #110 rst_n = 1'b1;

        // wake-up, then the first start as the tester gives it
        @(negedge clk) en = 1'b1;
        repeat (2) @(negedge clk);

        run("gain", 2, 1.0, 0, 0);
        gain_v_fc = peak - level;
        $display("gain: %.2f mV/fC at shp", gain_v_fc * 1e3);
        check(gain_v_fc > 0.04 && gain_v_fc < 0.12, $sformatf("gain: %.2f mV/fC at shp, outside 40 to 120", gain_v_fc * 1e3));

        threshold_fc = 0.5;
        vth = channel.baseline_v + channel.offset_v + threshold_fc * gain_v_fc;

        run("above threshold", 8, 2.0, 8, 8);
        run("below threshold", 8, 0.1, 0, 0);

        // Threshold and pulse peak meet, so the comparator noise of 0.02 fC rms decides
        // each strobe. 32 strobes make a count of 0 or 32 a fault rather than chance.
        run("near threshold", 32, 0.5, 1, 31);

        chatter = 1'b1;
        chatter_index = 0;
        run("chatter below threshold", 10, 0.1, 8, 8);
        chatter_index = 0;
        run("chatter above threshold", 5, 2.0, 5, 5);
        chatter = 1'b0;

        // new start clears the count
        begin_run("count left", 6, 2.0);
        end_run("count left", 6);
        run("no strobes", 0, 2.0, 0, 0);

        // start, n_strobes and shift while busy
        begin_run("start while busy", 4, 2.0);
        repeat (20) @(negedge clk);
        n_strobes = 8'd9;
        pulse_start();
        wait (strobes_seen == 2 && !strobe);
        repeat (10) @(negedge clk);
        pulse_start();
        shift = 1'b1;
        repeat (3) @(negedge clk);
        shift = 1'b0;
        @(negedge clk) start = 1'b1;
        end_run("start while busy", 4);
        repeat (5) @(negedge clk);
        check(busy === 1'b0, "start while busy: a start held high through the end of a run began another");
        start = 1'b0;
        check_count("start while busy", 4, 4);

        run("255 strobes", 255, 2.0, 255, 255);

        // The count cannot pass 255 from the ports, since a start clears it and each of at
        // most 255 strobes counts once, so the saturation is reached by depositing 250.
        begin_run("saturation", 10, 2.0);
        repeat (10) @(negedge clk);
        force dut.count = 8'd250;
        release dut.count;
        expected_count = 250;
        end_run("saturation", 10);
        check_count("saturation", 255, 255);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIMEOUT_NS);
        $display("FAIL: time-out at %.1f ns", $realtime);
        failures++;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
