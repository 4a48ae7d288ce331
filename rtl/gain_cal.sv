// ============================================================================
// gain_cal.sv
// Gain code, k_P and integral preset from counts
// ============================================================================

`timescale 1ps/1ps

module gain_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [7:0]  settle_cycles,
    input  logic [1:0]  first_gain,
    input  logic [9:0]  krel_min,
    input  logic [9:0]  krel_max,
    input  logic [9:0]  target_step,
    input  logic [9:0]  search_code,
    input  logic [3:0]  first_band,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        count_start,
    output logic [9:0]  count_window,
    output logic [9:0]  code,
    output logic [3:0]  band,
    output logic [1:0]  gain,
    output logic [5:0]  kp,
    output logic [2:0]  kp_relock,
    output logic [9:0]  krel,
    output logic [9:0]  preset_code,
    output logic [11:0] count_low,
    output logic [11:0] count_high,
    output logic [11:0] count_final,
    output logic        done,
    output logic        fail,
    output logic [3:0]  cause
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [9:0]  CODE_LOW     = 10'd256;
    localparam logic [9:0]  CODE_HIGH    = 10'd768;
    localparam logic [9:0]  CODE_MIN     = 10'd16;
    localparam logic [9:0]  CODE_MAX     = 10'd1007;
    localparam logic [9:0]  WINDOW_BAND  = 10'd128;
    localparam logic [9:0]  WINDOW_SHORT = 10'd256;
    localparam logic [9:0]  WINDOW_LONG  = 10'd512;
    localparam logic [11:0] DEAD_COUNT   = 12'd16;

    // 16 times the 60 ppm that the relock step and the modulator's ripple
    // may take together, since a = k K_rel / 16 and the ripple is K_rel / 16
    localparam logic [12:0] RELOCK_BUDGET = 13'd960;

    localparam logic [3:0] CAUSE_SLOW  = 4'd1;
    localparam logic [3:0] CAUSE_FAST  = 4'd2;
    localparam logic [3:0] CAUSE_GAIN  = 4'd3;
    localparam logic [3:0] CAUSE_DEAD  = 4'd5;

    typedef enum logic [3:0] {
        IDLE,
        SETTLE,
        REQUEST,
        MEASURE,
        CHECK,
        DIVIDE,
        DECIDE,
        MISS,
        FINISHED,
        FAILED
    } step_t;

    typedef enum logic [1:0] {
        POINT_LOW,
        POINT_HIGH,
        POINT_FINAL,
        POINT_BAND
    } point_t;

    typedef enum logic [1:0] {
        FOR_KREL,
        FOR_KP,
        FOR_CODE,
        FOR_CORRECTION
    } operation_t;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    step_t       step;
    point_t      point;
    operation_t  operation;
    logic [7:0]  timer;
    logic        tried_up;
    logic        tried_down;
    logic        other_gain;
    logic [3:0]  other_cause;
    logic        stepped_up;
    logic        stepped_down;
    logic        band_lower;
    logic [3:0]  band_code;
    logic [3:0]  band_trial;
    logic        miss_slow;
    logic        above;
    logic [9:0]  code_interpolated;

    logic [11:0] span;
    logic [12:0] total;
    logic [11:0] below_short;
    logic [11:0] below_long;
    logic [11:0] above_short;
    logic [11:0] above_long;

    logic        divide_start;
    logic        divide_busy;
    logic        divide_done;
    logic [3:0]  divide_index;
    logic [31:0] numerator;
    logic [15:0] denominator;
    logic [31:0] remainder;
    logic [26:0] shifted;
    logic [11:0] quotient;

    // ------------------------------------------------------------------------
    // Count arithmetic
    // ------------------------------------------------------------------------

    assign span        = (count_high > count_low) ? count_high - count_low : '0;
    assign total       = {1'b0, count_high} + {1'b0, count_low};
    assign below_short = 12'(WINDOW_SHORT) - count_low;
    assign above_short = count_low - 12'(WINDOW_SHORT);
    assign below_long  = 12'(WINDOW_LONG) - count_final;
    assign above_long  = count_final - 12'(WINDOW_LONG);

    // ------------------------------------------------------------------------
    // Relock step and band under test
    // ------------------------------------------------------------------------

    // largest k_P from 1 to 7 eighths with (k_P + 1) K_rel under the budget
    always_comb begin
        kp_relock = 3'd1;
        for (int step_size = 2; step_size < 8; step_size++) begin
            if (13'(step_size + 1) * {3'd0, krel} < RELOCK_BUDGET) kp_relock = 3'(step_size);
        end
    end

    assign band = (point == POINT_BAND) ? band_trial : band_code;

    // ------------------------------------------------------------------------
    // Sequential divider
    // ------------------------------------------------------------------------

    // Restoring division to a 12-bit quotient, one bit a cycle. A quotient
    // of 4096 or more reads as all ones, and so does a zero divisor.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divide_busy  <= 1'b0;
            divide_done  <= 1'b0;
            divide_index <= '0;
            remainder    <= '0;
            shifted      <= '0;
            quotient     <= '0;
        end else begin
            divide_done <= 1'b0;
            if (divide_start) begin
                remainder <= numerator;
                shifted   <= {denominator, 11'd0};
                if (numerator[31:12] >= {4'd0, denominator}) begin
                    quotient    <= '1;
                    divide_done <= 1'b1;
                end else begin
                    quotient     <= '0;
                    divide_index <= 4'd11;
                    divide_busy  <= 1'b1;
                end
            end else if (divide_busy) begin
                if ({5'd0, shifted} <= remainder) begin
                    remainder              <= remainder - {5'd0, shifted};
                    quotient[divide_index] <= 1'b1;
                end
                shifted      <= shifted >> 1;
                divide_index <= divide_index - 4'd1;
                if (divide_index == 4'd0) begin
                    divide_busy <= 1'b0;
                    divide_done <= 1'b1;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Calibration sequence
    // ------------------------------------------------------------------------

    // K_rel in ppm per code is 15625 (high - low) / (4 (high + low)) for
    // 256-cycle counts 512 codes apart. k_P in eighths is 16 a / K_rel.
    // Every quotient is rounded by adding half the divisor first.
    //
    // A new gain code moves every band by about 6%, so each gain step is
    // followed by one 128-cycle count at the search code on the neighbouring
    // band that the step can bring in (the band above after a step up, the
    // band itself after a step down). A target that still falls outside the
    // band at the accepted gain code moves the band one step, in one
    // direction only, and at an end band the adjacent gain code is tried once.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step              <= IDLE;
            point             <= POINT_LOW;
            operation         <= FOR_KREL;
            timer             <= '0;
            tried_up          <= 1'b0;
            tried_down        <= 1'b0;
            other_gain        <= 1'b0;
            other_cause       <= '0;
            stepped_up        <= 1'b0;
            stepped_down      <= 1'b0;
            band_lower        <= 1'b0;
            band_code         <= '0;
            band_trial        <= '0;
            miss_slow         <= 1'b0;
            above             <= 1'b0;
            code_interpolated <= '0;
            count_start       <= 1'b0;
            count_window      <= WINDOW_SHORT;
            code              <= CODE_LOW;
            gain              <= '0;
            kp                <= '0;
            krel              <= '0;
            preset_code       <= '0;
            count_low         <= '0;
            count_high        <= '0;
            count_final       <= '0;
            done              <= 1'b0;
            fail              <= 1'b0;
            cause             <= '0;
            divide_start      <= 1'b0;
            numerator         <= '0;
            denominator       <= '0;
        end else begin
            count_start  <= 1'b0;
            divide_start <= 1'b0;
            done         <= 1'b0;

            if (!enable) begin
                step  <= IDLE;
                point <= POINT_LOW;
            end else begin
                case (step)
                    IDLE: begin
                        gain         <= first_gain;
                        band_code    <= first_band;
                        tried_up     <= 1'b0;
                        tried_down   <= 1'b0;
                        other_gain   <= 1'b0;
                        other_cause  <= '0;
                        stepped_up   <= 1'b0;
                        stepped_down <= 1'b0;
                        fail         <= 1'b0;
                        cause        <= '0;
                        point        <= POINT_LOW;
                        code         <= CODE_LOW;
                        count_window <= WINDOW_SHORT;
                        timer        <= settle_cycles;
                        step         <= SETTLE;
                    end

                    // measurement at code for count_window cycles
                    SETTLE: begin
                        if (timer == '0) step  <= REQUEST;
                        else             timer <= timer - 8'd1;
                    end

                    REQUEST: begin
                        if (!count_busy) begin
                            count_start <= 1'b1;
                            step        <= MEASURE;
                        end
                    end

                    MEASURE: begin
                        if (count_done) begin
                            case (point)
                                POINT_LOW: begin
                                    count_low <= count;
                                    point     <= POINT_HIGH;
                                    code      <= CODE_HIGH;
                                    timer     <= settle_cycles;
                                    step      <= SETTLE;
                                end
                                POINT_HIGH: begin
                                    count_high <= count;
                                    step       <= CHECK;
                                end
                                POINT_BAND: begin
                                    if (band_lower) begin
                                        if ((count > 12'(WINDOW_BAND)) && (band_code != 4'd0))
                                            band_code <= band_code - 4'd1;
                                    end else if (count <= 12'(WINDOW_BAND)) begin
                                        band_code <= band_trial;
                                    end
                                    point        <= POINT_LOW;
                                    code         <= CODE_LOW;
                                    count_window <= WINDOW_SHORT;
                                    timer        <= settle_cycles;
                                    step         <= SETTLE;
                                end
                                default: begin
                                    count_final <= count;
                                    step        <= CHECK;
                                end
                            endcase
                        end
                    end

                    // start of each division
                    CHECK: begin
                        if (point == POINT_HIGH) begin
                            if (total < {1'b0, DEAD_COUNT}) begin
                                cause <= CAUSE_DEAD;
                                step  <= FAILED;
                            end else if (span == '0) begin
                                krel <= '0;
                                step <= DECIDE;
                            end else begin
                                numerator    <= 32'd15625 * {20'd0, span} + {18'd0, total, 1'b0};
                                denominator  <= {1'b0, total, 2'd0};
                                operation    <= FOR_KREL;
                                divide_start <= 1'b1;
                                step         <= DIVIDE;
                            end
                        end else begin
                            above        <= (count_final > 12'(WINDOW_LONG));
                            numerator    <= (count_final > 12'(WINDOW_LONG))
                                          ? {12'd0, above_long, 8'd0} + {21'd0, span[11:1]}
                                          : {12'd0, below_long, 8'd0} + {21'd0, span[11:1]};
                            denominator  <= {4'd0, span};
                            operation    <= FOR_CORRECTION;
                            divide_start <= 1'b1;
                            step         <= DIVIDE;
                        end
                    end

                    DIVIDE: begin
                        if (divide_done) begin
                            case (operation)
                                FOR_KREL: begin
                                    krel <= (quotient > 12'd1023) ? 10'd1023 : quotient[9:0];
                                    step <= DECIDE;
                                end

                                FOR_KP: begin
                                    kp <= (quotient > 12'd63) ? 6'd63 :
                                          (quotient == '0)    ? 6'd1  : quotient[5:0];
                                    above        <= (count_low > 12'(WINDOW_SHORT));
                                    numerator    <= (count_low > 12'(WINDOW_SHORT))
                                                  ? {11'd0, above_short, 9'd0} + {21'd0, span[11:1]}
                                                  : {11'd0, below_short, 9'd0} + {21'd0, span[11:1]};
                                    denominator  <= {4'd0, span};
                                    operation    <= FOR_CODE;
                                    divide_start <= 1'b1;
                                end

                                FOR_CODE: begin
                                    if (!above && (quotient > 12'(CODE_MAX - CODE_LOW))) begin
                                        miss_slow <= 1'b1;
                                        step      <= MISS;
                                    end else if (above && (quotient > 12'(CODE_LOW - CODE_MIN))) begin
                                        miss_slow <= 1'b0;
                                        step      <= MISS;
                                    end else begin
                                        code_interpolated <= above ? CODE_LOW - quotient[9:0]
                                                                   : CODE_LOW + quotient[9:0];
                                        code              <= above ? CODE_LOW - quotient[9:0]
                                                                   : CODE_LOW + quotient[9:0];
                                        point             <= POINT_FINAL;
                                        count_window      <= WINDOW_LONG;
                                        timer             <= settle_cycles;
                                        step              <= SETTLE;
                                    end
                                end

                                default: begin
                                    if (!above && ({2'd0, quotient} > 14'(CODE_MAX) - {4'd0, code_interpolated})) begin
                                        miss_slow <= 1'b1;
                                        step      <= MISS;
                                    end else if (above && ({2'd0, quotient} + 14'(CODE_MIN) > {4'd0, code_interpolated})) begin
                                        miss_slow <= 1'b0;
                                        step      <= MISS;
                                    end else begin
                                        preset_code <= above ? code_interpolated - quotient[9:0]
                                                             : code_interpolated + quotient[9:0];
                                        done        <= 1'b1;
                                        step        <= FINISHED;
                                    end
                                end
                            endcase
                        end
                    end

                    // gain code against the K_rel range
                    DECIDE: begin
                        if (krel < krel_min) begin
                            if ((gain != 2'd3) && !tried_down && !other_gain) begin
                                gain       <= gain + 2'd1;
                                tried_up   <= 1'b1;
                                band_trial <= band_code + 4'd1;
                                band_lower <= 1'b0;
                                timer      <= settle_cycles;
                                step       <= SETTLE;
                                if (band_code == 4'd15) begin
                                    point        <= POINT_LOW;
                                    code         <= CODE_LOW;
                                    count_window <= WINDOW_SHORT;
                                end else begin
                                    point        <= POINT_BAND;
                                    code         <= search_code;
                                    count_window <= WINDOW_BAND;
                                end
                            end else begin
                                cause <= other_gain ? other_cause : CAUSE_GAIN;
                                step  <= FAILED;
                            end
                        end else if (krel > krel_max) begin
                            if ((gain != 2'd0) && !tried_up && !other_gain) begin
                                gain         <= gain - 2'd1;
                                tried_down   <= 1'b1;
                                band_trial   <= band_code;
                                band_lower   <= 1'b1;
                                point        <= POINT_BAND;
                                code         <= search_code;
                                count_window <= WINDOW_BAND;
                                timer        <= settle_cycles;
                                step         <= SETTLE;
                            end else begin
                                cause <= other_gain ? other_cause : CAUSE_GAIN;
                                step  <= FAILED;
                            end
                        end else begin
                            numerator    <= {18'd0, target_step, 4'd0} + {23'd0, krel[9:1]};
                            denominator  <= {6'd0, krel};
                            operation    <= FOR_KP;
                            divide_start <= 1'b1;
                            step         <= DIVIDE;
                        end
                    end

                    // Target outside the band at an accepted gain code. A
                    // faster band is one up, or at band 15 one gain code down.
                    MISS: begin
                        point        <= POINT_LOW;
                        code         <= CODE_LOW;
                        count_window <= WINDOW_SHORT;
                        timer        <= settle_cycles;
                        step         <= SETTLE;
                        if (miss_slow && (band_code != 4'd15) && !stepped_down) begin
                            band_code  <= band_code + 4'd1;
                            stepped_up <= 1'b1;
                        end else if (!miss_slow && (band_code != 4'd0) && !stepped_up) begin
                            band_code    <= band_code - 4'd1;
                            stepped_down <= 1'b1;
                        end else if (miss_slow && (band_code == 4'd15) && (gain != 2'd0) && !tried_up && !other_gain) begin
                            gain        <= gain - 2'd1;
                            tried_down  <= 1'b1;
                            other_gain  <= 1'b1;
                            other_cause <= CAUSE_SLOW;
                        end else if (!miss_slow && (band_code == 4'd0) && (gain != 2'd3) && !tried_down && !other_gain) begin
                            gain        <= gain + 2'd1;
                            tried_up    <= 1'b1;
                            other_gain  <= 1'b1;
                            other_cause <= CAUSE_FAST;
                        end else begin
                            cause <= miss_slow ? CAUSE_SLOW : CAUSE_FAST;
                            step  <= FAILED;
                        end
                    end

                    FAILED: begin
                        if (!fail) begin
                            fail <= 1'b1;
                            done <= 1'b1;
                        end
                    end

                    FINISHED: ;

                    default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
