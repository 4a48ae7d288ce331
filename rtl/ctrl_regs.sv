// ============================================================================
// ctrl_regs.sv
// APB3 registers and stored code sets
// ============================================================================

`timescale 1ps/1ps

module ctrl_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        start,
    output logic        standby,
    output logic        recal,
    output logic [4:0]  n,
    output logic [9:0]  target_step,
    output logic [9:0]  gear_x4_cycles,
    output logic [9:0]  gear_x2_cycles,
    output logic [1:0]  top_gear,
    output logic [7:0]  acquire_limit,
    output logic [6:0]  lock_length,
    output logic [4:0]  lock_changes,
    output logic [3:0]  lock_windows,
    output logic [7:0]  settle_cycles,
    output logic [11:0] freeze_limit,
    output logic [9:0]  search_code,
    output logic [1:0]  first_gain,
    output logic [9:0]  krel_min,
    output logic [9:0]  krel_max,
    output logic [3:0]  force_enable,
    output logic [3:0]  force_band,
    output logic [1:0]  force_gain,
    output logic [5:0]  force_kp,
    output logic [9:0]  force_dac,
    output logic        held_write,
    output logic [15:0] held_data,

    input  logic [4:0]  set_n,
    output logic [31:0] set_read,
    input  logic        set_store,
    input  logic [31:0] set_data,

    input  logic        locked,
    input  logic        cal_fail,
    input  logic [3:0]  cause,
    input  logic [4:0]  state,
    input  logic        standby_active,
    input  logic        mean_valid,
    input  logic        calibrating,
    input  logic        loss_event,
    input  logic [3:0]  band,
    input  logic [1:0]  gain,
    input  logic [5:0]  kp,
    input  logic [9:0]  dac,
    input  logic [3:0]  m,
    input  logic [9:0]  krel,
    input  logic [9:0]  preset_code,
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    input  logic [11:0] count_last,
    input  logic [11:0] count_final,
    input  logic [15:0] word,
    input  logic [15:0] mean,
    input  logic [15:0] held
);

    // ------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------

    localparam logic [7:0] ADDR_CTRL        = 8'h00;
    localparam logic [7:0] ADDR_NDIV        = 8'h04;
    localparam logic [7:0] ADDR_TARGET_LOW  = 8'h08;
    localparam logic [7:0] ADDR_TARGET_HIGH = 8'h0c;
    localparam logic [7:0] ADDR_GEAR        = 8'h10;
    localparam logic [7:0] ADDR_LOCK        = 8'h14;
    localparam logic [7:0] ADDR_SEQUENCE    = 8'h18;
    localparam logic [7:0] ADDR_SEARCH      = 8'h1c;
    localparam logic [7:0] ADDR_KREL_RANGE  = 8'h20;
    localparam logic [7:0] ADDR_STATUS      = 8'h24;
    localparam logic [7:0] ADDR_CODES       = 8'h28;
    localparam logic [7:0] ADDR_CALIBRATION = 8'h2c;
    localparam logic [7:0] ADDR_COUNTS      = 8'h30;
    localparam logic [7:0] ADDR_LAST_COUNTS = 8'h34;
    localparam logic [7:0] ADDR_WORD        = 8'h38;
    localparam logic [7:0] ADDR_HELD        = 8'h3c;
    localparam logic [7:0] ADDR_FORCE       = 8'h40;
    localparam logic [7:0] ADDR_SET_FIRST   = 8'h44;
    localparam logic [7:0] ADDR_SET_LAST    = 8'h58;

    // ------------------------------------------------------------------------
    // Reset values
    // ------------------------------------------------------------------------

    localparam logic [4:0]  RESET_N            = 5'd20;
    localparam logic [9:0]  RESET_TARGET_STEP  = 10'd180;
    localparam logic [9:0]  RESET_GEAR_CYCLES  = 10'd256;
    localparam logic [1:0]  RESET_TOP_GEAR     = 2'd2;
    localparam logic [7:0]  RESET_ACQUIRE      = 8'd32;
    localparam logic [6:0]  RESET_LOCK_LENGTH  = 7'd64;
    localparam logic [4:0]  RESET_LOCK_CHANGES = 5'd4;
    localparam logic [3:0]  RESET_LOCK_WINDOWS = 4'd2;
    localparam logic [7:0]  RESET_SETTLE       = 8'd16;
    localparam logic [11:0] RESET_FREEZE       = 12'd4000;
    localparam logic [9:0]  RESET_SEARCH_CODE  = 10'd128;
    localparam logic [1:0]  RESET_FIRST_GAIN   = 2'd1;
    localparam logic [9:0]  RESET_KREL_MIN     = 10'd200;
    localparam logic [9:0]  RESET_KREL_MAX     = 10'd450;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    logic        access;
    logic        write;
    logic        mapped;
    logic        writable;
    logic        n_valid;
    logic        is_set;
    logic [2:0]  write_index;
    logic [2:0]  read_index;
    logic [2:0]  select_index;
    logic        loss_seen;
    logic [31:0] read_data;
    logic [9:0]  targets [6];
    logic [31:0] sets    [6];

    // ------------------------------------------------------------------------
    // Decode
    // ------------------------------------------------------------------------

    assign access = psel & penable;
    assign pready = 1'b1;

    assign is_set      = (paddr >= ADDR_SET_FIRST) && (paddr <= ADDR_SET_LAST) && (paddr[1:0] == 2'b00);
    assign write_index = 3'(paddr[7:2] - ADDR_SET_FIRST[7:2]);
    assign read_index  = write_index;

    // N is even from 10 to 20
    assign n_valid = (pwdata[4:0] >= 5'd10) && (pwdata[4:0] <= 5'd20) && !pwdata[0];

    always_comb begin
        mapped   = 1'b1;
        writable = 1'b1;
        case (paddr)
            ADDR_CTRL, ADDR_TARGET_LOW, ADDR_TARGET_HIGH, ADDR_GEAR, ADDR_LOCK,
            ADDR_SEQUENCE, ADDR_SEARCH, ADDR_KREL_RANGE, ADDR_STATUS,
            ADDR_HELD, ADDR_FORCE:   ;
            ADDR_NDIV:               writable = n_valid;
            ADDR_CODES, ADDR_CALIBRATION, ADDR_COUNTS, ADDR_LAST_COUNTS,
            ADDR_WORD:               writable = 1'b0;
            default: begin
                mapped   = is_set;
                writable = is_set;
            end
        endcase
    end

    assign write   = access && pwrite && mapped && writable;
    assign pslverr = access && (!mapped || (pwrite && !writable));

    // ------------------------------------------------------------------------
    // Control and configuration
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start          <= 1'b0;
            standby        <= 1'b0;
            recal          <= 1'b0;
            n              <= RESET_N;
            gear_x4_cycles <= RESET_GEAR_CYCLES;
            gear_x2_cycles <= RESET_GEAR_CYCLES;
            top_gear       <= RESET_TOP_GEAR;
            acquire_limit  <= RESET_ACQUIRE;
            lock_length    <= RESET_LOCK_LENGTH;
            lock_changes   <= RESET_LOCK_CHANGES;
            lock_windows   <= RESET_LOCK_WINDOWS;
            settle_cycles  <= RESET_SETTLE;
            freeze_limit   <= RESET_FREEZE;
            search_code    <= RESET_SEARCH_CODE;
            first_gain     <= RESET_FIRST_GAIN;
            krel_min       <= RESET_KREL_MIN;
            krel_max       <= RESET_KREL_MAX;
            force_enable   <= '0;
            force_band     <= '0;
            force_gain     <= '0;
            force_kp       <= '0;
            force_dac      <= '0;
            held_write     <= 1'b0;
            held_data      <= '0;
            loss_seen      <= 1'b0;
            for (int index = 0; index < 6; index++) targets[index] <= RESET_TARGET_STEP;
        end else begin
            recal      <= 1'b0;
            held_write <= 1'b0;
            if (loss_event) loss_seen <= 1'b1;

            if (write) begin
                case (paddr)
                    ADDR_CTRL: begin
                        start   <= pwdata[0];
                        standby <= pwdata[1];
                        recal   <= pwdata[2];
                    end
                    ADDR_NDIV:        n <= pwdata[4:0];
                    ADDR_TARGET_LOW: begin
                        targets[0] <= pwdata[9:0];
                        targets[1] <= pwdata[19:10];
                        targets[2] <= pwdata[29:20];
                    end
                    ADDR_TARGET_HIGH: begin
                        targets[3] <= pwdata[9:0];
                        targets[4] <= pwdata[19:10];
                        targets[5] <= pwdata[29:20];
                    end
                    ADDR_GEAR: begin
                        gear_x4_cycles <= pwdata[9:0];
                        gear_x2_cycles <= pwdata[19:10];
                        top_gear       <= pwdata[21:20];
                        acquire_limit  <= pwdata[31:24];
                    end
                    ADDR_LOCK: begin
                        lock_length  <= pwdata[6:0];
                        lock_changes <= pwdata[12:8];
                        lock_windows <= pwdata[19:16];
                    end
                    ADDR_SEQUENCE: begin
                        settle_cycles <= pwdata[7:0];
                        freeze_limit  <= pwdata[19:8];
                    end
                    ADDR_SEARCH: begin
                        search_code <= pwdata[9:0];
                        first_gain  <= pwdata[13:12];
                    end
                    ADDR_KREL_RANGE: begin
                        krel_min <= pwdata[9:0];
                        krel_max <= pwdata[25:16];
                    end
                    ADDR_STATUS: begin
                        if (pwdata[31]) loss_seen <= 1'b0;
                    end
                    ADDR_HELD: begin
                        held_write <= 1'b1;
                        held_data  <= pwdata[15:0];
                    end
                    ADDR_FORCE: begin
                        force_enable <= pwdata[3:0];
                        force_band   <= pwdata[7:4];
                        force_gain   <= pwdata[9:8];
                        force_kp     <= pwdata[15:10];
                        force_dac    <= pwdata[25:16];
                    end
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stored code sets
    // ------------------------------------------------------------------------

    // One set for each N from 10 to 20. The calibration store has priority
    // over an APB write to the same set in the same cycle.
    assign select_index = 3'((set_n - 5'd10) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < 6; index++) sets[index] <= '0;
        end else begin
            if (write && is_set) sets[write_index] <= pwdata;
            if (write && (paddr == ADDR_CTRL) && pwdata[3]) begin
                for (int index = 0; index < 6; index++) sets[index][31] <= 1'b0;
            end
            if (set_store && (select_index < 3'd6)) sets[select_index] <= set_data;
        end
    end

    assign set_read    = (select_index < 3'd6) ? sets[select_index] : '0;
    assign target_step = (select_index < 3'd6) ? targets[select_index] : RESET_TARGET_STEP;

    // ------------------------------------------------------------------------
    // Read data
    // ------------------------------------------------------------------------

    always_comb begin
        read_data = '0;
        case (paddr)
            ADDR_CTRL:        read_data = {30'd0, standby, start};
            ADDR_NDIV:        read_data = {27'd0, n};
            ADDR_TARGET_LOW:  read_data = {2'd0, targets[2], targets[1], targets[0]};
            ADDR_TARGET_HIGH: read_data = {2'd0, targets[5], targets[4], targets[3]};
            ADDR_GEAR:        read_data = {acquire_limit, 2'd0, top_gear, gear_x2_cycles, gear_x4_cycles};
            ADDR_LOCK:        read_data = {12'd0, lock_windows, 3'd0, lock_changes, 1'b0, lock_length};
            ADDR_SEQUENCE:    read_data = {12'd0, freeze_limit, settle_cycles};
            ADDR_SEARCH:      read_data = {18'd0, first_gain, 2'd0, search_code};
            ADDR_KREL_RANGE:  read_data = {6'd0, krel_max, 6'd0, krel_min};
            ADDR_STATUS:      read_data = {loss_seen, 14'd0, state, cause,
                                           3'd0, calibrating, mean_valid, standby_active, cal_fail, locked};
            ADDR_CODES:       read_data = {6'd0, m, dac, kp, gain, band};
            ADDR_CALIBRATION: read_data = {6'd0, preset_code, 6'd0, krel};
            ADDR_COUNTS:      read_data = {4'd0, count_high, 4'd0, count_low};
            ADDR_LAST_COUNTS: read_data = {4'd0, count_final, 4'd0, count_last};
            ADDR_WORD:        read_data = {mean, word};
            ADDR_HELD:        read_data = {16'd0, held};
            ADDR_FORCE:       read_data = {6'd0, force_dac, force_kp, force_gain, force_band, force_enable};
            default:          read_data = is_set ? sets[read_index] : '0;
        endcase
    end

    assign prdata = psel ? read_data : '0;

endmodule
