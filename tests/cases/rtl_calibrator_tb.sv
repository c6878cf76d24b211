// Calibrator against a table of monitor counts
`timescale 1ns/1ps

module rtl_calibrator_tb;

    logic        clk = 1'b0, rst_n = 1'b0;
    logic        start = 1'b0;
    logic [23:0] word;
    logic        monitor_start, monitor_busy = 1'b0, monitor_done = 1'b0;
    logic [15:0] monitor_count = '0;
    logic        en, cp_en, cp_fast, busy, cal_done, cal_fail, monitor_fail;
    logic [3:0]  band;
    logic [4:0]  trim;
    logic [1:0]  vsel;
    logic [15:0] count_band, count_vlo, count_vhi;
    logic [16:0] dcount;
    logic [15:0] table_counts [0:47];
    string       table_file;
    integer      delay, cycles;

    calibrator #(.BIAS_WAIT(16), .FORCE_WAIT(8), .BAND_WAIT(4)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .manual(1'b0), .word(word),
        .manual_band(4'd0), .manual_trim(5'd16),
        .monitor_start(monitor_start), .monitor_busy(monitor_busy),
        .monitor_done(monitor_done), .monitor_count(monitor_count),
        .en(en), .band(band), .trim(trim), .cp_en(cp_en), .cp_fast(cp_fast), .vsel(vsel), .busy(busy),
        .cal_done(cal_done), .cal_fail(cal_fail), .monitor_fail(monitor_fail),
        .count_band(count_band), .count_vlo(count_vlo), .count_vhi(count_vhi), .dcount(dcount)
    );

    always #5 clk = ~clk;

    // Answer each request from the table after a few cycles
    always @(posedge clk) begin
        monitor_done <= 1'b0;
        if (monitor_start && !monitor_busy) begin
            if (vsel == 2'b00 || !en) begin
                $display("rtl_calibrator_tb: ERROR count requested with vsel=%b en=%b", vsel, en);
                $finish;
            end
            monitor_busy <= 1'b1;
            delay = 12;
        end else if (monitor_busy) begin
            delay = delay - 1;
            if (delay == 0) begin
                monitor_count <= table_counts[band * 3 + (vsel - 1)];
                monitor_done <= 1'b1;
                monitor_busy <= 1'b0;
                $display("step %0d %0d %0d", band, vsel, table_counts[band * 3 + (vsel - 1)]);
            end
        end
    end

    initial begin
        if (!$value$plusargs("table=%s", table_file) || !$value$plusargs("word=%d", word)) begin
            $display("rtl_calibrator_tb: ERROR needs +table= and +word=");
            $finish;
        end
        $readmemh(table_file, table_counts);

        // Start after reset
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        repeat (2) @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;

        // Wait for the end of the sequence
        cycles = 0;
        @(posedge clk);
        while (busy && cycles < 20000) begin
            @(posedge clk);
            cycles = cycles + 1;
        end
        repeat (2) @(posedge clk);
        $display("result band=%0d trim=%0d cal_done=%0d cal_fail=%0d monitor_fail=%0d count_band=%0d count_vlo=%0d count_vhi=%0d dcount=%0d vsel=%0d cp_en=%0d cp_fast=%0d busy=%0d",
                 band, trim, cal_done, cal_fail, monitor_fail, count_band, count_vlo, count_vhi, $signed(dcount), vsel, cp_en, cp_fast, busy);
        $finish;
    end

endmodule
