// Load grouping and word alignment by slip and swap
`timescale 1ns / 1ps

module word_align #(
    parameter logic [1:0] GROUP_QUARTER = 2'd2
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         group_start,
    input  logic         align_start,
    input  logic         clear,
    input  logic         decided,
    input  logic         rx_valid,
    input  logic [127:0] rx_word,
    input  logic [15:0]  quarters,
    output logic         decide,
    output logic [7:0]   slip,
    output logic [7:0]   swap,
    output logic [31:0]  slips,
    output logic         grouped,
    output logic         done,
    output logic         fail,
    output logic [7:0]   fail_dq
);

    localparam logic [15:0] ALIGNED = 16'h00FF;
    localparam int GROUP_TRIES = 10;
    localparam int ALIGN_TRIES = 16;
    localparam int SKIP_WORDS = 3;

    typedef enum logic [2:0] {
        IDLE,
        REQUEST,
        SETTLE,
        WAIT_EDGE,
        GROUP,
        WATCH,
        ALIGN,
        FINISHED
    } state_t;

    state_t      state;
    logic        grouping;
    logic [4:0]  tries;
    logic [1:0]  skipped;
    logic [7:0]  entered;
    logic [7:0]  settled;
    logic [7:0]  was_before;
    logic [7:0]  is_before;
    logic [7:0]  is_inside;
    logic [7:0]  aligned;
    logic [7:0]  rotation_ok;
    logic [7:0]  odd_shift;
    logic [7:0]  slip_now;
    logic [15:0] lane_word [8];
    logic [15:0] run_start [8];

    // A DQ has entered the group's quarter when its load moved into it
    // from the quarter before with its last slip. Every DQ then sits on
    // the same divider phase, the first one inside that quarter.
    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            is_before[dq] = (quarters[dq*2 +: 2] == GROUP_QUARTER - 2'd1);
            is_inside[dq] = (quarters[dq*2 +: 2] == GROUP_QUARTER);
        end
    end

    assign entered = is_inside & was_before & ~settled;

    // Mark the bit where each DQ's run of ones begins. Each word is copied
    // out first, because Icarus miscounts $countones of an indexed part
    // select inside a loop.
    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            lane_word[dq] = rx_word[dq*16 +: 16];
            run_start[dq] = lane_word[dq] & ~((lane_word[dq] << 1) | (lane_word[dq] >> 15));
        end
    end

    // Classify each DQ's word: aligned, a rotation of the pattern, and
    // whether its run of ones begins at an odd bit (an odd shift).
    always_comb begin
        for (int dq = 0; dq < 8; dq++) begin
            aligned[dq]     = (lane_word[dq] == ALIGNED);
            rotation_ok[dq] = ($countones(lane_word[dq]) == 8) && ($countones(run_start[dq]) == 1);
            odd_shift[dq]   = |(run_start[dq] & 16'hAAAA);
        end
    end

    // slip the DQs that are an even number of bits off
    assign slip_now = ~aligned & rotation_ok & ~odd_shift;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            grouping   <= 1'b0;
            grouped    <= 1'b0;
            settled    <= '0;
            was_before <= '0;
            tries      <= '0;
            skipped    <= '0;
            decide     <= 1'b0;
            slip       <= '0;
            swap       <= '0;
            slips      <= '0;
            fail       <= 1'b0;
            fail_dq    <= '0;
        end else begin
            decide <= 1'b0;
            slip   <= '0;

            case (state)
                IDLE, FINISHED: begin
                    if (clear) begin
                        swap    <= '0;
                        slips   <= '0;
                        grouped <= 1'b0;
                    end
                    if (group_start || align_start) begin
                        state      <= REQUEST;
                        grouping   <= group_start;
                        settled    <= '0;
                        was_before <= '0;
                        tries      <= '0;
                        fail       <= 1'b0;
                        fail_dq    <= '0;
                    end
                end

                // Have the edge decided again, with slip low for this clock
                REQUEST: begin
                    decide <= 1'b1;
                    state  <= SETTLE;
                end

                SETTLE: state <= WAIT_EDGE;

                WAIT_EDGE: begin
                    if (decided && grouping) begin
                        state <= GROUP;
                    end else if (decided) begin
                        skipped <= '0;
                        state   <= WATCH;
                    end
                end

                // Slip every DQ until its load enters the group's quarter
                GROUP: begin
                    settled    <= settled | entered;
                    was_before <= is_before;
                    if ((settled | entered) == 8'hFF) begin
                        state   <= FINISHED;
                        grouped <= 1'b1;
                    end else if (tries == 5'(GROUP_TRIES - 1)) begin
                        state   <= FINISHED;
                        fail    <= 1'b1;
                        fail_dq <= ~(settled | entered);
                    end else begin
                        tries <= tries + 5'd1;
                        slip  <= ~(settled | entered);
                        for (int dq = 0; dq < 8; dq++)
                            if (!settled[dq] && !entered[dq])
                                slips[dq*4 +: 4] <= slips[dq*4 +: 4] + 4'd1;
                        state <= REQUEST;
                    end
                end

                // let the words made before the last change pass
                WATCH: begin
                    if (rx_valid) begin
                        if (skipped == 2'(SKIP_WORDS - 1))
                            state <= ALIGN;
                        else
                            skipped <= skipped + 2'd1;
                    end
                end

                // Swap a DQ one bit off, slip a DQ an even number of bits off
                ALIGN: begin
                    if (rx_valid) begin
                        if (&aligned) begin
                            state <= FINISHED;
                        end else if (tries == 5'(ALIGN_TRIES - 1)) begin
                            state   <= FINISHED;
                            fail    <= 1'b1;
                            fail_dq <= ~aligned;
                        end else begin
                            tries <= tries + 5'd1;
                            swap  <= swap ^ (~aligned & rotation_ok & odd_shift);
                            slip  <= slip_now;
                            for (int dq = 0; dq < 8; dq++)
                                if (slip_now[dq])
                                    slips[dq*4 +: 4] <= slips[dq*4 +: 4] + 4'd1;
                            state <= REQUEST;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign done = (state == FINISHED);

endmodule
