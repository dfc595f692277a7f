// Threshold search unit test
`timescale 1ns / 1ps

module search_test;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       pass_valid = 1'b0;
    logic       pass = 1'b0;
    logic [7:0] code;
    logic [7:0] dac;
    logic [7:0] low;
    logic [7:0] high;
    logic [6:0] residual;
    logic       busy;
    logic       done;
    logic       fail;
    int         errors = 0;

    threshold_search #(
        .LOW  (-127),
        .HIGH (127),
        .STEP (8)
    ) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .pass_valid (pass_valid),
        .pass       (pass),
        .code       (code),
        .dac        (dac),
        .low        (low),
        .high       (high),
        .residual   (residual),
        .busy       (busy),
        .done       (done),
        .fail       (fail)
    );

    always #5 clk = ~clk;

    // Search one window [first, last] of passing codes, none when empty
    task automatic search(input int first, input int last, input logic empty);
        int probes = 0;
        int middle;
        int unknown;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        while (!done && probes < 100) begin
            @(negedge clk);
            if (busy) begin
                int value;
                value = $signed(code);
                pass = !empty && value >= first && value <= last;
                if (dac !== {value > 0, 7'(value < 0 ? -value : value)})
                    errors++;
                pass_valid = 1'b1;
                @(negedge clk) pass_valid = 1'b0;
                probes++;
                repeat (3) @(negedge clk);
            end
        end

        // check the middle, the edges, the residual and the probe count
        middle  = (first + last) >>> 1;
        unknown = (first == -127 || last == 127);
        if (empty) begin
            if (!fail || !done) errors++;
        end else if (fail || $signed(low) != first || $signed(high) != last || $signed(code) != middle
                     || residual != (unknown ? 7'd127 : 7'd1) || probes > 39) begin
            errors++;
            $display("window %0d to %0d: low %0d, high %0d, code %0d, residual %0d, fail %b, %0d probes",
                     first, last, $signed(low), $signed(high), $signed(code), residual, fail, probes);
        end
    endtask

    initial begin
        $display("search test: windows of eight codes or more, every end, and none");
        #12 rst_n = 1'b1;
        search(-127, 127, 1'b0);
        search(-127, -120, 1'b0);
        search(120, 127, 1'b0);
        search(0, 0, 1'b1);
        for (int trial = 0; trial < 300; trial++) begin
            int first;
            int last;
            first = $urandom_range(0, 247) - 127;
            last  = first + 7 + $urandom_range(0, 120);
            if (last > 127) last = 127;
            search(first, last, 1'b0);
        end
        $display("search_errors = %0d", errors);
        $finish;
    end

endmodule
