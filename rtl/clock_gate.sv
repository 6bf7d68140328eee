// Integrated clock gate
`timescale 1ns/1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gclk)
    );
`else
    logic open;

    // enable latched while the clock is low
    always_latch
        if (!clk)
            open = enable;

    assign gclk = clk && open;
`endif

endmodule
