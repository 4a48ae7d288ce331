// ============================================================================
// pll_ctrl_cosim.sv
// pll_ctrl with its APB driver and trace for d_cosim
// ============================================================================

`timescale 1ps/1ps

// vlnggen orders the ports of the top module by its own rule, and its shim
// tests output bits with a 32-bit shift. The pins are therefore packed into
// one input vector and two output vectors under 32 bits, whose order the
// bench reads back from the build.
module pll_ctrl_cosim (
    input  logic [3:0]  in,
    output logic [28:0] codes,
    output logic [4:0]  bench
);

    // ------------------------------------------------------------------------
    // Program operations
    // ------------------------------------------------------------------------

    localparam logic [3:0] OP_END   = 4'd0;
    localparam logic [3:0] OP_WAIT  = 4'd1;
    localparam logic [3:0] OP_WRITE = 4'd2;
    localparam logic [3:0] OP_READ  = 4'd3;
    localparam logic [3:0] OP_UNTIL = 4'd4;
    localparam logic [3:0] OP_STAGE = 4'd5;
    localparam logic [3:0] OP_RESET = 4'd6;
    localparam logic [3:0] OP_MARK  = 4'd7;
    localparam logic [3:0] OP_POLL  = 4'd8;
    localparam logic [3:0] OP_SINCE = 4'd9;

    localparam int PROGRAM_SIZE = 1024;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    logic        clk;
    logic        up;
    logic        div;
    logic        por_n;
    logic        rst_n;

    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [7:0]  paddr;
    logic [31:0] pwdata;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

    logic        en;
    logic        run;
    logic        rstb;
    logic [3:0]  band;
    logic [1:0]  gain;
    logic [5:0]  kp;
    logic [3:0]  m;
    logic [9:0]  dac;
    logic        clkout_en;
    logic        locked;
    logic        cal_fail;

    logic [63:0] program_memory [PROGRAM_SIZE];
    logic [63:0] step;
    logic [9:0]  pc;
    logic [1:0]  phase;
    logic [19:0] remaining;
    logic [3:0]  stage;
    logic        reset_hold;
    logic        done;
    logic [31:0] cycle;
    logic [31:0] write_cycle;
    logic [31:0] status;

    assign clk   = in[0];
    assign up    = in[1];
    assign div   = in[2];
    assign por_n = in[3];
    assign rst_n = por_n & ~reset_hold;

    assign step   = program_memory[pc];
    assign status = {cal_fail, locked, clkout_en, dac, m, kp, gain, band, rstb, run, en};
    assign codes  = status[28:0];
    assign bench  = {done, stage};

    // ------------------------------------------------------------------------
    // Logic under test
    // ------------------------------------------------------------------------

    pll_ctrl core (
        .clk       (clk),
        .rst_n     (rst_n),
        .up        (up),
        .div       (div),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .paddr     (paddr),
        .pwdata    (pwdata),
        .prdata    (prdata),
        .pready    (pready),
        .pslverr   (pslverr),
        .en        (en),
        .run       (run),
        .rstb      (rstb),
        .band      (band),
        .gain      (gain),
        .kp        (kp),
        .m         (m),
        .dac       (dac),
        .clkout_en (clkout_en),
        .locked    (locked),
        .cal_fail  (cal_fail)
    );

    // ------------------------------------------------------------------------
    // Program file
    // ------------------------------------------------------------------------

    // The program is read from the run folder, the working folder of ngspice
    // when d_cosim loads the library. The trace goes to the ngspice log,
    // because the shim frees the Verilator context that $fopen needs, and
    // every line is flushed at once so that ngspice's own messages, which
    // bypass this buffer, cannot split it.
    initial begin
        for (int index = 0; index < PROGRAM_SIZE; index++) program_memory[index] = '0;
        $readmemh("logic_program.hex", program_memory);
    end

    // ------------------------------------------------------------------------
    // APB driver
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            pc          <= '0;
            phase       <= '0;
            remaining   <= '0;
            stage       <= '0;
            reset_hold  <= 1'b0;
            done        <= 1'b0;
            cycle       <= '0;
            write_cycle <= '0;
            psel        <= 1'b0;
            penable     <= 1'b0;
            pwrite      <= 1'b0;
            paddr       <= '0;
            pwdata      <= '0;
        end else begin
            cycle <= cycle + 1;
            if (!done) begin
                case (step[63:60])
                    OP_END: begin
                        done <= 1'b1;
                        $display("@ e %0d", cycle);
                        $fflush;
                    end

                    OP_WAIT: begin
                        if (phase == 2'd0) begin
                            remaining <= step[51:32];
                            phase     <= 2'd1;
                        end else if (remaining <= 20'd1) begin
                            phase <= 2'd0;
                            pc    <= pc + 1;
                        end else begin
                            remaining <= remaining - 1;
                        end
                    end

                    OP_WRITE, OP_READ: begin
                        case (phase)
                            2'd0: begin
                                psel   <= 1'b1;
                                pwrite <= (step[63:60] == OP_WRITE);
                                paddr  <= step[59:52];
                                pwdata <= step[31:0];
                                phase  <= 2'd1;
                            end
                            2'd1: begin
                                penable <= 1'b1;
                                phase   <= 2'd2;
                            end
                            default: begin
                                if (pready) begin
                                    psel    <= 1'b0;
                                    penable <= 1'b0;
                                    phase   <= 2'd0;
                                    pc      <= pc + 1;
                                    if (pwrite) write_cycle <= cycle;
                                    if (pwrite)
                                        $display("@ w %0d %02h %08h %0d", cycle, paddr, pwdata, pslverr);
                                    else
                                        $display("@ r %0d %02h %08h %0d", cycle, paddr, prdata, pslverr);
                                    $fflush;
                                end
                            end
                        endcase
                    end

                    // Wait for one status bit. A timeout ends the program,
                    // because the steps after it assume the wait was met.
                    OP_UNTIL: begin
                        if (phase == 2'd0) begin
                            remaining <= step[51:32];
                            phase     <= 2'd1;
                        end else if (status[step[56:52]] == step[0]) begin
                            phase <= 2'd0;
                            pc    <= pc + 1;
                        end else if (remaining <= 20'd1) begin
                            $display("@ t %0d %0d", cycle, pc);
                            $fflush;
                            $display("@ e %0d", cycle);
                            $fflush;
                            done <= 1'b1;
                        end else begin
                            remaining <= remaining - 1;
                        end
                    end

                    // read a register until one bit matches, with a timeout
                    OP_POLL: begin
                        if (remaining > 20'd0) remaining <= remaining - 1;
                        case (phase)
                            2'd0: begin
                                remaining <= step[51:32];
                                phase     <= 2'd1;
                            end
                            2'd1: begin
                                psel   <= 1'b1;
                                pwrite <= 1'b0;
                                paddr  <= step[59:52];
                                phase  <= 2'd2;
                            end
                            2'd2: begin
                                penable <= 1'b1;
                                phase   <= 2'd3;
                            end
                            default: begin
                                if (pready) begin
                                    psel    <= 1'b0;
                                    penable <= 1'b0;
                                    if (prdata[step[4:0]] == step[5]) begin
                                        phase <= 2'd0;
                                        pc    <= pc + 1;
                                        $display("@ r %0d %02h %08h %0d", cycle, paddr, prdata, pslverr);
                                        $fflush;
                                    end else if (remaining <= 20'd3) begin
                                        $display("@ t %0d %0d", cycle, pc);
                                        $fflush;
                                        $display("@ e %0d", cycle);
                                        $fflush;
                                        done <= 1'b1;
                                    end else begin
                                        phase <= 2'd1;
                                    end
                                end
                            end
                        endcase
                    end

                    OP_STAGE: begin
                        stage <= step[3:0];
                        pc    <= pc + 1;
                    end

                    OP_RESET: begin
                        if (phase == 2'd0) begin
                            reset_hold <= 1'b1;
                            remaining  <= step[51:32];
                            phase      <= 2'd1;
                        end else if (remaining <= 20'd1) begin
                            reset_hold <= 1'b0;
                            phase      <= 2'd0;
                            pc         <= pc + 1;
                        end else begin
                            remaining <= remaining - 1;
                        end
                    end

                    OP_MARK: begin
                        $display("@ m %0d %0d", cycle, step[31:0]);
                        $fflush;
                        pc <= pc + 1;
                    end

                    // wait until a number of cycles after the last write
                    OP_SINCE: begin
                        if (cycle >= write_cycle + {12'd0, step[51:32]}) pc <= pc + 1;
                    end

                    default: begin
                        $display("@ x %0d %0d", cycle, pc);
                        $fflush;
                        done <= 1'b1;
                    end
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Trace
    // ------------------------------------------------------------------------

    // One line a cycle, taken mid-cycle when the outputs and the decision
    // have settled.
    always_ff @(negedge clk) begin
        if (cycle != 0) begin
            $display("@ s %0d %09h %0d %0d", cycle, {stage, status}, up, reset_hold);
            $fflush;
        end
    end

endmodule
