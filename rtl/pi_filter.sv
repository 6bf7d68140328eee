// PI loop filter
`timescale 1ns/1ps

module pi_filter #(
    parameter logic [15:0] INTEG_RESET = 16'd25600
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        dec,
    input  logic [16:0] kp [2],
    input  logic [16:0] ki [2],
    input  logic        load,
    input  logic [15:0] load_value,
    input  logic        accumulate,
    input  logic        handover,
    input  logic [7:0]  held_fine [2],
    input  logic [14:0] held_cells [2],
    output logic [7:0]  fine,
    output logic [7:0]  bank_next [2],
    output logic [14:0] cells_next [2],
    output logic [15:0] integ
);

    typedef struct packed {
        logic [15:0] integ;
        logic [19:0] sum;
        logic [7:0]  fine;
        logic [14:0] cells;
    } next_t;

    logic [19:0] sum;
    logic [7:0]  fine_next [2];
    logic [15:0] integ_next [2];
    logic [19:0] sum_next [2];

    function automatic logic [14:0] cells_of(input logic [7:0] code);
        for (int i = 0; i < 15; i++)
            cells_of[i] = code[7:4] > 4'(i);
    endfunction

    function automatic logic [7:0] clamp_code(input logic signed [11:0] value);
        return value < 0 ? 8'd0 : value > 12'sd255 ? 8'd255 : value[7:0];
    endfunction

    // Both decisions are worked out from registered operands, and dec only
    // selects between them, because dec arrives half a cycle late.
    function automatic next_t step(
        input logic d, input logic take, input logic hand, input logic [15:0] integ,
        input logic [19:0] sum, input logic [16:0] kp, input logic [16:0] ki,
        input logic load, input logic [15:0] load_value
    );
        logic signed [23:0] i, k, p, p16, s;
        logic signed [23:0] integ_step, direct, total, total_free, handed, handed_free;
        logic               low, high;
        logic [15:0]        integ_clamped, integ_handed;
        logic [7:0]         fine_direct, fine_handed;
        logic [11:0]        handed_code;
        next_t              result;

        i = {8'd0, integ};
        k = {7'd0, ki};
        p = {7'd0, kp};
        p16 = {3'd0, kp, 4'd0};
        s = {4'd0, sum};

        // The sums below share no partial sum, written in this order, so that
        // synthesis builds each as one carry-save tree and a single carry chain.

        // integral step and its clamp
        integ_step = d ? i - k : i + k;
        low = d && integ_step < 0;
        high = !d && |integ_step[17:16];
        integ_clamped = low ? 16'd0 : high ? 16'hffff : integ_step[15:0];

        // code without handover, rounded half up
        direct = d ? ((24'sd128 - p) - k) + i : ((p + 24'sd128) + k) + i;
        fine_direct = low ? 8'd0 : high ? 8'd255 : clamp_code(12'(direct >>> 8));

        // handover sum, carried past 20 bits
        total_free = d ? (s - k) + i : (s + i) + k;
        total = low ? s : high ? s + 24'sh00ffff : total_free;
        integ_handed = total[19:4];

        // handover code, with the shift folded into one sum
        handed_free = d ? (((s + 24'sd2048) - p16) - k) + i : (((p16 + 24'sd2048) + s) + i) + k;
        handed = low ? (s - p16) + 24'sd2048 : high ? (s + p16) + 24'sd67583 : handed_free;
        handed_code = 12'(handed >>> 12) - {3'd0, total[20], 8'd0};
        fine_handed = clamp_code(handed_code);

        result.integ = load ? load_value : hand ? integ_handed : integ_clamped;
        result.fine = load ? load_value[15:8] : hand ? fine_handed : fine_direct;

        // Decode the cells ahead of the selects, to keep the decoder off the
        // end of the path.
        result.cells = load ? cells_of(load_value[15:8])
                     : hand ? cells_of(fine_handed) : cells_of(fine_direct);
        result.sum = take ? total[19:0] : 20'd0;
        return result;
    endfunction

    for (genvar d = 0; d < 2; d++) begin : decision
        next_t result;

        assign result = step(d == 1, accumulate, handover, integ, sum, kp[d], ki[d], load, load_value);
        assign integ_next[d] = result.integ;
        assign sum_next[d] = result.sum;

        // next code; the bank register takes the held code from outside, one select from the register
        assign fine_next[d] = !run ? (load ? load_value[15:8] : integ[15:8]) : result.fine;
        assign bank_next[d] = !run ? held_fine[d] : result.fine;
        assign cells_next[d] = !run ? held_cells[d] : result.cells;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ <= INTEG_RESET;
            fine  <= INTEG_RESET[15:8];
            sum   <= 20'd0;
        end else if (!run) begin
            integ <= load ? load_value : integ;
            fine  <= fine_next[dec];
            sum   <= 20'd0;
        end else begin
            integ <= integ_next[dec];
            fine  <= fine_next[dec];
            sum   <= sum_next[dec];
        end
    end

endmodule
