// Coarse band search
`timescale 1ns/1ps

module band_search #(
    parameter logic [15:0] TARGET = 16'd2048,
    parameter logic [3:0]  SETTLE = 4'd8,
    parameter logic [4:0]  COARSE_RESET = 5'd16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        count_done,
    input  logic [15:0] count,
    output logic        count_start,
    output logic [4:0]  coarse,
    output logic        busy,
    output logic        done,
    output logic        fail
);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, CHOOSING} phase_t;
    typedef enum logic [1:0] {TOP, BOTTOM, MIDDLE} step_t;

    phase_t      phase;
    step_t       step;
    logic [3:0]  timer;
    logic [4:0]  low, high, low_new, high_new;
    logic [15:0] count_low, count_high, count_low_new, count_high_new;
    logic        above;

    // bracket after a middle code
    assign above = count >= TARGET;
    assign low_new = above ? coarse : low;
    assign high_new = above ? high : coarse;
    assign count_low_new = above ? count : count_low;
    assign count_high_new = above ? count_high : count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            step        <= TOP;
            timer       <= 4'd0;
            coarse      <= COARSE_RESET;
            low         <= 5'd0;
            high        <= 5'd31;
            count_low   <= 16'd0;
            count_high  <= 16'd0;
            count_start <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            case (phase)
                IDLE:
                    if (start) begin
                        coarse <= 5'd0;
                        step   <= TOP;
                        timer  <= SETTLE - 4'd1;
                        phase  <= SETTLING;
                        busy   <= 1'b1;
                        fail   <= 1'b0;
                    end

                SETTLING:
                    if (timer == 4'd0) begin
                        count_start <= 1'b1;
                        phase       <= COUNTING;
                    end else begin
                        timer <= timer - 4'd1;
                    end

                // Compare the two bands' distances a cycle after the last count,
                // from the registered bracket, to keep the count off this path.
                CHOOSING: begin
                    // keep the nearer of the last two bands
                    coarse <= (count_low - TARGET <= TARGET - count_high) ? low : high;
                    busy   <= 1'b0;
                    done   <= 1'b1;
                    phase  <= IDLE;
                end

                default:
                    if (count_done) begin
                        timer <= SETTLE - 4'd1;
                        phase <= SETTLING;
                        case (step)
                            TOP:
                                // target above the fastest band
                                if (count < TARGET) begin
                                    fail  <= 1'b1;
                                    busy  <= 1'b0;
                                    phase <= IDLE;
                                end else begin
                                    low       <= 5'd0;
                                    count_low <= count;
                                    coarse    <= 5'd31;
                                    step      <= BOTTOM;
                                end

                            BOTTOM:
                                // target below the slowest band
                                if (count > TARGET) begin
                                    fail  <= 1'b1;
                                    busy  <= 1'b0;
                                    phase <= IDLE;
                                end else begin
                                    high       <= 5'd31;
                                    count_high <= count;
                                    coarse     <= 5'd15;
                                    step       <= MIDDLE;
                                end

                            default: begin
                                low        <= low_new;
                                high       <= high_new;
                                count_low  <= count_low_new;
                                count_high <= count_high_new;
                                if (high_new - low_new > 5'd1) begin
                                    coarse <= 5'((6'(low_new) + 6'(high_new)) >> 1);
                                end else begin
                                    phase <= CHOOSING;
                                end
                            end
                        endcase
                    end
            endcase
        end
    end

endmodule
