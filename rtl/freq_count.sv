// ============================================================================
// freq_count.sv
// Divider edge count over a reference window
// ============================================================================

`timescale 1ps/1ps

module freq_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div,
    input  logic        start,
    input  logic        abort,
    input  logic [9:0]  window,
    output logic        busy,
    output logic        done,
    output logic [11:0] count
);

    localparam int DRAIN_LIMIT = 63;

    typedef enum logic [1:0] {
        IDLE,
        GATE,
        DRAIN,
        CAPTURE
    } phase_t;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    phase_t      phase;
    logic [9:0]  remaining;
    logic [5:0]  drain_count;
    logic        gate;
    logic        seen;
    logic        aborted;
    logic        ack_meta;
    logic        ack;

    logic        div_reset_meta;
    logic        div_reset_n;
    logic        gate_meta;
    logic        gate_sync;
    logic        gate_last;
    logic [11:0] div_count;

    // ------------------------------------------------------------------------
    // Divider clock domain
    // ------------------------------------------------------------------------

    // reset release synchronised to div
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            div_reset_meta <= 1'b0;
            div_reset_n    <= 1'b0;
        end else begin
            div_reset_meta <= 1'b1;
            div_reset_n    <= div_reset_meta;
        end
    end

    // The count restarts on the first div edge that sees the synchronised
    // gate high and then holds until the next window, so the reference side
    // can read it as a static value.
    always_ff @(posedge div or negedge div_reset_n) begin
        if (!div_reset_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_last <= 1'b0;
            div_count <= '0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;
            if (gate_sync && !gate_last) div_count <= 12'd1;
            else if (gate_sync && !(&div_count)) div_count <= div_count + 12'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Reference clock domain
    // ------------------------------------------------------------------------

    // gate returned through two flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ack_meta <= 1'b0;
            ack      <= 1'b0;
        end else begin
            ack_meta <= gate_sync;
            ack      <= ack_meta;
        end
    end

    // The result is read two cycles after the returned gate falls, when the
    // div side has stopped counting. A divider that never returns the gate
    // gives a count of zero after the drain limit.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            remaining   <= '0;
            drain_count <= '0;
            gate        <= 1'b0;
            seen        <= 1'b0;
            aborted     <= 1'b0;
            done        <= 1'b0;
            count       <= '0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: begin
                    if (start && !abort) begin
                        phase     <= GATE;
                        gate      <= 1'b1;
                        seen      <= 1'b0;
                        aborted   <= 1'b0;
                        remaining <= (window == '0) ? 10'd0 : window - 10'd1;
                    end
                end

                // an abort still drains, so the next gate is seen as new
                GATE: begin
                    if (ack) seen <= 1'b1;
                    if (abort) aborted <= 1'b1;
                    if ((remaining == '0) || abort) begin
                        phase       <= DRAIN;
                        gate        <= 1'b0;
                        drain_count <= '0;
                    end else begin
                        remaining <= remaining - 10'd1;
                    end
                end

                DRAIN: begin
                    if (ack) seen <= 1'b1;
                    drain_count <= drain_count + 6'd1;
                    if ((seen && !ack) || (drain_count == 6'(DRAIN_LIMIT))) begin
                        phase       <= CAPTURE;
                        drain_count <= '0;
                    end
                end

                CAPTURE: begin
                    drain_count <= drain_count + 6'd1;
                    if (drain_count == 6'd1) begin
                        phase <= IDLE;
                        done  <= !aborted;
                        if (!aborted) count <= (seen || ack) ? div_count : '0;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    assign busy = (phase != IDLE);

endmodule
