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
        if (!rst_n) begin
            kp[0] <= KP0;  ki[0] <= KI0;
            kp[1] <= KP1;  ki[1] <= KI1;
            kp[2] <= KP2;  ki[2] <= KI2;
            kp[3] <= KP3;  ki[3] <= KI3;
            length0    <= LENGTH0;
            length1    <= LENGTH1;
            length2    <= LENGTH2;
            start_gear <= START_GEAR;
            fallback   <= FALLBACK;
            manual     <= MANUAL;
            coarse     <= COARSE;
            integ_load <= INTEG_LOAD;
            preset     <= PRESET;
            bias_wait  <= BIAS_WAIT;
            aid_offset <= AID_OFFSET;
            load       <= 1'b0;
        end else begin
            load <= we && addr == A_LOAD;
            for (int i = 0; i < 4; i++) begin
                kp[i] <= kp_next[i];
                ki[i] <= ki_next[i];
            end
            if (we) begin
                case (addr)
                    A_LENGTH0: length0 <= wdata[7:0];
                    A_LENGTH1: length1 <= wdata[7:0];
                    A_LENGTH2: length2 <= wdata[7:0];
                    A_MODE: begin
                        start_gear <= wdata[1:0];
                        fallback   <= wdata[2];
                        manual     <= wdata[3];
                    end
                    A_COARSE: coarse <= wdata[4:0];
                    A_PRESET: preset <= wdata[4:0];
                    A_LOAD_VALUE: integ_load <= wdata;
                    A_BIAS_WAIT: bias_wait <= wdata;
                    A_AID_OFFSET: aid_offset <= wdata[7:0];
                    default: ;
                endcase
            end
        end
    end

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
