// Control logic around a behavioural oscillator
`timescale 1ns/1fs

module rtl_ctrl_tb;

    localparam real BAND0_HZ = 3.45e9, BAND_STEP_HZ = 33.0e6, KVCO_HZ_PER_V = 120.0e6;

    logic        ref_clk = 1'b0, div_clk = 1'b0, mon_clk = 1'b0, rst_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0, prdata, value;
    logic        pready, pslverr, en, cp_en, cp_fast, locked, cal_done, cal_fail, mon_fail;
    logic [3:0]  band, m;
    logic [4:0]  trim;
    logic [1:0]  vsel;
    logic [23:0] word;
    real         frequency, ratio;
    integer      cycles;

    abalun_ctrl #(.BIAS_WAIT(256)) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .div_clk(div_clk), .mon_clk(mon_clk),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .en(en), .band(band), .trim(trim), .m(m), .cp_en(cp_en), .cp_fast(cp_fast), .vsel(vsel),
        .locked(locked), .cal_done(cal_done), .cal_fail(cal_fail), .mon_fail(mon_fail)
    );

    always #5 ref_clk = ~ref_clk;

    // Assert reset by an event at time 0, because div_clk and mon_clk are
    // still while the bias is off and only the edge of rst_n resets their flops
    initial rst_n = 1'b0;

    // Oscillator: forced taps, or the target frequency once the loop is closed
    always @* begin
        ratio = 4.0 * (word[23:20] + word[19:0] / 1048576.0);
        case (vsel)
            2'b01:   frequency = BAND0_HZ - band * BAND_STEP_HZ + KVCO_HZ_PER_V * (0.65 - 0.85);
            2'b10:   frequency = BAND0_HZ - band * BAND_STEP_HZ;
            2'b11:   frequency = BAND0_HZ - band * BAND_STEP_HZ + KVCO_HZ_PER_V * (1.05 - 0.85);
            default: frequency = cp_en ? ratio * 100.0e6 : BAND0_HZ - band * BAND_STEP_HZ;
        endcase
    end

    // Run the monitor and loop dividers only while the bias is on
    initial begin
        #1.1;
        forever begin
            if (en) begin
                #(16.0e9 / frequency) mon_clk = ~mon_clk;
            end else begin
                mon_clk = 1'b0;
                @(posedge ref_clk);
            end
        end
    end

    initial begin
        #2.3;
        forever begin
            if (en) begin
                #(0.5e9 * ratio / frequency) div_clk = ~div_clk;
            end else begin
                div_clk = 1'b0;
                @(posedge ref_clk);
            end
        end
    end

    // Write or read one register
    task automatic access(input logic write, input logic [7:0] address, input logic [31:0] data,
                          output logic [31:0] read, output logic error);
        @(posedge ref_clk);
        psel <= 1'b1;
        pwrite <= write;
        paddr <= address;
        pwdata <= data;
        @(posedge ref_clk);
        penable <= 1'b1;
        @(negedge ref_clk);
        read = prdata;
        error = pslverr;
        @(posedge ref_clk);
        psel <= 1'b0;
        penable <= 1'b0;
        pwrite <= 1'b0;
    endtask

    task automatic show(input string label);
        logic [31:0] status, kvco, counts, reading;
        logic error;
        access(1'b0, 8'h0C, '0, status, error);
        access(1'b0, 8'h10, '0, kvco, error);
        access(1'b0, 8'h14, '0, counts, error);
        access(1'b0, 8'h18, '0, reading, error);
        $display("%s band=%0d trim=%0d en=%0d vsel=%0d cp_en=%0d cp_fast=%0d locked=%0d cal_done=%0d cal_fail=%0d mon_fail=%0d status_band=%0d status_trim=%0d count_vlo=%0d count_vhi=%0d dcount=%0d count_band=%0d monitor=%0d monitor_window=%0d monitor_valid=%0d monitor_locked=%0d",
                 label, band, trim, en, vsel, cp_en, cp_fast, locked, cal_done, cal_fail, mon_fail,
                 status[11:8], status[20:16], kvco[15:0], kvco[31:16], $signed(counts[15:0]), counts[31:16],
                 reading[15:0], reading[17:16], reading[30], reading[31]);
    endtask

    task automatic wait_for_end();
        cycles = 0;
        repeat (4) @(posedge ref_clk);
        while (!(cal_done || cal_fail || (cp_en && vsel == 2'b00)) && cycles < 60000) begin
            @(posedge ref_clk);
            cycles = cycles + 1;
        end
    endtask

    initial begin : sequence_block
        logic [31:0] read;
        logic error;

        if (!$value$plusargs("word=%d", word)) begin
            $display("rtl_ctrl_tb: ERROR needs +word=");
            $finish;
        end
        repeat (4) @(posedge ref_clk);
        rst_n <= 1'b1;
        repeat (4) @(posedge ref_clk);
        show("reset");

        // Port errors
        access(1'b1, 8'h0C, 32'hFFFFFFFF, read, error);
        $display("write_status_error=%0d", error);
        access(1'b0, 8'h40, '0, read, error);
        $display("unknown_address_error=%0d", error);
        access(1'b0, 8'h00, '0, read, error);
        $display("ctrl_error=%0d ctrl=%0d", error, read);

        // Calibrate, then wait for two monitor readings in lock
        access(1'b1, 8'h04, {8'd0, word}, read, error);
        access(1'b1, 8'h00, 32'h9, read, error);
        wait_for_end();
        show("calibrated");
        if (cal_done) begin
            cycles = 0;
            while (!locked && cycles < 20000) begin
                @(posedge ref_clk);
                cycles = cycles + 1;
            end
            $display("lock_cycles=%0d", cycles);
            repeat (2 * 16384 + 200) @(posedge ref_clk);
            show("locked");

            // Calibrate again from lock, in the middle of a monitor reading
            repeat (5000) @(posedge ref_clk);
            access(1'b1, 8'h00, 32'h9, read, error);
            wait_for_end();
            $display("recalibration_cycles=%0d", cycles + 4);
            show("recalibrated");
        end

        // Close the loop by hand in band 3 at trim 20
        access(1'b1, 8'h08, {19'd0, 5'd20, 4'd0, 4'd3}, read, error);
        access(1'b1, 8'h00, 32'h0B, read, error);
        wait_for_end();
        show("manual");
        $finish;
    end

endmodule
