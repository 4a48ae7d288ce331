// ============================================================================
// ctrl_seq.sv
// Start-up, standby and restart sequencer
// ============================================================================

`timescale 1ps/1ps

module ctrl_seq (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic        standby,
    input  logic        recal,
    input  logic [4:0]  n_request,
    input  logic [9:0]  gear_x4_cycles,
    input  logic [9:0]  gear_x2_cycles,
    input  logic [1:0]  top_gear,
    input  logic [7:0]  acquire_limit,
    input  logic [11:0] freeze_limit,
    input  logic [9:0]  search_code,
    input  logic [1:0]  first_gain,
    input  logic        held_write,
    input  logic [15:0] held_data,

    input  logic [31:0] set_read,
    output logic        set_store,
    output logic [31:0] set_data,

    output logic        search_enable,
    input  logic        search_done,
    input  logic [3:0]  search_band,

    output logic        cal_enable,
    input  logic        cal_done,
    input  logic        cal_fail_in,
    input  logic [3:0]  cal_cause,
    input  logic [3:0]  cal_band,
    input  logic [1:0]  cal_gain,
    input  logic [5:0]  cal_kp,
    input  logic [2:0]  cal_kp_relock,
    input  logic [9:0]  cal_code,
    input  logic [9:0]  cal_preset_code,

    output logic        lock_enable,
    output logic        monitor,
    output logic        mask,
    input  logic        sign_change,
    input  logic        lock_rule,
    input  logic        loss,
    input  logic        code_end,

    input  logic        count_busy,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        check_start,

    input  logic [15:0] word,
    input  logic [15:0] mean,
    input  logic        mean_strobe,
    output logic        freeze,
    output logic        load,
    output logic [15:0] preset,
    output logic [1:0]  gear,
    output logic        average,

    output logic        en,
    output logic        run,
    output logic        rstb,
    output logic        clkout_en,
    output logic        locked,
    output logic        cal_fail,
    output logic [3:0]  band,
    output logic [1:0]  gain,
    output logic [5:0]  kp,
    output logic [3:0]  m,
    output logic [4:0]  n_active,
    output logic [3:0]  cause,
    output logic [4:0]  state_code,
    output logic        standby_active,
    output logic        calibrating,
    output logic        mean_valid,
    output logic        loss_event,
    output logic [15:0] held
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [15:0] BIAS_CYCLES  = 16'd50;
    localparam logic [15:0] RING_CYCLES  = 16'd25;
    localparam logic [15:0] CLOSE_CYCLES = 16'd4;
    localparam logic [15:0] PARK_CYCLES  = 16'd8;
    localparam logic [3:0]  WAKE_BLANK   = 4'd8;
    localparam logic [15:0] RELOCK_GRACE = 16'd512;
    localparam logic [5:0]  RETURN_LIMIT = 6'd63;
    localparam logic [11:0] CHECK_WINDOW = 12'd128;
    localparam logic [3:0]  CAUSE_LOCK   = 4'd4;
    localparam logic [9:0]  GEAR_EXTEND  = 10'd1023;

    typedef enum logic [3:0] {
        OFF     = 4'd0,
        BIAS    = 4'd1,
        RING    = 4'd2,
        SEARCH  = 4'd3,
        CAL     = 4'd4,
        CLOSE   = 4'd5,
        PARK    = 4'd6,
        ACQUIRE = 4'd7,
        LOCK    = 4'd8,
        STANDBY = 4'd9,
        RELOCK  = 4'd10,
        FAIL    = 4'd11
    } state_t;

    typedef enum logic [1:0] {
        TO_OFF,
        TO_STEP,
        TO_SEARCH,
        TO_STANDBY
    } next_t;

    typedef enum logic [2:0] {
        CHECK_IDLE,
        CHECK_REQUEST,
        CHECK_MEASURE,
        CHECK_PASSED,
        CHECK_FAILED
    } check_t;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    state_t      state;
    next_t       after_close;
    logic [15:0] timer;
    logic [9:0]  gear_timer;
    logic [9:0]  gear_extend;
    logic [3:0]  blank;
    logic        from_set;
    logic        apply_n;
    logic        force_search;
    logic        retried;
    logic        fresh;
    logic        load_held;
    logic [3:0]  band_code;
    logic [1:0]  gain_code;
    logic [5:0]  kp_cal;
    logic [2:0]  kp_relock;
    logic [15:0] preset_word;
    check_t      check;
    logic        reopen_allowed;
    logic        reopened;
    logic        relocking;
    logic        stale;
    logic        coarse;
    logic [7:0]  early_count;
    logic [23:0] early_sum;
    logic [15:0] early_mean;
    logic [16:0] early_at_zero;
    logic [15:0] freeze_count;
    logic        crossed;
    logic [5:0]  return_timer;
    logic [1:0]  start_gear;
    logic        leave;
    next_t       leave_to;
    logic        wake_next;

    logic        set_valid;
    logic [2:0]  set_kp_relock;
    logic [3:0]  set_band;
    logic [1:0]  set_gain;
    logic [5:0]  set_kp;
    logic [15:0] set_word;
    logic [16:0] word_at_zero;
    logic [15:0] store_word;

    // ------------------------------------------------------------------------
    // Stored set fields
    // ------------------------------------------------------------------------

    assign set_valid     = set_read[31];
    assign set_kp_relock = (set_read[30:28] == 3'd0) ? 3'd1 : set_read[30:28];
    assign set_band      = set_read[27:24];
    assign set_gain  = set_read[23:22];
    assign set_kp    = set_read[21:16];
    assign set_word  = set_read[15:0];

    // Sets keep the word at k_P = 0, which is the locked mean plus the
    // 4 fraction LSBs that each eighth of k_P takes out of it.
    assign word_at_zero  = {1'b0, mean} + {9'd0, kp_cal, 2'd0};
    assign store_word    = word_at_zero[16] ? 16'hffff : word_at_zero[15:0];
    assign early_mean    = 16'((early_sum + {8'd0, word} + 24'd128) >> 8);
    assign early_at_zero = {1'b0, early_mean} + {9'd0, kp_cal, 2'd0};

    // The freeze covers about the same restart phase at every relock step,
    // so freeze_limit holds at 2/8 and is scaled by 3 / (k_P + 1).
    assign freeze_count = (kp_relock == 3'd1) ? {4'd0, freeze_limit} + {5'd0, freeze_limit[11:1]} :
                          (kp_relock == 3'd2) ? {4'd0, freeze_limit} :
                                                {4'd0, freeze_limit} - {6'd0, freeze_limit[11:2]};

    // highest gear whose k_P still fits in six bits
    assign start_gear = ((top_gear != 2'd0) && (kp_cal <= 6'd15)) ? 2'd2 :
                        ((top_gear != 2'd0) && (kp_cal <= 6'd31)) ? 2'd1 : 2'd0;

    // ------------------------------------------------------------------------
    // Requests that leave a running state
    // ------------------------------------------------------------------------

    always_comb begin
        leave    = 1'b1;
        leave_to = TO_OFF;
        if (!start)                         leave_to = TO_OFF;
        else if (n_request != n_active)     leave_to = TO_STEP;
        else if (recal)                     leave_to = TO_SEARCH;
        else                                leave    = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Relock check
    // ------------------------------------------------------------------------

    // A count of CHECK_WINDOW cycles within one of its target agrees, which
    // bounds the error at 2 / CHECK_WINDOW (1.6%).
    assign stale = (check == CHECK_FAILED);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check       <= CHECK_IDLE;
            check_start <= 1'b0;
            reopened    <= 1'b0;
        end else begin
            check_start <= 1'b0;
            if ((state == PARK) || (state == STANDBY)) begin
                check    <= CHECK_REQUEST;
                reopened <= 1'b0;
            end else if ((state != RELOCK) && (state != ACQUIRE)) begin
                check    <= CHECK_IDLE;
                reopened <= 1'b0;
            end else begin
                case (check)
                    CHECK_REQUEST: begin
                        if (((state == RELOCK) || relocking) && !count_busy) begin
                            check_start <= 1'b1;
                            check       <= CHECK_MEASURE;
                        end
                    end
                    CHECK_MEASURE: begin
                        if (count_done) begin
                            if ((count + 12'd1 >= CHECK_WINDOW) && (count <= CHECK_WINDOW + 12'd1)) begin
                                check    <= CHECK_PASSED;
                                reopened <= reopen_allowed;
                            end else begin
                                check <= CHECK_FAILED;
                            end
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // State register
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= OFF;
            after_close    <= TO_OFF;
            timer          <= '0;
            gear_timer     <= '0;
            gear_extend    <= '0;
            gear           <= '0;
            blank          <= '0;
            crossed        <= 1'b0;
            return_timer   <= '0;
            from_set       <= 1'b0;
            apply_n        <= 1'b0;
            force_search   <= 1'b0;
            retried        <= 1'b0;
            fresh          <= 1'b0;
            load_held      <= 1'b0;
            band_code      <= '0;
            gain_code      <= '0;
            kp_cal         <= '0;
            kp_relock      <= 3'd1;
            preset_word    <= '0;
            reopen_allowed <= 1'b0;
            relocking      <= 1'b0;
            coarse         <= 1'b0;
            early_count    <= '0;
            early_sum      <= '0;
            n_active       <= 5'd20;
            cause          <= '0;
            mean_valid     <= 1'b0;
            held           <= '0;
            set_store      <= 1'b0;
            set_data       <= '0;
            loss_event     <= 1'b0;
        end else begin
            set_store  <= 1'b0;
            loss_event <= 1'b0;
            fresh      <= 1'b0;
            load_held  <= 1'b0;
            if (timer != '0) timer <= timer - 16'd1;
            if (recal) force_search <= 1'b1;
            if (held_write) begin
                held      <= held_data;
                load_held <= 1'b1;
            end
            if (state != LOCK) begin
                early_count <= '0;
                early_sum   <= '0;
            end

            case (state)
                // bias off, every code parked
                OFF: begin
                    if (start) begin
                        n_active     <= n_request;
                        cause        <= '0;
                        retried      <= 1'b0;
                        mean_valid   <= 1'b0;
                        force_search <= 1'b0;
                        coarse       <= 1'b0;
                        timer        <= BIAS_CYCLES;
                        state        <= BIAS;
                    end
                end

                BIAS: begin
                    if (!start)              state <= OFF;
                    else if (timer == '0) begin
                        timer <= RING_CYCLES;
                        state <= RING;
                    end
                end

                // ring and dividers running before a search or a restore
                RING: begin
                    if (leave) begin
                        after_close <= leave_to;
                        timer       <= CLOSE_CYCLES;
                        state       <= CLOSE;
                    end else if (timer == '0) begin
                        if (set_valid && !force_search) begin
                            from_set       <= 1'b1;
                            reopen_allowed <= 1'b0;
                            timer          <= PARK_CYCLES;
                            state          <= PARK;
                        end else begin
                            force_search <= 1'b0;
                            cause        <= '0;
                            state        <= SEARCH;
                        end
                    end
                end

                SEARCH: begin
                    if (leave) begin
                        after_close <= leave_to;
                        timer       <= CLOSE_CYCLES;
                        state       <= CLOSE;
                    end else if (search_done) begin
                        band_code <= search_band;
                        state     <= CAL;
                    end
                end

                CAL: begin
                    if (leave) begin
                        after_close <= leave_to;
                        timer       <= CLOSE_CYCLES;
                        state       <= CLOSE;
                    end else if (cal_done) begin
                        if (cal_fail_in) begin
                            cause <= cal_cause;
                            state <= FAIL;
                        end else begin
                            band_code   <= cal_band;
                            gain_code   <= cal_gain;
                            kp_cal      <= cal_kp;
                            kp_relock   <= cal_kp_relock;
                            preset_word <= {cal_preset_code, 6'd0};
                            set_store   <= 1'b1;
                            set_data    <= {1'b1, cal_kp_relock, cal_band, cal_gain, cal_kp, cal_preset_code, 6'd0};
                            coarse      <= 1'b1;
                            mean_valid  <= 1'b0;
                            from_set    <= 1'b0;
                            timer       <= PARK_CYCLES;
                            state       <= PARK;
                        end
                    end
                end

                // clkout gate closes before the ring stops or the codes move
                CLOSE: begin
                    relocking <= 1'b0;
                    if (timer == '0) begin
                        case (after_close)
                            TO_OFF:  state <= OFF;
                            TO_STEP: begin
                                apply_n  <= 1'b1;
                                from_set <= 1'b1;
                                timer    <= PARK_CYCLES;
                                state    <= PARK;
                            end
                            TO_STANDBY: begin
                                held      <= mean;
                                load_held <= 1'b1;
                                state     <= STANDBY;
                            end
                            default: begin
                                force_search <= 1'b0;
                                cause        <= '0;
                                mean_valid   <= 1'b0;
                                state        <= SEARCH;
                            end
                        endcase
                    end
                end

                // Ring stopped and dividers in reset. N moves early in the
                // park and the stored set is read once N has settled.
                PARK: begin
                    if (apply_n && (timer == PARK_CYCLES - 16'd2)) begin
                        n_active       <= n_request;
                        mean_valid     <= 1'b0;
                        coarse         <= 1'b0;
                        apply_n        <= 1'b0;
                        reopen_allowed <= 1'b1;
                    end
                    if (from_set && (timer == 16'd1)) begin
                        band_code   <= set_band;
                        gain_code   <= set_gain;
                        kp_cal      <= set_kp;
                        kp_relock   <= set_kp_relock;
                        preset_word <= set_word;
                    end
                    if (timer == '0) begin
                        if (from_set && (!set_valid || force_search)) begin
                            timer <= RING_CYCLES;
                            state <= RING;
                        end else if (from_set) begin
                            timer <= freeze_count;
                            blank <= WAKE_BLANK;
                            crossed <= 1'b0;
                            state <= RELOCK;
                        end else begin
                            gear        <= start_gear;
                            gear_timer  <= (start_gear == 2'd2) ? gear_x4_cycles :
                                           (start_gear == 2'd1) ? gear_x2_cycles : '0;
                            gear_extend <= GEAR_EXTEND;
                            timer       <= {acquire_limit, 8'd0};
                            fresh       <= 1'b1;
                            state       <= ACQUIRE;
                        end
                    end
                end

                // Integral frozen at the relock step until the decision
                // changes sign and changes back within 64 cycles, which shows
                // that the relock step holds the phase at the crossing. Then
                // the single gear at the calibrated k_P. A check count that
                // disagrees, a crossing that is not held (a held word off by
                // more than the step, or a cycle slip) and a freeze that runs
                // out all mean that the held set is stale.
                RELOCK: begin
                    if (blank != '0) blank <= blank - 4'd1;
                    if (return_timer != '0) return_timer <= return_timer - 6'd1;
                    if (leave) begin
                        after_close <= leave_to;
                        timer       <= CLOSE_CYCLES;
                        state       <= CLOSE;
                    end else if (stale) begin
                        loss_event  <= 1'b1;
                        after_close <= TO_SEARCH;
                        timer       <= CLOSE_CYCLES;
                        state       <= CLOSE;
                    end else if (crossed && sign_change) begin
                        gear       <= 2'd0;
                        gear_timer <= '0;
                        timer      <= RELOCK_GRACE;
                        relocking  <= 1'b1;
                        fresh      <= 1'b1;
                        state      <= ACQUIRE;
                    end else if ((timer == '0) || (crossed && (return_timer == '0))) begin
                        loss_event  <= 1'b1;
                        after_close <= TO_SEARCH;
                        timer       <= CLOSE_CYCLES;
                        state       <= CLOSE;
                    end else if (sign_change && (blank == '0)) begin
                        crossed      <= 1'b1;
                        return_timer <= RETURN_LIMIT;
                    end
                end

                // Geared acquisition. The twofold gear runs past its count
                // until the lock rule holds, at most GEAR_EXTEND cycles more,
                // so phase left by the fourfold gear is pulled in at twice
                // the single gear's rate. Handing over at the first sign
                // change instead left the single gear ringing. After a
                // relock the lock rule must hold within RELOCK_GRACE cycles,
                // because a cycle slip also changes the decision's sign.
                ACQUIRE: begin
                    if (gear_timer != '0) begin
                        gear_timer <= gear_timer - 10'd1;
                    end else if (gear == 2'd2) begin
                        gear        <= 2'd1;
                        gear_timer  <= gear_x2_cycles;
                        gear_extend <= GEAR_EXTEND;
                    end else if ((gear == 2'd1) && !lock_rule && (gear_extend != '0)) begin
                        gear_extend <= gear_extend - 10'd1;
                    end else if (gear != 2'd0) begin
                        gear <= 2'd0;
                    end

                    if (leave) begin
                        after_close <= leave_to;
                        timer       <= CLOSE_CYCLES;
                        state       <= CLOSE;
                    end else if (relocking && (stale || code_end || (timer == '0))) begin
                        loss_event  <= 1'b1;
                        after_close <= TO_SEARCH;
                        timer       <= CLOSE_CYCLES;
                        state       <= CLOSE;
                    end else if ((gear == 2'd0) && lock_rule && (!relocking || (check == CHECK_PASSED))) begin
                        retried   <= 1'b0;
                        relocking <= 1'b0;
                        state     <= LOCK;
                    end else if (!relocking && (code_end || (timer == '0))) begin
                        if (retried) begin
                            cause <= CAUSE_LOCK;
                            state <= FAIL;
                        end else begin
                            retried     <= 1'b1;
                            after_close <= TO_SEARCH;
                            timer       <= CLOSE_CYCLES;
                            state       <= CLOSE;
                        end
                    end
                end

                // The first lock after a calibration stores a 256-cycle mean
                // of the word, and every 4,096-cycle mean refines it.
                LOCK: begin
                    if (coarse) begin
                        early_count <= early_count + 8'd1;
                        early_sum   <= early_sum + {8'd0, word};
                    end
                    if (mean_strobe) begin
                        mean_valid <= 1'b1;
                        coarse     <= 1'b0;
                        set_store  <= 1'b1;
                        set_data   <= {1'b1, kp_relock, band_code, gain_code, kp_cal, store_word};
                    end else if (coarse && (&early_count)) begin
                        coarse    <= 1'b0;
                        set_store <= 1'b1;
                        set_data  <= {1'b1, kp_relock, band_code, gain_code, kp_cal,
                                      early_at_zero[16] ? 16'hffff : early_at_zero[15:0]};
                    end

                    if (leave) begin
                        after_close <= leave_to;
                        timer       <= CLOSE_CYCLES;
                        state       <= CLOSE;
                    end else if (loss) begin
                        loss_event  <= 1'b1;
                        after_close <= TO_SEARCH;
                        timer       <= CLOSE_CYCLES;
                        state       <= CLOSE;
                    end else if (standby && mean_valid) begin
                        after_close <= TO_STANDBY;
                        timer       <= CLOSE_CYCLES;
                        state       <= CLOSE;
                    end
                end

                // ring stopped, held word dithered, codes kept
                STANDBY: begin
                    if (!start) begin
                        state <= OFF;
                    end else if (recal) begin
                        timer <= RING_CYCLES;
                        state <= RING;
                    end else if (!standby) begin
                        if (n_request != n_active) begin
                            apply_n  <= 1'b1;
                            from_set <= 1'b1;
                            timer    <= PARK_CYCLES;
                            state    <= PARK;
                        end else begin
                            reopen_allowed <= 1'b1;
                            timer          <= freeze_count;
                            blank          <= WAKE_BLANK;
                            crossed        <= 1'b0;
                            state          <= RELOCK;
                        end
                    end
                end

                FAIL: begin
                    if (!start) begin
                        state <= OFF;
                    end else if ((n_request != n_active) || recal) begin
                        apply_n  <= 1'b1;
                        from_set <= 1'b1;
                        retried  <= 1'b0;
                        timer    <= PARK_CYCLES;
                        state    <= PARK;
                    end
                end

                default: state <= OFF;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Outputs by state
    // ------------------------------------------------------------------------

    assign en        = (state != OFF);
    assign run       = (state == RING) || (state == SEARCH) || (state == CAL) || (state == CLOSE) ||
                       (state == ACQUIRE) || (state == LOCK) || (state == RELOCK);

    // The dividers leave reset one reference cycle ahead of the ring, while
    // their clock is still parked, so their first clock edge is the ring's
    // first edge. wake_next is high in the last cycle of every state that
    // hands over to a running one. Both fall together when the ring stops.
    assign wake_next = ((state == BIAS) && start && (timer == '0)) ||
                       ((state == PARK) && (timer == '0)) ||
                       ((state == STANDBY) && start && (recal || (!standby && (n_request == n_active))));
    assign rstb      = run || wake_next;
    assign clkout_en = (state == LOCK) || (reopened && ((state == RELOCK) || (state == ACQUIRE)));
    assign locked    = (state == LOCK);
    assign cal_fail  = (state == FAIL);

    assign average     = (state == LOCK);
    assign monitor     = (state == LOCK);
    assign mask        = (state == RELOCK);
    assign lock_enable = ((state == ACQUIRE) || (state == LOCK)) && !fresh;

    assign search_enable  = (state == SEARCH);
    assign cal_enable     = (state == CAL);
    assign calibrating    = search_enable || cal_enable;
    assign standby_active = (state == STANDBY);
    assign state_code     = {1'b0, state};
    assign m              = n_active[4:1];

    always_comb begin
        freeze = 1'b1;
        load   = 1'b0;
        preset = '0;
        band   = band_code;
        gain   = gain_code;
        kp     = '0;
        case (state)
            OFF, FAIL: load = 1'b1;
            BIAS, RING: begin
                load   = 1'b1;
                preset = {search_code, 6'd0};
            end
            SEARCH: begin
                load   = 1'b1;
                preset = {search_code, 6'd0};
                band   = search_band;
                gain   = first_gain;
            end
            CAL: begin
                load   = 1'b1;
                preset = {cal_code, 6'd0};
                band   = cal_band;
                gain   = cal_gain;
            end
            PARK: begin
                load   = 1'b1;
                preset = preset_word;
            end
            CLOSE:   kp = kp_cal;
            ACQUIRE: begin
                freeze = 1'b0;
                kp     = kp_cal << gear;
            end
            LOCK: begin
                freeze = 1'b0;
                kp     = kp_cal;
            end
            STANDBY: begin
                load   = load_held;
                preset = held;
                kp     = kp_cal;
            end
            RELOCK:  kp = {3'd0, kp_relock};
            default: ;
        endcase
    end

endmodule
