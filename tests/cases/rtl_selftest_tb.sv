// Monitor self-test of the calibrator
// Calibrator alone, short waits, the self-test answered with +self_test= and the rest from a made-up table
`timescale 1ns/1ps
module selftest_tb;
    logic        clk = 1'b0, rst_n, start = 1'b0;
    logic        monitor_start, monitor_busy = 1'b0, monitor_done = 1'b0;
    logic [15:0] monitor_count = '0;
    logic        en, cp_en, cp_fast, busy, cal_done, cal_fail, monitor_fail;
    logic [3:0]  band;
    logic [4:0]  trim;
    logic [1:0]  vsel;
    logic [15:0] count_band, count_vlo, count_vhi;
    logic [16:0] dcount;
    integer      first, requests = 0, delay = 0, cycles;

    calibrator #(.BIAS_WAIT(16), .FORCE_WAIT(8), .BAND_WAIT(4)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .manual(1'b0), .word(24'(4090 * 2048)),
        .manual_band(4'd0), .manual_trim(5'd16),
        .monitor_start(monitor_start), .monitor_busy(monitor_busy),
        .monitor_done(monitor_done), .monitor_count(monitor_count),
        .en(en), .band(band), .trim(trim), .cp_en(cp_en), .cp_fast(cp_fast), .vsel(vsel), .busy(busy),
        .cal_done(cal_done), .cal_fail(cal_fail), .monitor_fail(monitor_fail),
        .count_band(count_band), .count_vlo(count_vlo), .count_vhi(count_vhi), .dcount(dcount)
    );

    always #5 clk = ~clk;

    // Answer the first request of each start with the self-test count
    always @(posedge clk) begin
        monitor_done <= 1'b0;
        if (monitor_start && !monitor_busy) begin
            monitor_busy <= 1'b1;
            delay = 6;
        end else if (monitor_busy) begin
            delay = delay - 1;
            if (delay == 0) begin
                monitor_count <= requests == 0 ? 16'(first) : 16'(4400 - 40 * band + 30 * (vsel - 2));
                $display("step %0d %0d %0d", band, vsel,
                         requests == 0 ? first : 4400 - 40 * band + 30 * (vsel - 2));
                requests = requests + 1;
                monitor_done <= 1'b1;
                monitor_busy <= 1'b0;
            end
        end
    end

    task automatic show(input string label);
        $display("%s band=%0d en=%0d vsel=%0d cp_en=%0d cp_fast=%0d busy=%0d cal_done=%0d cal_fail=%0d monitor_fail=%0d",
                 label, band, en, vsel, cp_en, cp_fast, busy, cal_done, cal_fail, monitor_fail);
    endtask

    initial begin
        if (!$value$plusargs("self_test=%d", first)) begin
            $display("selftest_tb: ERROR needs +self_test=");
            $finish;
        end
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        // Run to the end of the sequence, then on for a while
        cycles = 0;
        @(negedge clk);
        while (busy && cycles < 20000) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        repeat (200) @(negedge clk);
        show("result");

        // Start again, which clears the flags
        requests = 1;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        @(negedge clk);
        show("restart");
        $finish;
    end
endmodule
