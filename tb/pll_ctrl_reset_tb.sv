// ============================================================================
// pll_ctrl_reset_tb.sv
// Unknown output bits of pll_ctrl after reset
// ============================================================================

`timescale 1ps/1ps

module pll_ctrl_reset_tb;

    localparam int PERIOD     = 4000;
    localparam int DIV_PERIOD = 4370;
    localparam int SETTLE     = 30;
    localparam int HOLD       = 10;
    localparam int AFTER      = 5;

    logic        clk     = 1'b0;
    logic        div     = 1'b0;
    logic        rst_n;
    logic        up      = 1'b0;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;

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

    int unknown = 0;

    pll_ctrl dut (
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
    // Clocks and decision
    // ------------------------------------------------------------------------

    always #(PERIOD / 2)     clk = ~clk;
    always #(DIV_PERIOD / 2) div = ~div;

    // the decision moves SETTLE after each rising edge, as the detector's does
    always @(posedge clk) up <= #SETTLE $urandom_range(1);

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------

    task automatic check(input string name, input logic [31:0] value, input int width);
        for (int index = 0; index < width; index++) begin
            if ($isunknown(value[index])) begin
                $display("  %s[%0d] is %b", name, index, value[index]);
                unknown++;
            end
        end
    endtask

    initial begin
        rst_n = 1'b0;
        repeat (HOLD) @(posedge clk);
        #(PERIOD / 3);
        rst_n = 1'b1;
        repeat (AFTER) @(posedge clk);
        #SETTLE;

        check("prdata",    prdata,    32);
        check("pready",    pready,    1);
        check("pslverr",   pslverr,   1);
        check("en",        en,        1);
        check("run",       run,       1);
        check("rstb",      rstb,      1);
        check("band",      band,      4);
        check("gain",      gain,      2);
        check("kp",        kp,        6);
        check("m",         m,         4);
        check("dac",       dac,       10);
        check("clkout_en", clkout_en, 1);
        check("locked",    locked,    1);
        check("cal_fail",  cal_fail,  1);

        $display("reset_unknown = %0d", unknown);
        if (unknown != 0) $fatal(1, "pll_ctrl leaves %0d output bits unknown after reset", unknown);
        $finish;
    end

endmodule
