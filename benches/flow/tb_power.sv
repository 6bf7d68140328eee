// Locked activity of the routed logic
`timescale 1ns/1ps

module tb_power;

    localparam real PERIOD = 10.0;
    localparam int  WINDOW = 2000;
    localparam int  SETTLE = 500;
    localparam int  LOCK_LIMIT = 4000;
    // DCO phase per fine step and reference period, 312 kHz over 10 ns at 3.2 GHz
    localparam real STEP_PS = 0.975;
    // fine code of the target frequency, between two codes
    localparam real TARGET = 137.3;
    // detector noise, rms
    parameter real NOISE_PS = 1.0;
    localparam logic [4:0] A_MODE = 5'h0b;

    logic        clk = 1'b0, rst_n = 1'b0, dec = 1'b0, div = 1'b0, run = 1'b0, we = 1'b0;
    logic [4:0]  addr = 5'd0;
    logic [15:0] wdata = 16'd0;
    logic [15:0] rdata;
    logic        bias_en, div_rst_n, locked, fine_rail, cal_fail;
    logic [4:0]  preset, coarse;
    logic [14:0] fine_cells;
    logic [3:0]  fine_low;
    logic [1:0]  gear;

    real         phase_ps = 0.0;
    int          seed = 1;
    int          edges = 0;
    int          unlocked_edges = 0, wrong_gear_edges = 0, dec_changes = 0;
    int          code_low = 255, code_high = 0;
    logic        window = 1'b0, dec_before = 1'b0;

    pll_ctrl dut (
        .clk(clk), .rst_n(rst_n), .dec(dec), .div(div), .run(run), .addr(addr), .wdata(wdata), .we(we),
        .rdata(rdata), .bias_en(bias_en), .div_rst_n(div_rst_n), .preset(preset), .coarse(coarse),
        .fine_cells(fine_cells), .fine_low(fine_low), .gear(gear), .locked(locked), .fine_rail(fine_rail),
        .cal_fail(cal_fail)
    );

    always #(PERIOD / 2) clk = !clk;

    function automatic int code_of(input logic [14:0] cells, input logic [3:0] low);
        int count = 0;
        for (int i = 0; i < 15; i++)
            count += cells[i];
        return 16 * count + low;
    endfunction

    // plant: phase advances by the code error, the detector decides its sign
    always @(posedge clk) begin
        real code, noise;
        edges <= edges + 1;
        code = code_of(fine_cells, fine_low);
        if (run)
            phase_ps = phase_ps + (code - TARGET) * STEP_PS;
        noise = NOISE_PS * $dist_normal(seed, 0, 1000) / 1000.0;
        @(negedge clk);
        // The detector's retiming flop is clocked on the falling edge.
        #0.5 dec = phase_ps + noise > 0.0;
    end

    // In lock the divided clock runs at the reference frequency, so the
    // counter's divided-clock domain toggles as it does on the chip.
    always @(posedge clk) begin
        #1.0 div = div_rst_n;
        #(PERIOD / 2) div = 1'b0;
    end

    // Host writes, launched 2 ns after the edge
    task automatic write(input logic [4:0] address, input logic [15:0] value);
        @(posedge clk);
        #2.0 we = 1'b1; addr = address; wdata = value;
        @(posedge clk);
        #2.0 we = 1'b0; addr = 5'd0; wdata = 16'd0;
    endtask

    // window checks and activity
    always @(posedge clk)
        if (window) begin
            int code;
            if (locked !== 1'b1)
                unlocked_edges++;
            if (gear !== 2'd3)
                wrong_gear_edges++;
            dec_changes += dec != dec_before;
            dec_before = dec;
            code = code_of(fine_cells, fine_low);
            code_low = code < code_low ? code : code_low;
            code_high = code > code_high ? code : code_high;
        end

    initial begin
        int run_edge;

        repeat (4) @(posedge clk);
        #5.0 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // Manual mode skips the bias wait, the band search and the alignment.
        // Once locked, the filter and the gear logic run as in automatic mode.
        write(A_MODE, 16'h0008);
        @(posedge clk);
        #2.0 run = 1'b1;

        run_edge = edges;
        while (locked !== 1'b1) begin
            @(posedge clk);
            if (edges - run_edge > LOCK_LIMIT)
                $fatal(1, "tb_power: no lock within %0d edges", LOCK_LIMIT);
        end
        $display("tb_power: locked %0d edges after run", edges - run_edge);

        // Start the dump between edges, so that the window holds exactly WINDOW periods.
        repeat (SETTLE) @(posedge clk);
        #3.5;
        $dumpfile("locked.vcd");
        $dumpvars(0, dut);
        dec_before = dec;
        window = 1'b1;
        repeat (WINDOW) @(posedge clk);
        #3.5;
        $dumpflush;
        $display("tb_power: window %0d edges from %0.1f ns to %0.1f ns", WINDOW, $realtime - WINDOW * PERIOD,
                 $realtime);
        $display("tb_power: edges out of lock %0d, out of gear 3 %0d", unlocked_edges, wrong_gear_edges);
        $display("tb_power: dec changed on %0d edges, fine code %0d to %0d", dec_changes, code_low, code_high);
        if (unlocked_edges != 0 || wrong_gear_edges != 0)
            $fatal(1, "tb_power: the window left lock");
        $finish;
    end

endmodule
