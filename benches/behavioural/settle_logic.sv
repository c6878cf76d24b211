// Modulator and loop divider of the settling run
`timescale 1ns/1ps

module settle_logic (
    input  wire div_clk,
    input  wire clk_i,
    input  wire modulus0,
    input  wire modulus1,
    input  wire modulus2,
    input  wire modulus3,
    output wire m0,
    output wire m1,
    output wire m2,
    output wire m3_n,
    output wire divider
);

    // Keep both in one image, because libvvp runs once in an ngspice process
    mash111_cosim modulator (.clk(div_clk), .m0(m0), .m1(m1), .m2(m2), .m3_n(m3_n));

    mmd_counter counter (
        .clk(clk_i), .m0(modulus0), .m1(modulus1), .m2(modulus2), .m3(modulus3), .out(divider)
    );

endmodule
