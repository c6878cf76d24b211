// Lock detector against a jittered divider
`timescale 1ns/1ps

module rtl_lock_tb;

    logic       ref_clk = 1'b0, div_clk = 1'b0, rst_n = 1'b0, enable = 1'b0;
    logic       locked;
    logic [7:0] slips;
    real        offset, jitter, error_ppm, period, edge_time;
    integer     seed, drop1, drop2, add1, add2, edges, cycles;

    lock_detect dut (
        .ref_clk(ref_clk), .ref_rst_n(rst_n), .div_clk(div_clk), .div_rst_n(rst_n),
        .enable(enable), .locked(locked), .slips(slips)
    );

    always #5 ref_clk = ~ref_clk;

    // Place each divider edge near its reference edge, with uniform jitter
    // A dropped edge or an extra edge is one slipped cycle.
    initial begin
        edges = 0;
        edge_time = 0.0;
        forever begin
            edge_time = edge_time + period;
            #(edge_time + offset + jitter * (2.0 * ($unsigned($random(seed)) % 10001) / 10000.0 - 1.0) - $realtime);
            edges = edges + 1;
            if (edges != drop1 && edges != drop2) begin
                div_clk = 1'b1;
                #2 div_clk = 1'b0;
            end
            if (edges == add1 || edges == add2) begin
                #3 div_clk = 1'b1;
                #1 div_clk = 1'b0;
            end
        end
    end

    // Print locked and slips whenever they change
    always @(locked or slips)
        if (rst_n)
            $display("t=%0d locked=%0d slips=%0d", $time, locked, slips);

    initial begin
        seed = 7;
        drop1 = -1;
        drop2 = -1;
        add1 = -1;
        add2 = -1;
        if (!$value$plusargs("jitter=%f", jitter)) jitter = 2.5;
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        if (!$value$plusargs("ppm=%f", error_ppm)) error_ppm = 0.0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 8000;
        void'($value$plusargs("drop1=%d", drop1));
        void'($value$plusargs("drop2=%d", drop2));
        void'($value$plusargs("add1=%d", add1));
        void'($value$plusargs("add2=%d", add2));
        period = 10.0 / (1.0 + error_ppm * 1e-6);

        repeat (3) @(posedge ref_clk);
        rst_n <= 1'b1;
        repeat (5) @(posedge ref_clk);
        enable <= 1'b1;
        repeat (cycles) @(posedge ref_clk);
        $display("end locked=%0d slips=%0d", locked, slips);
        $finish;
    end

endmodule
