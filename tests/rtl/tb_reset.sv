// Reset test of the cosimulation wrapper
`timescale 1ns/1ps

module tb_reset;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        dec = 1'b0;
    logic        run = 1'b0;
    logic [31:0] out_vec;
    integer      errors = 0;
    integer      seed = 7;

    pll_cosim #(.INTEG_LOAD(25664), .START_GEAR(2)) dut (
        .in_vec({clk, rst_n, dec, run}),
        .out_vec(out_vec)
    );

    always #5 clk = ~clk;

    task automatic check(input string when);
        if ($isunknown(out_vec)) begin
            $display("tb_reset: unknown output %b %s", out_vec, when);
            errors = errors + 1;
        end
    endtask

    initial begin
        // assert reset with the other inputs unknown
        dec = 1'bx;
        run = 1'bx;
        #1 rst_n = 1'b0;
        #1 check("in reset");
        repeat (3) @(negedge clk) check("in reset");
        dec = 1'b0;
        run = 1'b0;
        rst_n = 1'b1;
        repeat (4) @(negedge clk) check("after release");
        // code 100: six cells on, low bits 4
        if (out_vec[31:13] !== ~{15'b000000000111111, 4'd4} || out_vec[2:1] !== 2'd2) begin
            $display("tb_reset: wrong reset values %b", out_vec);
            errors = errors + 1;
        end

        // run with toggling decisions
        run = 1'b1;
        repeat (100) begin
            @(negedge clk);
            dec = $random(seed) & 1;
            check("while running");
        end
        if (errors == 0)
            $display("tb_reset: PASS, no unknown output bit");
        else
            $display("tb_reset: FAIL, %0d checks saw unknown bits", errors);
        $finish;
    end

endmodule
