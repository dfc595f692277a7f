// Byte logic testbench top
`timescale 1ns / 1ps

module byte_tb;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [7:0]   reg_addr = '0;
    logic [15:0]  reg_wdata = '0;
    logic         reg_we = 1'b0;
    logic [15:0]  reg_rdata;
    logic         up_rise = 1'b0;
    logic         up_fall = 1'b0;
    logic [4:0]   tune_cap;
    logic [4:0]   ctle_cap;
    logic [2:0]   preset;
    logic         half;
    logic [6:0]   dly;
    logic [1:0]   dfe_force;
    logic [255:0] thr;
    logic [7:0]   slip;
    logic [7:0]   swap;
    logic         clk_en;
    logic         bias_en;
    logic         pattern;
    logic [127:0] word = '0;
    logic [7:0]   wclk_rx = '0;
    logic [7:0]   wclk_q = '0;
    logic [127:0] rx_word;
    logic         rx_valid;
    logic         done;
    logic         fail;
    logic [3:0]   fail_code;

    // Period timing and the next period's waveforms, written by the bench
    integer       period_ps = 10000;
    logic         running = 1'b0;
    logic         go = 1'b0;
    logic [127:0] rx_rise_ps = '0;
    logic [127:0] q_rise_ps = '0;
    logic [127:0] change_ps = '0;
    logic [127:0] unstable_ps = '0;
    logic [127:0] word_next = '0;
    logic [127:0] word_garbage = '0;

    // outputs the model reads each period, and internal state the bench checks
    logic [41:0]  controls;
    logic [9:0]   monitor;

    byte_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .up_rise   (up_rise),
        .up_fall   (up_fall),
        .tune_cap  (tune_cap),
        .ctle_cap  (ctle_cap),
        .preset    (preset),
        .half      (half),
        .dly       (dly),
        .\force    (dfe_force),
        .thr       (thr),
        .slip      (slip),
        .swap      (swap),
        .clk_en    (clk_en),
        .bias_en   (bias_en),
        .pattern   (pattern),
        .word      (word),
        .wclk_rx   (wclk_rx),
        .wclk_q    (wclk_q),
        .rx_word   (rx_word),
        .rx_valid  (rx_valid),
        .done      (done),
        .fail      (fail),
        .fail_code (fail_code)
    );

    assign controls = {tune_cap, ctle_cap, preset, half, dly, dfe_force, slip, swap, clk_en, bias_en, pattern};
    assign monitor  = {dut.capture.falling, dut.step, dut.idle, dut.busy, done, fail, rx_valid};

    // Word clock. A stretch lengthens one low phase once, which steps the
    // word clock's phase against the strobe.
    integer       stretch_ps = 0;

    always begin
        #(period_ps / 2000.0);
        if (running && !clk && stretch_ps != 0) begin
            #(stretch_ps / 1000.0);
            stretch_ps = 0;
        end
        if (running) clk = ~clk;
    end

    // The bench writes a period's waveforms 1 ps after its rising edge
    for (genvar dq = 0; dq < 8; dq++) begin : lane
        real rx_at;
        real q_at;
        real change_at;
        real settle_at;
        real half_period;

        always @(go) begin
            half_period = period_ps / 2000.0;
            rx_at       = rx_rise_ps[dq*16 +: 16] / 1000.0 - 0.001;
            q_at        = q_rise_ps[dq*16 +: 16] / 1000.0 - 0.001;
            // Convert each field to real before the sum: 16-bit unsigned
            // arithmetic wraps a change within the unsettled half-width
            // after the edge to 65 ns, a few periods late.
            change_at   = $itor(change_ps[dq*16 +: 16]) / 1000.0 - $itor(unstable_ps[dq*16 +: 16]) / 1000.0 - 0.001;
            settle_at   = $itor(change_ps[dq*16 +: 16]) / 1000.0 + $itor(unstable_ps[dq*16 +: 16]) / 1000.0 - 0.001;
            if (rx_at < 0.0) rx_at = 0.0;
            if (q_at < 0.0) q_at = 0.0;
            if (change_at < 0.0) change_at = 0.0;
            if (settle_at < 0.0) settle_at = 0.0;

            // square waves, high for half a period from each rising edge
            if (rx_at < half_period - 0.001) begin
                wclk_rx[dq] <= #(rx_at) 1'b1;
                wclk_rx[dq] <= #(rx_at + half_period) 1'b0;
            end else begin
                wclk_rx[dq] <= #(rx_at - half_period) 1'b0;
                wclk_rx[dq] <= #(rx_at) 1'b1;
            end
            if (q_at < half_period - 0.001) begin
                wclk_q[dq] <= #(q_at) 1'b1;
                wclk_q[dq] <= #(q_at + half_period) 1'b0;
            end else begin
                wclk_q[dq] <= #(q_at - half_period) 1'b0;
                wclk_q[dq] <= #(q_at) 1'b1;
            end

            // unsettled bits around the change, then the word
            word[dq*16 +: 16] <= #(change_at) word_garbage[dq*16 +: 16];
            word[dq*16 +: 16] <= #(settle_at) word_next[dq*16 +: 16];
        end
    end

endmodule
