// MASH 1-1-1 mean and range test
`timescale 1ns/1ps

module mash111_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  nint = 4'd8;
    logic [19:0] frac = 20'd0;
    wire  [3:0]  m;

    longint unsigned cycles = 65536;
    longint unsigned expect_frac;
    longint          sum = 0;
    longint          deviation_x2m;
    longint          tolerance_x2m;
    int              range_errors = 0;
    int              value;
    int              y;
    int              y_min = 99;
    int              y_max = -99;
    longint unsigned count;

    mash111 dut (.clk(clk), .rst_n(rst_n), .nint(nint), .frac(frac), .m(m));

    always #5 clk = ~clk;

    initial begin
        // Read the word and the checker's expected fraction
        if ($value$plusargs("nint=%d", value)) nint = value[3:0];
        if ($value$plusargs("frac=%d", value)) frac = value[19:0];
        if ($value$plusargs("cycles=%d", value)) cycles = value;
        expect_frac = frac;
        if ($value$plusargs("expect_frac=%d", value)) expect_frac = value;
        $display("mash111_tb: nint=%0d frac=%0d cycles=%0d expect_frac=%0d",
                 nint, frac, cycles, expect_frac);

        // Release reset between clock edges
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;

        // Skip the pipeline fill
        repeat (8) @(posedge clk);

        // Sample m 1 ns after each rising edge
        for (count = 0; count < cycles; count++) begin
            @(posedge clk);
            #1;
            y = int'(m) - int'(nint);
            sum += m;
            if (y < y_min) y_min = y;
            if (y > y_max) y_max = y;
            if (y < -3 || y > 4) begin
                range_errors++;
                if (range_errors <= 5)
                    $display("mash111_tb: cycle %0d y=%0d out of -3..+4", count, y);
            end
            if ((count + 1) % 16384 == 0)
                $display("mash111_tb: %0d cycles, y in %0d..%0d", count + 1, y_min, y_max);
        end

        // Compare the sum of m with N*(nint + F + 2^-21), in units of 2^-21
        // The bound is 4 counts: 1 from the carry count of stage 1 over the
        // window and 3 from the differenced carries of stages 2 and 3 at its
        // two ends. The dither adds between 0 and N*2^-20, centred on the
        // N*2^-21 taken into the expected sum, so N*2^-21 is added to it.
        deviation_x2m = (sum << 21) - longint'(cycles) * ((longint'(nint) << 21) + 2 * expect_frac + 1);
        tolerance_x2m = (longint'(4) << 21) + longint'(cycles);
        $display("mash111_tb: mean=%.9f expected=%.9f deviation=%.4f counts tolerance=%.4f counts",
                 real'(sum) / real'(cycles),
                 real'(nint) + (real'(expect_frac) + 0.5) / 1048576.0,
                 real'(deviation_x2m) / 2097152.0, real'(tolerance_x2m) / 2097152.0);

        if (range_errors != 0 || deviation_x2m > tolerance_x2m || -deviation_x2m > tolerance_x2m) begin
            $display("mash111_tb: FAIL nint=%0d frac=%0d range_errors=%0d y=%0d..%0d deviation=%.4f",
                     nint, frac, range_errors, y_min, y_max, real'(deviation_x2m) / 2097152.0);
            $fatal(1, "mash111_tb: check failed");
        end
        $display("mash111_tb: PASS nint=%0d frac=%0d y=%0d..%0d deviation=%.4f",
                 nint, frac, y_min, y_max, real'(deviation_x2m) / 2097152.0);
        $finish;
    end

endmodule
