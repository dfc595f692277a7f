// Reset test of the byte logic
`timescale 1ns / 1ps

module reset_test;

    logic         clk = 1'b0;
    logic         rst_n = 1'b1;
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
    int           unknowns = 0;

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

    always #5 clk = ~clk;

    // count output bits that are x or z
    function automatic int count_unknown(input logic [1023:0] bits, input int width);
        int total = 0;
        for (int i = 0; i < width; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                total++;
        return total;
    endfunction

    task automatic check_outputs(input string when);
        int found;
        found = count_unknown(1024'(tune_cap), 5) + count_unknown(1024'(ctle_cap), 5)
              + count_unknown(1024'(preset), 3) + count_unknown(1024'(half), 1)
              + count_unknown(1024'(dly), 7) + count_unknown(1024'(dfe_force), 2)
              + count_unknown(1024'(thr), 256) + count_unknown(1024'(slip), 8)
              + count_unknown(1024'(swap), 8) + count_unknown(1024'(clk_en), 1)
              + count_unknown(1024'(bias_en), 1) + count_unknown(1024'(pattern), 1)
              + count_unknown(1024'(rx_word), 128) + count_unknown(1024'(rx_valid), 1)
              + count_unknown(1024'(done), 1) + count_unknown(1024'(fail), 1)
              + count_unknown(1024'(fail_code), 4);

        // read every register address
        for (int address = 0; address < 256; address++) begin
            reg_addr = 8'(address);
            #0.1;
            found += count_unknown(1024'(reg_rdata), 16);
        end
        reg_addr = '0;
        $display("%s: %0d unknown output bits", when, found);
        unknowns += found;
    endtask

    initial begin
        $display("reset test: asserting reset");
        #2 rst_n = 1'b0;
        #20 check_outputs("in reset");
        rst_n = 1'b1;
        $display("reset test: released, running four word clocks");
        repeat (4) @(posedge clk);
        #1 check_outputs("after release");
        $display("reset_unknowns = %0d", unknowns);
        if (unknowns != 0)
            $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
