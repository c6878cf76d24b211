// Lock detector
`timescale 1ns/1ps

module lock_detect #(
    parameter int WINDOW = 1024,
    parameter int SLIP_LIMIT = 2
) (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       div_clk,
    input  logic       div_rst_n,
    input  logic       enable,
    output logic       locked,
    output logic [7:0] slips
);

    logic [7:0] div_count, div_gray, div_gray_ref, div_count_ref;
    logic [7:0] ref_count, difference, base;
    logic signed [7:0] offset, low, high, first_low, first_high, lowest, highest, excursion;
    logic       tracking, first_done, spread, window_end;
    logic [$clog2(WINDOW)-1:0] window_count;

    // Count divider edges in Gray code
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_count <= '0;
            div_gray <= '0;
        end else begin
            div_count <= div_count + 8'd1;
            div_gray <= (div_count + 8'd1) ^ ((div_count + 8'd1) >> 1);
        end
    end

    sync_bit #(.WIDTH(8)) gray_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(div_gray), .q(div_gray_ref)
    );

    // Convert back to binary
    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        logic [7:0] binary;
        binary[7] = gray[7];
        for (int i = 6; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    assign div_count_ref = gray_to_binary(div_gray_ref);

    // Compare the divider count with the reference count
    // In lock the difference takes one value, or two neighbouring values when
    // the divider edge sits near the reference edge that samples it, so one
    // value cannot tell a slip from jitter. A spread of two within a window is
    // a slip, and a set of values that moves between windows is a drift.
    assign difference = div_count_ref - ref_count;
    assign offset = $signed(difference - base);
    assign lowest = offset < low ? offset : low;
    assign highest = offset > high ? offset : high;
    assign spread = (highest - lowest) > 8'sd1;
    assign window_end = (window_count == $bits(window_count)'(WINDOW - 1));

    // Count the cycles slipped since lock, as the distance outside the locked set
    always_comb begin
        if (offset < low)
            excursion = low - offset;
        else if (offset > high)
            excursion = offset - high;
        else
            excursion = '0;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_count <= '0;
            base <= '0;
            tracking <= 1'b0;
            first_done <= 1'b0;
            window_count <= '0;
            low <= '0;
            high <= '0;
            first_low <= '0;
            first_high <= '0;
            locked <= 1'b0;
            slips <= '0;
        end else begin
            ref_count <= ref_count + 8'd1;

            if (!enable || !tracking) begin
                // Restart from the present difference
                tracking <= enable;
                base <= difference;
                low <= '0;
                high <= '0;
                first_done <= 1'b0;
                window_count <= '0;
                locked <= 1'b0;
                if (!enable)
                    slips <= '0;

            end else if (locked) begin
                // Drop lock when the slips reach the limit
                if (excursion > $signed(slips))
                    slips <= excursion;
                if (excursion >= 8'(SLIP_LIMIT)) begin
                    locked <= 1'b0;
                    tracking <= 1'b0;
                end

            end else if (spread) begin
                // Start again after a slip
                base <= difference;
                low <= '0;
                high <= '0;
                first_done <= 1'b0;
                window_count <= '0;

            end else begin
                // Declare lock after two windows with the same set of values
                low <= lowest;
                high <= highest;
                window_count <= window_count + 1'b1;
                if (window_end) begin
                    if (first_done && lowest == first_low && highest == first_high) begin
                        locked <= 1'b1;
                        slips <= '0;
                    end else begin
                        first_low <= lowest;
                        first_high <= highest;
                        first_done <= 1'b1;
                        low <= offset;
                        high <= offset;
                    end
                end
            end
        end
    end

endmodule
