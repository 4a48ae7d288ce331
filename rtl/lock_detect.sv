// ============================================================================
// lock_detect.sv
// Lock and loss of lock detection
// ============================================================================

`timescale 1ps/1ps

module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision,
    input  logic        enable,
    input  logic        monitor,
    input  logic        mask,
    input  logic [9:0]  code,
    input  logic [6:0]  lock_length,
    input  logic [4:0]  lock_changes,
    input  logic [3:0]  lock_windows,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        count_start,
    output logic        count_abort,
    output logic        sign_change,
    output logic        lock_rule,
    output logic        code_end,
    output logic        loss
);

    localparam logic [11:0] TARGET    = 12'd512;
    localparam logic [11:0] TOLERANCE = 12'd2;
    localparam logic [9:0]  CODE_MIN  = 10'd16;
    localparam logic [9:0]  CODE_MAX  = 10'd1007;

    typedef enum logic [1:0] {
        IDLE,
        REQUEST,
        MEASURE
    } step_t;

    step_t      step;
    logic       count_off;
    logic       decision_last;
    logic [6:0] position;
    logic [6:0] changes;
    logic [3:0] good_windows;
    logic       window_end;
    logic       window_good;
    logic [11:0] error;

    // ------------------------------------------------------------------------
    // Decision sequence
    // ------------------------------------------------------------------------

    // decision changes on the falling edge, so this is a half-cycle path
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) decision_last <= 1'b0;
        else        decision_last <= decision;
    end

    assign sign_change = (decision != decision_last);
    assign window_end  = (position >= lock_length - 7'd1);
    assign window_good = ({1'b0, changes} + {7'd0, sign_change} >= {3'd0, lock_changes});

    // Windows are consecutive and do not overlap. Lock holds while each of
    // the last lock_windows windows saw at least lock_changes sign changes.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position     <= '0;
            changes      <= '0;
            good_windows <= '0;
        end else if (!enable) begin
            position     <= '0;
            changes      <= '0;
            good_windows <= '0;
        end else if (window_end) begin
            position <= '0;
            changes  <= '0;
            if (!window_good)        good_windows <= '0;
            else if (~&good_windows) good_windows <= good_windows + 4'd1;
        end else begin
            position <= position + 7'd1;
            if (sign_change && (~&changes)) changes <= changes + 7'd1;
        end
    end

    assign lock_rule = enable && (good_windows >= lock_windows) && (good_windows != '0);

    // ------------------------------------------------------------------------
    // Counter check
    // ------------------------------------------------------------------------

    assign error       = (count > TARGET) ? count - TARGET : TARGET - count;
    assign count_abort = !monitor && (step == MEASURE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step        <= IDLE;
            count_start <= 1'b0;
            count_off   <= 1'b0;
        end else begin
            count_start <= 1'b0;
            if (!monitor) begin
                step      <= IDLE;
                count_off <= 1'b0;
            end else begin
                case (step)
                    IDLE:    step <= REQUEST;
                    REQUEST: begin
                        if (!count_busy) begin
                            count_start <= 1'b1;
                            step        <= MEASURE;
                        end
                    end
                    MEASURE: begin
                        if (count_done) begin
                            count_off <= (error > TOLERANCE);
                            step      <= REQUEST;
                        end
                    end
                    default: step <= IDLE;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Loss of lock
    // ------------------------------------------------------------------------

    assign code_end = (code < CODE_MIN) || (code > CODE_MAX);
    assign loss     = !mask && (count_off || code_end);

endmodule
