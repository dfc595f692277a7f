// Byte training and capture logic
`timescale 1ns / 1ps

module byte_ctrl (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [7:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    output logic [15:0]  reg_rdata,
    input  logic         up_rise,
    input  logic         up_fall,
    output logic [4:0]   tune_cap,
    output logic [4:0]   ctle_cap,
    output logic [2:0]   preset,
    output logic         half,
    output logic [6:0]   dly,
    output logic [1:0]   \force ,
    output logic [255:0] thr,
    output logic [7:0]   slip,
    output logic [7:0]   swap,
    output logic         clk_en,
    output logic         bias_en,
    output logic         pattern,
    input  logic [127:0] word,
    input  logic [7:0]   wclk_rx,
    input  logic [7:0]   wclk_q,
    output logic [127:0] rx_word,
    output logic         rx_valid,
    output logic         done,
    output logic         fail,
    output logic [3:0]   fail_code
);

    // Count the load two quarters after wclk_rx, and group the loads where
    // wclk_rx enters the first quarter, clear of both capture edges.
    localparam int LOAD_LAG = 2;

    logic         start;
    logic         recapture;
    logic         idle_request;
    logic [7:0]   settle;
    logic [7:0]   settle_half;
    logic [11:0]  timeout;
    logic         idle;
    logic         idle_load;
    logic         busy;
    logic [3:0]   step;
    logic [7:0]   fail_dq;

    logic         tune_en;
    logic         tune_load;
    logic         tune_done;
    logic         tune_fail;
    logic [1:0]   tune_pressed;
    logic [4:0]   rise_code;
    logic [4:0]   fall_code;

    logic         sequencer_decide;
    logic         align_decide;
    logic         decided;
    logic         falling;
    logic [1:0]   byte_quarter;
    logic [15:0]  quarters;
    logic         spread_fail;
    logic [7:0]   spread_dq;

    logic         check_clear;
    logic         check_keep;
    logic [1:0]   condition;
    logic [7:0]   bad_seed;
    logic [7:0]   error_even;
    logic [7:0]   error_odd;

    logic         group_start;
    logic         align_start;
    logic         align_clear;
    logic         align_done;
    logic         align_fail;
    logic [7:0]   align_fail_dq;
    logic [31:0]  slips;
    logic         grouped;

    logic [1:0]   dfe_force;
    logic [6:0]   window_low;
    logic [6:0]   window_high;
    logic [223:0] residuals;

    assign \force = dfe_force;

    register_block registers (
        .clk          (clk),
        .rst_n        (rst_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .start        (start),
        .recapture    (recapture),
        .half         (half),
        .idle_request (idle_request),
        .settle       (settle),
        .settle_half  (settle_half),
        .timeout      (timeout),
        .done         (done),
        .fail         (fail),
        .busy         (busy),
        .idle         (idle),
        .rx_valid     (rx_valid),
        .falling      (falling),
        .byte_quarter (byte_quarter),
        .fail_code    (fail_code),
        .step         (step),
        .fail_dq      (fail_dq),
        .tune_cap     (tune_cap),
        .ctle_cap     (ctle_cap),
        .tune_done    (tune_done),
        .tune_pressed (tune_pressed),
        .rise_code    (rise_code),
        .fall_code    (fall_code),
        .dly          (dly),
        .preset       (preset),
        .dfe_force    (dfe_force),
        .pattern      (pattern),
        .window_low   (window_low),
        .window_high  (window_high),
        .swap         (swap),
        .slips        (slips),
        .quarters     (quarters),
        .thr          (thr),
        .residuals    (residuals)
    );

    // Replica loop and the CTLE code register
    tune_ctrl tune (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (tune_en),
        .up_rise   (up_rise),
        .up_fall   (up_fall),
        .load      (tune_load || idle_load),
        .cap       (tune_cap),
        .code      (ctle_cap),
        .fail      (tune_fail),
        .done      (tune_done),
        .rise_code (rise_code),
        .fall_code (fall_code),
        .pressed   (tune_pressed)
    );

    word_capture #(
        .LOAD_LAG (LOAD_LAG)
    ) capture (
        .clk          (clk),
        .rst_n        (rst_n),
        .word         (word),
        .wclk_rx      (wclk_rx),
        .wclk_q       (wclk_q),
        .decide       (sequencer_decide || align_decide || (recapture && !busy)),
        .hold         (idle),
        .grouped      (grouped),
        .rx_word      (rx_word),
        .rx_valid     (rx_valid),
        .decided      (decided),
        .falling      (falling),
        .byte_quarter (byte_quarter),
        .quarters     (quarters),
        .spread_fail  (spread_fail),
        .spread_dq    (spread_dq)
    );

    // one PRBS7 checker a DQ
    for (genvar dq = 0; dq < 8; dq++) begin : lane
        prbs7_checker prbs_check (
            .clk         (clk),
            .rst_n       (rst_n),
            .clear       (check_clear),
            .keep        (check_keep),
            .valid       (rx_valid),
            .word        (rx_word[dq*16 +: 16]),
            .swap        (swap[dq]),
            .condition   (condition),
            .seeded      (),
            .bad_seed    (bad_seed[dq]),
            .error_even  (error_even[dq]),
            .error_odd   (error_odd[dq])
        );
    end

    word_align #(
        .GROUP_QUARTER (2'(LOAD_LAG))
    ) align (
        .clk          (clk),
        .rst_n        (rst_n),
        .group_start  (group_start),
        .align_start  (align_start),
        .clear        (align_clear),
        .decided      (decided),
        .rx_valid     (rx_valid),
        .rx_word      (rx_word),
        .quarters     (quarters),
        .decide       (align_decide),
        .slip         (slip),
        .swap         (swap),
        .slips        (slips),
        .grouped      (grouped),
        .done         (align_done),
        .fail         (align_fail),
        .fail_dq      (align_fail_dq)
    );

    // Idle waits for a training in progress to end, and counts the bias wake in the mode's own word clocks
    idle_ctrl power (
        .clk     (clk),
        .rst_n   (rst_n),
        .request (idle_request),
        .allowed (!busy),
        .settle  (half ? settle_half : settle),
        .clk_en  (clk_en),
        .bias_en (bias_en),
        .idle    (idle),
        .load    (idle_load)
    );

    training_sequencer sequencer (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start && !idle),
        .timeout       (timeout),
        .tune_en       (tune_en),
        .tune_load     (tune_load),
        .tune_done     (tune_done),
        .tune_fail     (tune_fail),
        .tune_pressed  (tune_pressed),
        .decide        (sequencer_decide),
        .decided       (decided),
        .rx_valid      (rx_valid),
        .spread_fail   (spread_fail),
        .spread_dq     (spread_dq),
        .check_clear   (check_clear),
        .check_keep    (check_keep),
        .condition     (condition),
        .bad_seed      (bad_seed),
        .error_even    (error_even),
        .error_odd     (error_odd),
        .group_start   (group_start),
        .align_start   (align_start),
        .align_clear   (align_clear),
        .align_done    (align_done),
        .align_fail    (align_fail),
        .align_fail_dq (align_fail_dq),
        .preset        (preset),
        .dly           (dly),
        .dfe_force     (dfe_force),
        .thr           (thr),
        .pattern       (pattern),
        .window_low    (window_low),
        .window_high   (window_high),
        .residuals     (residuals),
        .busy          (busy),
        .done          (done),
        .fail          (fail),
        .fail_code     (fail_code),
        .fail_dq       (fail_dq),
        .step          (step)
    );

endmodule
