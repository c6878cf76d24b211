// Clock-domain crossing cells
`timescale 1ns/1ps

module sync_bit #(
    parameter int WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    // Each bit is synchronised on its own, so only a Gray code or a level may pass here
    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= RESET_VALUE;
            q <= RESET_VALUE;
        end else begin
            meta <= d;
            q <= meta;
        end
    end

endmodule


module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    // Assert at once, release on the second clock edge
    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            meta <= 1'b1;
            rst_sync_n <= meta;
        end
    end

endmodule


module word_handshake #(
    parameter int WIDTH = 24,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_word,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_word
);

    logic [WIDTH-1:0] hold;
    logic             request, acknowledge;
    logic             request_dst, request_dst_last, acknowledge_src;

    // Send a changed word when the last transfer has been taken
    // The held word stays still while request and acknowledge differ, so the
    // destination takes every bit of one word at once.
    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            hold <= RESET_VALUE;
            request <= 1'b0;
        end else if (request == acknowledge_src && src_word != hold) begin
            hold <= src_word;
            request <= ~request;
        end
    end

    sync_bit request_sync (
        .clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_dst)
    );

    // Take the word on each toggle of the request
    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            dst_word <= RESET_VALUE;
            request_dst_last <= 1'b0;
            acknowledge <= 1'b0;
        end else begin
            request_dst_last <= request_dst;
            if (request_dst != request_dst_last) begin
                dst_word <= hold;
                acknowledge <= request_dst;
            end
        end
    end

    sync_bit acknowledge_sync (
        .clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_src)
    );

endmodule
