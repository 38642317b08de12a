`timescale 1ns / 1ps

module sequencer #(
    parameter int SETTLE_CYCLES = 80,
    parameter int HIGH_CYCLES = 40,
    parameter int LOW_CYCLES = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] n_strobes,
    input  logic       hit,
    input  logic       shift,
    output logic       strobe,
    output logic       busy,
    output logic       sdo
);

    typedef enum logic [1:0] {IDLE, SETTLE, HIGH, LOW} state_t;

    localparam int TIMER_WIDTH = $clog2(SETTLE_CYCLES + HIGH_CYCLES + LOW_CYCLES + 1);

    state_t                   state;
    logic [TIMER_WIDTH-1:0]   timer;
    logic [7:0]               remaining;
    logic [7:0]               count;
    logic                     start_last;
    logic                     hit_flag;
    logic [1:0]               hit_sync;
    logic                     hit_seen;

    // hit capture
    // The flag is clocked by the comparator itself so a pulse shorter than a clock
    // period is kept. It stays set for the rest of the strobe, so a comparator that
    // chatters near threshold counts once, and it is held clear between strobes.
    // The clear is the strobe register itself, which the reset clears, so the flag's
    // clear falls with the reset even when rst_n is low from time zero and has no edge.
    wire hit_clear_n = strobe;

    always_ff @(posedge hit or negedge hit_clear_n) begin
        if (!hit_clear_n) hit_flag <= 1'b0;
        else              hit_flag <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_sync <= 2'b00;
            hit_seen <= 1'b0;
        end else begin
            hit_sync <= {hit_sync[0], hit_flag};
            hit_seen <= hit_sync[1];
        end
    end

    wire hit_event = hit_sync[1] & ~hit_seen;

    // strobe sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            remaining  <= '0;
            strobe     <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_last <= start;

            case (state)
                IDLE: begin
                    if (start && !start_last) begin
                        state <= SETTLE;
                        timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                        remaining <= n_strobes;
                    end
                end

                SETTLE, LOW: begin
                    if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else if (remaining == 0) begin
                        state <= IDLE;
                    end else begin
                        state <= HIGH;
                        strobe <= 1'b1;
                        timer <= TIMER_WIDTH'(HIGH_CYCLES - 1);
                        remaining <= remaining - 1'b1;
                    end
                end

                HIGH: begin
                    if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        state <= LOW;
                        strobe <= 1'b0;
                        timer <= TIMER_WIDTH'(LOW_CYCLES - 1);
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign busy = (state != IDLE);

    // hit count and shift-out
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
        end else if (state == IDLE && start && !start_last) begin
            count <= '0;
        end else if (hit_event) begin
            if (count != 8'hff) count <= count + 1'b1;
        end else if (shift && state == IDLE) begin
            count <= {count[6:0], 1'b0};
        end
    end

    assign sdo = count[7];

endmodule
