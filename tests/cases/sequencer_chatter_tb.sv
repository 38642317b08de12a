`timescale 1ns / 1ps

module sequencer_chatter_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [7:0] n_strobes = 8'd3;
    logic hit = 1'b0;
    logic shift = 1'b0;
    logic strobe, busy, sdo;
    logic [7:0] shifted;
    int failures = 0;

    sequencer #(.SETTLE_CYCLES(8), .HIGH_CYCLES(8), .LOW_CYCLES(8)) dut (.*);

    always #25 clk = ~clk;

    task automatic pulse_hit(input realtime width);
        hit = 1'b1;
        #(width);
        hit = 1'b0;
    endtask

    // every strobe gets its own kind of comparator activity
    initial begin
        forever begin
            @(posedge strobe);
            case (dut.remaining)
                8'd2: begin
                    // chatter within one clock period: rise, fall, rise
                    #60 pulse_hit(8);
                    #6 pulse_hit(12);
                end
                8'd1: begin
                    // two crossings a few clock periods apart
                    #60 pulse_hit(20);
                    #100 pulse_hit(20);
                end
                default: begin
                    // one pulse far shorter than a clock period
                    #60 pulse_hit(3);
                end
            endcase
            @(negedge strobe);
            // activity between strobes is never counted
            #100 pulse_hit(20);
        end
    end

    initial begin
        // a reset edge, as the tester gives, so the asynchronous clears see it
        #10 rst_n = 1'b0;
        #110 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        wait (busy);
        wait (!busy);
        repeat (4) @(negedge clk);

        shift = 1'b1;
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            shifted[bit_index] = sdo;
            @(negedge clk);
        end
        shift = 1'b0;

        if (shifted !== 8'd3) begin
            $display("FAIL: count %0d shifted out, 3 expected", shifted);
            failures++;
        end
        if (failures == 0) $display("PASS");
        $finish;
    end

    initial begin
        #100000 $display("FAIL: time-out");
        $finish;
    end

endmodule
