// Training sequencer
`timescale 1ns / 1ps

module training_sequencer (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic [11:0]  timeout,

    output logic         tune_en,
    output logic         tune_load,
    input  logic         tune_done,
    input  logic         tune_fail,
    input  logic [1:0]   tune_pressed,

    output logic         decide,
    input  logic         decided,
    input  logic         rx_valid,
    input  logic         spread_fail,
    input  logic [7:0]   spread_dq,

    output logic         check_clear,
    output logic         check_keep,
    output logic [1:0]   condition,
    input  logic [7:0]   bad_seed,
    input  logic [7:0]   error_even,
    input  logic [7:0]   error_odd,

    output logic         group_start,
    output logic         align_start,
    output logic         align_clear,
    input  logic         align_done,
    input  logic         align_fail,
    input  logic [7:0]   align_fail_dq,

    output logic [2:0]   preset,
    output logic [6:0]   dly,
    output logic [1:0]   dfe_force,
    output logic [255:0] thr,
    output logic         pattern,
    output logic [6:0]   window_low,
    output logic [6:0]   window_high,
    output logic [223:0] residuals,

    output logic         busy,
    output logic         done,
    output logic         fail,
    output logic [3:0]   fail_code,
    output logic [7:0]   fail_dq,
    output logic [3:0]   step
);

    localparam int PROBE_WORDS = 16;
    localparam int CHECK_WORDS = 256;
    localparam int SEARCH_GAP = 2;
    localparam int SETTLE_WAIT = 4;
    localparam int PATTERN_WAIT = 8;

    // steps
    localparam logic [3:0] STEP_NONE = 4'd0;
    localparam logic [3:0] STEP_TUNE = 4'd1;
    localparam logic [3:0] STEP_GROUP = 4'd2;
    localparam logic [3:0] STEP_DELAY = 4'd3;
    localparam logic [3:0] STEP_THRESHOLD_P = 4'd4;
    localparam logic [3:0] STEP_THRESHOLD_N = 4'd5;
    localparam logic [3:0] STEP_RECENTRE = 4'd6;
    localparam logic [3:0] STEP_ALIGN = 4'd7;
    localparam logic [3:0] STEP_CHECK = 4'd8;
    localparam logic [3:0] STEP_TRAINED = 4'd9;

    // failure codes
    localparam logic [3:0] FAIL_TUNE_END = 4'd1;
    localparam logic [3:0] FAIL_TUNE_SPREAD = 4'd2;
    localparam logic [3:0] FAIL_CAPTURE = 4'd3;
    localparam logic [3:0] FAIL_DELAY = 4'd4;
    localparam logic [3:0] FAIL_THRESHOLD = 4'd5;
    localparam logic [3:0] FAIL_RECENTRE = 4'd6;
    localparam logic [3:0] FAIL_ALIGN = 4'd7;
    localparam logic [3:0] FAIL_CHECK = 4'd8;
    localparam logic [3:0] FAIL_TIMEOUT = 4'd9;

    // checker conditions and DFE overrides
    localparam logic [1:0] COUNT_ALL = 2'd0;
    localparam logic [1:0] AFTER_ONE = 2'd1;
    localparam logic [1:0] AFTER_ZERO = 2'd2;
    localparam logic [1:0] FORCE_UNROLLED = 2'b00;
    localparam logic [1:0] FORCE_PLUS = 2'b01;
    localparam logic [1:0] FORCE_MINUS = 2'b10;

    // threshold sources
    localparam logic [1:0] THR_ZERO = 2'd0;
    localparam logic [1:0] THR_SEARCH = 2'd1;
    localparam logic [1:0] THR_TRAINED = 2'd2;

    typedef enum logic [4:0] {
        S_IDLE,
        S_TUNE,
        S_GROUP_INIT,
        S_GROUP_WAIT,
        S_DELAY_INIT,
        S_SEARCH_START,
        S_SEARCH_GAP,
        S_SEARCH_LAUNCH,
        S_SEARCH_WAIT,
        S_PRESET_NEXT,
        S_DELAY_END,
        S_SEED_LAUNCH,
        S_SEED_WAIT,
        S_THRESHOLD_INIT,
        S_THRESHOLD_GAP,
        S_THRESHOLD_LAUNCH,
        S_THRESHOLD_WAIT,
        S_THRESHOLD_END,
        S_RECENTRE_INIT,
        S_RECENTRE_END,
        S_ALIGN_INIT,
        S_ALIGN_GAP,
        S_ALIGN_WAIT,
        S_CHECK_INIT,
        S_CHECK_GAP,
        S_CHECK_WAIT
    } state_t;

    typedef enum logic [2:0] {
        P_IDLE,
        P_ISSUE,
        P_WAIT,
        P_CLEAR,
        P_COUNT
    } probe_t;

    state_t       state;
    probe_t       probe_state;
    logic         probe_go;
    logic         probe_check;
    logic         probe_redecide;
    logic         dly_moved;
    logic [2:0]   probe_wait;
    logic         probe_end;
    logic [8:0]   probe_words;
    logic [17:0]  step_count;
    logic [3:0]   pause;
    logic         decided_q;
    logic         recentre;
    logic         polarity;
    logic [1:0]   thr_mode;
    logic [2:0]   scan_preset;
    logic         best_found;
    logic [2:0]   best_preset;
    logic [6:0]   best_low;
    logic [6:0]   best_high;
    logic [7:0]   ever_pass;
    logic [7:0]   dq_ok;
    logic [7:0]   even_ok;
    logic [7:0]   odd_ok;
    logic [7:0]   search_fail_dq;
    logic         failing;
    logic [3:0]   failing_code;
    logic [7:0]   failing_dq;
    logic [255:0] trained;
    logic [255:0] thr_next;

    logic         delay_start;
    logic         delay_pass_valid;
    logic         delay_pass;
    logic [7:0]   delay_code;
    logic [7:0]   delay_low;
    logic [7:0]   delay_high;
    logic         delay_done;
    logic         delay_fail;
    logic [7:0]   delay_width;

    logic         search_start;
    logic         search_pass_valid;
    logic [15:0]  search_pass;
    logic [127:0] search_dac;
    logic [111:0] search_residual;
    logic [15:0]  search_busy;
    logic [15:0]  search_fail;

    // Search the strobe delay for the common window of the byte
    threshold_search #(
        .LOW  (0),
        .HIGH (127),
        .STEP (8)
    ) delay_search (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (delay_start),
        .pass_valid (delay_pass_valid),
        .pass       (delay_pass),
        .code       (delay_code),
        .dac        (),
        .low        (delay_low),
        .high       (delay_high),
        .residual   (),
        .busy       (),
        .done       (delay_done),
        .fail       (delay_fail)
    );

    // Search one slicer per phase and DQ at a time, index dq*2 + phase
    for (genvar i = 0; i < 16; i++) begin : slot
        threshold_search #(
            .LOW  (-127),
            .HIGH (127),
            .STEP (8)
        ) search (
            .clk        (clk),
            .rst_n      (rst_n),
            .start      (search_start),
            .pass_valid (search_pass_valid),
            .pass       (search_pass[i]),
            .code       (),
            .dac        (search_dac[i*8 +: 8]),
            .low        (),
            .high       (),
            .residual   (search_residual[i*7 +: 7]),
            .busy       (search_busy[i]),
            .done       (),
            .fail       (search_fail[i])
        );
    end

    // judge each DQ and each phase on the last probe
    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            even_ok[dq]        = !bad_seed[dq] && !error_even[dq];
            odd_ok[dq]         = !bad_seed[dq] && !error_odd[dq];
            dq_ok[dq]          = even_ok[dq] && odd_ok[dq];
            search_fail_dq[dq] = search_fail[dq*2] || search_fail[dq*2 + 1];
        end
    end

    assign delay_width = delay_high - delay_low;

    // Measure one point: decide the capture edge again after a delay
    // change, or let the new thresholds reach the words, then clear the
    // checkers, let the seed word pass and count the probe's words.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            probe_state <= P_IDLE;
            probe_words <= '0;
            probe_wait  <= '0;
            probe_end   <= 1'b0;
            decide      <= 1'b0;
            check_clear <= 1'b0;
        end else begin
            probe_end   <= 1'b0;
            decide      <= 1'b0;
            check_clear <= 1'b0;
            if (failing) begin
                probe_state <= P_IDLE;
            end else begin
                case (probe_state)
                    P_IDLE: begin
                        if (probe_go) begin
                            probe_state <= P_ISSUE;
                            decide      <= probe_redecide;
                            probe_wait  <= 3'(SETTLE_WAIT - 1);
                        end
                    end

                    P_ISSUE: probe_state <= P_WAIT;

                    P_WAIT: begin
                        if (probe_wait != '0)
                            probe_wait <= probe_wait - 3'd1;
                        if (decided && probe_wait == '0) begin
                            probe_state <= P_CLEAR;
                            check_clear <= 1'b1;
                        end
                    end

                    P_CLEAR: begin
                        probe_state <= P_COUNT;
                        probe_words <= '0;
                    end

                    default: begin
                        if (rx_valid) begin
                            if (probe_words == (probe_check ? 9'(CHECK_WORDS) : 9'(PROBE_WORDS))) begin
                                probe_state <= P_IDLE;
                                probe_end   <= 1'b1;
                            end else begin
                                probe_words <= probe_words + 9'd1;
                            end
                        end
                    end
                endcase
            end
        end
    end

    // Stop training on the first failure of any step
    always_comb begin
        failing      = 1'b0;
        failing_code = '0;
        failing_dq   = '0;
        if (state == S_TUNE && step_count > 18'd2 && tune_done && tune_fail) begin
            failing      = 1'b1;
            failing_code = (tune_pressed != 2'b00) ? FAIL_TUNE_END : FAIL_TUNE_SPREAD;
        end else if (state == S_GROUP_WAIT && pause == '0 && align_done && align_fail) begin
            failing      = 1'b1;
            failing_code = FAIL_CAPTURE;
            failing_dq   = align_fail_dq;
        end else if (state == S_DELAY_END && !best_found) begin
            failing      = 1'b1;
            failing_code = FAIL_DELAY;
            failing_dq   = ~ever_pass;
        end else if (state == S_SEED_WAIT && probe_end && dq_ok != 8'hFF) begin
            failing      = 1'b1;
            failing_code = FAIL_THRESHOLD;
            failing_dq   = ~dq_ok;
        end else if (state == S_THRESHOLD_END && search_fail != '0) begin
            failing      = 1'b1;
            failing_code = FAIL_THRESHOLD;
            failing_dq   = search_fail_dq;
        end else if (state == S_RECENTRE_END && delay_fail) begin
            failing      = 1'b1;
            failing_code = FAIL_RECENTRE;
            failing_dq   = ~ever_pass;
        end else if (state == S_ALIGN_WAIT && pause == '0 && align_done && align_fail) begin
            failing      = 1'b1;
            failing_code = FAIL_ALIGN;
            failing_dq   = align_fail_dq;
        end else if (state == S_CHECK_WAIT && probe_end && dq_ok != 8'hFF) begin
            failing      = 1'b1;
            failing_code = FAIL_CHECK;
            failing_dq   = ~dq_ok;
        end else if (busy && step != STEP_TUNE && step != STEP_GROUP && decided && !decided_q && spread_fail) begin
            failing      = 1'b1;
            failing_code = FAIL_CAPTURE;
            failing_dq   = spread_dq;
        end else if (busy && timeout != '0 && (step_count >> 6) >= 18'(timeout)) begin
            failing      = 1'b1;
            failing_code = FAIL_TIMEOUT;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= S_IDLE;
            step              <= STEP_NONE;
            step_count        <= '0;
            pause             <= '0;
            decided_q         <= 1'b0;
            busy              <= 1'b0;
            done              <= 1'b0;
            fail              <= 1'b0;
            fail_code         <= '0;
            fail_dq           <= '0;
            tune_en           <= 1'b0;
            tune_load         <= 1'b0;
            group_start       <= 1'b0;
            align_start       <= 1'b0;
            align_clear       <= 1'b0;
            probe_go          <= 1'b0;
            probe_check       <= 1'b0;
            probe_redecide    <= 1'b0;
            dly_moved         <= 1'b0;
            check_keep        <= 1'b0;
            condition         <= COUNT_ALL;
            preset            <= '0;
            dly               <= '0;
            dfe_force         <= FORCE_UNROLLED;
            pattern           <= 1'b0;
            thr_mode          <= THR_ZERO;
            trained           <= '0;
            residuals         <= '0;
            window_low        <= '0;
            window_high       <= '0;
            recentre          <= 1'b0;
            polarity          <= 1'b0;
            scan_preset       <= '0;
            best_found        <= 1'b0;
            best_preset       <= '0;
            best_low          <= '0;
            best_high         <= '0;
            ever_pass         <= '0;
            delay_start       <= 1'b0;
            delay_pass_valid  <= 1'b0;
            delay_pass        <= 1'b0;
            search_start      <= 1'b0;
            search_pass_valid <= 1'b0;
            search_pass       <= '0;
        end else begin
            decided_q         <= decided;
            tune_load         <= 1'b0;
            group_start       <= 1'b0;
            align_start       <= 1'b0;
            align_clear       <= 1'b0;
            probe_go          <= 1'b0;
            delay_start       <= 1'b0;
            delay_pass_valid  <= 1'b0;
            search_start      <= 1'b0;
            search_pass_valid <= 1'b0;
            if (step_count != '1)
                step_count <= step_count + 18'd1;

            if (failing && busy) begin
                state     <= S_IDLE;
                busy      <= 1'b0;
                done      <= 1'b1;
                fail      <= 1'b1;
                fail_code <= failing_code;
                fail_dq   <= failing_dq;
                tune_en   <= 1'b0;
                pattern   <= 1'b0;
                check_keep <= 1'b0;
            end else begin
                case (state)
                    S_IDLE: begin
                        if (start) begin
                            state       <= S_TUNE;
                            step        <= STEP_TUNE;
                            step_count  <= '0;
                            busy        <= 1'b1;
                            done        <= 1'b0;
                            fail        <= 1'b0;
                            fail_code   <= '0;
                            fail_dq     <= '0;
                            tune_en     <= 1'b1;
                            align_clear <= 1'b1;
                            pattern     <= 1'b0;
                            dfe_force   <= FORCE_PLUS;
                            check_keep  <= 1'b0;
                            thr_mode    <= THR_ZERO;
                            trained     <= '0;
                            residuals   <= '0;
                        end
                    end

                    // Lock the replica loop, then load the CTLE code
                    S_TUNE: begin
                        if (step_count > 18'd2 && tune_done) begin
                            tune_en   <= 1'b0;
                            tune_load <= 1'b1;
                            state     <= S_GROUP_INIT;
                        end
                    end

                    // Group every DQ's load on one divider phase
                    S_GROUP_INIT: begin
                        step        <= STEP_GROUP;
                        step_count  <= '0;
                        group_start <= 1'b1;
                        pause       <= 4'd1;
                        state       <= S_GROUP_WAIT;
                    end

                    S_GROUP_WAIT: begin
                        if (pause != '0)
                            pause <= pause - 4'd1;
                        else if (align_done)
                            state <= S_DELAY_INIT;
                    end

                    // Scan delay at each preset with the DFE off and zero thresholds
                    S_DELAY_INIT: begin
                        state       <= S_SEARCH_START;
                        step        <= STEP_DELAY;
                        step_count  <= '0;
                        recentre    <= 1'b0;
                        scan_preset <= '0;
                        best_found  <= 1'b0;
                        ever_pass   <= '0;
                        condition   <= COUNT_ALL;
                    end

                    S_SEARCH_START: begin
                        if (!recentre)
                            preset <= scan_preset;
                        delay_start <= 1'b1;
                        pause       <= 4'(SEARCH_GAP);
                        state       <= S_SEARCH_GAP;
                    end

                    S_SEARCH_GAP: begin
                        if (pause == '0) state <= S_SEARCH_LAUNCH;
                        else             pause <= pause - 4'd1;
                    end

                    S_SEARCH_LAUNCH: begin
                        if (delay_done && recentre) begin
                            state <= S_RECENTRE_END;
                        end else if (delay_done) begin
                            state <= S_PRESET_NEXT;
                        end else begin
                            dly            <= delay_code[6:0];
                            probe_go       <= 1'b1;
                            probe_redecide <= 1'b1;
                            state    <= S_SEARCH_WAIT;
                        end
                    end

                    S_SEARCH_WAIT: begin
                        if (probe_end) begin
                            delay_pass_valid <= 1'b1;
                            delay_pass       <= (dq_ok == 8'hFF);
                            ever_pass        <= ever_pass | dq_ok;
                            pause            <= 4'(SEARCH_GAP);
                            state            <= S_SEARCH_GAP;
                        end
                    end

                    // keep the preset with the widest common window
                    S_PRESET_NEXT: begin
                        if (!delay_fail && (!best_found || delay_width > 8'(best_high - best_low))) begin
                            best_found  <= 1'b1;
                            best_preset <= scan_preset;
                            best_low    <= delay_low[6:0];
                            best_high   <= delay_high[6:0];
                        end
                        if (scan_preset == 3'd7) begin
                            state <= S_DELAY_END;
                        end else begin
                            scan_preset <= scan_preset + 3'd1;
                            state       <= S_SEARCH_START;
                        end
                    end

                    S_DELAY_END: begin
                        preset      <= best_preset;
                        dly         <= 7'((8'(best_low) + 8'(best_high)) >> 1);
                        dly_moved   <= 1'b1;
                        window_low  <= best_low;
                        window_high <= best_high;
                        polarity    <= 1'b0;
                        state       <= S_SEED_LAUNCH;
                    end

                    // Seed the checkers where the delay search passed, at zero
                    // thresholds with the p slicers deciding every bit, and keep
                    // that reference through both threshold searches. A probe's
                    // own first word may hold bits that a slicer under search
                    // decides against the other conditioned eye.
                    S_SEED_LAUNCH: begin
                        step           <= STEP_THRESHOLD_P;
                        step_count     <= '0;
                        condition      <= COUNT_ALL;
                        thr_mode       <= THR_ZERO;
                        check_keep     <= 1'b0;
                        probe_go       <= 1'b1;
                        probe_redecide <= dly_moved;
                        dly_moved      <= 1'b0;
                        state          <= S_SEED_WAIT;
                    end

                    S_SEED_WAIT: begin
                        if (probe_end) begin
                            check_keep <= 1'b1;
                            state      <= S_THRESHOLD_INIT;
                        end
                    end

                    // Search the p slicers after a one, then the n slicers after a zero
                    S_THRESHOLD_INIT: begin
                        step         <= polarity ? STEP_THRESHOLD_N : STEP_THRESHOLD_P;
                        step_count   <= '0;
                        dfe_force    <= polarity ? FORCE_MINUS : FORCE_PLUS;
                        condition    <= polarity ? AFTER_ZERO : AFTER_ONE;
                        thr_mode     <= THR_SEARCH;
                        search_start <= 1'b1;
                        pause        <= 4'(SEARCH_GAP);
                        state        <= S_THRESHOLD_GAP;
                    end

                    S_THRESHOLD_GAP: begin
                        if (pause == '0) state <= S_THRESHOLD_LAUNCH;
                        else             pause <= pause - 4'd1;
                    end

                    S_THRESHOLD_LAUNCH: begin
                        if (search_busy == '0) begin
                            state <= S_THRESHOLD_END;
                        end else begin
                            probe_go       <= 1'b1;
                            probe_redecide <= 1'b0;
                            state          <= S_THRESHOLD_WAIT;
                        end
                    end

                    S_THRESHOLD_WAIT: begin
                        if (probe_end) begin
                            for (int dq = 0; dq < 8; dq++) begin
                                search_pass[dq*2]     <= even_ok[dq];
                                search_pass[dq*2 + 1] <= odd_ok[dq];
                            end
                            search_pass_valid <= 1'b1;
                            pause             <= 4'(SEARCH_GAP);
                            state             <= S_THRESHOLD_GAP;
                        end
                    end

                    // store the results, even slicer from the even slot
                    S_THRESHOLD_END: begin
                        for (int dq = 0; dq < 8; dq++) begin
                            for (int phase = 0; phase < 2; phase++) begin
                                trained[dq*32 + (phase*2 + polarity)*8 +: 8] <= search_dac[(dq*2 + phase)*8 +: 8];
                                residuals[dq*28 + (phase*2 + polarity)*7 +: 7] <= search_residual[(dq*2 + phase)*7 +: 7];
                            end
                        end
                        if (polarity) begin
                            state <= S_RECENTRE_INIT;
                        end else begin
                            polarity <= 1'b1;
                            state    <= S_THRESHOLD_INIT;
                        end
                    end

                    // Centre the delay again with the DFE unrolled
                    S_RECENTRE_INIT: begin
                        step       <= STEP_RECENTRE;
                        step_count <= '0;
                        dfe_force  <= FORCE_UNROLLED;
                        thr_mode   <= THR_TRAINED;
                        condition  <= COUNT_ALL;
                        check_keep <= 1'b0;
                        recentre   <= 1'b1;
                        ever_pass  <= '0;
                        state      <= S_SEARCH_START;
                    end

                    S_RECENTRE_END: begin
                        dly         <= 7'((delay_low + delay_high) >> 1);
                        dly_moved   <= 1'b1;
                        window_low  <= delay_low[6:0];
                        window_high <= delay_high[6:0];
                        state       <= S_ALIGN_INIT;
                    end

                    // Align every DQ on the word-aligned pattern
                    S_ALIGN_INIT: begin
                        step       <= STEP_ALIGN;
                        step_count <= '0;
                        pattern    <= 1'b1;
                        pause      <= 4'(PATTERN_WAIT);
                        state      <= S_ALIGN_GAP;
                    end

                    S_ALIGN_GAP: begin
                        if (pause == '0) begin
                            align_start <= 1'b1;
                            pause       <= 4'd1;
                            state       <= S_ALIGN_WAIT;
                        end else begin
                            pause <= pause - 4'd1;
                        end
                    end

                    S_ALIGN_WAIT: begin
                        if (pause != '0)
                            pause <= pause - 4'd1;
                        else if (align_done)
                            state <= S_CHECK_INIT;
                    end

                    // Check PRBS7 on every DQ with the trained codes
                    S_CHECK_INIT: begin
                        step       <= STEP_CHECK;
                        step_count <= '0;
                        pattern    <= 1'b0;
                        pause      <= 4'(PATTERN_WAIT);
                        state      <= S_CHECK_GAP;
                    end

                    S_CHECK_GAP: begin
                        if (pause == '0) begin
                            probe_go       <= 1'b1;
                            probe_check    <= 1'b1;
                            probe_redecide <= 1'b1;
                            state       <= S_CHECK_WAIT;
                        end else begin
                            pause <= pause - 4'd1;
                        end
                    end

                    S_CHECK_WAIT: begin
                        if (probe_end) begin
                            probe_check <= 1'b0;
                            step        <= STEP_TRAINED;
                            busy        <= 1'b0;
                            done        <= 1'b1;
                            state       <= S_IDLE;
                        end
                    end

                    default: state <= S_IDLE;
                endcase
            end
        end
    end

    // Drive the thresholds under search, else the trained or zero codes
    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            for (int slicer = 0; slicer < 4; slicer++) begin
                case (thr_mode)
                    THR_SEARCH: begin
                        if ((slicer & 1) == int'(polarity))
                            thr_next[dq*32 + slicer*8 +: 8] = search_dac[(dq*2 + slicer/2)*8 +: 8];
                        else if (polarity)
                            thr_next[dq*32 + slicer*8 +: 8] = trained[dq*32 + slicer*8 +: 8];
                        else
                            thr_next[dq*32 + slicer*8 +: 8] = 8'd0;
                    end
                    THR_TRAINED: thr_next[dq*32 + slicer*8 +: 8] = trained[dq*32 + slicer*8 +: 8];
                    default:     thr_next[dq*32 + slicer*8 +: 8] = 8'd0;
                endcase
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) thr <= '0;
        else        thr <= thr_next;
    end

endmodule
