// Loop register block
`timescale 1ns/1ps

module pll_regs #(
    parameter logic [15:0] KP0 = bbpll_pkg::KP0,
    parameter logic [15:0] KI0 = bbpll_pkg::KI0,
    parameter logic [15:0] KP1 = bbpll_pkg::KP1,
    parameter logic [15:0] KI1 = bbpll_pkg::KI1,
    parameter logic [15:0] KP2 = bbpll_pkg::KP2,
    parameter logic [15:0] KI2 = bbpll_pkg::KI2,
    parameter logic [15:0] KP3 = bbpll_pkg::KP3,
    parameter logic [15:0] KI3 = bbpll_pkg::KI3,
    parameter logic [7:0]  LENGTH0 = bbpll_pkg::LENGTH0,
    parameter logic [7:0]  LENGTH1 = bbpll_pkg::LENGTH1,
    parameter logic [7:0]  LENGTH2 = bbpll_pkg::LENGTH2,
    parameter logic [1:0]  START_GEAR = 2'd0,
    parameter logic        FALLBACK = 1'b0,
    parameter logic        MANUAL = 1'b0,
    parameter logic [4:0]  COARSE = 5'd16,
    parameter logic [15:0] INTEG_LOAD = 16'd25600,
    parameter logic [4:0]  PRESET = 5'd0,
    parameter logic [15:0] BIAS_WAIT = bbpll_pkg::BIAS_WAIT,
    parameter logic [7:0]  AID_OFFSET = bbpll_pkg::AID_OFFSET
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [15:0] kp [4],
    output logic [15:0] ki [4],
    output logic [15:0] kp_next [4],
    output logic [15:0] ki_next [4],
    output logic [7:0]  length0,
    output logic [7:0]  length1,
    output logic [7:0]  length2,
    output logic [1:0]  start_gear,
    output logic        fallback,
    output logic        manual,
    output logic [4:0]  coarse,
    output logic [15:0] integ_load,
    output logic        load,
    output logic [4:0]  preset,
    output logic [15:0] bias_wait,
    output logic [7:0]  aid_offset,
    input  logic [1:0]  gear,
    input  logic        locked,
    input  logic        fine_rail,
    input  logic        cal_fail,
    input  logic [2:0]  state,
    input  logic [7:0]  fine,
    input  logic [15:0] integ,
    input  logic [4:0]  found_coarse,
    input  logic [4:0]  found_preset,
    input  logic [15:0] count,
    input  logic [7:0]  aided_code
);

    localparam logic [4:0] A_KP0 = 5'h00, A_KI0 = 5'h01, A_KP1 = 5'h02, A_KI1 = 5'h03;
    localparam logic [4:0] A_KP2 = 5'h04, A_KI2 = 5'h05, A_KP3 = 5'h06, A_KI3 = 5'h07;
    localparam logic [4:0] A_LENGTH0 = 5'h08, A_LENGTH1 = 5'h09, A_LENGTH2 = 5'h0a;
    localparam logic [4:0] A_MODE = 5'h0b, A_COARSE = 5'h0c, A_PRESET = 5'h0d;
    localparam logic [4:0] A_LOAD_VALUE = 5'h0e, A_LOAD = 5'h0f;
    localparam logic [4:0] A_STATUS = 5'h10, A_INTEG = 5'h11;
    localparam logic [4:0] A_BIAS_WAIT = 5'h12, A_AID_OFFSET = 5'h13;
    localparam logic [4:0] A_FOUND = 5'h14, A_COUNT = 5'h15, A_AIDED = 5'h16;

    // gains after the next edge
    always_comb begin
        for (int i = 0; i < 4; i++) begin
            kp_next[i] = we && addr == A_KP0 + 5'(2 * i) ? wdata : kp[i];
            ki_next[i] = we && addr == A_KI0 + 5'(2 * i) ? wdata : ki[i];
        end
    end

    // write port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            load <= 1'b0;
        else
            load <= we && addr == A_LOAD;
    end

    // Each word has a clock gate that opens on a write to its address. The
    // word keeps its hold in the data path as well, so a gate only removes
    // edges on which the word would hold.
    for (genvar i = 0; i < 4; i++) begin : gain
        localparam logic [15:0] KP_RESET = i == 0 ? KP0 : i == 1 ? KP1 : i == 2 ? KP2 : KP3;
        localparam logic [15:0] KI_RESET = i == 0 ? KI0 : i == 1 ? KI1 : i == 2 ? KI2 : KI3;
        logic        kp_clk, ki_clk;
        logic [15:0] kp_word, ki_word;

        clock_gate kp_gate (.clk(clk), .enable(we && addr == A_KP0 + 5'(2 * i)), .gclk(kp_clk));
        clock_gate ki_gate (.clk(clk), .enable(we && addr == A_KI0 + 5'(2 * i)), .gclk(ki_clk));

        always_ff @(posedge kp_clk or negedge rst_n)
            if (!rst_n)
                kp_word <= KP_RESET;
            else
                kp_word <= kp_next[i];

        always_ff @(posedge ki_clk or negedge rst_n)
            if (!rst_n)
                ki_word <= KI_RESET;
            else
                ki_word <= ki_next[i];

        assign kp[i] = kp_word;
        assign ki[i] = ki_word;
    end

    logic length0_clk, length1_clk, length2_clk, mode_clk, coarse_clk, preset_clk;
    logic integ_load_clk, bias_wait_clk, aid_offset_clk;

    clock_gate length0_gate (.clk(clk), .enable(we && addr == A_LENGTH0), .gclk(length0_clk));
    clock_gate length1_gate (.clk(clk), .enable(we && addr == A_LENGTH1), .gclk(length1_clk));
    clock_gate length2_gate (.clk(clk), .enable(we && addr == A_LENGTH2), .gclk(length2_clk));
    clock_gate mode_gate (.clk(clk), .enable(we && addr == A_MODE), .gclk(mode_clk));
    clock_gate coarse_gate (.clk(clk), .enable(we && addr == A_COARSE), .gclk(coarse_clk));
    clock_gate preset_gate (.clk(clk), .enable(we && addr == A_PRESET), .gclk(preset_clk));
    clock_gate integ_load_gate (.clk(clk), .enable(we && addr == A_LOAD_VALUE), .gclk(integ_load_clk));
    clock_gate bias_wait_gate (.clk(clk), .enable(we && addr == A_BIAS_WAIT), .gclk(bias_wait_clk));
    clock_gate aid_offset_gate (.clk(clk), .enable(we && addr == A_AID_OFFSET), .gclk(aid_offset_clk));

    always_ff @(posedge length0_clk or negedge rst_n)
        if (!rst_n)
            length0 <= LENGTH0;
        else if (we && addr == A_LENGTH0)
            length0 <= wdata[7:0];

    always_ff @(posedge length1_clk or negedge rst_n)
        if (!rst_n)
            length1 <= LENGTH1;
        else if (we && addr == A_LENGTH1)
            length1 <= wdata[7:0];

    always_ff @(posedge length2_clk or negedge rst_n)
        if (!rst_n)
            length2 <= LENGTH2;
        else if (we && addr == A_LENGTH2)
            length2 <= wdata[7:0];

    always_ff @(posedge mode_clk or negedge rst_n)
        if (!rst_n) begin
            start_gear <= START_GEAR;
            fallback   <= FALLBACK;
            manual     <= MANUAL;
        end else if (we && addr == A_MODE) begin
            start_gear <= wdata[1:0];
            fallback   <= wdata[2];
            manual     <= wdata[3];
        end

    always_ff @(posedge coarse_clk or negedge rst_n)
        if (!rst_n)
            coarse <= COARSE;
        else if (we && addr == A_COARSE)
            coarse <= wdata[4:0];

    always_ff @(posedge preset_clk or negedge rst_n)
        if (!rst_n)
            preset <= PRESET;
        else if (we && addr == A_PRESET)
            preset <= wdata[4:0];

    always_ff @(posedge integ_load_clk or negedge rst_n)
        if (!rst_n)
            integ_load <= INTEG_LOAD;
        else if (we && addr == A_LOAD_VALUE)
            integ_load <= wdata;

    always_ff @(posedge bias_wait_clk or negedge rst_n)
        if (!rst_n)
            bias_wait <= BIAS_WAIT;
        else if (we && addr == A_BIAS_WAIT)
            bias_wait <= wdata;

    always_ff @(posedge aid_offset_clk or negedge rst_n)
        if (!rst_n)
            aid_offset <= AID_OFFSET;
        else if (we && addr == A_AID_OFFSET)
            aid_offset <= wdata[7:0];

    // Register the read port, so that rdata changes one edge after addr and
    // the host's read path ends at a flop.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= 16'd0;
        else
            case (addr)
                A_KP0: rdata <= kp[0];
                A_KI0: rdata <= ki[0];
                A_KP1: rdata <= kp[1];
                A_KI1: rdata <= ki[1];
                A_KP2: rdata <= kp[2];
                A_KI2: rdata <= ki[2];
                A_KP3: rdata <= kp[3];
                A_KI3: rdata <= ki[3];
                A_LENGTH0: rdata <= {8'd0, length0};
                A_LENGTH1: rdata <= {8'd0, length1};
                A_LENGTH2: rdata <= {8'd0, length2};
                A_MODE: rdata <= {12'd0, manual, fallback, start_gear};
                A_COARSE: rdata <= {11'd0, coarse};
                A_PRESET: rdata <= {11'd0, preset};
                A_LOAD_VALUE: rdata <= integ_load;
                A_STATUS: rdata <= {fine, state, cal_fail, fine_rail, locked, gear};
                A_INTEG: rdata <= integ;
                A_BIAS_WAIT: rdata <= bias_wait;
                A_AID_OFFSET: rdata <= {8'd0, aid_offset};
                A_FOUND: rdata <= {3'd0, found_preset, 3'd0, found_coarse};
                A_COUNT: rdata <= count;
                A_AIDED: rdata <= {8'd0, aided_code};
                default: rdata <= 16'd0;
            endcase
    end

endmodule
