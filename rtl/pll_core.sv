// Filter, gears and registers
`timescale 1ns/1ps

module pll_core #(
    parameter logic [15:0] INTEG_LOAD = 16'd25600,
    parameter logic [4:0]  COARSE = 5'd16,
    parameter logic [1:0]  START_GEAR = 2'd0,
    parameter logic        FALLBACK = 1'b0,
    parameter logic [4:0]  PRESET = 5'd0,
    parameter logic [15:0] KP2 = bbpll_pkg::KP2,
    parameter logic [15:0] KI2 = bbpll_pkg::KI2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    input  logic        run,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [7:0]  fine,
    output logic [4:0]  coarse,
    output logic [4:0]  preset,
    output logic [1:0]  gear,
    output logic        locked,
    output logic        fine_rail
);

    logic [1:0]  reset_sync;
    logic        rst_sync_n;
    logic [15:0] kp [4];
    logic [15:0] ki [4];
    logic [7:0]  length0, length1, length2;
    logic [1:0]  start_gear;
    logic        fallback;
    logic [15:0] integ_load, integ, bias_wait;
    logic [7:0]  aid_offset, fine_d;
    logic        manual;
    logic        load, accumulate, handover, loss;

    // release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_sync_n = reset_sync[1];

    pll_regs #(
        .START_GEAR(START_GEAR),
        .FALLBACK(FALLBACK),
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
        .length0(length0),
        .length1(length1),
        .length2(length2),
        .start_gear(start_gear),
        .fallback(fallback),
        .coarse(coarse),
        .integ_load(integ_load),
        .load(load),
        .preset(preset),
        .bias_wait(bias_wait),
        .aid_offset(aid_offset),
        .manual(manual),
        .gear(gear),
        .locked(locked),
        .fine_rail(fine_rail),
        .cal_fail(1'b0),
        .state(3'd0),
        .fine(fine),
        .integ(integ),
        .found_coarse(5'd0),
        .found_preset(5'd0),
        .count(16'd0),
        .aided_code(8'd0)
    );

    gear_ctrl #(
        .GEAR_RESET(FALLBACK ? 2'd3 : START_GEAR)
    ) gears (
        .clk(clk),
        .rst_n(rst_sync_n),
        .run(run),
        .dec(dec),
        .fine(fine),
        .length0(length0),
        .length1(length1),
        .length2(length2),
        .start_gear(start_gear),
        .fallback(fallback),
        .gear(gear),
        .accumulate(accumulate),
        .handover(handover),
        .loss(loss),
        .locked(locked),
        .fine_rail(fine_rail)
    );

    pi_filter #(
        .INTEG_RESET(INTEG_LOAD)
    ) filter (
        .clk(clk),
        .rst_n(rst_sync_n),
        .run(run),
        .dec(dec),
        .kp(kp[gear]),
        .ki(ki[gear]),
        .load(load),
        .load_value(integ_load),
        .accumulate(accumulate),
        .handover(handover),
        .fine(fine),
        .fine_d(fine_d),
        .integ(integ)
    );

endmodule
