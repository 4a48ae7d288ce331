// ============================================================================
// pll_ctrl.sv
// Flotik control logic top level
// ============================================================================

`timescale 1ps/1ps

module pll_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        up,
    input  logic        div,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        en,
    output logic        run,
    output logic        rstb,
    output logic [3:0]  band,
    output logic [1:0]  gain,
    output logic [5:0]  kp,
    output logic [3:0]  m,
    output logic [9:0]  dac,
    output logic        clkout_en,
    output logic        locked,
    output logic        cal_fail
);

    localparam logic [9:0] WINDOW_SEARCH = 10'd128;
    localparam logic [9:0] WINDOW_CHECK  = 10'd128;
    localparam logic [9:0] WINDOW_LOCK   = 10'd512;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    // registers
    logic        start;
    logic        standby;
    logic        recal;
    logic [4:0]  n_request;
    logic [9:0]  target_step;
    logic [9:0]  gear_x4_cycles;
    logic [9:0]  gear_x2_cycles;
    logic [1:0]  top_gear;
    logic [7:0]  acquire_limit;
    logic [6:0]  lock_length;
    logic [4:0]  lock_changes;
    logic [3:0]  lock_windows;
    logic [7:0]  settle_cycles;
    logic [11:0] freeze_limit;
    logic [9:0]  search_code;
    logic [1:0]  first_gain;
    logic [9:0]  krel_min;
    logic [9:0]  krel_max;
    logic [3:0]  force_enable;
    logic [3:0]  force_band;
    logic [1:0]  force_gain;
    logic [5:0]  force_kp;
    logic [9:0]  force_dac;
    logic        held_write;
    logic [15:0] held_data;
    logic [31:0] set_read;
    logic        set_store;
    logic [31:0] set_data;

    // sequencer
    logic        seq_en;
    logic        seq_run;
    logic        seq_rstb;
    logic        seq_clkout_en;
    logic        seq_locked;
    logic        seq_cal_fail;
    logic [3:0]  seq_band;
    logic [1:0]  seq_gain;
    logic [5:0]  seq_kp;
    logic [3:0]  seq_m;
    logic [4:0]  n_active;
    logic [3:0]  cause;
    logic [4:0]  state_code;
    logic        standby_active;
    logic        calibrating;
    logic        mean_valid;
    logic        loss_event;
    logic [15:0] held;

    // counter and its users
    logic        count_start;
    logic [9:0]  count_window;
    logic        count_busy;
    logic        count_done;
    logic [11:0] count;
    logic        search_enable;
    logic        search_start;
    logic        search_done;
    logic [3:0]  search_band;
    logic        cal_enable;
    logic        cal_start;
    logic [9:0]  cal_window;
    logic        cal_done;
    logic        cal_fail_flag;
    logic [3:0]  cal_cause;
    logic [3:0]  cal_band;
    logic [1:0]  cal_gain;
    logic [5:0]  cal_kp;
    logic [2:0]  cal_kp_relock;
    logic        check_start;
    logic [9:0]  cal_code;
    logic [9:0]  krel;
    logic [9:0]  preset_code;
    logic [11:0] count_low;
    logic [11:0] count_high;
    logic [11:0] count_final;
    logic [11:0] count_last;

    // lock and integral path
    logic        lock_enable;
    logic        monitor;
    logic        mask;
    logic        lock_start;
    logic        lock_abort;
    logic        sign_change;
    logic        lock_rule;
    logic        code_end;
    logic        loss;
    logic        freeze;
    logic        load;
    logic [15:0] preset;
    logic [1:0]  gear;
    logic        average;
    logic [5:0]  kp_path;
    logic [9:0]  dac_path;
    logic        decision;
    logic [15:0] word;
    logic [15:0] mean;
    logic        mean_strobe;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    ctrl_regs regs (
        .clk            (clk),
        .rst_n          (rst_n),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .pready         (pready),
        .pslverr        (pslverr),
        .start          (start),
        .standby        (standby),
        .recal          (recal),
        .n              (n_request),
        .target_step    (target_step),
        .gear_x4_cycles (gear_x4_cycles),
        .gear_x2_cycles (gear_x2_cycles),
        .top_gear       (top_gear),
        .acquire_limit  (acquire_limit),
        .lock_length    (lock_length),
        .lock_changes   (lock_changes),
        .lock_windows   (lock_windows),
        .settle_cycles  (settle_cycles),
        .freeze_limit   (freeze_limit),
        .search_code    (search_code),
        .first_gain     (first_gain),
        .krel_min       (krel_min),
        .krel_max       (krel_max),
        .force_enable   (force_enable),
        .force_band     (force_band),
        .force_gain     (force_gain),
        .force_kp       (force_kp),
        .force_dac      (force_dac),
        .held_write     (held_write),
        .held_data      (held_data),
        .set_n          (n_active),
        .set_read       (set_read),
        .set_store      (set_store),
        .set_data       (set_data),
        .locked         (locked),
        .cal_fail       (cal_fail),
        .cause          (cause),
        .state          (state_code),
        .standby_active (standby_active),
        .mean_valid     (mean_valid),
        .calibrating    (calibrating),
        .loss_event     (loss_event),
        .band           (band),
        .gain           (gain),
        .kp             (kp),
        .dac            (dac),
        .m              (m),
        .krel           (krel),
        .preset_code    (preset_code),
        .count_low      (count_low),
        .count_high     (count_high),
        .count_last     (count_last),
        .count_final    (count_final),
        .word           (word),
        .mean           (mean),
        .held           (held)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    ctrl_seq sequencer (
        .clk             (clk),
        .rst_n           (rst_n),
        .start           (start),
        .standby         (standby),
        .recal           (recal),
        .n_request       (n_request),
        .gear_x4_cycles  (gear_x4_cycles),
        .gear_x2_cycles  (gear_x2_cycles),
        .top_gear        (top_gear),
        .acquire_limit   (acquire_limit),
        .freeze_limit    (freeze_limit),
        .search_code     (search_code),
        .first_gain      (first_gain),
        .held_write      (held_write),
        .held_data       (held_data),
        .set_read        (set_read),
        .set_store       (set_store),
        .set_data        (set_data),
        .search_enable   (search_enable),
        .search_done     (search_done),
        .search_band     (search_band),
        .cal_enable      (cal_enable),
        .cal_done        (cal_done),
        .cal_fail_in     (cal_fail_flag),
        .cal_cause       (cal_cause),
        .cal_band        (cal_band),
        .cal_gain        (cal_gain),
        .cal_kp          (cal_kp),
        .cal_kp_relock   (cal_kp_relock),
        .cal_code        (cal_code),
        .cal_preset_code (preset_code),
        .lock_enable     (lock_enable),
        .monitor         (monitor),
        .mask            (mask),
        .sign_change     (sign_change),
        .lock_rule       (lock_rule),
        .loss            (loss),
        .code_end        (code_end),
        .count_busy      (count_busy),
        .count_done      (count_done),
        .count           (count),
        .check_start     (check_start),
        .word            (word),
        .mean            (mean),
        .mean_strobe     (mean_strobe),
        .freeze          (freeze),
        .load            (load),
        .preset          (preset),
        .gear            (gear),
        .average         (average),
        .en              (seq_en),
        .run             (seq_run),
        .rstb            (seq_rstb),
        .clkout_en       (seq_clkout_en),
        .locked          (seq_locked),
        .cal_fail        (seq_cal_fail),
        .band            (seq_band),
        .gain            (seq_gain),
        .kp              (seq_kp),
        .m               (seq_m),
        .n_active        (n_active),
        .cause           (cause),
        .state_code      (state_code),
        .standby_active  (standby_active),
        .calibrating     (calibrating),
        .mean_valid      (mean_valid),
        .loss_event      (loss_event),
        .held            (held)
    );

    // ------------------------------------------------------------------------
    // Frequency counter and calibration
    // ------------------------------------------------------------------------

    // The users take turns, each starting only while the counter is idle.
    // A lock count in flight is cut short when the sequencer leaves LOCK.
    assign count_start  = search_start | cal_start | lock_start | check_start;
    assign count_window = search_start ? WINDOW_SEARCH :
                          cal_start    ? cal_window    :
                          check_start  ? WINDOW_CHECK  : WINDOW_LOCK;

    freq_count counter (
        .clk    (clk),
        .rst_n  (rst_n),
        .div    (div),
        .start  (count_start),
        .abort  (lock_abort),
        .window (count_window),
        .busy   (count_busy),
        .done   (count_done),
        .count  (count)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)          count_last <= '0;
        else if (count_done) count_last <= count;
    end

    band_search search (
        .clk           (clk),
        .rst_n         (rst_n),
        .enable        (search_enable),
        .settle_cycles (settle_cycles),
        .count_busy    (count_busy),
        .count_done    (count_done),
        .count         (count),
        .count_start   (search_start),
        .band          (search_band),
        .done          (search_done)
    );

    gain_cal calibration (
        .clk           (clk),
        .rst_n         (rst_n),
        .enable        (cal_enable),
        .settle_cycles (settle_cycles),
        .first_gain    (first_gain),
        .krel_min      (krel_min),
        .krel_max      (krel_max),
        .target_step   (target_step),
        .search_code   (search_code),
        .first_band    (search_band),
        .count_busy    (count_busy),
        .count_done    (count_done),
        .count         (count),
        .count_start   (cal_start),
        .count_window  (cal_window),
        .code          (cal_code),
        .band          (cal_band),
        .gain          (cal_gain),
        .kp            (cal_kp),
        .kp_relock     (cal_kp_relock),
        .krel          (krel),
        .preset_code   (preset_code),
        .count_low     (count_low),
        .count_high    (count_high),
        .count_final   (count_final),
        .done          (cal_done),
        .fail          (cal_fail_flag),
        .cause         (cal_cause)
    );

    // ------------------------------------------------------------------------
    // Lock detection
    // ------------------------------------------------------------------------

    lock_detect lock (
        .clk          (clk),
        .rst_n        (rst_n),
        .decision     (decision),
        .enable       (lock_enable),
        .monitor      (monitor),
        .mask         (mask),
        .code         (word[15:6]),
        .lock_length  (lock_length),
        .lock_changes (lock_changes),
        .lock_windows (lock_windows),
        .count_busy   (count_busy),
        .count_done   (count_done),
        .count        (count),
        .count_start  (lock_start),
        .count_abort  (lock_abort),
        .sign_change  (sign_change),
        .lock_rule    (lock_rule),
        .code_end     (code_end),
        .loss         (loss)
    );

    // ------------------------------------------------------------------------
    // Integral path
    // ------------------------------------------------------------------------

    assign kp_path = force_enable[2] ? force_kp : seq_kp;

    integ_path integrator (
        .clk         (clk),
        .rst_n       (rst_n),
        .up          (up),
        .freeze      (freeze),
        .load        (load),
        .preset      (preset),
        .kp          (kp_path),
        .gear        (gear),
        .average     (average),
        .dac         (dac_path),
        .decision    (decision),
        .word        (word),
        .mean        (mean),
        .mean_strobe (mean_strobe)
    );

    // ------------------------------------------------------------------------
    // Output registers
    // ------------------------------------------------------------------------

    // kp reaches the pin one edge after the integral path sees it, which is
    // the edge on which the compensated word reaches dac.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en        <= 1'b0;
            run       <= 1'b0;
            rstb      <= 1'b0;
            clkout_en <= 1'b0;
            locked    <= 1'b0;
            cal_fail  <= 1'b0;
            band      <= '0;
            gain      <= '0;
            kp        <= '0;
            m         <= 4'd10;
        end else begin
            en        <= seq_en;
            run       <= seq_run;
            rstb      <= seq_rstb;
            clkout_en <= seq_clkout_en;
            locked    <= seq_locked;
            cal_fail  <= seq_cal_fail;
            band      <= force_enable[0] ? force_band : seq_band;
            gain      <= force_enable[1] ? force_gain : seq_gain;
            kp        <= kp_path;
            m         <= seq_m;
        end
    end

    // dac is already registered in the integral path
    assign dac = force_enable[3] ? force_dac : dac_path;

endmodule
