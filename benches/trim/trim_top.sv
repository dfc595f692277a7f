// Threshold trim bench driver
`timescale 1ns / 1ps

// The slicer clocks and the data stream come from delays in this module, so
// that the clocks can stop while each new DAC code settles. It is bench code
// for d_cosim and is not synthesised.
module trim_top #(
    parameter real SETTLE_NS  = 40.0,
    parameter int  WARM       = 1,
    parameter int  COUNT      = 4,
    parameter real MEASURE_NS = 2200.0,
    parameter int  RAMP       = 36
) (
    input  logic       rst_n,
    input  logic       q_even_plus,
    input  logic       q_even_minus,
    input  logic       q_odd_plus,
    input  logic       q_odd_minus,
    output logic       clk,
    output logic       clkb,
    output logic       data,
    output logic [7:0] thr_even_plus,
    output logic [7:0] thr_even_minus,
    output logic [7:0] thr_odd_plus,
    output logic [7:0] thr_odd_minus,
    output logic       measure,
    output logic       done,
    output logic       fail
);

    // Bits for the even and odd slicers, from bit 0 on. Bits 1 to 4, the
    // counted ones after one warm-up cycle, hold two ones and two zeros for
    // each slicer, so every window tests both levels.
    localparam logic [7:0] EVEN_BITS = 8'b1011_0010;
    localparam logic [7:0] ODD_BITS  = 8'b1010_0110;

    logic        tick;
    logic        reset_n;
    logic        start;
    logic        pass_valid;
    logic [3:0]  errors;
    logic [3:0]  busy;
    logic [3:0]  finished;
    logic [3:0]  failed;
    logic [31:0] code;
    logic [31:0] dac;
    logic [31:0] low;
    logic [31:0] high;
    logic        even_bit;
    logic        odd_bit;
    logic        late;
    int          windows;

    // one search for each slicer, as the training sequencer sets it up
    for (genvar i = 0; i < 4; i++) begin : slicer
        threshold_search #(
            .LOW  (-127),
            .HIGH (127),
            .STEP (8)
        ) search (
            .clk        (tick),
            .rst_n      (reset_n),
            .start      (start),
            .pass_valid (pass_valid),
            .pass       (!errors[i]),
            .code       (code[i*8 +: 8]),
            .dac        (dac[i*8 +: 8]),
            .low        (low[i*8 +: 8]),
            .high       (high[i*8 +: 8]),
            .residual   (),
            .busy       (busy[i]),
            .done       (finished[i]),
            .fail       (failed[i])
        );
    end

    assign thr_even_plus  = dac[7:0];
    assign thr_even_minus = dac[15:8];
    assign thr_odd_plus   = dac[23:16];
    assign thr_odd_minus  = dac[31:24];

    assign done = &finished && !late;
    assign fail = |failed || late;

    // Give the searches one clock edge
    task automatic step_search;
        tick = 1'b1;
        #0.5 tick = 1'b0;
        #0.5;
    endtask

    // Clock the slicers for a number of cycles, bits launched between the
    // edges, and compare the decisions of cycles first to last with their
    // bits. The deck's d_cosim delay puts every output one clock period
    // late, so a decision is read one cycle later than the bench sent it.
    task automatic run_clocks(input int cycles, input int first, input int last, input logic hold);
        logic [63:0] even_sent;
        logic [63:0] odd_sent;
        for (int k = 0; k < cycles + 2; k++) begin
            clk  = k < cycles;
            clkb = 1'b0;
            #0.312;
            if (k >= first + 2 && k <= last + 2) begin
                errors[2] = errors[2] | (q_odd_plus != odd_sent[k - 2]);
                errors[3] = errors[3] | (q_odd_minus != odd_sent[k - 2]);
            end
            if (k < cycles) begin
                odd_bit     = hold ? 1'b0 : ODD_BITS[k % 8];
                odd_sent[k] = odd_bit;
                data        = odd_bit;
            end
            #0.313;
            clk  = 1'b0;
            clkb = k < cycles;
            #0.312;
            if (k >= first + 1 && k <= last + 1) begin
                errors[0] = errors[0] | (q_even_plus != even_sent[k - 1]);
                errors[1] = errors[1] | (q_even_minus != even_sent[k - 1]);
            end
            even_sent[k] = even_bit;
            if (k < cycles) begin
                even_bit = hold ? 1'b0 : EVEN_BITS[(k + 1) % 8];
                data     = even_bit;
            end
            #0.313;
        end
        clkb = 1'b0;
    endtask

    initial begin
        reset_n    = 1'b1;
        clk        = 1'b0;
        clkb       = 1'b0;
        tick       = 1'b0;
        start      = 1'b0;
        pass_valid = 1'b0;
        errors     = '0;
        even_bit   = EVEN_BITS[0];
        odd_bit    = 1'b0;
        data       = even_bit;
        measure    = 1'b0;
        late       = 1'b0;
        windows    = 0;

        // Reset and start the four searches once the deck releases rst_n
        wait (rst_n === 1'b1);
        #0.5 reset_n = 1'b0;
        #0.5 reset_n = 1'b1;
        start = 1'b1;
        step_search();
        start = 1'b0;
        $display("trim: searches started at %0.1f ns", $realtime);

        // Probe one code on every slicer per window
        while (|busy) begin
            errors   = '0;
            even_bit = EVEN_BITS[0];
            data     = even_bit;
            #(SETTLE_NS);
            run_clocks(WARM + COUNT, WARM, WARM + COUNT - 1, 1'b0);
            $display("trim: probe %0d codes %0d %0d %0d %0d errors %b", windows + 1,
                     $signed(code[7:0]), $signed(code[15:8]), $signed(code[23:16]), $signed(code[31:24]), errors);
            pass_valid = 1'b1;
            step_search();
            pass_valid = 1'b0;
            step_search();
            windows = windows + 1;
        end

        for (int i = 0; i < 4; i++)
            $display("trim: slicer %0d passing codes %0d to %0d, code %0d, fail %0d",
                     i, $signed(low[i*8 +: 8]), $signed(high[i*8 +: 8]), $signed(code[i*8 +: 8]), failed[i]);
        $display("trim: %0d probes, searches done at %0.1f ns", windows, $realtime);

        // Hold the found codes and the low level for the ramp
        if ($realtime > MEASURE_NS) begin
            late = 1'b1;
            $display("trim: searches ended after the ramp start");
        end else begin
            #(MEASURE_NS - $realtime);
        end
        measure  = 1'b1;
        even_bit = 1'b0;
        data     = 1'b0;
        run_clocks(RAMP, RAMP, 0, 1'b1);
        measure = 1'b0;
        $display("trim: ramp ended at %0.1f ns", $realtime);
    end

endmodule
