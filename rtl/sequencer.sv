// ============================================================================
// sequencer.sv           Bausel start-up, band search and lock detection
// ============================================================================

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       vctl_hi,
    input  logic       vctl_lo,
    input  logic       phase_ok,
    output logic [2:0] band,
    output logic [3:0] p_sel,
    output logic       hold,
    output logic       freeze,
    output logic       oe,
    output logic       div_rstb,
    output logic       en,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       locked,
    output logic       cal_fail,
    output logic       ref_lost
);

    // ------------------------------------------------------------------------
    // Timing in reference cycles
    // ------------------------------------------------------------------------

    localparam int START_CYCLES      = 16;
    localparam int SETTLE_CYCLES     = 4;
    localparam int STEP_WINDOW       = 16;
    localparam int LAST_WINDOW       = 32;
    localparam int RELEASE_CYCLES    = 8;
    localparam int LOCK_WINDOW       = 32;
    localparam int LOCK_WINDOWS      = 4;
    localparam int EARLY_LOSS        = 16;
    localparam int RECORD_CLEAR      = 16;
    localparam int RAIL_CYCLES       = 16;
    localparam int PHASE_CYCLES      = 16;
    localparam int CAL_TIMEOUT       = 500;

    // fb_sample trails the counter by two edges, so a window opened two
    // cycles later still starts SETTLE_CYCLES after the band change.
    localparam int SAMPLE_DELAY      = 2;
    localparam int WINDOW_OPEN       = SETTLE_CYCLES + SAMPLE_DELAY;
    localparam int STEP_END          = WINDOW_OPEN + STEP_WINDOW;
    localparam int LAST_END          = WINDOW_OPEN + LAST_WINDOW;

    // fb_clk cycles without a change of the reference code before freeze.
    // Until freeze the pfd sees feedback edges alone and pulls vctl toward
    // the slow end, so the count is kept short. Two is safe while fb_clk
    // runs below twice the reference.
    localparam int LOST_CYCLES       = 2;

    localparam logic [3:0] P_RESET   = 4'd10;
    localparam logic [3:0] P_LOW     = 4'd5;
    localparam logic [3:0] P_HIGH    = 4'd10;

    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_BAND   = 2'd1;
    localparam logic [1:0] ADDR_STATUS = 2'd2;
    localparam logic [1:0] ADDR_COUNT  = 2'd3;

    typedef enum logic [3:0] {
        S_OFF, S_START, S_STEP, S_LAST, S_RELEASE, S_TRACK, S_LOST, S_HOLDOVER, S_FAIL
    } state_t;

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] reset_chain;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_chain <= 2'b00;
        else        reset_chain <= {reset_chain[0], 1'b1};

    assign reset_n = reset_chain[1];

    // The fb_clk domain is reset from the synchronised reset, because the
    // divider is held in reset with the sequencer and gives no edge of its
    // own until the start window ends.
    logic [1:0] fb_reset_chain;
    logic       fb_reset_n;

    always_ff @(posedge fb_clk or negedge reset_n)
        if (!reset_n) fb_reset_chain <= 2'b00;
        else          fb_reset_chain <= {fb_reset_chain[0], 1'b1};

    assign fb_reset_n = fb_reset_chain[1];

    // ------------------------------------------------------------------------
    // Feedback counter (fb_clk domain)
    // ------------------------------------------------------------------------

    logic [7:0] fb_binary, fb_binary_next, fb_gray;

    assign fb_binary_next = fb_binary + 8'd1;

    always_ff @(posedge fb_clk or negedge fb_reset_n)
        if (!fb_reset_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end

    // ------------------------------------------------------------------------
    // Reference presence (sampled in the fb_clk domain)
    // ------------------------------------------------------------------------
    // A two-bit Gray count on clk replaces a single toggle, because a toggle
    // sampled at half the reference rate (a 50 % frequency dip) can read the
    // same value for many fb_clk cycles and freeze a loop whose reference is
    // present. The count changes between any two samples taken 1 to 3
    // reference periods apart.

    logic [1:0] ref_code;
    logic       holdover_arm;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) ref_code <= 2'b00;
        else          ref_code <= {ref_code[0], ~ref_code[1]};

    // ref_missing stays set until the clk domain has taken freeze over
    // (holdover_freeze, returned through ack), so freeze has no gap
    // whatever the ratio of the two clocks.
    logic [1:0] ref_meta, ref_seen, ref_last;
    logic       arm_meta, arm_sync, ack_meta, ack_sync;
    logic [1:0] quiet_cycles;
    logic       ref_missing, holdover_freeze;

    always_ff @(posedge fb_clk or negedge fb_reset_n)
        if (!fb_reset_n) begin
            ref_meta     <= '0;
            ref_seen     <= '0;
            ref_last     <= '0;
            arm_meta     <= 1'b0;
            arm_sync     <= 1'b0;
            ack_meta     <= 1'b0;
            ack_sync     <= 1'b0;
            quiet_cycles <= '0;
            ref_missing  <= 1'b0;
        end else begin
            ref_meta <= ref_code;
            ref_seen <= ref_meta;
            ref_last <= ref_seen;
            arm_meta <= holdover_arm;
            arm_sync <= arm_meta;
            ack_meta <= holdover_freeze;
            ack_sync <= ack_meta;
            if (!arm_sync) begin
                quiet_cycles <= '0;
                ref_missing  <= 1'b0;
            end else if (ref_seen != ref_last) begin
                quiet_cycles <= '0;
                if (ack_sync) ref_missing <= 1'b0;
            end else if (quiet_cycles != LOST_CYCLES - 1) begin
                quiet_cycles <= quiet_cycles + 2'd1;
            end else begin
                ref_missing <= 1'b1;
            end
        end

    // ------------------------------------------------------------------------
    // Count sampling and vctl_mon (clk domain)
    // ------------------------------------------------------------------------

    logic [7:0] gray_meta, gray_sync, fb_sample;
    logic [1:0] hi_chain, lo_chain, phase_chain, missing_chain;
    logic       vctl_high, vctl_low, vctl_outside, phase_good, missing_seen;

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        logic [7:0] binary;
        binary = gray;
        for (int shift = 1; shift < 8; shift = shift * 2)
            binary = binary ^ (binary >> shift);
        return binary;
    endfunction

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            gray_meta     <= '0;
            gray_sync     <= '0;
            fb_sample     <= '0;
            hi_chain      <= '0;
            lo_chain      <= '0;
            phase_chain   <= '0;
            missing_chain <= '0;
        end else begin
            gray_meta     <= fb_gray;
            gray_sync     <= gray_meta;
            fb_sample     <= gray_to_binary(gray_sync);
            hi_chain      <= {hi_chain[0], vctl_hi};
            lo_chain      <= {lo_chain[0], vctl_lo};
            phase_chain   <= {phase_chain[0], phase_ok};
            missing_chain <= {missing_chain[0], ref_missing};
        end

    assign vctl_high    = hi_chain[1];
    assign vctl_low     = lo_chain[1];
    assign vctl_outside = vctl_high || vctl_low;
    assign phase_good   = phase_chain[1];
    assign missing_seen = missing_chain[1];

    // Reference cycles in a row with phase_ok high, held at PHASE_CYCLES
    logic [4:0] phase_cycles;
    logic       phase_steady;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)              phase_cycles <= '0;
        else if (!phase_good)      phase_cycles <= '0;
        else if (!phase_steady)    phase_cycles <= phase_cycles + 5'd1;

    assign phase_steady = (phase_cycles == PHASE_CYCLES);

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    //  addr  name    bits  field            access  reset
    //  0     CTRL    0     enable           rw      1
    //                1     relock on loss   rw      1
    //                7:4   P (5 to 10)      rw      10
    //  1     BAND    2:0   override band    rw      0
    //                7     override enable  rw      0
    //  2     STATUS  0     locked           r       0
    //                1     cal_done         r       0
    //                2     cal_fail         r       0
    //                5:3   band             r       0
    //                6     bad write        r/w1c   0
    //                7     ref_lost         r/w1c   0
    //  3     COUNT   7:0   last window      r       0
    //
    // A CTRL write with P outside 5 to 10 is refused whole and sets bad
    // write. An accepted write of CTRL or BAND restarts the sequence.
    // STATUS ref_lost records that freeze was asserted since it was last
    // cleared.

    logic       ctrl_enable, ctrl_relock;
    logic [3:0] ctrl_p;
    logic [2:0] override_band;
    logic       override_enable;
    logic       cal_done, bad_write, ref_lost_seen;
    logic [7:0] last_count;
    logic       locked_held;

    logic       write_ctrl, write_band, write_status, p_valid, restart;

    assign p_valid      = (wdata[7:4] >= P_LOW) && (wdata[7:4] <= P_HIGH);
    assign write_ctrl   = we && (addr == ADDR_CTRL) && p_valid;
    assign write_band   = we && (addr == ADDR_BAND);
    assign write_status = we && (addr == ADDR_STATUS);
    assign restart      = write_ctrl || write_band;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            ctrl_enable     <= 1'b1;
            ctrl_relock     <= 1'b1;
            ctrl_p          <= P_RESET;
            override_band   <= '0;
            override_enable <= 1'b0;
            bad_write       <= 1'b0;
            ref_lost_seen   <= 1'b0;
        end else begin
            if (write_ctrl) begin
                ctrl_enable <= wdata[0];
                ctrl_relock <= wdata[1];
                ctrl_p      <= wdata[7:4];
            end
            if (write_band) begin
                override_band   <= wdata[2:0];
                override_enable <= wdata[7];
            end
            if (we && (addr == ADDR_CTRL) && !p_valid)
                bad_write <= 1'b1;
            else if (write_status && wdata[6])
                bad_write <= 1'b0;
            if (missing_seen)
                ref_lost_seen <= 1'b1;
            else if (write_status && wdata[7])
                ref_lost_seen <= 1'b0;
        end

    // freeze and locked leave the fb_clk domain's flag without a clk edge,
    // because ref_clk is the clock that has stopped.
    assign ref_lost = ref_missing;
    assign freeze   = ref_missing || holdover_freeze;
    assign locked   = locked_held && !freeze;

    always_comb
        case (addr)
            ADDR_CTRL:   rdata = {ctrl_p, 2'b00, ctrl_relock, ctrl_enable};
            ADDR_BAND:   rdata = {override_enable, 4'b0000, override_band};
            ADDR_STATUS: rdata = {ref_lost_seen, bad_write, band, cal_fail, cal_done, locked};
            default:     rdata = last_count;
        endcase

    // ------------------------------------------------------------------------
    // Sequence state
    // ------------------------------------------------------------------------

    state_t     state;
    logic       track_entry;
    logic [5:0] timer;
    logic [1:0] bit_index;
    logic [2:0] chosen;
    logic [2:0] measured_band;
    logic [7:0] measured_count;
    logic [7:0] window_start;
    logic [7:0] window_count;
    logic       window_quiet;
    logic [4:0] outside_cycles;
    logic       reacquire;

    logic signed [9:0] lock_sum, lock_sum_next;
    logic [2:0]        good_windows;
    logic [4:0]        windows_since_lock;

    logic [8:0] cal_timer;
    logic       cal_timer_running;
    logic       failed_valid;
    logic [2:0] failed_band;
    logic [3:0] failed_p;

    assign window_count  = fb_sample - window_start;
    assign lock_sum_next = lock_sum + $signed({2'b00, window_count}) - 10'sd32;

    // Band search decisions
    logic [2:0] trial, chosen_next;
    logic [7:0] low_distance, high_distance;

    assign trial       = chosen | (3'b001 << bit_index);
    assign chosen_next = (window_count < STEP_WINDOW) ? trial : chosen;

    // The last step's 16-cycle count is doubled so that both bands are
    // judged on the 32-cycle scale.
    function automatic logic [7:0] distance(input logic [7:0] count);
        return (count > 8'd32) ? count - 8'd32 : 8'd32 - count;
    endfunction

    function automatic logic [7:0] doubled(input logic [7:0] count);
        return (count > 8'd127) ? 8'hff : count << 1;
    endfunction

    always_comb begin
        if (band == chosen) begin
            low_distance  = distance(window_count);
            high_distance = distance(doubled(measured_count));
        end else begin
            low_distance  = distance(doubled(measured_count));
            high_distance = distance(window_count);
        end
    end

    // Lock tests
    logic lock_inside, loss_outside, early_loss, repeat_failure, timeout;
    logic railed, railed_at_end, window_end;

    assign window_end     = !track_entry && (timer == LOCK_WINDOW - 1);
    assign lock_inside    = (lock_sum_next >= -10'sd1) && (lock_sum_next <= 10'sd1);
    assign loss_outside   = (lock_sum_next < -10'sd2) || (lock_sum_next > 10'sd2);
    assign early_loss     = windows_since_lock < EARLY_LOSS;
    assign repeat_failure = failed_valid && (failed_band == band) && (failed_p == p_sel);
    assign timeout        = cal_timer_running && (cal_timer == CAL_TIMEOUT - 1) && !locked_held;

    // vctl outside the window for RAIL_CYCLES in a row. Band 7 below the
    // window or band 0 above it has no band left to try.
    assign railed         = !track_entry && vctl_outside && (outside_cycles == RAIL_CYCLES - 1);
    assign railed_at_end  = (band == 3'd7 && vctl_low) || (band == 3'd0 && vctl_high);

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state              <= S_START;
            timer              <= '0;
            bit_index          <= 2'd2;
            chosen             <= '0;
            band               <= 3'b100;
            p_sel              <= P_RESET;
            hold               <= 1'b1;
            holdover_freeze    <= 1'b0;
            holdover_arm       <= 1'b0;
            oe                 <= 1'b0;
            div_rstb           <= 1'b0;
            en                 <= 1'b0;
            track_entry        <= 1'b0;
            locked_held        <= 1'b0;
            cal_fail           <= 1'b0;
            cal_done           <= 1'b0;
            measured_band      <= '0;
            measured_count     <= '0;
            window_start       <= '0;
            window_quiet       <= 1'b1;
            outside_cycles     <= '0;
            reacquire          <= 1'b0;
            last_count         <= '0;
            lock_sum           <= '0;
            good_windows       <= '0;
            windows_since_lock <= '0;
            cal_timer          <= '0;
            cal_timer_running  <= 1'b0;
            failed_valid       <= 1'b0;
            failed_band        <= '0;
            failed_p           <= '0;
        end else if (restart) begin
            if (write_ctrl ? wdata[0] : ctrl_enable) state <= S_START;
            else                                     state <= S_OFF;
            timer             <= '0;
            hold              <= 1'b1;
            holdover_freeze   <= 1'b0;
            oe                <= 1'b0;
            div_rstb          <= 1'b0;
            track_entry       <= 1'b0;
            locked_held       <= 1'b0;
            cal_fail          <= 1'b0;
            cal_done          <= 1'b0;
            reacquire         <= 1'b0;
            holdover_arm      <= 1'b0;
            cal_timer         <= '0;
            cal_timer_running <= 1'b0;
            failed_valid      <= 1'b0;
        end else begin
            en           <= (state != S_OFF);
            holdover_arm <= (state == S_TRACK) || (state == S_LOST) || (state == S_HOLDOVER);

            // 2 us timer from the release
            if (cal_timer_running) begin
                if (cal_timer == CAL_TIMEOUT - 1) cal_timer_running <= 1'b0;
                else                              cal_timer <= cal_timer + 9'd1;
            end

            case (state)
                S_OFF: begin
                    en       <= 1'b0;
                    hold     <= 1'b1;
                    oe       <= 1'b0;
                    div_rstb <= 1'b0;
                end

                // Start window
                S_START: begin
                    hold        <= 1'b1;
                    oe          <= 1'b0;
                    div_rstb    <= 1'b0;
                    locked_held <= 1'b0;
                    cal_done    <= 1'b0;
                    reacquire   <= 1'b0;
                    timer       <= timer + 6'd1;

                    // The override band, or the search's first band, settles
                    // over the whole start window.
                    if (timer == 6'd0) band <= override_enable ? override_band : 3'b100;

                    // p_sel moves one cycle after hold so that it never changes
                    // on the same edge as hold.
                    if (timer == 6'd1) p_sel <= ctrl_p;

                    if (timer == START_CYCLES - 1) begin
                        timer    <= '0;
                        div_rstb <= 1'b1;
                        if (override_enable) begin
                            state <= S_RELEASE;
                        end else begin
                            bit_index <= 2'd2;
                            chosen    <= '0;
                            state     <= S_STEP;
                        end
                    end
                end

                // Binary search step
                S_STEP: begin
                    timer <= timer + 6'd1;
                    if (timer == WINDOW_OPEN) window_start <= fb_sample;
                    if (timer == STEP_END) begin
                        last_count     <= window_count;
                        measured_count <= window_count;
                        measured_band  <= trial;
                        chosen         <= chosen_next;
                    end
                    if (timer == STEP_END + 1) begin
                        timer <= '0;
                        if (bit_index != 2'd0) begin
                            bit_index <= bit_index - 2'd1;
                            band      <= chosen | (3'b001 << (bit_index - 2'd1));
                        end else begin
                            // band 7 has no band above, so its last window
                            // measures band 7 again
                            band  <= (chosen == 3'd7 || measured_band != chosen) ? chosen : chosen + 3'd1;
                            state <= S_LAST;
                        end
                    end
                end

                // Compare with the next band up. Band 7's reach is judged by
                // vctl after the release, not by its count here.
                S_LAST: begin
                    timer <= timer + 6'd1;
                    if (timer == WINDOW_OPEN) window_start <= fb_sample;
                    if (timer == LAST_END) begin
                        timer          <= '0;
                        last_count     <= window_count;
                        measured_count <= window_count;
                        if (chosen != 3'd7)
                            band <= (high_distance < low_distance) ? chosen + 3'd1 : chosen;
                        state <= S_RELEASE;
                    end
                end

                // Bias settling on the final band, hold still asserted
                S_RELEASE: begin
                    timer <= timer + 6'd1;
                    if (timer == RELEASE_CYCLES - 1) begin
                        timer       <= '0;
                        hold        <= 1'b0;
                        state       <= S_TRACK;
                        track_entry <= 1'b1;
                    end
                end

                // Lock windows
                S_TRACK: begin
                    if (vctl_outside) begin
                        window_quiet <= 1'b0;
                        if (outside_cycles != RAIL_CYCLES - 1)
                            outside_cycles <= outside_cycles + 5'd1;
                    end else begin
                        outside_cycles <= '0;
                    end

                    if (track_entry) begin
                        track_entry        <= 1'b0;
                        cal_done           <= 1'b1;
                        window_start       <= fb_sample;
                        window_quiet       <= !vctl_outside;
                        outside_cycles     <= '0;
                        timer              <= '0;
                        lock_sum           <= '0;
                        good_windows       <= '0;
                        windows_since_lock <= '0;
                        // The timer starts at 1 because hold fell one cycle ago.
                        if (!cal_timer_running && cal_timer == 9'd0) begin
                            cal_timer_running <= 1'b1;
                            cal_timer         <= 9'd1;
                        end
                    end else begin
                        timer <= timer + 6'd1;
                        if (window_end) begin
                            timer        <= '0;
                            window_start <= fb_sample;
                            window_quiet <= !vctl_outside;
                            last_count   <= window_count;
                        end

                        if (!locked_held) begin
                            if (window_end) begin
                                if (lock_inside && good_windows == LOCK_WINDOWS - 1 && window_quiet
                                    && !phase_steady) begin
                                    // On frequency but not yet in phase: the sum runs on
                                    // and the phase test is retried at the next window.
                                    lock_sum     <= lock_sum_next;
                                end else if (lock_inside && (good_windows != LOCK_WINDOWS - 1 || window_quiet)) begin
                                    lock_sum     <= lock_sum_next;
                                    good_windows <= good_windows + 3'd1;
                                    if (good_windows == LOCK_WINDOWS - 1) begin
                                        locked_held        <= 1'b1;
                                        oe                 <= 1'b1;
                                        reacquire          <= 1'b0;
                                        windows_since_lock <= '0;

                                        // A lock ends the 2 us timer, and the
                                        // next release after a loss starts it again.
                                        cal_timer_running  <= 1'b0;
                                        cal_timer          <= '0;
                                    end
                                end else begin
                                    lock_sum     <= '0;
                                    good_windows <= '0;
                                end
                            end

                            // A rail before lock is a failed attempt at this band
                            if (railed) begin
                                if (reacquire) begin
                                    state             <= S_START;
                                    hold              <= 1'b1;
                                    oe                <= 1'b0;
                                    timer             <= '0;
                                    cal_timer_running <= 1'b0;
                                    cal_timer         <= '0;
                                end else if (railed_at_end || repeat_failure) begin
                                    cal_fail <= 1'b1;
                                    state    <= S_FAIL;
                                    hold     <= 1'b1;
                                    oe       <= 1'b0;
                                end else begin
                                    failed_valid <= 1'b1;
                                    failed_band  <= band;
                                    failed_p     <= p_sel;
                                    if (ctrl_relock) state <= S_START;
                                    else             state <= S_LOST;
                                    hold  <= ctrl_relock;
                                    if (ctrl_relock) oe <= 1'b0;
                                    timer <= '0;
                                end
                            end
                        end else if (window_end || railed) begin
                            if (window_end) begin
                                lock_sum <= lock_sum_next;
                                if (windows_since_lock != 5'd31)
                                    windows_since_lock <= windows_since_lock + 5'd1;

                                // 16 windows of continuous lock clear the record
                                if (windows_since_lock == RECORD_CLEAR - 1)
                                    failed_valid <= 1'b0;
                            end

                            if ((window_end && loss_outside) || railed) begin
                                locked_held <= 1'b0;
                                if ((railed && railed_at_end) || (early_loss && repeat_failure)) begin
                                    cal_fail <= 1'b1;
                                    state    <= S_FAIL;
                                    hold     <= 1'b1;
                                    oe       <= 1'b0;
                                end else begin
                                    if (early_loss) begin
                                        failed_valid <= 1'b1;
                                        failed_band  <= band;
                                        failed_p     <= p_sel;
                                    end
                                    if (ctrl_relock) state <= S_START;
                                    else             state <= S_LOST;
                                    hold  <= ctrl_relock;
                                    if (ctrl_relock) oe <= 1'b0;
                                    timer <= '0;
                                end
                            end
                        end
                    end
                end

                S_LOST: hold <= 1'b0;

                // The reference stopped. vctl holds on C_1 until it returns,
                // and freeze falls on a reference edge, so the pfd's first
                // event is a feedback edge.
                S_HOLDOVER: begin
                    if (!missing_seen) begin
                        holdover_freeze <= 1'b0;
                        state           <= S_TRACK;
                        track_entry     <= 1'b1;
                        reacquire       <= 1'b1;
                        cal_timer       <= '0;
                    end
                end

                default: begin
                    hold <= 1'b1;
                    oe   <= 1'b0;
                end
            endcase

            // Reference loss while the loop runs
            if (missing_seen && (state == S_TRACK || state == S_LOST)) begin
                locked_held       <= 1'b0;
                holdover_freeze   <= 1'b1;
                track_entry       <= 1'b0;
                state             <= S_HOLDOVER;
                cal_timer_running <= 1'b0;
            end

            // Timer expiry wins over any other step. A re-acquisition after
            // a reference loss that runs out of time searches again instead.
            if (timeout && state != S_OFF && state != S_FAIL) begin
                locked_held       <= 1'b0;
                hold              <= 1'b1;
                oe                <= 1'b0;
                cal_timer_running <= 1'b0;
                if (reacquire) begin
                    state     <= S_START;
                    timer     <= '0;
                    cal_timer <= '0;
                end else begin
                    cal_fail <= 1'b1;
                    state    <= S_FAIL;
                end
            end
        end

endmodule
