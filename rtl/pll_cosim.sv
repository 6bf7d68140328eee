// Cosimulation wrapper
`timescale 1ns/1ps

module pll_cosim #(
    parameter INTEG_LOAD = 25600,
    parameter COARSE = 16,
    parameter START_GEAR = 0,
    parameter FALLBACK = 0,
    parameter PRESET = 0,
    parameter KP2 = 208,
    parameter KI2 = 14
) (
    input  logic [3:0]  in_vec,
    output logic [31:0] out_vec
);

    logic        clk, rst_n, dec, run;
    logic [14:0] fine_cells;
    logic [3:0]  fine_low;
    logic [4:0]  coarse, preset;
    logic [1:0]  gear;
    logic        locked, fine_rail, cal_fail, bias_en, div_rst_n;
    logic [15:0] rdata;

    assign {clk, rst_n, dec, run} = in_vec;

    // manual mode: codes and start value from the parameters
    pll_ctrl #(
        .INTEG_LOAD(16'(INTEG_LOAD)),
        .COARSE(5'(COARSE)),
        .START_GEAR(2'(START_GEAR)),
        .FALLBACK(1'(FALLBACK)),
        .MANUAL(1'b1),
        .PRESET(5'(PRESET)),
        .KP2(16'(KP2)),
        .KI2(16'(KI2))
    ) ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .dec(dec),
        .div(1'b0),
        .run(run),
        .addr(5'd0),
        .wdata(16'd0),
        .we(1'b0),
        .rdata(rdata),
        .bias_en(bias_en),
        .div_rst_n(div_rst_n),
        .preset(preset),
        .coarse(coarse),
        .fine_cells(fine_cells),
        .fine_low(fine_low),
        .gear(gear),
        .locked(locked),
        .fine_rail(fine_rail),
        .cal_fail(cal_fail)
    );

    // Each bank bit passes through one kit inverter. The vector stays at 32
    // bits because d_cosim with Icarus hangs on a wider one.
    assign out_vec = {~fine_cells, ~fine_low, ~coarse, preset, gear, locked};

endmodule
