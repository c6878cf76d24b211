// Calibration sequencer
`timescale 1ns/1ps

module calibrator #(
    parameter int BIAS_WAIT = 2560,
    parameter int FORCE_WAIT = 2048,
    parameter int BAND_WAIT = 64,
    parameter int DCOUNT_FLOOR = 25,
    parameter int FAST_WAIT = 1024,  // 10.24 us, over twice the 4.6 us the bleed needed to settle after a trim step at ss 125 C
    parameter logic [4:0] TRIM_DEFAULT = 5'd16,

    // Monitor self-test limits, 4,096-cycle counts
    // Every band at every corner lies between band 15 at 0.50 V in the ss_hot table (3,559.8
    // counts) and band 0 at 1.20 V in the ff_cold table (4,642.3). These are the logic bench's
    // tables, fitted to the schematic by tools/corner_tables.py in the signoff runs
    // build/b2a-env-ss_hot and build/b2a-env-ff_cold. Each end is widened by 1 % for the tables'
    // own spread, because later fits of the same blocks (build/check-model-tt and
    // build/check-model-ss) read 0.15 to 0.46 % lower, and by one count for the window's phase.
    parameter logic [15:0] SELF_TEST_LOW = 16'd3523,
    parameter logic [15:0] SELF_TEST_HIGH = 16'd4690
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic        manual,
    input  logic [23:0] word,
    input  logic [3:0]  manual_band,
    input  logic [4:0]  manual_trim,

    output logic        monitor_start,
    input  logic        monitor_busy,
    input  logic        monitor_done,
    input  logic [15:0] monitor_count,

    output logic        en,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic        cp_en,
    output logic        cp_fast,
    output logic [1:0]  vsel,
    output logic        busy,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        monitor_fail,
    output logic [15:0] count_band,
    output logic [15:0] count_vlo,
    output logic [15:0] count_vhi,
    output logic [16:0] dcount
);

    localparam int FAST_BITS = $clog2(FAST_WAIT);
    localparam logic [1:0] VSEL_OFF = 2'b00, VSEL_VLO = 2'b01, VSEL_VMID = 2'b10, VSEL_VHI = 2'b11;

    typedef enum logic [4:0] {
        IDLE, SETTLE, SELF_TEST, BAND_WAITING, BAND_COUNTING, CONFIRM_WAITING, CONFIRM_COUNTING, CHOOSE,
        LOW_WAITING, LOW_COUNTING, HIGH_WAITING, HIGH_COUNTING, CHECK, DIVIDE, CLAMP,
        CLOSED, FAILED, MANUAL_CLOSED
    } state_t;

    state_t      state;
    logic        manual_run;
    logic [15:0] wait_count;
    logic        requested, counted;
    logic [23:0] target;
    logic [3:0]  code, trial, kept;
    logic [1:0]  bit_index;
    logic [15:0] count_next;
    logic        has_next;
    logic [34:0] remainder;
    logic [39:0] divisor;
    logic [5:0]  quotient;
    logic [2:0]  divide_step;
    logic        loaded, trim_moved;
    logic [4:0]  trim_last;
    logic [FAST_BITS-1:0] fast_count;

    // Compare counts with the word in units of 1/2048 count
    // The target count over 4,096 reference cycles is 512*(Nint + F). With F
    // in units of 2^-20 that is exactly the 24-bit word divided by 2048.
    logic signed [28:0] scaled_target, scaled_trial, scaled_band, scaled_next, scaled_vlo, scaled_vhi;
    logic signed [28:0] distance_band, distance_next;
    logic signed [17:0] difference;

    assign scaled_target = $signed({5'd0, target});
    assign scaled_trial = $signed({2'd0, monitor_count, 11'd0});
    assign scaled_band = $signed({2'd0, count_band, 11'd0});
    assign scaled_next = $signed({2'd0, count_next, 11'd0});
    assign scaled_vlo = $signed({2'd0, count_vlo, 11'd0});
    assign scaled_vhi = $signed({2'd0, count_vhi, 11'd0});
    assign distance_band = scaled_band >= scaled_target ? scaled_band - scaled_target : scaled_target - scaled_band;
    assign distance_next = scaled_next >= scaled_target ? scaled_next - scaled_target : scaled_target - scaled_next;
    assign difference = $signed({2'd0, count_vhi}) - $signed({2'd0, count_vlo});

    // Keep the trial bit while the trial still counts at or above the target
    // A higher band code means more bank capacitance and so a lower frequency.
    assign kept = (scaled_trial >= scaled_target) ? trial : code;

    // Take one monitor count per request
    // The monitor may still be finishing a reading of the closed loop, so the
    // request waits for it to go idle and only a done after the request counts.
    assign counted = requested && monitor_done;

    assign busy = !(state == IDLE || state == CLOSED || state == FAILED || state == MANUAL_CLOSED);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            manual_run <= 1'b0;
            wait_count <= '0;
            requested <= 1'b0;
            monitor_start <= 1'b0;
            target <= '0;
            code <= '0;
            trial <= '0;
            bit_index <= '0;
            count_next <= '0;
            has_next <= 1'b0;
            count_band <= '0;
            count_vlo <= '0;
            count_vhi <= '0;
            dcount <= '0;
            remainder <= '0;
            divisor <= '0;
            quotient <= '0;
            divide_step <= '0;
            en <= 1'b0;
            band <= '0;
            trim <= TRIM_DEFAULT;
            cp_en <= 1'b0;
            vsel <= VSEL_OFF;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            monitor_fail <= 1'b0;
        end else begin
            monitor_start <= 1'b0;

            // Request a count in every counting state
            if (state == SELF_TEST || state == BAND_COUNTING || state == CONFIRM_COUNTING
                    || state == LOW_COUNTING || state == HIGH_COUNTING) begin
                if (!requested && !monitor_busy && !monitor_start) begin
                    monitor_start <= 1'b1;
                    requested <= 1'b1;
                end
            end else begin
                requested <= 1'b0;
            end

            if (wait_count != 0)
                wait_count <= wait_count - 16'd1;

            // Restart from the bias settle on every start, with the loop open at vmid
            if (start) begin
                state <= SETTLE;
                manual_run <= manual;
                wait_count <= 16'(BIAS_WAIT - 1);
                requested <= 1'b0;
                target <= word;
                en <= 1'b1;
                vsel <= VSEL_VMID;
                cp_en <= 1'b0;
                band <= manual ? manual_band : 4'd8;
                trim <= manual ? manual_trim : TRIM_DEFAULT;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
                monitor_fail <= 1'b0;
                code <= '0;
                trial <= 4'd8;
                bit_index <= 2'd3;
                count_next <= '0;
                has_next <= 1'b0;
                count_band <= '0;
                count_vlo <= '0;
                count_vhi <= '0;
                dcount <= '0;
            end else begin
                case (state)
                    SETTLE: if (wait_count == 0) begin
                        if (manual_run) begin
                            state <= MANUAL_CLOSED;
                            vsel <= VSEL_OFF;
                            cp_en <= 1'b1;
                        end else begin
                            state <= SELF_TEST;
                        end
                    end

                    // Count the monitor at vmid in band 8 before trusting it
                    // A count outside every band at every corner stops the sequence with the
                    // loop open, so that a stuck or edge-dropping monitor is not taken for a
                    // target outside every band.
                    SELF_TEST: if (counted) begin
                        if (monitor_count < SELF_TEST_LOW || monitor_count > SELF_TEST_HIGH) begin
                            monitor_fail <= 1'b1;
                            state <= FAILED;
                        end else begin
                            band <= trial;
                            wait_count <= 16'(BAND_WAIT - 1);
                            state <= BAND_WAITING;
                        end
                    end

                    // Search the band code from its top bit
                    BAND_WAITING: if (wait_count == 0) state <= BAND_COUNTING;

                    BAND_COUNTING: if (counted) begin
                        code <= kept;
                        if (scaled_trial < scaled_target) begin
                            count_next <= monitor_count;
                            has_next <= 1'b1;
                        end
                        if (bit_index == 0) begin
                            band <= kept;
                            state <= CONFIRM_WAITING;
                        end else begin
                            trial <= kept | (4'd1 << (bit_index - 2'd1));
                            band <= kept | (4'd1 << (bit_index - 2'd1));
                            bit_index <= bit_index - 2'd1;
                            state <= BAND_WAITING;
                        end
                        wait_count <= 16'(BAND_WAIT - 1);
                    end

                    // Count the found band again and take the next code if it lies nearer
                    // The last trial that fell below the target is always the next code up.
                    CONFIRM_WAITING: if (wait_count == 0) state <= CONFIRM_COUNTING;

                    CONFIRM_COUNTING: if (counted) begin
                        count_band <= monitor_count;
                        state <= CHOOSE;
                    end

                    CHOOSE: begin
                        if (has_next && distance_next < distance_band) begin
                            band <= band + 4'd1;
                            count_band <= count_next;
                        end
                        vsel <= VSEL_VLO;
                        wait_count <= 16'(FORCE_WAIT - 1);
                        state <= LOW_WAITING;
                    end

                    // Count at vlo and vhi in the chosen band
                    LOW_WAITING: if (wait_count == 0) state <= LOW_COUNTING;

                    LOW_COUNTING: if (counted) begin
                        count_vlo <= monitor_count;
                        vsel <= VSEL_VHI;
                        wait_count <= 16'(FORCE_WAIT - 1);
                        state <= HIGH_WAITING;
                    end

                    HIGH_WAITING: if (wait_count == 0) state <= HIGH_COUNTING;

                    HIGH_COUNTING: if (counted) begin
                        count_vhi <= monitor_count;
                        state <= CHECK;
                    end

                    // Fail on a target outside the band or a Kvco count under the floor
                    CHECK: begin
                        dcount <= difference[16:0];
                        if (difference < $signed(18'(DCOUNT_FLOOR))
                                || scaled_target < scaled_vlo || scaled_target > scaled_vhi) begin
                            vsel <= VSEL_VMID;
                            cal_fail <= 1'b1;
                            state <= FAILED;
                        end else begin
                            // Round 17*word/(25*2^13*dcount), which equals 21.76*N/dcount
                            remainder <= 35'd34 * {11'd0, target} + 35'd204800 * {19'd0, difference[15:0]};
                            divisor <= (40'd409600 * {24'd0, difference[15:0]}) << 5;
                            quotient <= '0;
                            divide_step <= 3'd5;
                            state <= DIVIDE;
                        end
                    end

                    // Divide one quotient bit a cycle
                    DIVIDE: begin
                        if ({5'd0, remainder} >= divisor) begin
                            remainder <= remainder - divisor[34:0];
                            quotient[divide_step] <= 1'b1;
                        end
                        divisor <= divisor >> 1;
                        if (divide_step == 0)
                            state <= CLAMP;
                        else
                            divide_step <= divide_step - 3'd1;
                    end

                    // Clamp the trim to 1..31 and close the loop
                    CLAMP: begin
                        if (quotient == 0)
                            trim <= 5'd1;
                        else if (quotient > 6'd31)
                            trim <= 5'd31;
                        else
                            trim <= quotient[4:0];
                        vsel <= VSEL_OFF;
                        cp_en <= 1'b1;
                        cal_done <= 1'b1;
                        state <= CLOSED;
                    end

                    // Follow the manual codes while closed by hand
                    MANUAL_CLOSED: begin
                        band <= manual_band;
                        trim <= manual_trim;
                    end

                    default: ;
                endcase
            end
        end
    end

    // Hold the pump's bypass until the trim is loaded and for FAST_WAIT cycles after each change
    // A change is seen one cycle after it through trim_last, so its reload is one short, and
    // cp_fast falls exactly FAST_WAIT cycles after the edge that moved the trim.
    assign loaded = state == CLOSED || state == MANUAL_CLOSED;
    assign trim_moved = trim != trim_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_last <= TRIM_DEFAULT;
            fast_count <= '0;
            cp_fast <= 1'b1;
        end else begin
            trim_last <= trim;
            if (!loaded)
                fast_count <= FAST_BITS'(FAST_WAIT - 1);
            else if (trim_moved)
                fast_count <= FAST_BITS'(FAST_WAIT - 2);
            else if (fast_count != 0)
                fast_count <= fast_count - 1'b1;
            cp_fast <= !loaded || trim_moved || fast_count != 0;
        end
    end

endmodule
