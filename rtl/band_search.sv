// ============================================================================
// band_search.sv
// Binary search of the band code by counting
// ============================================================================

`timescale 1ps/1ps

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [7:0]  settle_cycles,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        count_start,
    output logic [3:0]  band,
    output logic        done
);

    localparam logic [11:0] TARGET = 12'd128;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        REQUEST,
        MEASURE,
        FINISHED
    } step_t;

    step_t      step;
    logic [1:0] bit_index;
    logic [7:0] timer;

    // A trial bit is kept while the count at the search code is at or
    // below the target, so the search ends on the highest band whose
    // frequency there does not exceed N times the reference.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step        <= IDLE;
            bit_index   <= '0;
            timer       <= '0;
            band        <= '0;
            count_start <= 1'b0;
            done        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            if (!enable) begin
                step <= IDLE;
            end else begin
                case (step)
                    IDLE: begin
                        step      <= SETTLE;
                        bit_index <= 2'd3;
                        band      <= 4'b1000;
                        timer     <= settle_cycles;
                    end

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
                            if (count > TARGET) band[bit_index] <= 1'b0;
                            if (bit_index == 2'd0) begin
                                step <= FINISHED;
                                done <= 1'b1;
                            end else begin
                                band[bit_index - 2'd1] <= 1'b1;
                                bit_index              <= bit_index - 2'd1;
                                timer                  <= settle_cycles;
                                step                   <= SETTLE;
                            end
                        end
                    end

                    FINISHED: ;

                    default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
