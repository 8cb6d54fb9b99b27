// txpll control logic

`timescale 1ns / 1ps

module txpll_ctrl #(
    parameter int WINDOW_PS = 345
) (
    input  logic       rst_n,
    input  logic       refck,
    input  logic       fbck,
    input  logic       up,
    input  logic       dn,
    input  logic       vctrl_high,
    input  logic       vctrl_low,
    input  logic       bus_write,
    input  logic [3:0] bus_addr,
    input  logic [7:0] bus_wdata,
    output logic       ctrl_clk,
    output logic [7:0] bus_rdata,
    output logic       en,
    output logic [3:0] band,
    output logic [1:0] icp,
    output logic       \force ,
    output logic       lock
);

    // Sequence timing in control cycles
    localparam int START_CYCLES   = 112;   // 1.0 us at 112.5 MHz for bias and oscillator
    localparam int SETTLE_CYCLES  = 16;
    localparam int SEARCH_CYCLES  = 256;
    localparam int TARGET         = 256;   // FB/2 edges in a search window, N = 32
    localparam int WINDOW_CYCLES  = 32;

    // Lock qualification in windows. The centring move is decided after the
    // first four. A loop held off frequency can carry its FB edges across the
    // phase window from one side to the other once. At 0.05% off, 234.375 MHz
    // and the longest slow window (0.66 ns less a 127 ps overlap) that takes
    // 251 control cycles, so nine windows (288) are needed to refuse LOCK.
    localparam int CENTRE_WINDOWS = 4;
    localparam int LOCK_WINDOWS   = 9;

    localparam int COUNT_BITS = 10;
    localparam int ACC_BITS   = 12;

    // Register addresses
    localparam logic [3:0] ADDR_CTRL       = 4'h0;
    localparam logic [3:0] ADDR_STATUS     = 4'h1;
    localparam logic [3:0] ADDR_BAND       = 4'h2;
    localparam logic [3:0] ADDR_ICP        = 4'h3;
    localparam logic [3:0] ADDR_CAL_MARGIN = 4'h4;
    localparam logic [3:0] ADDR_COUNT_LO   = 4'h5;
    localparam logic [3:0] ADDR_COUNT_HI   = 4'h6;
    localparam logic [3:0] ADDR_LOCK_CFG   = 4'h7;
    localparam logic [3:0] ADDR_ID         = 4'hF;
    localparam logic [7:0] ID_VALUE        = 8'hA7;

    // CAL_MARGIN reset value. The varactor reaches 1.23 steps from VMID at
    // slow, 3.6 counts with the 10% larger step there. Less one count for the
    // count's own quantisation, 2.6 counts, so errors of 3 or more fail.
    localparam logic [7:0] MARGIN_DEFAULT = 8'd2;

    // LOCK_CFG reset value, 20 windows of time-out and 2 tries. Acquisition
    // from VMID takes up to 7 windows at 225 MHz, and qualification 9.
    localparam logic [4:0] TIMEOUT_DEFAULT = 5'd20;
    localparam logic [2:0] TRIES_DEFAULT   = 3'd2;

    typedef enum logic [2:0] {
        IDLE,
        START,
        SETTLE,
        COUNT,
        PICK,
        ACQUIRE,
        LOCKED,
        FAILED
    } state_t;

    logic [1:0] reset_release;
    logic       reset_n;
    logic       clk;

    // Synchronise the reset release to REFCK
    always_ff @(posedge refck or negedge rst_n) begin
        if (!rst_n) reset_release <= 2'b00;
        else        reset_release <= {reset_release[0], 1'b1};
    end
    assign reset_n = reset_release[1];

    // Divide REFCK by 2 for the control clock
    always_ff @(posedge refck or negedge reset_n) begin
        if (!reset_n) clk <= 1'b0;
        else          clk <= ~clk;
    end
    assign ctrl_clk = clk;

    // Feedback count and its synchronised sample
    logic [COUNT_BITS-1:0] fb_gray;
    logic [COUNT_BITS-1:0] fb_gray_sync;
    logic [COUNT_BITS-1:0] fb_now;
    logic [COUNT_BITS-1:0] fb_mark;
    logic [COUNT_BITS-1:0] fb_count;

    txpll_fb_counter #(.WIDTH(COUNT_BITS)) fb_counter (
        .fbck (fbck),
        .rst_n(rst_n),
        .gray (fb_gray)
    );

    txpll_sync #(.WIDTH(COUNT_BITS)) fb_sync (
        .clk  (clk),
        .rst_n(reset_n),
        .d    (fb_gray),
        .q    (fb_gray_sync)
    );

    always_comb begin
        fb_now[COUNT_BITS-1] = fb_gray_sync[COUNT_BITS-1];
        for (int i = COUNT_BITS - 2; i >= 0; i--) fb_now[i] = fb_now[i+1] ^ fb_gray_sync[i];
    end
    assign fb_count = fb_now - fb_mark;

    // Phase window and VCTRL monitor
    logic       late;
    logic [1:0] vctrl_sync;
    logic       vctrl_above;
    logic       vctrl_below;

    txpll_phase_check #(.WINDOW_PS(WINDOW_PS)) phase_check (
        .clk  (clk),
        .rst_n(reset_n),
        .up   (up),
        .dn   (dn),
        .late (late)
    );

    txpll_sync #(.WIDTH(2)) vctrl_monitor_sync (
        .clk  (clk),
        .rst_n(reset_n),
        .d    ({vctrl_high, vctrl_low}),
        .q    (vctrl_sync)
    );
    assign vctrl_above = vctrl_sync[1];
    assign vctrl_below = vctrl_sync[0];

    // Registers
    logic       enable;
    logic       manual_band;
    logic       manual_icp;
    logic       auto_recal;
    logic       restart;
    logic       loss_flag;
    logic       cal_done;
    logic       cal_fail;
    logic [3:0] band_manual;
    logic [1:0] icp_manual;
    logic [7:0] cal_margin;
    logic [7:0] lock_cfg;
    logic [COUNT_BITS-1:0] count_last;

    logic       set_loss;
    logic [4:0] timeout_windows;
    logic [2:0] tries_allowed;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable      <= 1'b1;
            manual_band <= 1'b0;
            manual_icp  <= 1'b0;
            auto_recal  <= 1'b0;
            restart     <= 1'b0;
            loss_flag   <= 1'b0;
            band_manual <= 4'd0;
            icp_manual  <= 2'd1;
            cal_margin  <= MARGIN_DEFAULT;
            lock_cfg    <= {TRIES_DEFAULT, TIMEOUT_DEFAULT};
        end else begin
            restart <= 1'b0;

            // Write 1 to clear the sticky flag, a new loss wins
            if (bus_write && bus_addr == ADDR_STATUS && bus_wdata[1]) loss_flag <= 1'b0;
            if (set_loss) loss_flag <= 1'b1;

            if (bus_write) begin
                case (bus_addr)
                    ADDR_CTRL: begin
                        enable      <= bus_wdata[0];
                        manual_band <= bus_wdata[1];
                        manual_icp  <= bus_wdata[2];
                        auto_recal  <= bus_wdata[3];
                        restart     <= bus_wdata[4];
                    end
                    ADDR_BAND:       band_manual <= bus_wdata[3:0];
                    ADDR_ICP:        icp_manual  <= bus_wdata[1:0];
                    ADDR_CAL_MARGIN: cal_margin  <= bus_wdata;
                    ADDR_LOCK_CFG:   lock_cfg    <= bus_wdata;
                    default: ;
                endcase
            end
        end
    end

    assign timeout_windows = lock_cfg[4:0];
    assign tries_allowed   = (lock_cfg[7:5] == 3'd0) ? 3'd1 : lock_cfg[7:5];

    // Sequencer state
    state_t                      state;
    logic [8:0]                  cycle;
    logic [3:0]                  band_auto;
    logic [3:0]                  result;
    logic [1:0]                  bit_index;
    logic                        zero_window;
    logic                        kept_any;
    logic                        cleared_any;
    logic [COUNT_BITS-1:0]       count_kept;
    logic [COUNT_BITS-1:0]       count_cleared;
    logic signed [ACC_BITS-1:0]  difference;
    logic signed [ACC_BITS-1:0]  anchor;
    logic [3:0]                  streak;
    logic                        phase_missed;
    logic                        centred;
    logic [4:0]                  windows_waited;
    logic [2:0]                  tries;
    logic                        busy;

    // Count errors of the two neighbours
    function automatic logic [COUNT_BITS-1:0] count_error(input logic [COUNT_BITS-1:0] count);
        logic [COUNT_BITS-1:0] target = COUNT_BITS'(TARGET);
        return (count > target) ? count - target : target - count;
    endfunction

    logic [COUNT_BITS-1:0] error_kept;
    logic [COUNT_BITS-1:0] error_cleared;
    logic                  pick_upper;
    logic [COUNT_BITS-1:0] error_picked;

    assign error_kept    = count_error(count_kept);
    assign error_cleared = count_error(count_cleared);
    assign pick_upper    = cleared_any && (!(kept_any || zero_window) || error_cleared < error_kept);
    assign error_picked  = pick_upper ? error_cleared : error_kept;

    // Accumulated FB minus REF count at the end of a 32-cycle window
    logic signed [ACC_BITS-1:0] window_slip;
    logic signed [ACC_BITS:0]   difference_sum;
    logic signed [ACC_BITS-1:0] difference_next;
    logic signed [ACC_BITS:0]   drift;
    logic                       window_end;
    logic                       window_good;

    assign window_slip    = ACC_BITS'(fb_count) - ACC_BITS'(WINDOW_CYCLES);
    assign difference_sum = difference + window_slip;
    always_comb begin
        if (difference_sum > (2 ** (ACC_BITS - 1)) - 1)  difference_next = ACC_BITS'((2 ** (ACC_BITS - 1)) - 1);
        else if (difference_sum < -(2 ** (ACC_BITS - 1))) difference_next = ACC_BITS'(-(2 ** (ACC_BITS - 1)));
        else                                              difference_next = difference_sum[ACC_BITS-1:0];
    end
    assign drift       = difference_next - anchor;
    assign window_end  = (cycle == 9'(WINDOW_CYCLES - 1));
    assign window_good = (drift >= -1) && (drift <= 1) && !phase_missed && !late;

    // One band toward VMID, once, when the loop first qualifies away from it
    logic centre_up;
    logic centre_down;

    assign centre_up   = !manual_band && !centred && vctrl_above && band_auto != 4'd15;
    assign centre_down = !manual_band && !centred && vctrl_below && band_auto != 4'd0;

    // Sequencer
    always_ff @(posedge clk or negedge reset_n) begin
        logic start_search;
        logic start_acquire;

        start_search  = 1'b0;
        start_acquire = 1'b0;
        if (!reset_n) begin
            state          <= IDLE;
            cycle          <= '0;
            band_auto      <= 4'd0;
            result         <= 4'd0;
            bit_index      <= 2'd3;
            zero_window    <= 1'b0;
            kept_any       <= 1'b0;
            cleared_any    <= 1'b0;
            count_kept     <= '0;
            count_cleared  <= '0;
            count_last     <= '0;
            fb_mark        <= '0;
            difference     <= '0;
            anchor         <= '0;
            streak         <= '0;
            phase_missed   <= 1'b0;
            centred        <= 1'b0;
            windows_waited <= '0;
            tries          <= '0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
            set_loss       <= 1'b0;
        end else begin
            set_loss <= 1'b0;
            cycle    <= cycle + 1'b1;

            case (state)
                IDLE: begin
                    cycle <= '0;
                    if (enable) state <= START;
                end

                // Wait for bias and oscillator
                START: begin
                    if (cycle == 9'(START_CYCLES - 1)) start_search = 1'b1;
                end

                // Let the band settle before each count
                SETTLE: begin
                    if (cycle == 9'(SETTLE_CYCLES - 1)) begin
                        cycle   <= '0;
                        fb_mark <= fb_now;
                        state   <= COUNT;
                    end
                end

                // Count one trial and keep or clear its bit
                COUNT: begin
                    if (cycle == 9'(SEARCH_CYCLES - 1)) begin
                        cycle      <= '0;
                        count_last <= fb_count;
                        state      <= SETTLE;
                        if (zero_window) begin
                            count_kept <= fb_count;
                            state      <= PICK;
                        end else if (fb_count > COUNT_BITS'(TARGET)) begin
                            count_cleared <= fb_count;
                            cleared_any   <= 1'b1;
                            if (bit_index != 2'd0) begin
                                bit_index <= bit_index - 1'b1;
                                band_auto <= result | (4'd1 << (bit_index - 1'b1));
                            end else if (kept_any) begin
                                state <= PICK;
                            end else begin
                                zero_window <= 1'b1;
                                band_auto   <= 4'd0;
                            end
                        end else begin
                            count_kept <= fb_count;
                            kept_any   <= 1'b1;
                            result     <= band_auto;
                            if (bit_index != 2'd0) begin
                                bit_index <= bit_index - 1'b1;
                                band_auto <= band_auto | (4'd1 << (bit_index - 1'b1));
                            end else begin
                                state <= PICK;
                            end
                        end
                    end
                end

                // Take the neighbour with the smaller count error
                PICK: begin
                    band_auto <= pick_upper ? result + 1'b1 : result;
                    if (error_picked > COUNT_BITS'(cal_margin)) begin
                        cal_fail <= 1'b1;
                        state    <= FAILED;
                    end else begin
                        cal_done      <= 1'b1;
                        start_acquire = 1'b1;
                    end
                end

                // Qualify lock, centre once, time out
                ACQUIRE: begin
                    if (late) phase_missed <= 1'b1;
                    if (window_end) begin
                        cycle          <= '0;
                        fb_mark        <= fb_now;
                        count_last     <= fb_count;
                        difference     <= difference_next;
                        phase_missed   <= 1'b0;
                        windows_waited <= windows_waited + 5'(windows_waited != 5'd31);
                        if (window_good && streak == 4'(CENTRE_WINDOWS - 1) && (centre_up || centre_down)) begin
                            streak         <= '0;
                            anchor         <= difference_next;
                            band_auto      <= centre_up ? band_auto + 1'b1 : band_auto - 1'b1;
                            centred        <= 1'b1;
                            windows_waited <= '0;
                        end else if (window_good && streak == 4'(LOCK_WINDOWS - 1)) begin
                            streak <= '0;
                            anchor <= difference_next;
                            tries  <= '0;
                            state  <= LOCKED;
                        end else begin
                            if (window_good) begin
                                streak <= streak + 1'b1;
                            end else begin
                                streak <= '0;
                                anchor <= difference_next;
                            end
                            if (timeout_windows != 5'd0 && windows_waited + 1'b1 == timeout_windows) begin
                                set_loss <= 1'b1;
                                if (auto_recal) begin
                                    tries <= tries + 1'b1;
                                    if (tries + 1'b1 >= tries_allowed) begin
                                        cal_fail <= 1'b1;
                                        state    <= FAILED;
                                    end else begin
                                        start_search = 1'b1;
                                    end
                                end
                            end
                        end
                    end
                end

                // Watch the accumulated difference from its value at lock
                LOCKED: begin
                    if (window_end) begin
                        cycle      <= '0;
                        fb_mark    <= fb_now;
                        count_last <= fb_count;
                        difference <= difference_next;
                        if (drift >= 2 || drift <= -2) begin
                            set_loss <= 1'b1;
                            if (auto_recal) start_search = 1'b1;
                            else            start_acquire = 1'b1;
                        end
                    end
                end

                FAILED: cycle <= '0;

                default: state <= IDLE;
            endcase

            // Start a search, or go straight to acquisition on a manual band
            if (start_search && manual_band) begin
                start_acquire = 1'b1;
            end else if (start_search) begin
                cycle       <= '0;
                band_auto   <= 4'b1000;
                result      <= 4'd0;
                bit_index   <= 2'd3;
                zero_window <= 1'b0;
                kept_any    <= 1'b0;
                cleared_any <= 1'b0;
                centred     <= 1'b0;
                cal_done    <= 1'b0;
                state       <= SETTLE;
            end

            // Close the loop from the band in use
            if (start_acquire) begin
                cycle          <= '0;
                fb_mark        <= fb_now;
                difference     <= '0;
                anchor         <= '0;
                streak         <= '0;
                phase_missed   <= 1'b0;
                windows_waited <= '0;
                state          <= ACQUIRE;
            end

            // Start again on restart, stop when disabled
            if (!enable || restart) begin
                cycle       <= '0;
                band_auto   <= 4'd0;
                result      <= 4'd0;
                bit_index   <= 2'd3;
                zero_window <= 1'b0;
                kept_any    <= 1'b0;
                cleared_any <= 1'b0;
                centred     <= 1'b0;
                tries       <= '0;
                cal_done    <= 1'b0;
                cal_fail    <= 1'b0;
                if (enable) state <= START;
                else        state <= IDLE;
            end
        end
    end

    // Outputs
    assign en    = (state != IDLE);
    assign \force  = !(state == ACQUIRE || state == LOCKED);
    assign lock  = (state == LOCKED);
    assign band  = manual_band ? band_manual : band_auto;
    assign icp   = manual_icp ? icp_manual : 2'd1;
    assign busy  = (state == START || state == SETTLE || state == COUNT || state == PICK);

    // Register read
    always_comb begin
        case (bus_addr)
            ADDR_CTRL:       bus_rdata = {4'd0, auto_recal, manual_icp, manual_band, enable};
            ADDR_STATUS:     bus_rdata = {3'd0, busy, cal_fail, cal_done,
                                          loss_flag, lock};
            ADDR_BAND:       bus_rdata = {band_auto, band_manual};
            ADDR_ICP:        bus_rdata = {6'd0, icp_manual};
            ADDR_CAL_MARGIN: bus_rdata = cal_margin;
            ADDR_COUNT_LO:   bus_rdata = count_last[7:0];
            ADDR_COUNT_HI:   bus_rdata = 8'(count_last[COUNT_BITS-1:8]);
            ADDR_LOCK_CFG:   bus_rdata = lock_cfg;
            ADDR_ID:         bus_rdata = ID_VALUE;
            default:         bus_rdata = 8'd0;
        endcase
    end

endmodule
