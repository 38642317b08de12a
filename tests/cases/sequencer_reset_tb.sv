`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real CLOCK_NS = 50.0;
    localparam int CHECK_CYCLES = 1200;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic [7:0] n_strobes = 'x;
    logic       hit = 1'bx;
    logic       shift = 1'bx;
    logic       strobe, busy, sdo;

    logic       checking = 1'b0;
    logic [2:0] unknown = '0;

    sequencer dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // outputs at both clock edges after reset
    task automatic check_output(input int index, input string name, input logic value);
        if ($isunknown(value) && !unknown[index]) begin
            $display("FAIL: %s is %b at %.1f ns after reset", name, value, $realtime);
            unknown[index] = 1'b1;
        end
    endtask

    always @(clk) if (checking) begin
        check_output(0, "strobe", strobe);
        check_output(1, "busy", busy);
        check_output(2, "sdo", sdo);
    end

    // inputs unknown or random under reset
    task automatic hold_reset(input int cycles, input bit random_inputs);
        checking = 1'b0;
        rst_n = 1'b0;
        repeat (cycles) begin
            @(negedge clk);
            if (random_inputs) begin
                start = 1'($urandom);
                n_strobes = 8'($urandom);
                hit = 1'($urandom);
                shift = 1'($urandom);
            end else begin
                start = 1'bx;
                n_strobes = 'x;
                hit = 1'bx;
                shift = 1'bx;
            end
        end
        @(negedge clk);
        start = 1'b0;
        n_strobes = 8'd3;
        hit = 1'b0;
        shift = 1'b0;
        #(CLOCK_NS / 4) rst_n = 1'b1;
        checking = 1'b1;
    endtask

    // a short run with hits and a shift-out, as the tester gives after reset
    task automatic exercise();
        repeat (3) @(negedge clk);
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        fork
            begin
                repeat (3) begin
                    @(posedge strobe);
                    #317 hit = 1'b1;
                    #9 hit = 1'b0;
                end
            end
            wait (busy === 1'b0);
        join
        repeat (4) @(negedge clk);
        shift = 1'b1;
        repeat (8) @(negedge clk);
        shift = 1'b0;
    endtask

    initial begin
        #(CLOCK_NS * 2.3);
        hold_reset(6, 1'b0);
        fork
            exercise();
            repeat (CHECK_CYCLES) @(posedge clk);
        join

        // reset in the middle of a run
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (200) @(negedge clk);
        hold_reset(4, 1'b1);
        fork
            exercise();
            repeat (CHECK_CYCLES) @(posedge clk);
        join

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #(CLOCK_NS * CHECK_CYCLES * 10);
        $display("FAIL: time-out at %.1f ns", $realtime);
        $finish;
    end

endmodule
