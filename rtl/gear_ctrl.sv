// Gear schedule and lock detection
`timescale 1ns/1ps

module gear_ctrl #(
    parameter logic [1:0] GEAR_RESET = 2'd0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       dec,
    input  logic [7:0] fine,
    input  logic [7:0] length0,
    input  logic [7:0] length1,
    input  logic [7:0] length2,
    input  logic [1:0] start_gear,
    input  logic       fallback,
    output logic [1:0] gear,
    output logic [1:0] gear_next [2],
    output logic       accumulate,
    output logic       handover,
    output logic [1:0] update_next,
    output logic       locked,
    output logic       fine_rail
);

    // 31 equal decisions: at 16 the DCO's own noise tripped false losses in gears 2 and 3 at ss and ff
    localparam logic [4:0] LOSS_RUN = 5'd31;
    localparam logic [6:0] RAIL_CYCLES = 7'd64;
    localparam logic [6:0] LOCK_CYCLES = 7'd64;
    localparam logic [8:0] WINDOW = 9'd16;

    logic [7:0] count, count_next;
    logic [8:0] count_inc;
    logic [1:0] changes;
    logic [1:0] changes_next [2];
    logic [4:0] same;
    logic [4:0] same_new [2];
    logic [7:0] count_kept [2];
    logic [1:0] changes_kept [2];
    logic [4:0] same_kept [2];
    logic [6:0] lock_next [2];
    logic       previous, fallback_q, pair;
    logic [6:0] rail, lock;
    logic       finished;
    logic [1:0] loss;

    // decision history
    function automatic logic [4:0] same_after(input logic d, input logic [4:0] same, input logic previous);
        if ((same != 5'd0) && (d == previous))
            return (same == LOSS_RUN) ? LOSS_RUN : same + 5'd1;
        return 5'd1;
    endfunction

    // Every register that follows dec is worked out for both decisions, so
    // that dec only selects, because dec arrives half a cycle late.
    for (genvar d = 0; d < 2; d++) begin : decision
        assign same_new[d] = same_after(d == 1, same, previous);
        assign loss[d] = !fallback && (gear >= 2'd2) && (same_new[d] == LOSS_RUN);

        // restart the counts in a new gear
        assign count_kept[d] = gear_next[d] != gear ? 8'd0 : count_next;
        assign changes_kept[d] = gear_next[d] != gear ? 2'd0 : changes_next[d];
        assign same_kept[d] = gear_next[d] != gear ? 5'd0 : same_new[d];

        assign lock_next[d] = gear == 2'd3 && same_new[d] != LOSS_RUN
                            ? ((lock == LOCK_CYCLES) ? lock : lock + 7'd1) : 7'd0;

        // the next edge closes a pair
        assign update_next[d] = run && gear[1] && !pair && gear_next[d] == gear;
    end


    // end of the current gear
    assign count_inc = {1'b0, count} + 9'd1;

    always_comb begin
        count_next = count + 8'd1;
        changes_next[0] = changes;
        changes_next[1] = changes;
        finished = 1'b0;
        case (gear)
            2'd0:
                if (changes == 2'd3) begin
                    finished = count_inc == {1'b0, length0};
                end else begin
                    count_next = 8'd0;
                    changes_next[0] = changes + {1'b0, (same != 5'd0) && previous};
                    changes_next[1] = changes + {1'b0, (same != 5'd0) && !previous};
                end
            2'd1: finished = count_inc == {1'b0, length1};
            2'd2: finished = count_inc == {1'b0, length2};
            default: count_next = 8'd0;
        endcase

        accumulate = (gear == 2'd2) && ({1'b0, count} + WINDOW >= {1'b0, length2});
        handover = (gear == 2'd2) && finished && (length2 >= 8'd16);

        for (int d = 0; d < 2; d++) begin

            if (!run)
                gear_next[d] = fallback ? 2'd3 : start_gear;
            else if (fallback)
                gear_next[d] = 2'd3;
            else if (fallback_q)
                gear_next[d] = 2'd1;
            // gear 0 pulls a relock's frequency error in within a few cycles; gear 1 rang for microseconds
            else if (loss[d])
                gear_next[d] = 2'd0;
            else if (finished && gear != 2'd3)
                gear_next[d] = gear + 2'd1;
            else
                gear_next[d] = gear;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear     <= GEAR_RESET;
            count    <= 8'd0;
            changes  <= 2'd0;
            same     <= 5'd0;
            previous <= 1'b0;
            fallback_q <= 1'b0;
            pair     <= 1'b0;
            rail     <= 7'd0;
            lock     <= 7'd0;
        end else if (!run) begin
            fallback_q <= fallback;
            gear     <= gear_next[dec];
            count    <= 8'd0;
            changes  <= 2'd0;
            same     <= 5'd0;
            previous <= 1'b0;
            pair     <= 1'b0;
            rail     <= 7'd0;
            lock     <= 7'd0;
        end else begin
            gear     <= gear_next[dec];
            previous <= dec;
            fallback_q <= fallback;
            pair     <= update_next[dec];

            count    <= count_kept[dec];
            changes  <= changes_kept[dec];
            same     <= same_kept[dec];

            // rail and lock counts
            if (fine == 8'd0 || fine == 8'd255)
                rail <= (rail == RAIL_CYCLES) ? rail : rail + 7'd1;
            else
                rail <= 7'd0;
            lock <= lock_next[dec];
        end
    end

    assign locked = lock == LOCK_CYCLES;
    assign fine_rail = rail == RAIL_CYCLES;

endmodule
