// ABALUN control logic
`timescale 1ns/1ps

module abalun_ctrl #(
    parameter int BIAS_WAIT = 2560
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        mon_clk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        en,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic [3:0]  m,
    output logic        cp_en,
    output logic        cp_fast,
    output logic [1:0]  vsel,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        mon_fail
);

    logic        ref_rst_n, div_rst_n, mon_rst_n;
    logic        start, manual, busy;
    logic [1:0]  window, monitor_window, reading_window;
    logic [23:0] word, word_div;
    logic [3:0]  manual_band;
    logic [4:0]  manual_trim;
    logic [15:0] count_band, count_vlo, count_vhi;
    logic [16:0] dcount;
    logic [7:0]  slips;
    logic        calibrator_start, reading_start, monitor_start;
    logic        monitor_busy, monitor_done, monitor_valid;
    logic [15:0] monitor_count;
    logic        loop_closed, reading, reading_locked;
    logic [15:0] reading_count;
    logic        reading_valid, reading_was_locked;
    logic        self_test_fail, reading_fail, judging, reading_word_held;
    logic [23:0] reading_word;
    logic [7:0]  reading_slips;
    logic signed [25:0] reading_error;
    logic [24:0] error_size;
    logic [12:0] deviation;

    // Release reset in each clock domain
    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .rst_sync_n(div_rst_n));
    reset_sync mon_reset (.clk(mon_clk), .rst_n(rst_n), .rst_sync_n(mon_rst_n));

    regs registers (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .start(start), .manual(manual), .window(window), .word(word),
        .manual_band(manual_band), .manual_trim(manual_trim),
        .locked(locked), .cal_done(cal_done), .cal_fail(cal_fail), .mon_fail(mon_fail), .busy(busy),
        .band(band), .trim(trim), .count_band(count_band), .count_vlo(count_vlo),
        .count_vhi(count_vhi), .dcount(dcount), .slips(slips),
        .monitor_count(reading_count), .monitor_window(reading_window),
        .monitor_valid(reading_valid), .monitor_locked(reading_was_locked)
    );

    calibrator #(.BIAS_WAIT(BIAS_WAIT)) sequencer (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .start(start), .manual(manual), .word(word),
        .manual_band(manual_band), .manual_trim(manual_trim),
        .monitor_start(calibrator_start), .monitor_busy(monitor_busy),
        .monitor_done(monitor_done), .monitor_count(monitor_count),
        .en(en), .band(band), .trim(trim), .cp_en(cp_en), .cp_fast(cp_fast),
        .vsel(vsel), .busy(busy), .cal_done(cal_done), .cal_fail(cal_fail), .monitor_fail(self_test_fail),
        .count_band(count_band), .count_vlo(count_vlo), .count_vhi(count_vhi), .dcount(dcount)
    );

    // Share the monitor between calibration and the closed-loop reading
    // A start drops the reading in flight, so that the first band count is not held up by
    // a 16,384-cycle window. The bias settle gives the monitor side time to close its gate.
    assign loop_closed = cp_en && vsel == 2'b00;
    assign reading_start = loop_closed && !busy && !monitor_busy && !reading;
    assign monitor_start = busy ? calibrator_start : reading_start;
    assign monitor_window = busy ? 2'd1 : window;

    freq_monitor monitor (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .mon_clk(mon_clk), .mon_rst_n(mon_rst_n),
        .start(monitor_start), .abort(start), .window(monitor_window),
        .busy(monitor_busy), .done(monitor_done), .valid(monitor_valid), .count(monitor_count)
    );

    // Keep the last closed-loop reading, marked when lock held through its window
    // The word and the slip count are taken at the window's start, so that a window in which
    // the word moved or a cycle slipped is never judged.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            reading <= 1'b0;
            reading_locked <= 1'b0;
            reading_count <= '0;
            reading_window <= 2'd2;
            reading_valid <= 1'b0;
            reading_was_locked <= 1'b0;
            reading_word <= '0;
            reading_word_held <= 1'b0;
            reading_slips <= '0;
            judging <= 1'b0;
            deviation <= '0;
        end else begin
            judging <= 1'b0;
            if (reading_start) begin
                reading <= 1'b1;
                reading_locked <= locked;
                reading_window <= window;
                reading_word <= word;
                reading_word_held <= 1'b1;
                reading_slips <= slips;
            end else if (reading) begin
                if (!locked)
                    reading_locked <= 1'b0;
                if (word != reading_word)
                    reading_word_held <= 1'b0;
            end
            if (reading && monitor_done) begin
                reading <= 1'b0;
                reading_count <= monitor_count;
                reading_valid <= monitor_valid;
                reading_was_locked <= reading_locked && locked;
                judging <= reading_locked && locked && slips == reading_slips && reading_word_held
                           && monitor_valid && reading_window == 2'd2;
                deviation <= error_size > 25'd4095 ? 13'd4096 : error_size[12:0];
            end
            if (busy) begin
                reading <= 1'b0;
                reading_valid <= 1'b0;
                reading_was_locked <= 1'b0;
                judging <= 1'b0;
            end
        end
    end

    // Judge a clean 16,384-cycle reading against the word
    // The expected count 2048*(Nint + F) is the word over 512, so the reading is compared in
    // units of 1/512 count. A deviation over 200 ppm, one part in 5,000, fails the monitor.
    // The largest word allows a deviation of 3,355, so the deviation is held at 4,096 above 4,095.
    // A reading that ends as a new start arrives is judged in the first busy cycle and dropped.
    assign reading_error = $signed({1'b0, monitor_count, 9'd0}) - $signed({2'd0, reading_word});
    assign error_size = reading_error < 0 ? 25'(-reading_error) : 25'(reading_error);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            reading_fail <= 1'b0;
        else if (start)
            reading_fail <= 1'b0;
        else if (judging && !busy && 26'(deviation) * 26'd5000 > 26'(reading_word))
            reading_fail <= 1'b1;
    end

    lock_detect lock_detector (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .div_clk(div_clk), .div_rst_n(div_rst_n),
        .enable(loop_closed), .locked(locked), .slips(slips)
    );

    // Carry the frequency word into the divider domain whole
    word_handshake #(.WIDTH(24), .RESET_VALUE({4'd8, 20'd0})) word_crossing (
        .src_clk(ref_clk), .src_rst_n(ref_rst_n), .src_word(word),
        .dst_clk(div_clk), .dst_rst_n(div_rst_n), .dst_word(word_div)
    );

    mash111 modulator (
        .clk(div_clk), .rst_n(div_rst_n), .nint(word_div[23:20]), .frac(word_div[19:0]), .m(m)
    );

    assign mon_fail = self_test_fail || reading_fail;

endmodule
