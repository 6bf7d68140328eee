// pll_ctrl in manual mode against pll_core
`timescale 1ns/1ps

module tb_manual;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        dec = 1'b0;
    logic        run = 1'b0;
    logic        we = 1'b0;
    logic [4:0]  addr = 5'd0;
    logic [15:0] wdata = 16'd0, ctrl_wdata;
    logic [15:0] core_rdata, ctrl_rdata;
    logic [7:0]  core_fine, ctrl_fine;
    logic [4:0]  core_coarse, core_preset, ctrl_coarse, ctrl_preset;
    logic [1:0]  core_gear, ctrl_gear;
    logic        core_locked, core_rail, ctrl_locked, ctrl_rail;
    logic [14:0] fine_cells;
    logic [3:0]  fine_low;
    logic        bias_en, div_rst_n, cal_fail;

    string  stimulus_path;
    integer stimulus, fields, cycles, errors;
    integer next_run, next_dec, next_we, next_addr, next_wdata;

    pll_core core (
        .clk(clk), .rst_n(rst_n), .dec(dec), .run(run),
        .addr(addr), .wdata(wdata), .we(we), .rdata(core_rdata),
        .fine(core_fine), .coarse(core_coarse), .preset(core_preset),
        .gear(core_gear), .locked(core_locked), .fine_rail(core_rail)
    );

    // keep the manual bit set through every mode write
    assign ctrl_wdata = addr == 5'h0b ? wdata | 16'h0008 : wdata;

    pll_ctrl #(.INTEG_LOAD(16'd25600), .MANUAL(1'b1)) ctrl (
        .clk(clk), .rst_n(rst_n), .dec(dec), .div(1'b0), .run(run),
        .addr(addr), .wdata(ctrl_wdata), .we(we), .rdata(ctrl_rdata),
        .bias_en(bias_en), .div_rst_n(div_rst_n), .preset(ctrl_preset), .coarse(ctrl_coarse),
        .fine_cells(fine_cells), .fine_low(fine_low), .gear(ctrl_gear),
        .locked(ctrl_locked), .fine_rail(ctrl_rail), .cal_fail(cal_fail)
    );

    assign ctrl_fine = {4'($countones(fine_cells)), fine_low};

    always #5 clk = ~clk;

    task automatic compare;
        logic [15:0] mask;
        mask = addr == 5'h0b ? 16'hfff7 : addr >= 5'h14 ? 16'h0000 : 16'hffff;
        if (ctrl_fine !== core_fine || ctrl_coarse !== core_coarse || ctrl_preset !== core_preset
            || ctrl_gear !== core_gear || ctrl_locked !== core_locked || ctrl_rail !== core_rail
            || (ctrl_rdata & mask) !== (core_rdata & mask)) begin
            if (errors < 10)
                $display("tb_manual: edge %0d differs, fine %0d/%0d gear %0d/%0d rdata %h/%h",
                         cycles, ctrl_fine, core_fine, ctrl_gear, core_gear, ctrl_rdata, core_rdata);
            errors = errors + 1;
        end
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "tb_manual: give +stimulus=FILE");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "tb_manual: cannot open %s", stimulus_path);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        cycles = 0;
        errors = 0;
        forever begin
            fields = $fscanf(stimulus, "%d %d %d %d %d\n", next_run, next_dec, next_we, next_addr, next_wdata);
            if (fields != 5)
                break;
            run = next_run[0];
            dec = next_dec[0];
            we = next_we[0];
            addr = next_addr[4:0];
            wdata = next_wdata[15:0];
            #1 compare();
            @(posedge clk);
            #1 compare();
            cycles = cycles + 1;
            @(negedge clk);
        end
        if (cycles == 0)
            $display("tb_manual: FAIL, no stimulus");
        else if (errors == 0)
            $display("tb_manual: PASS, %0d edges agree", cycles);
        else
            $display("tb_manual: FAIL, %0d checks differ", errors);
        $finish;
    end

endmodule
