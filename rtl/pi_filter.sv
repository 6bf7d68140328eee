// PI loop filter
`timescale 1ns/1ps

module pi_filter #(
    parameter logic [15:0] INTEG_RESET = 16'd25600
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        dec,
    input  logic [15:0] kp,
    input  logic [15:0] ki,
    input  logic        load,
    input  logic [15:0] load_value,
    input  logic        accumulate,
    input  logic        handover,
    output logic [7:0]  fine,
    output logic [7:0]  fine_d,
    output logic [15:0] integ
);

    logic signed [17:0] integ_step;
    logic [15:0]        integ_clamped;
    logic [19:0]        sum, sum_next;
    logic [15:0]        integ_next;
    logic signed [18:0] proportional;
    logic signed [10:0] rounded;
    logic [7:0]         fine_next;

    // integral path
    assign integ_step = dec ? $signed({2'b00, integ}) - $signed({2'b00, ki})
                            : $signed({2'b00, integ}) + $signed({2'b00, ki});
    assign integ_clamped = integ_step < 0 ? 16'd0
                         : integ_step > 18'sd65535 ? 16'hffff
                         : integ_step[15:0];
    assign sum_next = sum + {4'd0, integ_clamped};
    assign integ_next = load ? load_value : handover ? sum_next[19:4] : integ_clamped;

    // proportional path, rounded half up
    assign proportional = dec ? $signed({3'b000, integ_next}) - $signed({3'b000, kp})
                              : $signed({3'b000, integ_next}) + $signed({3'b000, kp});
    assign rounded = 11'((proportional + 19'sd128) >>> 8);
    assign fine_next = load ? integ_next[15:8]
                     : rounded < 0 ? 8'd0
                     : rounded > 11'sd255 ? 8'd255
                     : rounded[7:0];

    // next code, also taken by the bank register
    assign fine_d = !run ? (load ? load_value[15:8] : integ[15:8]) : fine_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ <= INTEG_RESET;
            fine  <= INTEG_RESET[15:8];
            sum   <= 20'd0;
        end else if (!run) begin
            integ <= load ? load_value : integ;
            fine  <= fine_d;
            sum   <= 20'd0;
        end else begin
            integ <= integ_next;
            fine  <= fine_d;
            sum   <= accumulate ? sum_next : 20'd0;
        end
    end

endmodule
