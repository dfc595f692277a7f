// Idle entry and exit
`timescale 1ns / 1ps

module idle_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       request,
    input  logic       allowed,
    input  logic [7:0] settle,
    output logic       clk_en,
    output logic       bias_en,
    output logic       idle,
    output logic       load
);

    typedef enum logic [1:0] {
        RUN,
        STOP,
        SLEEP,
        WAKE
    } state_t;

    state_t     state;
    logic [7:0] count;

    // Stop the slicer clocks a word clock before the bias, and on exit
    // start the clocks only after the bias has settled.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= RUN;
            count   <= '0;
            clk_en  <= 1'b1;
            bias_en <= 1'b1;
        end else begin
            case (state)
                RUN: begin
                    if (request && allowed) begin
                        state  <= STOP;
                        clk_en <= 1'b0;
                    end
                end

                STOP: begin
                    state   <= SLEEP;
                    bias_en <= 1'b0;
                end

                SLEEP: begin
                    if (!request) begin
                        state   <= WAKE;
                        bias_en <= 1'b1;
                        count   <= settle;
                    end
                end

                default: begin
                    if (count <= 8'd1) begin
                        state  <= RUN;
                        clk_en <= 1'b1;
                    end else begin
                        count <= count - 8'd1;
                    end
                end
            endcase
        end
    end

    assign idle = (state != RUN);

    // reload the CTLE code while its tails are off
    assign load = (state == SLEEP);

endmodule
