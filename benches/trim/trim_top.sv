// Threshold trim bench driver
`timescale 1ns / 1ps

// The training sequencer and the PRBS7 checkers run here as in the byte
// logic, up to the end of the p threshold search. DQ0's words come from the
// p slicers, DQ1's from the n slicers, whose input the deck inverts, with
// their decisions inverted and their codes negated, so that one search puts
// each n slicer at the code and the input levels of its own n search. The
// other DQs get the sent words. The slicer clocks, the data and the trip
// levels come from delays in this module, so that the clocks can stop
// wherever no decision is needed. It is bench code for d_cosim and is not
// synthesised.
module trim_top #(
    parameter real FIRST_NS  = 67.0,
    parameter real LAST_NS   = 236.0,
    parameter real HOLD_NS   = 1000.0,
    parameter real TICK_NS   = 0.2,
    parameter int  STEPS     = 7,
    parameter int  DLY_FIRST = 24,
    parameter int  DLY_LAST  = 104,
    parameter bit  RAMP      = 1'b0
) (
    input  logic       rst_n,
    input  logic       q_even_plus,
    input  logic       q_even_minus,
    input  logic       q_odd_plus,
    input  logic       q_odd_minus,
    output logic       clk,
    output logic       clkb,
    output logic       data,
    output logic       prev,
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

    // Words of a probe up to this many word clocks after a code change take
    // the decisions of the window at FIRST_NS, later ones those at LAST_NS
    localparam int EARLY_TICKS = 16;

    // Window streams, even and odd bits in turn after a 0, bit j of each
    // word the slicer's j-th sample and sample 0 the warm-up. In the full
    // stream each slicer meets every pair of previous and present bit; in
    // the search stream it meets both pairs after a 1 that the search counts.
    localparam logic [4:0] EVEN_FULL   = 5'b10100;
    localparam logic [4:0] ODD_FULL    = 5'b00110;
    localparam logic [4:0] EVEN_SEARCH = 5'b01010;
    localparam logic [4:0] ODD_SEARCH  = 5'b00110;
    localparam int FULL_CYCLES = 5;
    localparam int SEARCH_CYCLES = 4;

    localparam logic [3:0] STEP_DELAY = 4'd3;
    localparam logic [3:0] STEP_THRESHOLD_N = 4'd5;

    logic         tick;
    logic         reset_n;
    logic         start;
    logic [127:0] word;
    logic         check_clear;
    logic         check_keep;
    logic [1:0]   condition;
    logic [7:0]   bad_seed;
    logic [7:0]   error_even;
    logic [7:0]   error_odd;
    logic [6:0]   dly;
    logic [1:0]   dfe_force;
    logic [255:0] thr;
    logic [223:0] residuals;
    logic         trained_done;
    logic         trained_fail;
    logic [3:0]   fail_code;
    logic [3:0]   step;
    logic [6:0]   sent_state;
    logic [15:0]  sent_word;
    logic         sent_last;
    logic         decided_last;
    logic [3:0]   early [4];
    logic [3:0]   early_known [4];
    logic [3:0]   late [4];
    logic [3:0]   late_known [4];
    logic [3:0]   measured [4];
    logic [3:0]   known [4];
    logic [31:0]  slicer_codes;
    logic [31:0]  codes;
    logic         cleared;
    logic         clearing;
    logic         late_measured;
    int           ticks_since;
    int           changes;
    int           windows;
    int           skipped;
    real          changed;
    int           below [4];
    int           above [4];
    int           trip [4];
    logic [3:0]   ones;
    int           middle [4];

    // Training sequencer and checkers as byte_ctrl wires them, with the
    // tuning, grouping and alignment answered at once
    training_sequencer sequencer (
        .clk           (tick),
        .rst_n         (reset_n),
        .start         (start),
        .timeout       (12'd256),
        .tune_en       (),
        .tune_load     (),
        .tune_done     (1'b1),
        .tune_fail     (1'b0),
        .tune_pressed  (2'b00),
        .decide        (),
        .decided       (1'b1),
        .rx_valid      (1'b1),
        .spread_fail   (1'b0),
        .spread_dq     (8'h00),
        .check_clear   (check_clear),
        .check_keep    (check_keep),
        .condition     (condition),
        .bad_seed      (bad_seed),
        .error_even    (error_even),
        .error_odd     (error_odd),
        .group_start   (),
        .align_start   (),
        .align_clear   (),
        .align_done    (1'b1),
        .align_fail    (1'b0),
        .align_fail_dq (8'h00),
        .preset        (),
        .dly           (dly),
        .dfe_force     (dfe_force),
        .thr           (thr),
        .pattern       (),
        .window_low    (),
        .window_high   (),
        .residuals     (residuals),
        .busy          (),
        .done          (trained_done),
        .fail          (trained_fail),
        .fail_code     (fail_code),
        .fail_dq       (),
        .step          (step)
    );

    for (genvar dq = 0; dq < 8; dq++) begin : lane
        prbs7_checker prbs_check (
            .clk        (tick),
            .rst_n      (reset_n),
            .clear      (check_clear),
            .keep       (check_keep),
            .valid      (1'b1),
            .word       (word[dq*16 +: 16]),
            .swap       (1'b0),
            .condition  (condition),
            .seeded     (),
            .bad_seed   (bad_seed[dq]),
            .error_even (error_even[dq]),
            .error_odd  (error_odd[dq])
        );
    end

    // negated code, sign and magnitude, zero kept as the logic drives it
    function automatic logic [7:0] negated(input logic [7:0] code);
        return (code[6:0] == '0) ? 8'h00 : {!code[7], code[6:0]};
    endfunction

    // DQ0's p codes drive the p slicers, DQ1's p codes negated the n slicers
    assign slicer_codes = {negated(thr[32+16 +: 8]), thr[16 +: 8], negated(thr[32 +: 8]), thr[0 +: 8]};
    assign thr_even_plus  = slicer_codes[7:0];
    assign thr_even_minus = slicer_codes[15:8];
    assign thr_odd_plus   = slicer_codes[23:16];
    assign thr_odd_minus  = slicer_codes[31:24];

    assign trip_even_plus  = 8'(trip[0]);
    assign trip_even_minus = 8'(trip[1]);
    assign trip_odd_plus   = 8'(trip[2]);
    assign trip_odd_minus  = 8'(trip[3]);

    // PRBS7 words as the DRAM sends them
    prbs7 pattern (
        .state (sent_state),
        .word  (sent_word)
    );

    // whether the last window presented a slicer this previous and present
    // bit, and its decision
    function automatic logic [1:0] noted(input int slicer, input logic earlier, input logic present);
        if (ticks_since < EARLY_TICKS || !late_measured)
            return {early_known[slicer][{earlier, present}], early[slicer][{earlier, present}]};
        return {late_known[slicer][{earlier, present}], late[slicer][{earlier, present}]};
    endfunction

    // Build the next word of every DQ and give the logic one clock edge
    // half a period later. DQ0's bits are the p slicers' decisions and DQ1's
    // the n slicers' inverted, the even slicers in the even positions, each
    // as noted for the bit's previous and present value. A pair that the
    // window did not present is given as an error, so that no verdict can
    // rest on it. The sequencer keeps force at 01 up to the end of the p
    // search.
    task automatic step_logic;
        logic [15:0] sent;
        logic [15:0] plus_word;
        logic [15:0] minus_word;
        logic        earlier;
        logic [1:0]  plus;
        logic [1:0]  minus;
        logic        in_window;
        sent       = sent_word;
        sent_state = sent_word[15:9];
        for (int i = 0; i < 16; i++) begin
            earlier       = (i == 0) ? sent_last : sent[i - 1];
            plus          = noted((i % 2) * 2, earlier, sent[i]);
            minus         = noted((i % 2) * 2 + 1, earlier, sent[i]);
            plus_word[i]  = plus[1] ? plus[0] : !sent[i];
            minus_word[i] = minus[1] ? !minus[0] : !sent[i];
        end
        sent_last = sent[15];
        in_window = step != STEP_DELAY || (int'(dly) >= DLY_FIRST && int'(dly) <= DLY_LAST);
        for (int dq = 0; dq < 8; dq++)
            word[dq*16 +: 16] = !in_window ? 16'($urandom) : (dq == 0) ? plus_word : (dq == 1) ? minus_word : sent;
        #(TICK_NS / 2) tick = 1'b1;
        #(TICK_NS / 2) tick = 1'b0;
        ticks_since = ticks_since + 1;
    endtask

    // Clock a warm-up cycle and the counted cycles of a stream, the even
    // slicers on clk and the odd slicers on clkb, and note each slicer's
    // decision for the previous and present bit of every counted sample.
    // The deck's d_cosim delay puts every output one clock period late, so
    // a decision is read one cycle later than the bench sent it.
    task automatic run_window(input int cycles, input logic [4:0] even_bits, input logic [4:0] odd_bits);
        for (int i = 0; i < 4; i++)
            known[i] = '0;
        data = even_bits[0];
        prev = 1'b0;
        for (int k = 0; k < cycles + 2; k++) begin
            clk  = k < cycles;
            clkb = 1'b0;
            #0.312;
            if (k >= 3 && k <= cycles + 1) begin
                measured[2][{even_bits[k - 2], odd_bits[k - 2]}] = q_odd_plus;
                measured[3][{even_bits[k - 2], odd_bits[k - 2]}] = q_odd_minus;
                known[2][{even_bits[k - 2], odd_bits[k - 2]}]    = 1'b1;
                known[3][{even_bits[k - 2], odd_bits[k - 2]}]    = 1'b1;
            end
            if (k < cycles) begin
                prev = even_bits[k];
                data = odd_bits[k];
            end
            #0.313;
            clk  = 1'b0;
            clkb = k < cycles;
            #0.312;
            if (k >= 2 && k <= cycles) begin
                measured[0][{odd_bits[k - 2], even_bits[k - 1]}] = q_even_plus;
                measured[1][{odd_bits[k - 2], even_bits[k - 1]}] = q_even_minus;
                known[0][{odd_bits[k - 2], even_bits[k - 1]}]    = 1'b1;
                known[1][{odd_bits[k - 2], even_bits[k - 1]}]    = 1'b1;
            end
            if (k < cycles - 1) begin
                prev = odd_bits[k];
                data = even_bits[k + 1];
            end
            #0.313;
        end
        clkb = 1'b0;
        data = 1'b0;
        prev = 1'b0;
        windows = windows + 1;
    endtask

    // Clock one cycle at the lowest level and one at each slicer's trip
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

    // Clock the slicers without a pause at the levels of the earlier trip
    // ramp of this bench, two cycles at -16 mV and then 2.5 mV a cycle
    // outside +-6 mV and 0.5 mV a cycle inside, and note the last level
    // decided 0 and the first decided 1 by each slicer
    task automatic run_ramp;
        int cycles;
        int level [48];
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
        reset_n       = 1'b1;
        clk           = 1'b0;
        clkb          = 1'b0;
        tick          = 1'b0;
        start         = 1'b0;
        word          = '0;
        data          = 1'b0;
        prev          = 1'b0;
        test          = 1'b0;
        level_plus    = '0;
        level_minus   = '0;
        measure       = 1'b0;
        done          = 1'b0;
        fail          = 1'b0;
        complete      = 1'b0;
        sent_state    = 7'h5B;
        sent_last     = 1'b0;
        decided_last  = 1'b0;
        cleared       = 1'b0;
        late_measured = 1'b0;
        ticks_since   = 0;
        changes       = 0;
        windows       = 0;
        skipped       = 0;
        for (int i = 0; i < 4; i++) begin
            below[i] = -SPAN;
            above[i] = SPAN;
            trip[i]  = 0;
        end

        // Reset the logic once the deck releases rst_n, and take the
        // decisions at the reset codes once the DACs have settled
        wait (rst_n === 1'b1);
        #0.5 reset_n = 1'b0;
        #0.5 reset_n = 1'b1;
        codes   = slicer_codes;
        changed = $realtime;
        #(changed + HOLD_NS - 1.25 - $realtime);
        run_window(FULL_CYCLES, EVEN_FULL, ODD_FULL);
        for (int i = 0; i < 4; i++) begin
            early[i]       = measured[i];
            early_known[i] = known[i];
            late[i]        = measured[i];
            late_known[i]  = known[i];
        end
        late_measured = 1'b1;
        $display("trim: decisions at the reset codes taken at %0.1f ns", $realtime);

        // Train until the p search ends. Each change of the slicers' codes gets
        // a window at FIRST_NS and, unless the probe has already failed on both
        // phases of DQ0 and DQ1, one at LAST_NS, timed from the change as the
        // sequencer's own probe sees it.
        start = 1'b1;
        step_logic();
        start = 1'b0;
        while (!trained_fail && step != STEP_THRESHOLD_N) begin
            if (slicer_codes != codes) begin
                codes         = slicer_codes;
                changed       = $realtime;
                changes       = changes + 1;
                cleared       = 1'b0;
                late_measured = 1'b0;
                ticks_since   = 0;
                #(changed + FIRST_NS - 1.25 - $realtime);
                run_window(SEARCH_CYCLES, EVEN_SEARCH, ODD_SEARCH);
                for (int i = 0; i < 4; i++) begin
                    early[i]       = measured[i];
                    early_known[i] = known[i];
                end
            end
            if (ticks_since == EARLY_TICKS && !late_measured) begin
                if (cleared && error_even[1:0] == 2'b11 && error_odd[1:0] == 2'b11) begin
                    skipped = skipped + 1;
                    for (int i = 0; i < 4; i++) begin
                        late[i]       = early[i];
                        late_known[i] = early_known[i];
                    end
                end else begin
                    #(changed + LAST_NS - (SEARCH_CYCLES - 1) * 1.25 - 0.625 - $realtime);
                    run_window(SEARCH_CYCLES, EVEN_SEARCH, ODD_SEARCH);
                    for (int i = 0; i < 4; i++) begin
                        late[i]       = measured[i];
                        late_known[i] = known[i];
                    end
                end
                late_measured = 1'b1;
                $display("trim: step %0d, codes %h, decisions %h %h %h %h then %h %h %h %h", step, codes,
                         early[0], early[1], early[2], early[3], late[0], late[1], late[2], late[3]);
            end
            clearing = check_clear;
            step_logic();
            cleared = cleared || clearing;
        end

        // let the trained p codes reach thr
        step_logic();
        step_logic();
        if (slicer_codes != codes) begin
            codes   = slicer_codes;
            changed = $realtime;
        end
        done = !trained_fail;
        fail = trained_fail;
        $display("trim: training %s at step %0d, failure code %0d, at %0.1f ns", trained_fail ? "failed" : "passed the p search",
                 step, fail_code, $realtime);
        $display("trim: %0d code changes, %0d windows, %0d late windows skipped", changes, windows, skipped);
        for (int i = 0; i < 4; i++)
            $display("trim: slicer %0d code %0d, residual register %0d steps", i,
                     codes[i*8 + 7] ? int'(codes[i*8 +: 7]) : -int'(codes[i*8 +: 7]),
                     residuals[(i % 2) * 28 + (i / 2) * 14 +: 7]);

        if (!trained_fail) begin
            // Hold the found codes while the DACs settle
            #(changed + HOLD_NS - $realtime);
            measure = 1'b1;

            // let the n pair's input leave its inverted level
            #2;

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
                    $display("trim: slicer %0d ramp trip between %0d and %0d eighths of a millivolt", i, below[i],
                             above[i]);
            end
        end

        // let the trip bits settle before the deck reads them
        measure = 1'b0;
        #2 complete = 1'b1;
        $display("trim: ended at %0.1f ns", $realtime);
    end

endmodule
