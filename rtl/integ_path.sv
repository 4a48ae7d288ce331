// ============================================================================
// integ_path.sv
// Integral word, gears and DAC modulator
// ============================================================================

`timescale 1ps/1ps

module integ_path (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        up,
    input  logic        freeze,
    input  logic        load,
    input  logic [15:0] preset,
    input  logic [5:0]  kp,
    input  logic [1:0]  gear,
    input  logic        average = 1'b0,
    output logic [9:0]  dac,
    output logic        decision,
    output logic [15:0] word,
    output logic [15:0] mean,
    output logic        mean_strobe
);

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    logic [15:0]        word_next;
    logic [5:0]         kp_last;
    logic [5:0]         phase;
    logic [6:0]         phase_sum;
    logic [9:0]         dac_next;
    logic signed [17:0] gain;
    logic signed [17:0] integral;
    logic signed [17:0] compensation;
    logic signed [17:0] sum;
    logic [11:0]        block_count;
    logic [27:0]        block_sum;
    logic [15:0]        block_mean;

    // ------------------------------------------------------------------------
    // Decision register
    // ------------------------------------------------------------------------

    // up settles about 30 ps after the rising edge, so it is taken on the
    // falling edge. The path from here to the word is a half-cycle path.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) decision <= 1'b0;
        else        decision <= up;
    end

    // ------------------------------------------------------------------------
    // Integral word
    // ------------------------------------------------------------------------

    // gear select
    always_comb begin
        case (gear)
            2'd0:    gain = 18'sd2;
            2'd1:    gain = 18'sd4;
            default: gain = 18'sd8;
        endcase
    end

    // integral step
    always_comb begin
        if (freeze)        integral = '0;
        else if (decision) integral = gain;
        else               integral = -gain;
    end

    // The pump's mean current is half of I_P, so each eighth of kp that is
    // lost moves half a DAC unit (4 fraction LSBs) into the word.
    assign compensation = 18'sd4 * ($signed({12'd0, kp_last}) - $signed({12'd0, kp}));

    assign sum = $signed({2'b00, word}) + integral + compensation;

    // load and saturation
    assign word_next = load                ? preset :
                       (sum < 0)           ? '0     :
                       (sum > 18'sd65535)  ? '1     : sum[15:0];

    // kp_last clears to zero, so the first edge after reset subtracts 4 kp
    // from a word that is still zero, and saturation holds it near zero.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word    <= '0;
            kp_last <= '0;
        end else begin
            word    <= word_next;
            kp_last <= kp;
        end
    end

    // ------------------------------------------------------------------------
    // First-order modulator
    // ------------------------------------------------------------------------

    // The modulator takes the word written on the same edge, so a decision
    // reaches dac one reference cycle after it is made.
    assign phase_sum = {1'b0, phase} + {1'b0, word_next[5:0]};

    assign dac_next = (&word_next[15:6]) ? '1 : word_next[15:6] + {9'd0, phase_sum[6]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            dac   <= '0;
        end else begin
            phase <= phase_sum[5:0];
            dac   <= dac_next;
        end
    end

    // ------------------------------------------------------------------------
    // Mean over 4,096 cycles
    // ------------------------------------------------------------------------

    assign block_mean = 16'((block_sum + {12'd0, word} + 28'd2048) >> 12);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            block_count <= '0;
            block_sum   <= '0;
            mean        <= '0;
            mean_strobe <= 1'b0;
        end else begin
            mean_strobe <= 1'b0;
            if (!average) begin
                block_count <= '0;
                block_sum   <= '0;
            end else if (&block_count) begin
                block_count <= '0;
                block_sum   <= '0;
                mean        <= block_mean;
                mean_strobe <= 1'b1;
            end else begin
                block_count <= block_count + 12'd1;
                block_sum   <= block_sum + {12'd0, word};
            end
        end
    end

endmodule
