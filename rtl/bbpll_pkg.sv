// Loop logic defaults
`timescale 1ns/1ps

package bbpll_pkg;

    // gear gains, 8.8 fine steps
    localparam logic [15:0] KP0 = 16'h1000;
    localparam logic [15:0] KI0 = 16'h0100;
    localparam logic [15:0] KP1 = 16'h0400;
    localparam logic [15:0] KI1 = 16'h0020;
    localparam logic [15:0] KP2 = 16'h00D0;
    localparam logic [15:0] KI2 = 16'h000E;
    localparam logic [15:0] KP3 = 16'h0050;
    localparam logic [15:0] KI3 = 16'h0008;

    // gear lengths, reference edges
    localparam logic [7:0] LENGTH0 = 8'd16;
    localparam logic [7:0] LENGTH1 = 8'd32;
    localparam logic [7:0] LENGTH2 = 8'd32;

    // sequencer
    localparam logic [15:0] BIAS_WAIT = 16'd12000;
    localparam logic [7:0]  AID_OFFSET = 8'd62;
    localparam logic [7:0]  MID_CODE = 8'd128;
    localparam logic [15:0] COUNT_TARGET = 16'd2048;

endpackage
