// Behavioural divider and MASH for the bring-up loop
`timescale 1ns/1ps

module mmd_behavioural #(
    parameter [3:0] FIRST_COUNT = 4'd8
) (
    input  wire clk,
    input  wire m0,
    input  wire m1,
    input  wire m2,
    input  wire m3,
    output reg  out
);

    reg [3:0] count = FIRST_COUNT;

    initial out = 1'b0;

    // Load the modulus on the last clock of each cycle and pulse out for one clock
    always @(posedge clk) begin
        if (count == 4'd1) begin
            count <= {m3, m2, m1, m0};
            out <= 1'b1;
        end else begin
            count <= count - 4'd1;
            out <= 1'b0;
        end
    end

endmodule

// Divider with the MASH wrapper on its output
// ivlng hosts one VVP simulation per ngspice run, so both share one d_cosim.
module bringup_divider #(
    parameter [3:0] FIRST_COUNT = 4'd8
) (
    input  wire clk,
    output wire out
);

    wire m0, m1, m2, m3;

    mmd_behavioural #(.FIRST_COUNT(FIRST_COUNT)) divider (.clk(clk), .m0(m0), .m1(m1), .m2(m2), .m3(m3), .out(out));
    mash111_cosim modulator (.clk(out), .m0(m0), .m1(m1), .m2(m2), .m3(m3));

endmodule
