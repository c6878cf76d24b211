// Monitor judgement in lock
// Whole logic closed by hand on an ideal loop: div_clk at the reference, mon_clk at +mon_count edges
// a 16,384-cycle window, with an optional slip of both clocks and a word change with its new count
`timescale 1ns/1fs
module judge_tb;
    localparam real WINDOW_NS = 16384 * 10.0;

    logic        ref_clk = 1'b0, div_clk = 1'b0, mon_clk = 1'b0, rst_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0, prdata;
    logic        pready, pslverr, en, cp_en, cp_fast, locked, cal_done, cal_fail, mon_fail;
    logic [3:0]  band, m;
    logic [4:0]  trim;
    logic [1:0]  vsel;
    integer      word, new_word, window, readings, slip_reading = -1, change_reading = -1, restart_after = -1;
    integer      count = 0, starts = 0, started;
    real         mon_count, new_count, half, origin;
    longint      edge_index;
    logic        slip_div = 1'b0, slip_mon = 1'b0, change = 1'b0, configured = 1'b0;

    abalun_ctrl #(.BIAS_WAIT(256)) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .div_clk(div_clk), .mon_clk(mon_clk),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .en(en), .band(band), .trim(trim), .m(m), .cp_en(cp_en), .cp_fast(cp_fast), .vsel(vsel),
        .locked(locked), .cal_done(cal_done), .cal_fail(cal_fail), .mon_fail(mon_fail)
    );

    always #5 ref_clk = ~ref_clk;
    initial rst_n = 1'b0;

    // Divider at the reference, 2.3 ns late, with one extra short pulse for a slip
    initial begin
        #2.3;
        forever begin
            div_clk = 1'b1;
            #5 div_clk = 1'b0;
            if (slip_div) begin
                #1 div_clk = 1'b1;
                #1 div_clk = 1'b0;
                slip_div = 1'b0;
                #3;
            end else begin
                #5;
            end
        end
    end

    // Monitor edges placed from an origin, so that rounding does not build up over a window
    initial begin
        wait (configured);
        half = WINDOW_NS / mon_count / 2.0;
        origin = 1.7;
        edge_index = 0;
        forever begin
            #(origin + edge_index * half - $realtime);
            mon_clk = ~mon_clk;
            edge_index = edge_index + 1;
            if (!mon_clk && slip_mon) begin
                #(half / 4) mon_clk = 1'b1;
                #(half / 4) mon_clk = 1'b0;
                slip_mon = 1'b0;
            end
            if (!mon_clk && change) begin
                half = WINDOW_NS / new_count / 2.0;
                origin = $realtime;
                edge_index = 0;
                change = 1'b0;
            end
        end
    end

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        @(posedge ref_clk);
        psel <= 1'b1;
        pwrite <= 1'b1;
        paddr <= address;
        pwdata <= data;
        @(posedge ref_clk);
        penable <= 1'b1;
        @(posedge ref_clk);
        psel <= 1'b0;
        penable <= 1'b0;
        pwrite <= 1'b0;
    endtask

    // Report each closed-loop reading once it has been judged
    always @(posedge ref_clk) begin
        if (dut.reading && dut.monitor_done) begin
            repeat (4) @(posedge ref_clk);
            $display("reading %0d count=%0d locked=%0d slips=%0d mon_fail=%0d", count, dut.reading_count,
                     dut.reading_was_locked, dut.slips, mon_fail);
            count = count + 1;
        end
    end

    // Slip or change the word half way through a chosen reading
    always @(posedge ref_clk) begin
        if (dut.reading_start) begin
            started = starts;
            starts = starts + 1;
        end
        if (dut.reading_start && (started == slip_reading || started == change_reading)) begin
            repeat (8192) @(posedge ref_clk);
            if (started == slip_reading) begin
                slip_div = 1'b1;
                slip_mon = 1'b1;
            end else begin
                write(8'h04, new_word);
                change = 1'b1;
            end
        end
    end

    initial begin
        if (!$value$plusargs("word=%d", word) || !$value$plusargs("mon_count=%f", mon_count)
                || !$value$plusargs("window=%d", window) || !$value$plusargs("readings=%d", readings)) begin
            $display("judge_tb: ERROR needs +word= +mon_count= +window= +readings=");
            $finish;
        end
        void'($value$plusargs("slip_reading=%d", slip_reading));
        void'($value$plusargs("restart_after=%d", restart_after));
        if ($value$plusargs("change_reading=%d", change_reading)
                && !($value$plusargs("new_word=%d", new_word) && $value$plusargs("new_count=%f", new_count))) begin
            $display("judge_tb: ERROR +change_reading= needs +new_word= and +new_count=");
            $finish;
        end
        configured = 1'b1;
        repeat (4) @(posedge ref_clk);
        rst_n <= 1'b1;
        repeat (4) @(posedge ref_clk);

        // Close the loop by hand
        write(8'h04, word);
        write(8'h08, {19'd0, 5'd16, 4'd0, 4'd7});
        write(8'h00, 32'h3 | window << 2);
        wait (count == readings);
        if (restart_after >= 0) begin
            write(8'h00, 32'h3 | window << 2);
            repeat (2) @(posedge ref_clk);
            $display("restart mon_fail=%0d", mon_fail);
        end
        $finish;
    end
endmodule
