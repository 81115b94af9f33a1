// dobrix control logic

module dobrix_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb_clk,
    input  logic        cnt_clk,
    input  logic        mon_lo,
    input  logic        mon_hi,
    input  logic        slip_up,
    input  logic        slip_dn,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [2:0]  band,
    output logic [1:0]  nsel,
    output logic [1:0]  icp,
    output logic        preset,
    output logic        en,
    output logic        lock,
    output logic        lol,
    output logic        duty_pass,
    output logic        search_fail,
    output logic [11:0] freq_count
);

    // Register map
    localparam logic [2:0] ADDR_CTRL     = 3'd0;
    localparam logic [2:0] ADDR_BAND     = 3'd1;
    localparam logic [2:0] ADDR_PUMP     = 3'd2;
    localparam logic [2:0] ADDR_STATUS   = 3'd3;
    localparam logic [2:0] ADDR_COUNT_LO = 3'd4;
    localparam logic [2:0] ADDR_COUNT_HI = 3'd5;
    localparam logic [2:0] ADDR_MON      = 3'd6;
    localparam logic [2:0] ADDR_MARGIN   = 3'd7;

    // Reset values. PUMP_RESET holds the pump code for N = 12, 10 and 8 (two
    // bits each, N = 8 lowest) and must match the loop model's PUMP_RESET.
    localparam logic [4:0] CTRL_RESET   = 5'b10110;
    localparam logic [2:0] MANUAL_RESET = 3'd4;
    localparam logic [5:0] PUMP_RESET   = 6'b00_00_00;
    localparam logic [4:0] MARGIN_RESET = 5'd7;

    // Sequence lengths in reference cycles
    localparam int BIAS_CYCLES     = 16;
    localparam int SETTLE_CYCLES   = 4;
    localparam int TRIAL_CYCLES    = 32;
    localparam int HOLDOFF_CYCLES  = 75;
    localparam int WINDOW_CYCLES   = 64;
    localparam int TIMEOUT_WINDOWS = 6;
    localparam int FREQ_CYCLES     = 128;
    localparam int DUTY_CYCLES     = 16;
    localparam int SLIP_CYCLES     = 8;

    typedef enum logic [2:0] {
        OFF, BIAS, SETTLE, COUNT, CHOOSE, HOLDOFF, TRACK, HELD
    } state_t;

    logic       reset_n;
    logic [1:0] reset_pipe;
    // CNT_CLK makes at most 7 edges a reference cycle (333.6 MHz at the ring's fastest), so a 4-bit count
    // holds every difference with room to spare
    localparam int COUNT_BITS = 4;

    logic [COUNT_BITS-1:0] delta;

    // Registers
    logic       ctrl_enable, ctrl_auto, ctrl_relock;
    logic [1:0] ctrl_ratio;
    logic [2:0] band_manual;
    logic [5:0] pump_codes;
    logic [4:0] margin;
    logic       ratio_refused, write_refused;
    logic       restart;
    logic [3:0] count_high;

    // Sequencer state
    state_t     state;
    logic [6:0] timer;
    logic [3:0] known_above, known_below;
    logic [2:0] trial;
    logic [8:0] count_above, count_below;
    logic [9:0] measure;
    logic [2:0] windows;
    logic       streak, retried, timeout_armed;

    // Lock and its loss
    logic       lock_flag, lol_flag, lock_held;
    logic       ref_toggle, starved, starved_ref, starved_seen;
    logic [1:0] slip_raw;
    logic [3:0] slips;
    logic       ref_lost_flag, slip_flag;

    // Counters and monitor
    logic [6:0]  freq_cycle;
    logic [11:0] freq_sum;
    logic [1:0]  mon_raw;
    logic [3:0]  duty_count;

    // fb_clk is not used: lock is judged from CNT_CLK counts and the slip samples.
    logic unused_fb;
    assign unused_fb = fb_clk;

    // Release reset in step with REF_CLK
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // Count CNT_CLK edges once a reference cycle
    ctrl_counter #(.WIDTH(COUNT_BITS)) counter (
        .cnt_clk(cnt_clk),
        .rst_n  (rst_n),
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .delta  (delta)
    );

    ctrl_sync #(.WIDTH(2)) mon_sync (
        .clk    (ref_clk),
        .reset_n(reset_n),
        .in     ({mon_hi, mon_lo}),
        .out    (mon_raw)
    );

    // Late-edge samples of UP and DN from the slip detector
    ctrl_sync #(.WIDTH(2)) slip_sync (
        .clk    (ref_clk),
        .reset_n(reset_n),
        .in     ({slip_dn, slip_up}),
        .out    (slip_raw)
    );

    // Watch the reference from CNT_CLK, which runs while the ring runs
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= !ref_toggle;
    end

    ctrl_watchdog watchdog (
        .cnt_clk   (cnt_clk),
        .rst_n     (rst_n),
        .ref_toggle(ref_toggle),
        .starved   (starved)
    );

    ctrl_sync #(.WIDTH(1)) starved_sync (
        .clk    (ref_clk),
        .reset_n(reset_n),
        .in     (starved),
        .out    (starved_ref)
    );

    // A stopped reference freezes every REF_CLK register, so the watchdog reaches
    // the pins directly. lock_held keeps the lol term high through the edge at
    // which lock_flag falls and lol_flag rises.
    assign lock = lock_flag && !starved;
    assign lol  = lol_flag || (starved && (lock_flag || lock_held));

    // Targets for the ratio
    logic [3:0] ratio_n;
    logic [7:0] search_target, window_target;

    always_comb begin
        case (ctrl_ratio)
            2'b00:   ratio_n = 4'd8;
            2'b01:   ratio_n = 4'd10;
            default: ratio_n = 4'd12;
        endcase
        search_target = {1'b0, ratio_n, 3'b000};
        window_target = {ratio_n, 4'b0000};
    end

    // Running sum of the current trial or window, saturated
    logic [10:0] sum_wide;
    logic [9:0]  sum;

    assign sum_wide = {1'b0, measure} + 11'(delta);
    assign sum      = sum_wide[10] ? 10'h3ff : sum_wide[9:0];

    // Bisection step at the end of a trial
    logic [8:0] trial_count;
    logic       above;
    logic [3:0] above_next, below_next;
    logic [4:0] midpoint;

    assign trial_count = sum[9] ? 9'h1ff : sum[8:0];
    assign above       = sum >= {2'b00, search_target};
    assign above_next  = above ? {1'b0, trial} + 4'd1 : known_above;
    assign below_next  = above ? known_below : {1'b0, trial};
    assign midpoint    = {1'b0, above_next} + {1'b0, below_next};

    // Choice between the bracketing codes. Only the last trial above the target and the last one below it
    // are kept, which are the two bracketing codes.
    logic [2:0]  lower_code, upper_code, best;
    logic [8:0]  best_count;
    logic [9:0]  excess, shortfall, best_error;
    logic [12:0] error_scaled;
    logic [8:0]  allowed;
    logic        fail;

    assign lower_code = known_above[2:0] - 3'd1;
    assign upper_code = known_below[2:0];

    always_comb begin
        excess     = {1'b0, count_above} - {2'b00, search_target};
        shortfall  = {2'b00, search_target} - {1'b0, count_below};
        if (!ctrl_auto) begin
            best       = band_manual;
            best_count = known_above != 4'd0 ? count_above : count_below;
        end else if (known_above == 4'd0) begin
            best       = 3'd0;
            best_count = count_below;
        end else if (known_below == 4'd8) begin
            best       = 3'd7;
            best_count = count_above;
        end else if (excess <= shortfall) begin
            best       = lower_code;
            best_count = count_above;
        end else begin
            best       = upper_code;
            best_count = count_below;
        end
        if (best_count >= {1'b0, search_target})
            best_error = {1'b0, best_count} - {2'b00, search_target};
        else
            best_error = {2'b00, search_target} - {1'b0, best_count};
        error_scaled = {best_error, 3'b000};
        allowed      = margin * ratio_n;
        fail         = ctrl_auto && (error_scaled > {4'b0000, allowed});
    end

    // Lock windows
    logic [10:0] window_diff;
    logic [10:0] window_error;
    logic        window_end, good, slip, slip_lose, ref_return, was_locked;
    logic        acquire, timeout, retry, restart_windows, begin_search;
    logic [2:0]  first_trial;

    assign window_diff  = {1'b0, sum} - {3'b000, window_target};
    assign window_error = window_diff[10] ? -window_diff : window_diff;

    always_comb begin
        good         = window_error <= 11'd1;
        window_end   = state == TRACK && timer == 7'(WINDOW_CYCLES - 1);
        acquire      = window_end && !lock_flag && good && streak;
        timeout      = window_end && !lock_flag && !acquire && timeout_armed
                       && windows == 3'(TIMEOUT_WINDOWS - 1);
        retry        = timeout && ctrl_relock && !retried;

        // Loss of lock on the phase: SLIP_CYCLES late samples in one window
        slip         = |slip_raw;
        slip_lose    = state == TRACK && lock_flag && slip && slips == 4'(SLIP_CYCLES - 1);

        // The reference is back after the watchdog fired
        ref_return   = starved_ref && !starved_seen;
        was_locked   = lock_flag || lock_held;

        restart_windows = slip_lose || (ref_return && state == TRACK);
        begin_search = ctrl_enable && (
                           (restart && state != OFF && state != BIAS)
                        || (state == BIAS && timer == 7'(BIAS_CYCLES - 1))
                        || (slip_lose && ctrl_relock)
                        || (ref_return && (state == SETTLE || state == COUNT))
                        || (ref_return && ctrl_relock && (state == HOLDOFF || state == TRACK))
                        || retry);
        first_trial  = ctrl_auto ? 3'd4 : band_manual;
    end

    // Sequencer
    logic status_write, lol_clear;
    assign status_write = reg_we && reg_addr == ADDR_STATUS;
    assign lol_clear    = status_write && reg_wdata[1];

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= OFF;
            timer         <= '0;
            en            <= 1'b0;
            preset        <= 1'b1;
            band          <= '0;
            lock_flag     <= 1'b0;
            lol_flag      <= 1'b0;
            lock_held     <= 1'b0;
            starved_seen  <= 1'b0;
            slips         <= '0;
            ref_lost_flag <= 1'b0;
            slip_flag     <= 1'b0;
            search_fail   <= 1'b0;
            known_above   <= '0;
            known_below   <= 4'd8;
            trial         <= '0;
            measure       <= '0;
            windows       <= '0;
            streak        <= 1'b0;
            retried       <= 1'b0;
            timeout_armed <= 1'b0;
            count_above   <= '0;
            count_below   <= '0;
        end else begin
            lock_held    <= lock_flag;
            starved_seen <= starved_ref;

            if (lol_clear)
                lol_flag <= 1'b0;
            if (status_write && reg_wdata[6])
                ref_lost_flag <= 1'b0;
            if (status_write && reg_wdata[7])
                slip_flag <= 1'b0;

            // Count late samples in each window while locked
            if (state != TRACK || !lock_flag || window_end)
                slips <= '0;
            else if (slip && slips != 4'(SLIP_CYCLES - 1))
                slips <= slips + 4'd1;

            // Report a lost reference or a slipping phase
            if (ref_return)
                ref_lost_flag <= 1'b1;
            if (slip_lose)
                slip_flag <= 1'b1;
            if ((ref_return && was_locked) || slip_lose)
                lol_flag <= 1'b1;

            if (!ctrl_enable) begin
                state       <= OFF;
                timer       <= '0;
                en          <= 1'b0;
                preset      <= 1'b1;
                lock_flag   <= 1'b0;
                search_fail <= 1'b0;
            end else begin
                case (state)
                    // Start the ring in the band of the first trial
                    OFF: begin
                        state   <= BIAS;
                        en      <= 1'b1;
                        band    <= first_trial;
                        timer   <= '0;
                        retried <= 1'b0;
                    end

                    BIAS:
                        timer <= timer + 7'd1;

                    SETTLE:
                        if (timer == 7'(SETTLE_CYCLES - 1)) begin
                            state   <= COUNT;
                            timer   <= '0;
                            measure <= '0;
                        end else begin
                            timer <= timer + 7'd1;
                        end

                    COUNT: begin
                        measure <= sum;
                        timer   <= timer + 7'd1;
                        if (timer == 7'(TRIAL_CYCLES - 1)) begin
                            if (above)
                                count_above <= trial_count;
                            else
                                count_below <= trial_count;
                            known_above   <= above_next;
                            known_below   <= below_next;
                            if (!ctrl_auto || above_next == below_next) begin
                                state <= CHOOSE;
                            end else begin
                                state <= SETTLE;
                                timer <= '0;
                                trial <= midpoint[3:1];
                                band  <= midpoint[3:1];
                            end
                        end
                    end

                    CHOOSE: begin
                        band <= best;
                        if (fail) begin
                            search_fail <= 1'b1;
                            state       <= HELD;
                        end else begin
                            preset <= 1'b0;
                            state  <= HOLDOFF;
                            timer  <= '0;
                        end
                    end

                    HOLDOFF:
                        if (timer == 7'(HOLDOFF_CYCLES - 1)) begin
                            state         <= TRACK;
                            timer         <= '0;
                            measure       <= '0;
                            windows       <= '0;
                            streak        <= 1'b0;
                            timeout_armed <= 1'b1;
                        end else begin
                            timer <= timer + 7'd1;
                        end

                    TRACK: begin
                        measure <= sum;
                        timer   <= timer + 7'd1;
                        if (window_end) begin
                            measure <= '0;
                            timer   <= '0;
                            if (windows != 3'd7)
                                windows <= windows + 3'd1;
                            if (!lock_flag) begin
                                streak <= good;
                                if (acquire) begin
                                    lock_flag <= 1'b1;
                                    retried   <= 1'b0;
                                end
                                if (timeout) begin
                                    timeout_armed <= 1'b0;
                                    if (!retry)
                                        search_fail <= 1'b1;
                                end
                            end
                        end
                    end

                    default: ;
                endcase

                // Drop lock and start the windows again, in the same band
                if (restart_windows) begin
                    lock_flag     <= 1'b0;
                    timer         <= '0;
                    measure       <= '0;
                    windows       <= '0;
                    streak        <= 1'b0;
                    timeout_armed <= 1'b1;
                end

                // Start or restart the band search with PRESET held
                if (begin_search) begin
                    state       <= SETTLE;
                    timer       <= '0;
                    preset      <= 1'b1;
                    lock_flag   <= 1'b0;
                    search_fail <= 1'b0;
                    streak      <= 1'b0;
                    known_above <= '0;
                    known_below <= 4'd8;
                    trial       <= first_trial;
                    band        <= first_trial;
                    retried     <= retry;
                end
            end
        end
    end

    // Register writes
    logic ratio_bad;
    assign ratio_bad = reg_wdata[3:2] == 2'b11;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            {ctrl_relock, ctrl_ratio, ctrl_auto, ctrl_enable} <= CTRL_RESET;
            band_manual   <= MANUAL_RESET;
            pump_codes    <= PUMP_RESET;
            margin        <= MARGIN_RESET;
            ratio_refused <= 1'b0;
            write_refused <= 1'b0;
            restart       <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    ADDR_CTRL:
                        if (ratio_bad) begin
                            ratio_refused <= 1'b1;
                        end else begin
                            {ctrl_relock, ctrl_ratio, ctrl_auto, ctrl_enable} <= reg_wdata[4:0];
                            restart <= reg_wdata[3:2] != ctrl_ratio || reg_wdata[1] != ctrl_auto;
                        end
                    ADDR_BAND: begin
                        band_manual <= reg_wdata[2:0];
                        restart     <= !ctrl_auto && reg_wdata[2:0] != band_manual;
                    end
                    ADDR_PUMP:
                        pump_codes <= reg_wdata[5:0];
                    ADDR_STATUS: begin
                        if (reg_wdata[4])
                            ratio_refused <= 1'b0;
                        if (reg_wdata[5])
                            write_refused <= 1'b0;
                    end
                    ADDR_MARGIN:
                        margin <= reg_wdata[4:0];
                    default:
                        write_refused <= 1'b1;
                endcase
            end
        end
    end

    // Divider and pump codes. NSEL is the ratio register itself.
    assign nsel = ctrl_ratio;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            icp <= PUMP_RESET[2 * CTRL_RESET[3:2] +: 2];
        end else begin
            case (ctrl_ratio)
                2'b00:   icp <= pump_codes[1:0];
                2'b01:   icp <= pump_codes[3:2];
                default: icp <= pump_codes[5:4];
            endcase
        end
    end

    // Frequency count over 128 reference cycles
    logic [12:0] freq_next;
    assign freq_next = {1'b0, freq_sum} + 13'(delta);

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            freq_cycle <= '0;
            freq_sum   <= '0;
            freq_count <= '0;
        end else begin
            freq_cycle <= freq_cycle + 7'd1;
            if (freq_cycle == 7'(FREQ_CYCLES - 1)) begin
                freq_count <= freq_next[12] ? 12'hfff : freq_next[11:0];
                freq_sum   <= '0;
            end else begin
                freq_sum <= freq_next[12] ? 12'hfff : freq_next[11:0];
            end
        end
    end

    // Duty pass after 16 agreeing monitor samples
    logic pass_now;
    assign pass_now = mon_raw[0] && !mon_raw[1];

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            duty_pass  <= 1'b0;
            duty_count <= '0;
        end else if (pass_now == duty_pass) begin
            duty_count <= '0;
        end else if (duty_count == 4'(DUTY_CYCLES - 1)) begin
            duty_pass  <= pass_now;
            duty_count <= '0;
        end else begin
            duty_count <= duty_count + 4'd1;
        end
    end

    // Lock and loss of lock as the pins show them, from the synchronized watchdog
    logic lock_read, lol_read;
    assign lock_read = lock_flag && !starved_ref;
    assign lol_read  = lol_flag || (starved_ref && was_locked);

    // Registered read data. An address held on COUNT low at a REF_CLK edge
    // reads the low byte and latches the high bits of the same count.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            reg_rdata  <= '0;
            count_high <= '0;
        end else begin
            case (reg_addr)
                ADDR_CTRL:     reg_rdata <= {3'b000, ctrl_relock, ctrl_ratio, ctrl_auto, ctrl_enable};
                ADDR_BAND:     reg_rdata <= {1'b0, band, 1'b0, band_manual};
                ADDR_PUMP:     reg_rdata <= {2'b00, pump_codes};
                ADDR_STATUS:   reg_rdata <= {slip_flag, ref_lost_flag, write_refused, ratio_refused, search_fail, duty_pass,
                                             lol_read, lock_read};
                ADDR_COUNT_LO: begin
                    reg_rdata  <= freq_count[7:0];
                    count_high <= freq_count[11:8];
                end
                ADDR_COUNT_HI: reg_rdata <= {4'b0000, count_high};
                ADDR_MON:      reg_rdata <= {6'b000000, mon_raw};
                default:       reg_rdata <= {3'b000, margin};
            endcase
        end
    end

endmodule
