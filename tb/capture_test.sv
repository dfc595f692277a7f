// Word capture unit test
`timescale 1ns / 1ps

module capture_test;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         decide = 1'b0;
    logic [127:0] word = '0;
    logic [7:0]   wclk_rx = '0;
    logic [7:0]   wclk_q = '0;
    logic [127:0] rx_word;
    logic         rx_valid;
    logic         decided;
    logic         falling;
    logic [1:0]   byte_quarter;
    logic [15:0]  quarters;
    logic         spread_fail;
    logic [7:0]   spread_dq;
    int           errors = 0;

    word_capture #(
        .LOAD_LAG (2)
    ) dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .word         (word),
        .wclk_rx      (wclk_rx),
        .wclk_q       (wclk_q),
        .decide       (decide),
        .hold         (1'b0),
        .grouped      (1'b1),
        .rx_word      (rx_word),
        .rx_valid     (rx_valid),
        .decided      (decided),
        .falling      (falling),
        .byte_quarter (byte_quarter),
        .quarters     (quarters),
        .spread_fail  (spread_fail),
        .spread_dq    (spread_dq)
    );

    always #5 clk = ~clk;

    initial begin
        int         load [8];
        int         votes [4];
        int         best;
        int         majority;
        logic [7:0] far;

        $display("capture test: load quarters, majority, edge and spread for random divider levels");
        #12 rst_n = 1'b1;
        for (int trial = 0; trial < 2000; trial++) begin
            wclk_rx = 8'($urandom);
            wclk_q  = 8'($urandom);

            // quarter of wclk_rx from the pair, two quarters on for the load
            for (int k = 0; k < 4; k++)
                votes[k] = 0;
            for (int dq = 0; dq < 8; dq++) begin
                load[dq] = (wclk_rx[dq] ? (wclk_q[dq] ? 2 : 3) : (wclk_q[dq] ? 1 : 0)) + 2;
                load[dq] = load[dq] % 4;
                votes[load[dq]]++;
            end
            majority = 0;
            best     = votes[0];
            for (int k = 1; k < 4; k++) begin
                if (votes[k] > best) begin
                    majority = k;
                    best     = votes[k];
                end
            end
            for (int dq = 0; dq < 8; dq++)
                far[dq] = ((load[dq] - majority + 4) % 4) == 2;

            // decide and compare
            @(negedge clk) decide = 1'b1;
            @(negedge clk) decide = 1'b0;
            repeat (6) @(negedge clk);
            if (byte_quarter !== 2'(majority) || spread_dq !== far || spread_fail !== |far
                    || falling !== (majority == 0 || majority == 3) || rx_valid !== !(|far)) begin
                errors++;
                $display("rx %b, q %b: quarter %0d, far %b, falling %b; %0d, %b expected",
                         wclk_rx, wclk_q, byte_quarter, spread_dq, falling, majority, far);
            end
            for (int dq = 0; dq < 8; dq++)
                if (quarters[dq*2 +: 2] !== 2'(load[dq]))
                    errors++;
        end
        $display("capture_errors = %0d", errors);
        $finish;
    end

endmodule
