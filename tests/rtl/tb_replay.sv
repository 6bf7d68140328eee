// Stimulus replay bench for pll_ctrl in manual mode
`timescale 1ns/1ps

module tb_replay;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        dec = 1'b0;
    logic        run = 1'b0;
    logic        we = 1'b0;
    logic [4:0]  addr = 5'd0;
    logic [15:0] wdata = 16'd0;
    logic [15:0] rdata;
    logic [7:0]  fine;
    logic [4:0]  coarse, preset;
    logic [1:0]  gear;
    logic        locked, fine_rail;
    logic [14:0] fine_cells;
    logic [3:0]  fine_low;
    logic        bias_en, div_rst_n, cal_fail;

    string  stimulus_path, log_path;
    integer stimulus, log_file, fields, cycles;
    integer next_run, next_dec, next_we, next_addr, next_wdata;

    pll_ctrl #(.INTEG_LOAD(16'd25600), .MANUAL(1'b1)) dut (
        .clk(clk), .rst_n(rst_n), .dec(dec), .div(1'b0), .run(run),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .bias_en(bias_en), .div_rst_n(div_rst_n), .preset(preset), .coarse(coarse),
        .fine_cells(fine_cells), .fine_low(fine_low), .gear(gear),
        .locked(locked), .fine_rail(fine_rail), .cal_fail(cal_fail)
    );

    // fine code from the thermometer cells and the binary bits
    assign fine = {4'($countones(fine_cells)), fine_low};

    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("log=%s", log_path))
            $fatal(1, "tb_replay: give +stimulus=FILE +log=FILE");
        stimulus = $fopen(stimulus_path, "r");
        log_file = $fopen(log_path, "w");
        if (stimulus == 0 || log_file == 0)
            $fatal(1, "tb_replay: cannot open %s or %s", stimulus_path, log_path);

        // reset, then let the synchronizer release
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // replay one line an edge
        cycles = 0;
        forever begin
            fields = $fscanf(stimulus, "%d %d %d %d %d\n", next_run, next_dec, next_we, next_addr, next_wdata);
            if (fields != 5)
                break;
            run = next_run[0];
            dec = next_dec[0];
            we = next_we[0];
            addr = next_addr[4:0];
            wdata = next_wdata[15:0];
            @(posedge clk);
            #1 $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d %0d %0d", fine, gear, locked, fine_rail,
                         dut.integ, coarse, preset, rdata);
            cycles = cycles + 1;
            if (cycles % 2000 == 0)
                $display("tb_replay: %0d cycles", cycles);
            @(negedge clk);
        end
        $display("tb_replay: replayed %0d cycles", cycles);
        $fclose(log_file);
        $finish;
    end

endmodule
