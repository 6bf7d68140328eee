// Divided clock counter
`timescale 1ns/1ps

module freq_counter #(
    parameter int WINDOW = 2048
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div,
    input  logic        active,
    input  logic        start,
    output logic        busy,
    output logic        done,
    output logic [15:0] count
);

    logic [15:0] div_count, div_gray;
    logic [15:0] sync1, sync2, now, base;
    logic [11:0] timer;
    logic        window_clk;

    // divided clock domain
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            div_count <= 16'd0;
            div_gray  <= 16'd0;
        end else begin
            div_count <= div_count + 16'd1;
            div_gray  <= (div_count + 16'd1) ^ ((div_count + 16'd1) >> 1);
        end
    end

    // Gray code to binary, as a prefix in four levels
    always_comb begin
        now = sync2 ^ (sync2 >> 1);
        now = now ^ (now >> 2);
        now = now ^ (now >> 4);
        now = now ^ (now >> 8);
    end

    // window in the reference domain
    // The synchronised count is read only at start and at the end of the
    // window, so it is clocked only while active, which must rise two edges
    // or more before start.
    clock_gate gate (.clk(clk), .enable(active || start || busy || done), .gclk(window_clk));

    always_ff @(posedge window_clk or negedge rst_n) begin
        if (!rst_n) begin
            sync1 <= 16'd0;
            sync2 <= 16'd0;
            base  <= 16'd0;
            timer <= 12'd0;
            busy  <= 1'b0;
            done  <= 1'b0;
            count <= 16'd0;
        end else begin
            sync1 <= div_gray;
            sync2 <= sync1;
            done  <= 1'b0;
            if (start) begin
                base  <= now;
                timer <= 12'(WINDOW - 1);
                busy  <= 1'b1;
            end else if (busy) begin
                if (timer == 12'd0) begin
                    count <= now - base;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end else begin
                    timer <= timer - 12'd1;
                end
            end
        end
    end

endmodule
