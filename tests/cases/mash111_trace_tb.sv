// MASH 1-1-1 modulus trace
`timescale 1ns/1ps

module mash111_trace_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  nint = 4'd8;
    logic [19:0] frac = 20'd0;
    wire  [3:0]  m;
    int          value;
    int          cycles = 1000;

    mash111 dut (.clk(clk), .rst_n(rst_n), .nint(nint), .frac(frac), .m(m));

    always #5 clk = ~clk;

    initial begin
        if ($value$plusargs("nint=%d", value)) nint = value[3:0];
        if ($value$plusargs("frac=%d", value)) frac = value[19:0];
        if ($value$plusargs("cycles=%d", value)) cycles = value;

        // Pulse reset between clock edges
        #1 rst_n = 1'b0;
        #1 $display("trace: reset m=%0d", m);
        #1 rst_n = 1'b1;

        // Print m 1 ns after each rising edge
        repeat (cycles) begin
            @(posedge clk);
            #1 $display("trace: m=%0d", m);
        end
        $finish;
    end

endmodule
