// Register block
`timescale 1ns/1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        start,
    output logic        manual,
    output logic [1:0]  window,
    output logic [23:0] word,
    output logic [3:0]  manual_band,
    output logic [4:0]  manual_trim,

    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        mon_fail,
    input  logic        busy,
    input  logic [3:0]  band,
    input  logic [4:0]  trim,
    input  logic [15:0] count_band,
    input  logic [15:0] count_vlo,
    input  logic [15:0] count_vhi,
    input  logic [16:0] dcount,
    input  logic [7:0]  slips,
    input  logic [15:0] monitor_count,
    input  logic [1:0]  monitor_window,
    input  logic        monitor_valid,
    input  logic        monitor_locked
);

    localparam logic [7:0] CTRL = 8'h00, FREQ = 8'h04, MANUAL = 8'h08, STATUS = 8'h0C,
                           KVCO = 8'h10, DCOUNT = 8'h14, MONITOR = 8'h18;

    logic        access, known, writable;
    logic [15:0] dcount_low;

    assign dcount_low = dcount[15:0];

    assign access = psel && penable;
    assign pready = 1'b1;

    // Decode the address
    always_comb begin
        known = 1'b1;
        writable = 1'b0;
        case (paddr)
            CTRL, FREQ, MANUAL: writable = 1'b1;
            STATUS, KVCO, DCOUNT, MONITOR: ;
            default: known = 1'b0;
        endcase
    end

    // Flag unknown addresses and writes to status
    assign pslverr = access && (!known || (pwrite && !writable));

    // Write the control registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start <= 1'b0;
            manual <= 1'b0;
            window <= 2'd2;
            word <= {4'd8, 20'd0};
            manual_band <= 4'd0;
            manual_trim <= 5'd16;
        end else begin
            start <= 1'b0;
            if (access && pwrite) begin
                case (paddr)
                    CTRL: begin
                        start <= pwdata[0];
                        manual <= pwdata[1];
                        window <= pwdata[3:2] == 2'd3 ? 2'd2 : pwdata[3:2];
                    end
                    FREQ: word <= pwdata[23:0];
                    MANUAL: begin
                        manual_band <= pwdata[3:0];
                        manual_trim <= pwdata[12:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Read back
    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            case (paddr)
                CTRL:    prdata = {28'd0, window, manual, 1'b0};
                FREQ:    prdata = {8'd0, word};
                MANUAL:  prdata = {19'd0, manual_trim, 4'd0, manual_band};
                STATUS:  prdata = {slips, 3'd0, trim, 4'd0, band, 3'd0, busy, mon_fail, cal_fail, cal_done, locked};
                KVCO:    prdata = {count_vhi, count_vlo};
                DCOUNT:  prdata = {count_band, dcount_low};
                MONITOR: prdata = {monitor_locked, monitor_valid, 12'd0, monitor_window, monitor_count};
                default: ;
            endcase
        end
    end

endmodule
