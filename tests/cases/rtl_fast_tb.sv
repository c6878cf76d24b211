// Pump bypass of the calibrator
`timescale 1ns/1ps

module rtl_fast_tb;

    localparam logic [23:0] WORD_BAND7 = 24'((4400 - 40 * 7 + 5) * 2048);
    localparam logic [23:0] WORD_OUTSIDE = 24'(4500 * 2048);
    localparam int SETTLE_CYCLES = 1100;

    logic        clk = 1'b0, rst_n;
    logic        start = 1'b0, manual = 1'b0;
    logic [23:0] word = '0;
    logic [3:0]  manual_band = 4'd0;
    logic [4:0]  manual_trim = 5'd16;
    logic        monitor_start, monitor_busy = 1'b0, monitor_done = 1'b0;
    logic [15:0] monitor_count = '0;
    logic        en, cp_en, cp_fast, busy, cal_done, cal_fail, monitor_fail;
    logic [3:0]  band;
    logic [4:0]  trim;
    logic [1:0]  vsel;
    logic [15:0] count_band, count_vlo, count_vhi;
    logic [16:0] dcount;
    logic [6:0]  last_seen;
    integer      cycle = 0, delay = 0, waited;

    calibrator #(.BIAS_WAIT(16), .FORCE_WAIT(8), .BAND_WAIT(4)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .manual(manual), .word(word),
        .manual_band(manual_band), .manual_trim(manual_trim),
        .monitor_start(monitor_start), .monitor_busy(monitor_busy),
        .monitor_done(monitor_done), .monitor_count(monitor_count),
        .en(en), .band(band), .trim(trim), .cp_en(cp_en), .cp_fast(cp_fast), .vsel(vsel), .busy(busy),
        .cal_done(cal_done), .cal_fail(cal_fail), .monitor_fail(monitor_fail),
        .count_band(count_band), .count_vlo(count_vlo), .count_vhi(count_vhi), .dcount(dcount)
    );

    always #5 clk = ~clk;

    // Count rising edges from time 0, reset included
    always @(posedge clk) cycle <= cycle + 1;

    // Answer each request from a made-up table, bands 40 counts apart and 30 counts each side of vmid
    always @(posedge clk) begin
        monitor_done <= 1'b0;
        if (monitor_start && !monitor_busy) begin
            monitor_busy <= 1'b1;
            delay = 6;
        end else if (monitor_busy) begin
            delay = delay - 1;
            if (delay == 0) begin
                monitor_count <= 16'(4400 - 40 * band + 30 * (vsel - 2));
                monitor_done <= 1'b1;
                monitor_busy <= 1'b0;
            end
        end
    end

    // Print the outputs after each edge at which one of them changed
    initial last_seen = 'x;
    always @(negedge clk) begin
        if ({trim, cp_fast, cp_en} !== last_seen) begin
            $display("sample %0d trim=%0d cp_fast=%b cp_en=%b", cycle, trim, cp_fast, cp_en);
            last_seen = {trim, cp_fast, cp_en};
        end
    end

    task automatic mark(input string name);
        $display("mark %s %0d", name, cycle);
    endtask

    task automatic pulse_start(input logic by_hand, input logic [23:0] target);
        @(negedge clk);
        manual = by_hand;
        word = target;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_closed();
        waited = 0;
        @(negedge clk);
        while (!(cp_en || cal_fail) && waited < 5000) begin
            @(negedge clk);
            waited = waited + 1;
        end
        if (waited >= 5000) $display("rtl_fast_tb: ERROR the loop did not close");
    endtask

    initial begin
        // Assert reset by an event, hold it, release it after a falling edge
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        mark("released");
        repeat (5) @(negedge clk);

        // Calibrate, then start again from the closed loop
        mark("calibrate");
        pulse_start(1'b0, WORD_BAND7);
        wait_closed();
        repeat (SETTLE_CYCLES) @(negedge clk);
        mark("restart");
        pulse_start(1'b0, WORD_BAND7);
        wait_closed();
        repeat (SETTLE_CYCLES) @(negedge clk);

        // Fail a calibration and stay in FAILED
        mark("fail");
        pulse_start(1'b0, WORD_OUTSIDE);
        wait_closed();
        repeat (2 * SETTLE_CYCLES) @(negedge clk);

        // Close by hand at trim 20, then move the trim twice, 300 cycles apart
        mark("manual");
        manual_band = 4'd3;
        manual_trim = 5'd20;
        pulse_start(1'b1, WORD_BAND7);
        wait_closed();
        repeat (SETTLE_CYCLES) @(negedge clk);
        mark("trim");
        manual_trim = 5'd11;
        repeat (300) @(negedge clk);
        manual_trim = 5'd25;
        repeat (SETTLE_CYCLES) @(negedge clk);

        // Move the band alone
        mark("band");
        manual_band = 4'd5;
        repeat (SETTLE_CYCLES) @(negedge clk);
        mark("end");
        $finish;
    end

endmodule
