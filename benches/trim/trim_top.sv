// Threshold trim bench driver
`timescale 1ns / 1ps

// The slicer clocks, the data and the trip levels come from delays in this
// module, so that the clocks can stop wherever no decision is counted. It is
// bench code for d_cosim and is not synthesised.
module trim_top #(
    parameter real FIRST_NS = 72.0,
    parameter real LAST_NS  = 236.0,
    parameter real HOLD_NS  = 1000.0,
    parameter int  STEPS    = 7,
    parameter bit  RAMP     = 1'b0
) (
    input  logic       rst_n,
    input  logic       q_even_plus,
    input  logic       q_even_minus,
    input  logic       q_odd_plus,
    input  logic       q_odd_minus,
    output logic       clk,
    output logic       clkb,
    output logic       data,
    output logic       test,
    output logic [7:0] level_plus,
    output logic [7:0] level_minus,
    output logic [7:0] thr_even_plus,
    output logic [7:0] thr_even_minus,
    output logic [7:0] thr_odd_plus,
    output logic [7:0] thr_odd_minus,
    output logic [7:0] trip_even_plus,
    output logic [7:0] trip_even_minus,
    output logic [7:0] trip_odd_plus,
    output logic [7:0] trip_odd_minus,
    output logic       measure,
    output logic       done,
    output logic       fail,
    output logic       complete
);

    // Trip levels run from -16 mV to +16 mV about the middle of the eye, in
    // the deck's unit of 0.125 mV.
    localparam int SPAN = 128;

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
    logic [1:0]  opening;
    int          probes;
    int          windows;
    real         changed;
    int          below [4];
    int          above [4];
    int          trip [4];
    logic [3:0]  ones;
    int          middle [4];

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

    assign trip_even_plus  = 8'(trip[0]);
    assign trip_even_minus = 8'(trip[1]);
    assign trip_odd_plus   = 8'(trip[2]);
    assign trip_odd_minus  = 8'(trip[3]);

    assign done = &finished;
    assign fail = |failed;

    // Give the searches one clock edge, noting when it changes their codes
    task automatic step_search;
        if (start || pass_valid)
            changed = $realtime;
        tick = 1'b1;
        #0.5 tick = 1'b0;
        #0.5;
    endtask

    // Clock a warm-up cycle and two counted cycles, the even slicers on clk
    // and the odd slicers on clkb, each sent its bits 0 to 2 in turn. The
    // deck's d_cosim delay puts every output one clock period late, so a
    // decision is read one cycle later than the bench sent it.
    task automatic run_window(input logic [2:0] even_bits, input logic [2:0] odd_bits);
        for (int k = 0; k < 5; k++) begin
            clk  = k < 3;
            clkb = 1'b0;
            #0.312;
            if (k >= 3) begin
                errors[2] = errors[2] | (q_odd_plus != odd_bits[k - 2]);
                errors[3] = errors[3] | (q_odd_minus != odd_bits[k - 2]);
            end
            if (k < 3)
                data = odd_bits[k];
            #0.313;
            clk  = 1'b0;
            clkb = k < 3;
            #0.312;
            if (k >= 2 && k <= 3) begin
                errors[0] = errors[0] | (q_even_plus != even_bits[k - 1]);
                errors[1] = errors[1] | (q_even_minus != even_bits[k - 1]);
            end
            if (k < 2)
                data = even_bits[k + 1];
            #0.313;
        end
        clkb = 1'b0;
        windows = windows + 1;
    endtask

    // Clock one cycle at the eye's low level and one at each slicer's trip
    // level, the p slicers from level_plus and the n slicers from
    // level_minus, then read the second cycle's decisions with the clocks
    // stopped
    task automatic run_trip(input int even_plus, input int even_minus, input int odd_plus, input int odd_minus);
        for (int k = 0; k < 4; k++) begin
            clk  = k < 2;
            clkb = 1'b0;
            #0.312;
            if (k == 3) begin
                ones[2] = q_odd_plus;
                ones[3] = q_odd_minus;
            end
            if (k < 2) begin
                test        = k == 1;
                level_plus  = 8'(odd_plus);
                level_minus = 8'(odd_minus);
            end
            #0.313;
            clk  = 1'b0;
            clkb = k < 2;
            #0.312;
            if (k == 2) begin
                ones[0] = q_even_plus;
                ones[1] = q_even_minus;
            end
            test        = k == 0;
            level_plus  = 8'(even_plus);
            level_minus = 8'(even_minus);
            #0.313;
        end
        clkb = 1'b0;
    endtask

    // Clock the slicers without a pause at the levels that the earlier trip
    // ramp of this bench took, two cycles at -16 mV and then 2.5 mV a cycle
    // outside +-6 mV and 0.5 mV a cycle inside, and note the last level
    // decided 0 and the first decided 1 by each slicer
    task automatic run_ramp;
        int cycles;
        int level [48];
        cycles = 0;
        level[0] = -SPAN;
        level[1] = -SPAN;
        level[2] = -SPAN;
        cycles = 3;
        while (level[cycles - 1] < SPAN) begin
            level[cycles] = level[cycles - 1] + ((level[cycles - 1] < -48 || level[cycles - 1] >= 48) ? 20 : 4);
            cycles = cycles + 1;
        end
        for (int i = 0; i < 4; i++) begin
            below[i] = -SPAN - 1;
            above[i] = SPAN + 1;
        end
        test        = 1'b1;
        level_plus  = 8'(level[0]);
        level_minus = 8'(level[0]);
        for (int k = 0; k < cycles + 2; k++) begin
            clk  = k < cycles;
            clkb = 1'b0;
            #0.312;
            if (k >= 2 && above[2] > SPAN) begin
                if (q_odd_plus) above[2] = level[k - 2];
                else            below[2] = level[k - 2];
            end
            if (k >= 2 && above[3] > SPAN) begin
                if (q_odd_minus) above[3] = level[k - 2];
                else             below[3] = level[k - 2];
            end
            #0.313;
            clk  = 1'b0;
            clkb = k < cycles;
            #0.312;
            if (k >= 1 && k <= cycles && above[0] > SPAN) begin
                if (q_even_plus) above[0] = level[k - 1];
                else             below[0] = level[k - 1];
            end
            if (k >= 1 && k <= cycles && above[1] > SPAN) begin
                if (q_even_minus) above[1] = level[k - 1];
                else              below[1] = level[k - 1];
            end
            if (k + 1 < cycles) begin
                level_plus  = 8'(level[k + 1]);
                level_minus = 8'(level[k + 1]);
            end
            #0.313;
        end
        clkb = 1'b0;
        test = 1'b0;
    endtask

    initial begin
        reset_n     = 1'b1;
        clk         = 1'b0;
        clkb        = 1'b0;
        tick        = 1'b0;
        start       = 1'b0;
        pass_valid  = 1'b0;
        errors      = '0;
        data        = 1'b0;
        test        = 1'b0;
        level_plus  = '0;
        level_minus = '0;
        measure     = 1'b0;
        complete    = 1'b0;
        probes      = 0;
        windows     = 0;
        changed     = 0.0;
        for (int i = 0; i < 4; i++) begin
            below[i] = -SPAN;
            above[i] = SPAN;
            trip[i]  = 0;
        end

        // Reset and start the four searches once the deck releases rst_n
        wait (rst_n === 1'b1);
        #0.5 reset_n = 1'b0;
        #0.5 reset_n = 1'b1;
        start = 1'b1;
        step_search();
        start = 1'b0;
        $display("trim: searches started at %0.1f ns", $realtime);

        // Judge each probe on the decisions that the training sequencer
        // judges: the first comes 72 ns and the last 236 ns after the code
        // change. A window at each end stands for the decisions between them,
        // as the DAC moves one way while it settles. A probe on which every
        // busy search already failed needs no second window.
        while (|busy) begin
            // first counted bit of each phase by the sign of its code
            errors = '0;
            opening = {!code[23], !code[7]};
            data = !opening[0];
            #(changed + FIRST_NS - 1.25 - $realtime);
            run_window({!opening[0], opening[0], !opening[0]}, {!opening[1], opening[1], !opening[1]});
            if ((errors | ~busy) != 4'b1111) begin
                data = opening[0];
                #(changed + LAST_NS - 3.125 - $realtime);
                run_window({!opening[0], opening[0], opening[0]}, {!opening[1], opening[1], opening[1]});
            end
            $display("trim: probe %0d codes %0d %0d %0d %0d errors %b", probes + 1,
                     $signed(code[7:0]), $signed(code[15:8]), $signed(code[23:16]), $signed(code[31:24]), errors);
            pass_valid = 1'b1;
            step_search();
            pass_valid = 1'b0;
            step_search();
            probes = probes + 1;
        end

        for (int i = 0; i < 4; i++)
            $display("trim: slicer %0d passing codes %0d to %0d, code %0d, fail %0d",
                     i, $signed(low[i*8 +: 8]), $signed(high[i*8 +: 8]), $signed(code[i*8 +: 8]), failed[i]);
        $display("trim: %0d probes, %0d windows, searches done at %0.1f ns", probes, windows, $realtime);

        // Hold the found codes while the DACs settle
        data = 1'b0;
        #(changed + HOLD_NS - $realtime);
        measure = 1'b1;

        // Halve each slicer's trip interval, a decision 1 putting the trip
        // at or below the level tested
        for (int s = 0; s < STEPS; s++) begin
            for (int i = 0; i < 4; i++)
                middle[i] = (below[i] + above[i]) / 2;
            run_trip(middle[0], middle[1], middle[2], middle[3]);
            for (int i = 0; i < 4; i++) begin
                if (ones[i]) above[i] = middle[i];
                else         below[i] = middle[i];
            end
        end
        for (int i = 0; i < 4; i++) begin
            trip[i] = (below[i] + above[i]) / 2;
            $display("trim: slicer %0d trip between %0d and %0d eighths of a millivolt", i, below[i], above[i]);
        end

        // Compare with the trip of a slow ramp
        if (RAMP) begin
            run_ramp();
            for (int i = 0; i < 4; i++)
                $display("trim: slicer %0d ramp trip between %0d and %0d eighths of a millivolt", i, below[i], above[i]);
        end

        // let the trip bits settle before the deck reads them
        measure = 1'b0;
        #2 complete = 1'b1;
        $display("trim: trip measured at %0.1f ns", $realtime);
    end

endmodule
