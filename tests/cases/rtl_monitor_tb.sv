// Frequency monitor against a clock of known period
`timescale 1ns/1ps

module rtl_monitor_tb;

    logic        ref_clk = 1'b0, mon_clk = 1'b0, rst_n = 1'b0;
    logic        start = 1'b0, busy, done, valid;
    logic [1:0]  window = 2'd0;
    logic [15:0] count;
    real         period, stop_after;
    integer      repeats, i, w;

    freq_monitor dut (
        .ref_clk(ref_clk), .ref_rst_n(rst_n), .mon_clk(mon_clk), .mon_rst_n(rst_n),
        .start(start), .abort(1'b0), .window(window), .busy(busy), .done(done), .valid(valid), .count(count)
    );

    always #5 ref_clk = ~ref_clk;

    // Run the monitor clock until the stop time, if one is given
    initial begin
        #3.1;
        while (stop_after <= 0.0 || $realtime < stop_after)
            #(period / 2.0) mon_clk = ~mon_clk;
    end

    initial begin
        if (!$value$plusargs("period=%f", period)) begin
            $display("rtl_monitor_tb: ERROR needs +period=");
            $finish;
        end
        if (!$value$plusargs("stop=%f", stop_after))
            stop_after = 0.0;
        if (!$value$plusargs("repeats=%d", repeats))
            repeats = 3;
        repeat (3) @(posedge ref_clk);
        rst_n <= 1'b1;
        repeat (3) @(posedge ref_clk);

        // Take each window a few times
        for (w = 0; w < 3; w = w + 1) begin
            for (i = 0; i < repeats; i = i + 1) begin
                @(posedge ref_clk);
                window <= w[1:0];
                start <= 1'b1;
                @(posedge ref_clk);
                start <= 1'b0;
                @(posedge done);
                @(negedge ref_clk);
                $display("reading window=%0d count=%0d valid=%0d", w, count, valid);
                repeat (w + 3) @(posedge ref_clk);
            end
        end
        $finish;
    end

endmodule
