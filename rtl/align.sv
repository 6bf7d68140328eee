// Divider preset search
`timescale 1ns/1ps

module align #(
    parameter logic [4:0] FIRST = 5'd0,
    parameter logic [4:0] PRESET_RESET = 5'd0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dec,
    input  logic       divider_on,
    output logic [4:0] preset,
    output logic       div_rst_n,
    output logic       busy,
    output logic       done
);

    typedef enum logic [1:0] {IDLE, HOLD, WAIT, FINAL} phase_t;

    phase_t     phase;
    logic       first_trial, first_dec, timer;
    logic [4:0] low, high, middle;
    logic [4:0] low_new [2];
    logic [4:0] high_new [2];
    logic [4:0] preset_new [2];
    logic       last [2];

    // bracket after a trial, for either decision
    assign middle = 5'((6'(low) + 6'(high)) >> 1);

    for (genvar d = 0; d < 2; d++) begin : decision
        logic [4:0] centre;

        assign low_new[d] = (d == 1) == first_dec ? middle : low;
        assign high_new[d] = (d == 1) == first_dec ? high : middle;
        assign centre = 5'((6'(low_new[d]) + 6'(high_new[d])) >> 1);
        assign last[d] = !(high_new[d] - low_new[d] > 5'd1);

        // keep the preset whose edge lags
        assign preset_new[d] = last[d] ? (first_dec ? FIRST - low_new[d] : FIRST + high_new[d])
                                       : (first_dec ? FIRST - centre : FIRST + centre);
    end

    // Each trial holds the divider for two edges, releases it at an edge r and
    // reads at r+2 the detector's decision taken at r+1.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            preset      <= PRESET_RESET;
            div_rst_n   <= 1'b0;
            first_trial <= 1'b0;
            first_dec   <= 1'b0;
            timer       <= 1'b0;
            low         <= 5'd0;
            high        <= 5'd16;
            busy        <= 1'b0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE:
                    if (start) begin
                        preset      <= FIRST;
                        div_rst_n   <= 1'b0;
                        first_trial <= 1'b1;
                        low         <= 5'd0;
                        high        <= 5'd16;
                        timer       <= 1'b1;
                        phase       <= HOLD;
                        busy        <= 1'b1;
                    end else begin
                        div_rst_n <= divider_on;
                    end

                HOLD:
                    if (timer) begin
                        timer <= 1'b0;
                    end else begin
                        div_rst_n <= 1'b1;
                        timer     <= 1'b1;
                        phase     <= WAIT;
                    end

                WAIT:
                    if (timer) begin
                        timer <= 1'b0;
                    end else begin
                        div_rst_n <= 1'b0;
                        timer     <= 1'b1;
                        phase     <= HOLD;
                        if (first_trial) begin
                            // step towards the aligned preset
                            first_trial <= 1'b0;
                            first_dec   <= dec;
                            preset      <= dec ? FIRST - 5'd8 : FIRST + 5'd8;
                        end else begin
                            low    <= low_new[dec];
                            high   <= high_new[dec];
                            preset <= preset_new[dec];
                            if (last[dec])
                                phase <= FINAL;
                        end
                    end

                default:
                    if (timer) begin
                        timer <= 1'b0;
                    end else begin
                        div_rst_n <= 1'b1;
                        busy      <= 1'b0;
                        done      <= 1'b1;
                        phase     <= IDLE;
                    end
            endcase
        end
    end

endmodule
