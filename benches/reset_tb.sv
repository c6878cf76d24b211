// Reset test of the control logic
`timescale 1ns/1ps

module reset_tb;

    localparam int OUTPUT_BITS = 56;
    localparam int RESET_CYCLES = 6;
    localparam int CHECK_CYCLES = 400;

    logic        ref_clk = 1'b0, div_clk = 1'b0, mon_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr, en, cp_en, cp_fast, locked, cal_done, cal_fail, mon_fail;
    logic [3:0]  band, m;
    logic [4:0]  trim;
    logic [1:0]  vsel;

    logic [OUTPUT_BITS-1:0] outputs, unknown;
    integer samples = 0, count, i;

    abalun_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .div_clk(div_clk), .mon_clk(mon_clk),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .en(en), .band(band), .trim(trim), .m(m), .cp_en(cp_en), .cp_fast(cp_fast), .vsel(vsel),
        .locked(locked), .cal_done(cal_done), .cal_fail(cal_fail), .mon_fail(mon_fail)
    );

    // Run the three clocks at unrelated periods and phases
    always #5.0 ref_clk = ~ref_clk;
    initial begin
        #1.3;
        forever #5.15 div_clk = ~div_clk;
    end
    initial begin
        #2.7;
        forever #4.85 mon_clk = ~mon_clk;
    end

    assign outputs = {prdata, pready, pslverr, en, band, trim, m, cp_en, cp_fast, vsel,
                      locked, cal_done, cal_fail, mon_fail};

    // Sample every output bit on each falling reference edge
    task automatic sample();
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
        samples = samples + 1;
    endtask

    // Read one register through the APB port
    task automatic read_register(input logic [7:0] address);
        @(posedge ref_clk);
        psel <= 1'b1;
        paddr <= address;
        @(posedge ref_clk);
        penable <= 1'b1;
        @(negedge ref_clk);
        sample();
        @(posedge ref_clk);
        psel <= 1'b0;
        penable <= 1'b0;
        paddr <= '0;
    endtask

    initial begin
        unknown = '0;

        // Hold reset for a few cycles, then release it after a falling edge
        repeat (2) @(negedge ref_clk);
        repeat (RESET_CYCLES - 2) begin
            @(negedge ref_clk);
            sample();
        end
        rst_n = 1'b1;
        $display("reset_tb: reset released at %0t ps", $time);

        // Watch the outputs with the port idle
        repeat (CHECK_CYCLES) begin
            @(negedge ref_clk);
            sample();
        end

        // Read every register and one unused address
        for (i = 0; i <= 8'h1C; i = i + 4)
            read_register(i[7:0]);
        read_register(8'h80);

        count = 0;
        for (i = 0; i < OUTPUT_BITS; i = i + 1)
            if (unknown[i])
                count = count + 1;
        if (unknown[OUTPUT_BITS-1 -: 32] != 0)
            $display("reset_tb: unknown prdata bits %b", unknown[OUTPUT_BITS-1 -: 32]);
        if (unknown[OUTPUT_BITS-33:0] != 0)
            $display("reset_tb: unknown bits of pready pslverr en band trim m cp_en cp_fast vsel locked cal_done cal_fail mon_fail %b",
                     unknown[OUTPUT_BITS-33:0]);
        $display("reset_tb: samples %0d", samples);
        $display("reset_tb: unknown_outputs %0d", count);
        $finish;
    end

endmodule
