// Self-seeding PRBS7 checker
`timescale 1ns / 1ps

module prbs7_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        keep,
    input  logic        valid,
    input  logic [15:0] word,
    input  logic        swap,
    input  logic [1:0]  condition,
    output logic        seeded,
    output logic        bad_seed,
    output logic        error_even,
    output logic        error_odd
);

    localparam logic [1:0] COUNT_ALL = 2'd0;
    localparam logic [1:0] AFTER_ONE = 2'd1;
    localparam logic [1:0] AFTER_ZERO = 2'd2;

    logic [6:0]  state;
    logic [15:0] expected;
    logic [15:0] previous;
    logic [15:0] counted;
    logic [15:0] wrong;
    logic [15:0] even_bits;

    prbs7 reference (
        .state (state),
        .word  (expected)
    );

    // Select the bits whose previous bit picks the slicer under test
    assign previous = {expected[14:0], state[6]};

    always_comb begin
        case (condition)
            AFTER_ONE:  counted = previous;
            AFTER_ZERO: counted = ~previous;
            default:    counted = '1;
        endcase
    end

    // Split the errors by the slicer phase that decided each bit.
    // Without swap the even slicers fill the even word positions; swap
    // puts the odd stream there.
    assign wrong     = (word ^ expected) & counted;
    assign even_bits = swap ? 16'hAAAA : 16'h5555;

    // Seed from the first word, then run on the reference alone.
    // An all-zero seed is no PRBS7 state and would match a dead input
    // for ever, so it is flagged as a failure. A clear with keep resets
    // the flags only, and the reference runs on through it, so that a
    // seed taken where every slicer decides right serves later probes.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= 7'h7F;
            seeded      <= 1'b0;
            bad_seed    <= 1'b0;
            error_even  <= 1'b0;
            error_odd   <= 1'b0;
        end else if (clear) begin
            error_even  <= 1'b0;
            error_odd   <= 1'b0;
            if (!keep) begin
                seeded   <= 1'b0;
                bad_seed <= 1'b0;
            end else if (valid && seeded) begin
                state    <= expected[15:9];
            end
        end else if (valid) begin
            if (!seeded) begin
                state    <= word[15:9];
                seeded   <= 1'b1;
                bad_seed <= (word[15:9] == 7'd0);
            end else begin
                state       <= expected[15:9];
                error_even  <= error_even || |(wrong & even_bits);
                error_odd   <= error_odd || |(wrong & ~even_bits);
            end
        end
    end

endmodule
