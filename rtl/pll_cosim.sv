// Cosimulation wrapper
`timescale 1ns/1ps

module pll_cosim #(
    parameter INTEG_LOAD = 25600,
    parameter COARSE = 16,
    parameter START_GEAR = 0,
    parameter FALLBACK = 0,
    parameter PRESET = 0,
    parameter KP2 = 256,
    parameter KI2 = 16
) (
    input  logic [3:0]  in_vec,
    output logic [21:0] out_vec
);

    logic       clk, rst_n, dec, run;
    logic [7:0] fine;
    logic [4:0] coarse, preset;
    logic [1:0] gear;
    logic       locked, fine_rail;
    logic [15:0] rdata;

    assign {clk, rst_n, dec, run} = in_vec;

    pll_core #(
        .INTEG_LOAD(16'(INTEG_LOAD)),
        .COARSE(5'(COARSE)),
        .START_GEAR(2'(START_GEAR)),
        .FALLBACK(1'(FALLBACK)),
        .PRESET(5'(PRESET)),
        .KP2(16'(KP2)),
        .KI2(16'(KI2))
    ) core (
        .clk(clk),
        .rst_n(rst_n),
        .dec(dec),
        .run(run),
        .addr(5'd0),
        .wdata(16'd0),
        .we(1'b0),
        .rdata(rdata),
        .fine(fine),
        .coarse(coarse),
        .preset(preset),
        .gear(gear),
        .locked(locked),
        .fine_rail(fine_rail)
    );

    // bank bits pass through one inverter each
    assign out_vec = {~fine, ~coarse, preset, gear, locked, fine_rail};

endmodule
