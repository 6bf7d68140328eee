// Logic bench top
`timescale 1ns/1ps

module tb_logic;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        dec;
    logic        run;
    logic [2:0]  div_pulses;
    logic        div = 1'b0;
    logic [4:0]  addr;
    logic [15:0] wdata;
    logic        we;
    logic [15:0] rdata;
    logic        bias_en, div_rst_n, locked, fine_rail, cal_fail;
    logic [4:0]  preset, coarse;
    logic [14:0] fine_cells;
    logic [3:0]  fine_low;
    logic [1:0]  gear;

    pll_ctrl dut (
        .clk(clk), .rst_n(rst_n), .dec(dec), .div(div), .run(run),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .bias_en(bias_en), .div_rst_n(div_rst_n), .preset(preset), .coarse(coarse),
        .fine_cells(fine_cells), .fine_low(fine_low), .gear(gear),
        .locked(locked), .fine_rail(fine_rail), .cal_fail(cal_fail)
    );

    // 100 MHz reference
    always #5 clk = ~clk;

    // The plant gives the number of divided edges in each reference period.
    // They are sent as short pulses in the second half of the period, where no
    // reference edge can race them.
    always @(negedge clk) begin
        #1;
        if (!$isunknown(div_pulses))
            repeat (div_pulses) begin
                div = 1'b1;
                #0.3 div = 1'b0;
                #0.3;
            end
    end

endmodule
