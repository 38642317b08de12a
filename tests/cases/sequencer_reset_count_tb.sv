`timescale 1ns / 1ps

module sequencer_reset_count_tb;

    localparam real CLOCK_NS = 50.0;
    localparam int STROBES = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [7:0] n_strobes = 8'(STROBES);
    logic       hit = 1'b0;
    logic       shift = 1'b0;
    logic       strobe, busy, sdo;

    int         errors = 0;
    logic [7:0] shifted;

    sequencer dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // comparator hit 300 ns into each strobe
    initial forever begin
        @(posedge strobe);
        #300 hit = 1'b1;
        #50 hit = 1'b0;
    end

    // reset held from time zero, as at power-up
    initial begin
        #1000 rst_n = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (busy === 1'b0);
        repeat (4) @(negedge clk);

        shift = 1'b1;
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            shifted[bit_index] = sdo;
            @(negedge clk);
        end
        shift = 1'b0;

        if (shifted !== 8'(STROBES)) begin
            $display("FAIL: first run after a reset held from time zero counts %b of %0d strobes", shifted, STROBES);
            errors++;
        end
        $display("reset_count_errors = %0d", errors);
        $finish;
    end

    initial begin
        #(CLOCK_NS * 2000);
        $display("FAIL: time-out at %.1f ns", $realtime);
        errors++;
        $display("reset_count_errors = %0d", errors);
        $finish;
    end

endmodule
