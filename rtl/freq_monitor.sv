// Frequency monitor
`timescale 1ns/1ps

module freq_monitor #(
    parameter int TIMEOUT = 64
) (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        mon_clk,
    input  logic        mon_rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [1:0]  window,
    output logic        busy,
    output logic        done,
    output logic        valid,
    output logic [15:0] count
);

    typedef enum logic [1:0] {IDLE, OPEN, CLOSE} state_t;

    state_t      state;
    logic [13:0] remaining;
    logic [6:0]  waited;
    logic        gate, seen_open;
    logic        gate_mon, gate_mon_last, gate_ref;
    logic [15:0] edges;

    // Window length in reference cycles, less one
    function automatic logic [13:0] window_last(input logic [1:0] select);
        case (select)
            2'd0:    return 14'd1023;
            2'd1:    return 14'd4095;
            default: return 14'd16383;
        endcase
    endfunction

    // Open the gate for the window, then wait for the monitor side to close
    // A stopped mon_clk never returns the gate, so the wait is cut at TIMEOUT
    // cycles and the reading is marked invalid with a count of zero.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state <= IDLE;
            remaining <= '0;
            waited <= '0;
            gate <= 1'b0;
            seen_open <= 1'b0;
            done <= 1'b0;
            valid <= 1'b0;
            count <= '0;
        end else if (abort) begin
            // Drop a window in flight, leaving the last reading as it was
            gate <= 1'b0;
            done <= 1'b0;
            state <= IDLE;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    remaining <= window_last(window);
                    gate <= 1'b1;
                    seen_open <= 1'b0;
                    state <= OPEN;
                end
                OPEN: begin
                    if (gate_ref)
                        seen_open <= 1'b1;
                    if (remaining == 0) begin
                        gate <= 1'b0;
                        waited <= '0;
                        state <= CLOSE;
                    end else begin
                        remaining <= remaining - 14'd1;
                    end
                end
                CLOSE: begin
                    waited <= waited + 7'd1;
                    if (!gate_ref && seen_open) begin
                        count <= edges;
                        valid <= 1'b1;
                        done <= 1'b1;
                        state <= IDLE;
                    end else if (waited == 7'(TIMEOUT)) begin
                        count <= '0;
                        valid <= 1'b0;
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    assign busy = (state != IDLE);

    // Carry the gate into the monitor domain and back
    sync_bit gate_to_monitor (.clk(mon_clk), .rst_n(mon_rst_n), .d(gate), .q(gate_mon));
    sync_bit gate_to_reference (.clk(ref_clk), .rst_n(ref_rst_n), .d(gate_mon), .q(gate_ref));

    // Count monitor edges while the gate is open
    // The count is still once the gate has closed on this side, and the
    // reference side reads it only after it has seen that close.
    always_ff @(posedge mon_clk or negedge mon_rst_n) begin
        if (!mon_rst_n) begin
            gate_mon_last <= 1'b0;
            edges <= '0;
        end else begin
            gate_mon_last <= gate_mon;
            if (gate_mon && !gate_mon_last)
                edges <= 16'd1;
            else if (gate_mon && edges != 16'hFFFF)
                edges <= edges + 16'd1;
        end
    end

endmodule
