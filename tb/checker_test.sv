// PRBS7 checker unit test
`timescale 1ns / 1ps

module checker_test;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        clear = 1'b0;
    logic        keep = 1'b0;
    logic        valid = 1'b0;
    logic        swap = 1'b0;
    logic [15:0] word = '0;
    logic [1:0]  condition = '0;
    logic        seeded;
    logic        bad_seed;
    logic        error_even;
    logic        error_odd;
    logic [6:0]  lfsr;
    int          errors = 0;

    prbs7_checker dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .clear       (clear),
        .keep        (keep),
        .valid       (valid),
        .word        (word),
        .swap        (swap),
        .condition   (condition),
        .seeded      (seeded),
        .bad_seed    (bad_seed),
        .error_even  (error_even),
        .error_odd   (error_odd)
    );

    always #5 clk = ~clk;

    // next bit of x^7 + x^6 + 1, as the DRAM sends it
    function automatic logic next_bit();
        logic bit_out;
        bit_out = lfsr[6] ^ lfsr[5];
        lfsr    = {lfsr[5:0], bit_out};
        return bit_out;
    endfunction

    // Send the next PRBS7 word with some bits flipped, counting the flips
    // that the condition counts, by phase
    task automatic send_word(input logic [15:0] flips, inout logic previous, inout int want_even,
                             inout int want_odd);
        logic [15:0] sent;
        logic        earlier;
        logic        counted;
        for (int i = 0; i < 16; i++)
            sent[i] = next_bit();
        for (int i = 0; i < 16; i++) begin
            earlier = (i == 0) ? previous : sent[i - 1];
            counted = condition == 2'd0 || (condition == 2'd1 && earlier) || (condition == 2'd2 && !earlier);
            if (flips[i] && counted && ((i % 2 == 1) == swap)) want_even++;
            if (flips[i] && counted && ((i % 2 == 1) != swap)) want_odd++;
        end
        previous = sent[15];
        word     = sent ^ flips;
        valid    = 1'b1;
        @(negedge clk) valid = 1'b0;
    endtask

    initial begin
        int          want_even;
        int          want_odd;
        logic        previous;
        logic [15:0] sent;
        logic [15:0] flips;

        $display("checker test: flipped bits flagged by condition and phase, kept seed, dead input");
        #12 rst_n = 1'b1;
        for (int trial = 0; trial < 300; trial++) begin
            want_even = 0;
            want_odd  = 0;
            previous  = 1'b0;
            lfsr      = 7'($urandom_range(1, 127));
            condition = 2'($urandom_range(0, 2));
            swap      = 1'($urandom);
            @(negedge clk) clear = 1'b1;
            @(negedge clk) clear = 1'b0;

            // a seed word, then words with random flipped bits
            for (int index = 0; index < 12; index++) begin
                flips = (index == 0) ? 16'h0 : 16'($urandom) & 16'($urandom) & 16'($urandom);
                send_word(flips, previous, want_even, want_odd);
            end
            if (error_even != (want_even > 0) || error_odd != (want_odd > 0) || bad_seed) begin
                errors++;
                $display("condition %0d, swap %0d: flagged %0d and %0d, flipped %0d and %0d",
                         condition, swap, error_even, error_odd, want_even, want_odd);
            end
        end

        // Seed once, then keep the reference over clears that come with a
        // word: the flags reset, the reference runs on, and a garbled first
        // word after a clear is compared rather than taken as a seed
        lfsr      = 7'($urandom_range(1, 127));
        condition = 2'd1;
        swap      = 1'b0;
        @(negedge clk) clear = 1'b1;
        @(negedge clk) clear = 1'b0;
        send_word(16'h0, previous, want_even, want_odd);
        keep = 1'b1;
        for (int trial = 0; trial < 100; trial++) begin
            condition = 2'($urandom_range(0, 2));
            swap      = 1'($urandom);
            for (int i = 0; i < 16; i++)
                sent[i] = next_bit();
            previous = sent[15];
            word     = sent ^ 16'($urandom);
            valid    = 1'b1;
            clear    = 1'b1;
            @(negedge clk);
            valid = 1'b0;
            clear = 1'b0;
            want_even = 0;
            want_odd  = 0;
            for (int index = 0; index < 6; index++) begin
                flips = (index == 0 && trial % 4 == 0) ? 16'($urandom)
                      : (trial % 2 == 0) ? 16'h0 : 16'($urandom) & 16'($urandom) & 16'($urandom);
                send_word(flips, previous, want_even, want_odd);
            end
            if (error_even != (want_even > 0) || error_odd != (want_odd > 0) || !seeded || bad_seed) begin
                errors++;
                $display("kept seed, condition %0d, swap %0d: flagged %0d and %0d, flipped %0d and %0d",
                         condition, swap, error_even, error_odd, want_even, want_odd);
            end
        end
        keep = 1'b0;

        // an all-zero input must fail its seed
        @(negedge clk) clear = 1'b1;
        @(negedge clk) clear = 1'b0;
        word  = '0;
        valid = 1'b1;
        @(negedge clk) valid = 1'b0;
        if (!bad_seed) errors++;
        $display("checker_errors = %0d", errors);
        $finish;
    end

endmodule
