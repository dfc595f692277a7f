// Error flags against error counts
module miter (
    input logic        clk,
    input logic        rst_n,
    input logic        clear,
    input logic        valid,
    input logic [15:0] word,
    input logic        swap,
    input logic [1:0]  condition
);
    logic seeded_old, bad_old, seeded_new, bad_new, error_even, error_odd;
    logic [7:0] errors_even, errors_odd;
    prbs7_checker_count old_checker (.clk, .rst_n, .clear, .valid, .word, .swap, .condition,
        .seeded(seeded_old), .bad_seed(bad_old), .errors_even, .errors_odd);
    prbs7_checker new_checker (.clk, .rst_n, .clear, .keep(1'b0), .valid, .word, .swap, .condition,
        .seeded(seeded_new), .bad_seed(bad_new), .error_even, .error_odd);
    logic started = 1'b0;
    always_ff @(posedge clk) started <= 1'b1;
    always_comb begin
        if (!started) assume (!rst_n);
        if (started) begin
            assert (seeded_old == seeded_new);
            assert (old_checker.state == new_checker.state);
            assert (bad_old == bad_new);
            assert ((errors_even == 8'd0) == !error_even);
            assert ((errors_odd == 8'd0) == !error_odd);
            assert (seeded_old || errors_even == 8'd0);
            assert (seeded_old || errors_odd == 8'd0);
        end
    end
endmodule
