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
    output logic       accumulate,
    output logic       handover,
    output logic       loss,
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
    logic [1:0] changes, changes_next;
    logic [4:0] same, same_new;
    logic       previous, fallback_q;
    logic [6:0] rail, lock;
    logic       change, finished;
    logic [1:0] gear_next;

    // decision history
    always_comb begin
        change = (same != 5'd0) && (dec != previous);
        if ((same != 5'd0) && (dec == previous))
            same_new = (same == LOSS_RUN) ? LOSS_RUN : same + 5'd1;
        else
            same_new = 5'd1;
    end

    assign loss = !fallback && (gear >= 2'd2) && (same_new == LOSS_RUN);

    // end of the current gear
    assign count_inc = {1'b0, count} + 9'd1;

    always_comb begin
        count_next = count + 8'd1;
        changes_next = changes;
        finished = 1'b0;
        case (gear)
            2'd0:
                if (changes == 2'd3) begin
                    finished = count_inc == {1'b0, length0};
                end else begin
                    count_next = 8'd0;
                    changes_next = changes + {1'b0, change};
                end
            2'd1: finished = count_inc == {1'b0, length1};
            2'd2: finished = count_inc == {1'b0, length2};
            default: count_next = 8'd0;
        endcase

        accumulate = (gear == 2'd2) && ({1'b0, count} + WINDOW >= {1'b0, length2}) && !loss;
        handover = (gear == 2'd2) && finished && !loss && (length2 >= 8'd16);

        if (fallback)
            gear_next = 2'd3;
        else if (fallback_q)
            gear_next = 2'd1;
        // gear 0 pulls a relock's frequency error in within a few cycles; gear 1 rang for microseconds
        else if (loss)
            gear_next = 2'd0;
        else if (finished && gear != 2'd3)
            gear_next = gear + 2'd1;
        else
            gear_next = gear;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear     <= GEAR_RESET;
            count    <= 8'd0;
            changes  <= 2'd0;
            same     <= 5'd0;
            previous <= 1'b0;
            fallback_q <= 1'b0;
            rail     <= 7'd0;
            lock     <= 7'd0;
        end else if (!run) begin
            fallback_q <= fallback;
            gear     <= fallback ? 2'd3 : start_gear;
            count    <= 8'd0;
            changes  <= 2'd0;
            same     <= 5'd0;
            previous <= 1'b0;
            rail     <= 7'd0;
            lock     <= 7'd0;
        end else begin
            gear     <= gear_next;
            previous <= dec;
            fallback_q <= fallback;

            // restart the counts in a new gear
            if (gear_next != gear) begin
                count   <= 8'd0;
                changes <= 2'd0;
                same    <= 5'd0;
            end else begin
                count   <= count_next;
                changes <= changes_next;
                same    <= same_new;
            end

            // rail and lock counts
            if (fine == 8'd0 || fine == 8'd255)
                rail <= (rail == RAIL_CYCLES) ? rail : rail + 7'd1;
            else
                rail <= 7'd0;
            if (gear == 2'd3 && same_new != LOSS_RUN)
                lock <= (lock == LOCK_CYCLES) ? lock : lock + 7'd1;
            else
                lock <= 7'd0;
        end
    end

    assign locked = lock == LOCK_CYCLES;
    assign fine_rail = rail == RAIL_CYCLES;

endmodule
