// Loop divider for the settling run
`timescale 1ns/1ps

module mmd_counter (
    input  wire clk,
    input  wire m0,
    input  wire m1,
    input  wire m2,
    input  wire m3,
    output reg  out
);

    reg [3:0] left = 4'd1;

    initial out = 1'b0;

    // Load the modulus at each output edge and count clk_i cycles down to it
    // The modulator's word settles within a nanosecond of the previous output
    // edge, so it is stable here, as at the transistor divider's load point.
    always @(posedge clk) begin
        if (left == 4'd1) begin
            left <= {m3, m2, m1, m0};
            out  <= 1'b1;
        end else begin
            left <= left - 4'd1;
            out  <= 1'b0;
        end
    end

endmodule
