// PLL logic top and sequencer
`timescale 1ns/1ps

module pll_ctrl #(
    parameter logic [15:0] INTEG_LOAD = {bbpll_pkg::MID_CODE, 8'h00},
    parameter logic [4:0]  COARSE = 5'd16,
    parameter logic [1:0]  START_GEAR = 2'd0,
    parameter logic        FALLBACK = 1'b0,
    parameter logic        MANUAL = 1'b0,
    parameter logic [4:0]  PRESET = 5'd0,
    parameter logic [15:0] KP2 = bbpll_pkg::KP2,
    parameter logic [15:0] KI2 = bbpll_pkg::KI2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    input  logic        div,
    input  logic        run,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic        bias_en,
    output logic        div_rst_n,
    output logic [4:0]  preset,
    output logic [4:0]  coarse,
    output logic [14:0] fine_cells,
    output logic [3:0]  fine_low,
    output logic [1:0]  gear,
    output logic        locked,
    output logic        fine_rail,
    output logic        cal_fail
);

    typedef enum logic [2:0] {
        IDLE, BIAS, SEARCH, ALIGN, AIDED, TRACK, LOCKED, FAIL
    } state_t;

    localparam logic [7:0] MID = bbpll_pkg::MID_CODE;
    localparam logic [1:0] GEAR_RESET = FALLBACK ? 2'd3 : START_GEAR;

    // A paired gear starts on the first edge of a pair, as after a held loop.
    function automatic logic [16:0] gain_reset(input logic integral);
        case (GEAR_RESET)
            2'd0: return {1'b0, integral ? bbpll_pkg::KI0 : bbpll_pkg::KP0};
            2'd1: return {1'b0, integral ? bbpll_pkg::KI1 : bbpll_pkg::KP1};
            default: return integral ? 17'd0 : 17'h00080;
        endcase
    endfunction

    state_t      state;
    logic [1:0]  reset_sync;
    logic        rst_sync_n;
    logic [15:0] bias_timer;
    logic        tracking, loop_run, divider_on;

    logic [15:0] kp [4];
    logic [15:0] ki [4];
    logic [15:0] kp_next [4];
    logic [15:0] ki_next [4];
    logic [1:0]  gear_next [2];
    logic [16:0] gain_kp [2];
    logic [16:0] gain_ki [2];
    logic        dec_q, dec_gear, dec_code, dec_bank, hold_q, dir_q;
    logic [1:0]  update_next;
    logic [7:0]  length0, length1, length2;
    logic [1:0]  start_gear;
    logic        fallback, manual;
    logic [4:0]  reg_coarse, reg_preset;
    logic [15:0] integ_load, bias_wait;
    logic [7:0]  aid_offset;
    logic        reg_load;

    logic        filter_load;
    logic        accumulate, handover;
    logic [15:0] filter_load_value, integ;
    logic [7:0]  filter_fine;
    logic [7:0]  held_fine [2];
    logic [14:0] held_cells [2];

    logic        search_start, count_start, count_done, count_busy;
    logic [15:0] count;
    logic [4:0]  search_coarse;
    logic        search_busy, search_done, search_fail;

    logic        align_start, align_busy, align_done;
    logic [4:0]  align_preset;

    logic        aided_start_pulse, aided_busy, aided_done;
    logic [7:0]  aided_fine;
    logic [7:0]  aided_fine_next [2];
    logic [15:0] aided_load_value;

    logic [7:0]  fine;
    logic [7:0]  fine_next [2];
    logic [14:0] cells_next [2];
    logic [4:0]  coarse_d;

    // release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_sync_n = reset_sync[1];

    // sequencer
    assign tracking = state == TRACK || state == LOCKED;
    assign loop_run = manual ? run : tracking;
    assign divider_on = manual || state != IDLE && state != BIAS;
    assign search_start = state == BIAS && bias_timer == 16'd0;
    assign align_start = state == SEARCH && search_done;
    assign aided_start_pulse = state == ALIGN && align_done && fallback;
    assign cal_fail = search_fail;

    // Gears 0 and 1 take the decision one edge later, through dec_q. On the
    // first edge of a pair in gears 2 and 3 the filter repeats the step of
    // the edge before, with its direction dir_q and no integral gain, so
    // that the code holds. dec_gear drives the gear schedule, dec_code the
    // filter and dec_bank the bank register, which takes the aided start's
    // code on dec itself. Each reaches dec through one mux.
    assign dec_gear = gear[1] ? dec : dec_q;
    assign dec_code = hold_q || !gear[1] ? (hold_q ? dir_q : dec_q) : dec;
    assign dec_bank = (manual || tracking) && (hold_q || !gear[1]) ? (hold_q ? dir_q : dec_q) : dec;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state      <= IDLE;
            bias_timer <= 16'd0;
            bias_en    <= 1'b0;
        end else if (manual) begin
            state   <= IDLE;
            bias_en <= 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    state      <= BIAS;
                    bias_timer <= bias_wait;
                    bias_en    <= 1'b1;
                end
                BIAS:
                    if (bias_timer == 16'd0)
                        state <= SEARCH;
                    else
                        bias_timer <= bias_timer - 16'd1;
                SEARCH:
                    if (search_fail)
                        state <= FAIL;
                    else if (search_done)
                        state <= ALIGN;
                ALIGN:
                    if (align_done && fallback)
                        state <= AIDED;
                    else if (align_done)
                        state <= TRACK;
                AIDED:
                    if (aided_done)
                        state <= TRACK;
                TRACK:
                    if (locked)
                        state <= LOCKED;
                LOCKED:
                    if (!locked)
                        state <= TRACK;
                default: ;
            endcase
        end
    end

    pll_regs #(
        .START_GEAR(START_GEAR),
        .FALLBACK(FALLBACK),
        .MANUAL(MANUAL),
        .COARSE(COARSE),
        .INTEG_LOAD(INTEG_LOAD),
        .PRESET(PRESET),
        .KP2(KP2),
        .KI2(KI2)
    ) regs (
        .clk(clk),
        .rst_n(rst_sync_n),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .kp(kp),
        .ki(ki),
        .kp_next(kp_next),
        .ki_next(ki_next),
        .length0(length0),
        .length1(length1),
        .length2(length2),
        .start_gear(start_gear),
        .fallback(fallback),
        .manual(manual),
        .coarse(reg_coarse),
        .integ_load(integ_load),
        .load(reg_load),
        .preset(reg_preset),
        .bias_wait(bias_wait),
        .aid_offset(aid_offset),
        .gear(gear),
        .locked(locked),
        .fine_rail(fine_rail),
        .cal_fail(cal_fail),
        .state(state),
        .fine(fine),
        .integ(integ),
        .found_coarse(search_coarse),
        .found_preset(align_preset),
        .count(count),
        .aided_code(aided_load_value[15:8])
    );

    freq_counter counter (
        .clk(clk),
        .rst_n(rst_sync_n),
        .div(div),
        .active(search_busy),
        .start(count_start),
        .busy(count_busy),
        .done(count_done),
        .count(count)
    );

    band_search #(
        .TARGET(bbpll_pkg::COUNT_TARGET),
        .COARSE_RESET(COARSE)
    ) search (
        .clk(clk),
        .rst_n(rst_sync_n),
        .start(search_start),
        .count_done(count_done),
        .count(count),
        .count_start(count_start),
        .coarse(search_coarse),
        .busy(search_busy),
        .done(search_done),
        .fail(search_fail)
    );

    align #(
        .PRESET_RESET(PRESET)
    ) aligner (
        .clk(clk),
        .rst_n(rst_sync_n),
        .start(align_start),
        .dec(dec),
        .divider_on(divider_on),
        .preset(align_preset),
        .div_rst_n(div_rst_n),
        .busy(align_busy),
        .done(align_done)
    );

    aided_start #(
        .BASE(MID)
    ) aid (
        .clk(clk),
        .rst_n(rst_sync_n),
        .start(aided_start_pulse),
        .dec(dec),
        .offset(aid_offset),
        .fine(aided_fine),
        .fine_next(aided_fine_next),
        .load_value(aided_load_value),
        .busy(aided_busy),
        .done(aided_done)
    );

    gear_ctrl #(
        .GEAR_RESET(GEAR_RESET)
    ) gears (
        .clk(clk),
        .rst_n(rst_sync_n),
        .run(loop_run),
        .dec(dec_gear),
        .fine(filter_fine),
        .length0(length0),
        .length1(length1),
        .length2(length2),
        .start_gear(start_gear),
        .fallback(fallback),
        .gear(gear),
        .gear_next(gear_next),
        .accumulate(accumulate),
        .handover(handover),
        .update_next(update_next),
        .locked(locked),
        .fine_rail(fine_rail)
    );

    // Register the gains that the next edge takes, one pair for each
    // decision of that edge, so that the gear select stays off the filter's
    // adders. In a paired gear the edge that closes a pair takes twice the
    // gear's gains when its decision repeats the first one and none when it
    // does not. The first edge of a pair repeats the proportional gain of
    // the edge before and takes no integral gain. After a held loop it steps
    // half a step down, which gives the held code, the floor of I.
    logic [16:0] kp_now;
    logic [1:0]  held_next;

    assign kp_now = !loop_run ? 17'h00080 : dec_code ? gain_kp[1] : gain_kp[0];

    for (genvar d = 0; d < 2; d++) begin : next_edge
        assign held_next[d] = gear_next[d][1] && !update_next[d];
    end

    for (genvar j = 0; j < 2; j++) begin : gain
        logic [16:0] kp_d [2];
        logic [16:0] ki_d [2];

        for (genvar d = 0; d < 2; d++) begin : decision
            logic [15:0] kp_gear, ki_gear;

            assign kp_gear = kp_next[gear_next[d]];
            assign ki_gear = ki_next[gear_next[d]];
            assign kp_d[d] = !gear_next[d][1] ? {1'b0, kp_gear}
                           : held_next[d] ? kp_now
                           : update_next[d] && d == j ? {kp_gear, 1'b0} : 17'd0;
            assign ki_d[d] = !gear_next[d][1] ? {1'b0, ki_gear}
                           : update_next[d] && d == j ? {ki_gear, 1'b0} : 17'd0;
        end

        always_ff @(posedge clk or negedge rst_sync_n) begin
            if (!rst_sync_n) begin
                gain_kp[j] <= gain_reset(1'b0);
                gain_ki[j] <= gain_reset(1'b1);
            end else begin
                gain_kp[j] <= kp_d[dec_gear];
                gain_ki[j] <= ki_d[dec_gear];
            end
        end
    end

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            dec_q  <= 1'b0;
            hold_q <= GEAR_RESET[1];
            dir_q  <= 1'b1;
        end else begin
            dec_q  <= dec;
            hold_q <= held_next[dec_gear];
            dir_q  <= dec_code || !loop_run;
        end
    end

    // filter start value: the register in manual mode, else the sequencer's
    assign filter_load = manual ? reg_load : !tracking;
    assign filter_load_value = manual ? integ_load
                             : state == AIDED ? aided_load_value : {MID, 8'h00};

    pi_filter #(
        .INTEG_RESET(INTEG_LOAD)
    ) filter (
        .clk(clk),
        .rst_n(rst_sync_n),
        .run(loop_run),
        .dec(dec_code),
        .kp(gain_kp),
        .ki(gain_ki),
        .load(filter_load),
        .load_value(filter_load_value),
        .accumulate(accumulate),
        .handover(handover),
        .fine(filter_fine),
        .held_fine(held_fine),
        .held_cells(held_cells),
        .bank_next(fine_next),
        .cells_next(cells_next),
        .integ(integ)
    );

    // Bank codes while the loop is held, for either decision: the filter's
    // held code in manual mode, else the sequencer's. The filter selects
    // them, so the code path ends in a single select.
    for (genvar d = 0; d < 2; d++) begin : decision
        logic [7:0] code;

        assign code = manual ? (filter_load ? filter_load_value[15:8] : integ[15:8])
                    : state == AIDED ? aided_fine_next[d] : MID;
        assign held_fine[d] = code;
        for (genvar i = 0; i < 15; i++)
            assign held_cells[d][i] = code[7:4] > 4'(i);
    end
    assign coarse_d = manual ? reg_coarse : search_coarse;
    assign preset = manual ? reg_preset : align_preset;

    // Every bank bit comes from this one register stage, so that all bits of a
    // code step switch on the same edge.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            fine       <= INTEG_LOAD[15:8];
            coarse     <= COARSE;
            fine_cells <= 15'((16'd1 << INTEG_LOAD[15:12]) - 16'd1);
            fine_low   <= INTEG_LOAD[11:8];
        end else begin
            fine       <= fine_next[dec_bank];
            coarse     <= coarse_d;
            fine_cells <= cells_next[dec_bank];
            fine_low   <= fine_next[dec_bank][3:0];
        end
    end

endmodule
