// MASH 1-1-1 modulator
`timescale 1ns/1ps

module mash111 #(
    parameter logic [15:0] DITHER_SEED = 16'hACE1,
    parameter logic [3:0]  RESET_MODULUS = 4'd8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  nint,
    input  logic [19:0] frac,
    output logic [3:0]  m
);

    logic [15:0] lfsr;
    logic        dither;

    logic [19:0] acc1, acc2, acc3;
    logic [20:0] sum1, sum2, sum3;
    logic        carry1, carry2, carry3;

    logic        carry1_d1, carry1_d2;
    logic        carry2_d1, carry2_d2;
    logic        carry3_d1, carry3_d2;

    logic signed [4:0] y;
    logic signed [5:0] modulus;

    // Step the dither LFSR
    // The LFSR adds one LSB to the first stage on about half of the cycles,
    // so the mean word is F + 2^-21 (about 0.5 ppm of one modulus step) and short
    // limit cycles of simple fractions are broken. A zero seed keeps the
    // LFSR at zero and turns the dither off.
    assign dither = lfsr[0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= DITHER_SEED;
        else
            lfsr <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
    end

    // Add the three stages
    // Each stage adds the registered residue of the stage before it, which
    // keeps one 20-bit adder per clock period. The carries are aligned
    // below to make up for the one-cycle lag per stage.
    assign sum1 = {1'b0, acc1} + {1'b0, frac} + {20'd0, dither};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1};
    assign sum3 = {1'b0, acc3} + {1'b0, acc2};
    assign carry1 = sum1[20];
    assign carry2 = sum2[20];
    assign carry3 = sum3[20];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1 <= '0;
            acc2 <= '0;
            acc3 <= '0;
            carry1_d1 <= 1'b0;
            carry1_d2 <= 1'b0;
            carry2_d1 <= 1'b0;
            carry2_d2 <= 1'b0;
            carry3_d1 <= 1'b0;
            carry3_d2 <= 1'b0;
        end else begin
            acc1 <= sum1[19:0];
            acc2 <= sum2[19:0];
            acc3 <= sum3[19:0];
            carry1_d1 <= carry1;
            carry1_d2 <= carry1_d1;
            carry2_d1 <= carry2;
            carry2_d2 <= carry2_d1;
            carry3_d1 <= carry3;
            carry3_d2 <= carry3_d1;
        end
    end

    // Cancel the quantization error of stages 1 and 2 (y is -3 to +4)
    always_comb begin
        y = $signed({4'd0, carry1_d2})
          + $signed({4'd0, carry2_d1}) - $signed({4'd0, carry2_d2})
          + $signed({4'd0, carry3}) - $signed({3'd0, carry3_d1, 1'b0})
          + $signed({4'd0, carry3_d2});
        modulus = $signed({2'b00, nint}) + y;
    end

    // Register the modulus
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            m <= RESET_MODULUS;
        else
            m <= modulus[3:0];
    end

endmodule
