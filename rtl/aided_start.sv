// Frequency-aided start
`timescale 1ns/1ps

module aided_start #(
    parameter logic [7:0]  BASE = 8'd128,
    parameter logic [10:0] TIMEOUT = 11'd2047
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        dec,
    input  logic [7:0]  offset,
    output logic [7:0]  fine,
    output logic [7:0]  fine_next [2],
    output logic [15:0] load_value,
    output logic        busy,
    output logic        done
);

    typedef enum logic [2:0] {IDLE, FAST, SLOW, PREPARE, SCALE, DIVIDE, WAIT} phase_t;

    phase_t      phase;
    logic        previous, seen, change, crossing, expired, close;
    logic [1:0]  settle;
    logic [10:0] timer, fast, slow, half_diff, timer_diff;
    logic [11:0] half_sum, timer_sum, timer_minus;
    logic [19:0] dividend;
    logic [11:0] product_low, product_middle;
    logic [10:0] product_high;
    logic [12:0] trial;
    logic [13:0] trial_less;
    logic [11:0] remainder;
    logic [8:0]  quotient;
    logic [4:0]  bits;
    logic [7:0]  fast_code, slow_code, step, corrected;
    logic [8:0]  up, down, raised;

    assign change = dec != previous;
    assign crossing = !previous && dec;
    assign expired = timer == TIMEOUT;
    assign close = phase == WAIT && (crossing || expired);

    // codes either side of the base
    assign up = {1'b0, BASE} + {1'b0, offset};
    assign down = {1'b0, BASE} - {1'b0, offset};
    assign slow_code = up[8] ? 8'd255 : up[7:0];
    assign fast_code = down[8] ? 8'd0 : down[7:0];

    // half-beat lengths in the two modes
    assign timer_sum = {1'b0, fast} + {1'b0, timer};
    assign timer_minus = {1'b0, timer} - {1'b0, fast};
    assign timer_diff = timer_minus[11] ? fast - timer : timer_minus[10:0];

    // restoring division, one quotient bit an edge
    assign trial = {remainder, dividend[19]};
    assign trial_less = {1'b0, trial} - {2'b00, half_sum};

    // correction rounded to the nearest step
    assign step = 8'((10'(quotient) + 10'd1) >> 1);
    assign raised = {1'b0, BASE} + {1'b0, step};
    assign corrected = slow > fast ? (raised[8] ? 8'd255 : raised[7:0])
                                   : (step > BASE ? 8'd0 : BASE - step);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            previous   <= 1'b0;
            seen       <= 1'b0;
            settle     <= 2'd0;
            timer      <= 11'd0;
            fast       <= 11'd0;
            slow       <= 11'd0;
            half_diff  <= 11'd0;
            half_sum   <= 12'd0;
            dividend   <= 20'd0;
            product_low    <= 12'd0;
            product_middle <= 12'd0;
            product_high   <= 11'd0;
            remainder  <= 12'd0;
            quotient   <= 9'd0;
            bits       <= 5'd0;
            fine       <= BASE;
            load_value <= {BASE, 8'h80};
            busy       <= 1'b0;
            done       <= 1'b0;
        end else begin
            fine     <= fine_next[dec];
            previous <= dec;
            done     <= 1'b0;
            if (settle != 2'd0)
                settle <= settle - 2'd1;
            if (!expired)
                timer <= timer + 11'd1;

            case (phase)
                IDLE:
                    if (start) begin
                        phase  <= FAST;
                        seen   <= 1'b0;
                        timer  <= 11'd0;
                        settle <= 2'd2;
                        busy   <= 1'b1;
                    end

                FAST, SLOW:
                    // time one half beat, from one sign change to the next
                    if (expired) begin
                        phase      <= IDLE;
                        load_value <= {BASE, 8'h80};
                        busy       <= 1'b0;
                        done       <= 1'b1;
                    end else if (settle == 2'd0 && change) begin
                        if (!seen) begin
                            seen  <= 1'b1;
                            timer <= 11'd1;
                        end else if (phase == FAST) begin
                            fast   <= timer;
                            seen   <= 1'b0;
                            timer  <= 11'd0;
                            settle <= 2'd2;
                            phase  <= SLOW;
                        end else begin
                            slow      <= timer;
                            half_diff <= timer_diff;
                            half_sum  <= timer_sum;
                            phase     <= PREPARE;
                        end
                    end

                // The product of offset and half-beat difference takes two edges,
                // partial products of the difference's digits and then their sum,
                // because one edge missed the cycle at the slow corner.
                PREPARE: begin
                    product_low    <= {4'd0, offset} * {8'd0, half_diff[3:0]};
                    product_middle <= {4'd0, offset} * {8'd0, half_diff[7:4]};
                    product_high   <= {3'd0, offset} * {8'd0, half_diff[10:8]};
                    phase          <= SCALE;
                end

                SCALE: begin
                    dividend  <= 20'({product_high, 8'd0} + {3'd0, product_middle, 4'd0}
                                     + {7'd0, product_low}) << 1;
                    remainder <= 12'd0;
                    quotient  <= 9'd0;
                    bits      <= 5'd19;
                    phase     <= DIVIDE;
                end

                DIVIDE: begin
                    if (!trial_less[13]) begin
                        remainder <= trial_less[11:0];
                        quotient  <= {quotient[7:0], 1'b1};
                    end else begin
                        remainder <= trial[11:0];
                        quotient  <= {quotient[7:0], 1'b0};
                    end
                    dividend <= {dividend[18:0], 1'b0};
                    bits     <= bits - 5'd1;
                    if (bits == 5'd0) begin
                        phase <= WAIT;
                        timer <= 11'd0;
                    end
                end

                default:
                    // close on a zero crossing of the slow mode
                    if (close) begin
                        load_value <= {corrected, 8'h80};
                        phase      <= IDLE;
                        busy       <= 1'b0;
                        done       <= 1'b1;
                    end
            endcase
        end
    end

    // code for the bank register, for either decision
    function automatic logic [7:0] code(
        input logic d, input phase_t phase, input logic start, input logic expired,
        input logic [1:0] settle, input logic previous, input logic seen,
        input logic [7:0] fine, input logic [7:0] fast_code, input logic [7:0] slow_code,
        input logic [7:0] corrected
    );
        case (phase)
            IDLE: return start ? fast_code : fine;
            FAST: return expired ? BASE : (settle == 2'd0 && d != previous && seen) ? slow_code : fast_code;
            SLOW: return expired ? BASE : slow_code;
            WAIT: return (!previous && d || expired) ? corrected : slow_code;
            default: return slow_code;
        endcase
    endfunction

    assign fine_next[0] = code(1'b0, phase, start, expired, settle, previous, seen, fine,
                                 fast_code, slow_code, corrected);
    assign fine_next[1] = code(1'b1, phase, start, expired, settle, previous, seen, fine,
                                 fast_code, slow_code, corrected);

endmodule
