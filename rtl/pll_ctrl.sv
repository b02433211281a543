// lisle-quad control logic

`timescale 1ns / 1ps

// Two-flop synchroniser
module pll_ctrl_sync #(parameter bit RESET_VALUE = 1'b0) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= RESET_VALUE;
            q    <= RESET_VALUE;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule

// Two-flop synchroniser on the falling edge
module pll_ctrl_sync_fall (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
    logic meta;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= 1'b1;
            q    <= 1'b1;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule

// Reset asserted at once, released on the domain's clock
module pll_ctrl_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);
    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta       <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            meta       <= 1'b1;
            rst_sync_n <= meta;
        end
    end
endmodule

// Feedback domain: window counter and loss-of-reference detector
module pll_ctrl_fb #(
    parameter int COUNT_BITS = 12,
    parameter int LOR_CYCLES = 8
) (
    input  logic                  clk_fb2,
    input  logic                  rst_n,
    input  logic                  window_req,
    input  logic                  ref_beat,
    input  logic                  lor_ack,
    output logic [COUNT_BITS-1:0] count_held,
    output logic                  window_done,
    output logic                  fb_beat,
    output logic                  lor
);
    logic req, req_last, beat, beat_last, ack;
    logic [COUNT_BITS-1:0] count;
    logic [3:0] quiet;
    logic       beat_phase;
    logic       load_done;

    pll_ctrl_sync sync_req  (.clk(clk_fb2), .rst_n(rst_n), .d(window_req), .q(req));
    pll_ctrl_sync sync_beat (.clk(clk_fb2), .rst_n(rst_n), .d(ref_beat),   .q(beat));
    pll_ctrl_sync sync_ack  (.clk(clk_fb2), .rst_n(rst_n), .d(lor_ack),    .q(ack));

    // Count clk_fb2 cycles while the synchronised request is high
    always_ff @(posedge clk_fb2 or negedge rst_n) begin
        if (!rst_n) begin
            req_last    <= 1'b0;
            count       <= '0;
            count_held  <= '0;
            load_done   <= 1'b0;
            window_done <= 1'b0;
        end else begin
            req_last  <= req;
            load_done <= 1'b0;
            if (req && !req_last) begin
                count       <= 1;
                window_done <= 1'b0;
            end else if (req && count != '1) begin
                count <= count + 1'b1;
            end
            if (!req && req_last) begin
                count_held <= count;
                load_done  <= 1'b1;
            end

            // Raise done a cycle after the held count, so the bus is settled when it crosses
            if (load_done)
                window_done <= 1'b1;
        end
    end

    // Beat for the feedback-alive counter on the reference side, a toggle every second cycle
    always_ff @(posedge clk_fb2 or negedge rst_n) begin
        if (!rst_n) begin
            beat_phase <= 1'b0;
            fb_beat    <= 1'b0;
        end else begin
            beat_phase <= !beat_phase;
            if (beat_phase)
                fb_beat <= !fb_beat;
        end
    end

    // Loss of reference: no reference beat for LOR_CYCLES cycles
    always_ff @(posedge clk_fb2 or negedge rst_n) begin
        if (!rst_n) begin
            beat_last <= 1'b0;
            quiet     <= '0;
            lor       <= 1'b0;
        end else begin
            beat_last <= beat;
            if (beat != beat_last)
                quiet <= '0;
            else if (quiet != LOR_CYCLES[3:0])
                quiet <= quiet + 1'b1;

            // Set wins over the acknowledge, which clears lor only while beats arrive
            if (quiet == LOR_CYCLES[3:0] - 1'b1 && beat == beat_last)
                lor <= 1'b1;
            else if (ack && beat != beat_last)
                lor <= 1'b0;
        end
    end
endmodule

module pll_ctrl (
    input  logic       clk_ref2,
    input  logic       clk_fb2,
    input  logic       rst_n,

    input  logic       pherr,
    input  logic       in_hi,
    input  logic       in_lo,
    input  logic       out_hi,
    input  logic       out_lo,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic       vco_en,
    output logic       preset,
    output logic       cp_en,
    output logic [5:0] band,
    output logic [3:0] lane_en,

    output logic       locked,
    output logic       lol,
    output logic       lor,
    output logic       search_fail,
    output logic       vco_dead
);
    // Times in clk_ref2 cycles of 8 ns
    localparam logic [11:0] PRESET_CYCLES  = 12'd125;
    localparam logic [11:0] VCO_ON_CYCLES  = 12'd125;
    localparam logic [11:0] SETTLE_CYCLES  = 12'd64;
    localparam logic [11:0] ANSWER_CYCLES  = 12'd16;
    localparam logic [11:0] ACQUIRE_CYCLES = 12'd375;
    localparam logic [11:0] LOCK_TIMEOUT   = 12'd2500;
    localparam logic [3:0]  ALIVE_CYCLES   = 4'd8;

    // Lock and loss of lock in reference cycles, two PHERR samples a clk_ref2 cycle
    localparam logic [8:0] LOCK_SAMPLES = 9'd256;
    localparam logic [2:0] LOL_SAMPLES  = 3'd4;

    localparam int COUNT_BITS = 12;
    localparam logic [5:0] START_BAND = 6'd32;

    // Window counts that the bank can give. Over its bands and corners the VCO runs 7.2 to 8.75 GHz, so FB
    // runs 225 to 273.4 MHz, and against a 245 to 255 MHz reference a live VCO counts 0.882 W to 1.116 W.
    // The bounds W - W/8 (0.875 W) and W + W/8 - W/256 (1.121 W) lie more than one count further out at
    // W = 256. A CML divider that oscillates without a VCO clock, as an earlier one did at 283.1 MHz at
    // ff_cold and 271.5 MHz at tt, counts above the high bound only while the reference stays below about
    // 251 MHz, or inside the range. The band response below catches both.
    localparam int BANK_SPAN_SHIFT = 3;
    localparam int BANK_TRIM_SHIFT = 8;

    // Band response on the search's first step of 16 bands. Over any 16 bands a live bank moves the count
    // by at least 3.6 % at every corner (0.217 % a band at the flattest), 9 counts at W = 256. The
    // free-running divider does not follow the band, so its two counts differ by quantisation alone: one
    // count, two if a synchroniser resolves late at a window edge. A crystal reference moves far less than
    // a count between the windows. A change below W/64 (1.56 %, 4 counts at W = 256) means no answer.
    // Steps of 8 bands move a live bank by only 4.5 counts at W = 256, too close to the quantisation, so
    // they are not checked.
    localparam int STILL_SHIFT = 6;
    localparam logic [2:0] STILL_BIT = 3'd4;

    typedef enum logic [3:0] {
        S_PRESET  = 4'd0,
        S_VCO_ON  = 4'd1,
        S_SEARCH  = 4'd2,
        S_CLOSE   = 4'd3,
        S_ACQUIRE = 4'd4,
        S_CENTRE  = 4'd5,
        S_LOCKED  = 4'd6,
        S_HOLD    = 4'd7,
        S_FAIL    = 4'd8
    } state_t;

    localparam logic [3:0] A_CTRL = 4'd0, A_BAND = 4'd1, A_LANE_EN = 4'd2, A_WINDOW = 4'd3,
                           A_STATUS = 4'd4, A_STATE = 4'd5, A_COUNT_LO = 4'd6, A_COUNT_HI = 4'd7;

    logic rst_ref_n, rst_fb_n;
    logic window_req, window_done, window_done_seen, ref_beat, fb_beat, fb_beat_seen;
    logic lor_fb, lor_seen, lor_ack;
    logic [COUNT_BITS-1:0] count_held;
    logic in_hi_s, in_lo_s, out_hi_s, out_lo_s;

    // ---------------------------------------------------------------------------------------------
    // Resets and crossings

    pll_ctrl_reset_sync reset_ref (.clk(clk_ref2), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    pll_ctrl_reset_sync reset_fb  (.clk(clk_fb2),  .rst_n(rst_n), .rst_sync_n(rst_fb_n));

    pll_ctrl_fb #(.COUNT_BITS(COUNT_BITS)) feedback (
        .clk_fb2(clk_fb2), .rst_n(rst_fb_n), .window_req(window_req), .ref_beat(ref_beat),
        .lor_ack(lor_ack), .count_held(count_held), .window_done(window_done), .fb_beat(fb_beat),
        .lor(lor_fb));

    pll_ctrl_sync sync_done   (.clk(clk_ref2), .rst_n(rst_ref_n), .d(window_done), .q(window_done_seen));
    pll_ctrl_sync sync_fbbeat (.clk(clk_ref2), .rst_n(rst_ref_n), .d(fb_beat),     .q(fb_beat_seen));
    pll_ctrl_sync sync_lor    (.clk(clk_ref2), .rst_n(rst_ref_n), .d(lor_fb),      .q(lor_seen));
    pll_ctrl_sync sync_in_hi  (.clk(clk_ref2), .rst_n(rst_ref_n), .d(in_hi),       .q(in_hi_s));
    pll_ctrl_sync sync_in_lo  (.clk(clk_ref2), .rst_n(rst_ref_n), .d(in_lo),       .q(in_lo_s));
    pll_ctrl_sync sync_out_hi (.clk(clk_ref2), .rst_n(rst_ref_n), .d(out_hi),      .q(out_hi_s));
    pll_ctrl_sync sync_out_lo (.clk(clk_ref2), .rst_n(rst_ref_n), .d(out_lo),      .q(out_lo_s));

    // ---------------------------------------------------------------------------------------------
    // Registers

    logic       ctrl_enable, ctrl_auto, restart;
    logic [3:0] lane_reg;
    logic [7:0] window_reg;
    logic       sticky_lol, sticky_lor, sticky_fail, sticky_dead, sticky_window;
    logic       set_lol, set_fail, set_dead, set_window;
    logic [COUNT_BITS-1:0] count_last;
    state_t     state;
    logic [5:0] band_q;
    logic       vco_en_q, preset_q, cp_en_q, locked_q;
    logic [3:0] lane_q;

    wire write_status = we && addr == A_STATUS;

    always_ff @(posedge clk_ref2 or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ctrl_enable <= 1'b1;
            ctrl_auto   <= 1'b1;
            restart     <= 1'b0;
            lane_reg    <= 4'hf;
            window_reg  <= 8'd32;
        end else begin
            restart <= 1'b0;
            if (we) begin
                case (addr)
                    A_CTRL: begin
                        ctrl_enable <= wdata[0];
                        ctrl_auto   <= wdata[1];
                        restart     <= wdata[2];
                    end
                    A_LANE_EN: lane_reg <= wdata[3:0];
                    A_WINDOW:  window_reg <= wdata < 8'd16 ? 8'd16 : wdata > 8'd128 ? 8'd128 : wdata;
                    default: ;
                endcase
            end
        end
    end

    // Sticky flags clear on a write of one; a new event in the same cycle wins
    always_ff @(posedge clk_ref2 or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            sticky_lol    <= 1'b0;
            sticky_lor    <= 1'b0;
            sticky_fail   <= 1'b0;
            sticky_dead   <= 1'b0;
            sticky_window <= 1'b0;
        end else begin
            sticky_lol    <= set_lol    || (sticky_lol    && !(write_status && wdata[1]));
            sticky_lor    <= lor_seen   || (sticky_lor    && !(write_status && wdata[2]));
            sticky_fail   <= set_fail   || (sticky_fail   && !(write_status && wdata[3]));
            sticky_dead   <= set_dead   || (sticky_dead   && !(write_status && wdata[4]));
            sticky_window <= set_window || (sticky_window && !(write_status && wdata[5]));
        end
    end

    always_comb begin
        case (addr)
            A_CTRL:     rdata = {5'b0, 1'b0, ctrl_auto, ctrl_enable};
            A_BAND:     rdata = {2'b0, band_q};
            A_LANE_EN:  rdata = {4'b0, lane_reg};
            A_WINDOW:   rdata = window_reg;
            A_STATUS:   rdata = {2'b0, sticky_window, sticky_dead, sticky_fail, sticky_lor, sticky_lol, locked};
            A_STATE:    rdata = {out_hi_s, out_lo_s, in_hi_s, in_lo_s, state};
            A_COUNT_LO: rdata = count_last[7:0];
            A_COUNT_HI: rdata = {4'b0, count_last[11:8]};
            default:    rdata = 8'h00;
        endcase
    end

    // ---------------------------------------------------------------------------------------------
    // Counting window: W cycles of request, then at most ANSWER_CYCLES for the feedback side

    typedef enum logic [1:0] {W_IDLE, W_OPEN, W_ANSWER} window_t;

    window_t               window_phase;
    logic [COUNT_BITS-1:0] window_len, window_timer;
    logic                  window_go, window_abort, window_end, window_ok, done_was_low, window_kept;

    always_ff @(posedge clk_ref2 or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            window_phase <= W_IDLE;
            window_req   <= 1'b0;
            window_len   <= '0;
            window_timer <= '0;
            window_end   <= 1'b0;
            window_ok    <= 1'b0;
            done_was_low <= 1'b0;
            window_kept  <= 1'b0;
            count_last   <= '0;
        end else begin
            window_end <= 1'b0;
            if (window_abort) begin
                window_phase <= W_IDLE;
                window_req   <= 1'b0;
            end else begin
                case (window_phase)
                    W_IDLE:
                        if (window_go) begin
                            window_phase <= W_OPEN;
                            window_req   <= 1'b1;
                            window_len   <= {window_reg, 4'b0};
                            window_kept  <= window_len == {window_reg, 4'b0};
                            window_timer <= 1;
                            done_was_low <= 1'b0;
                        end
                    W_OPEN: begin
                        // A done level left from an earlier window counts only after it was seen low
                        if (!window_done_seen)
                            done_was_low <= 1'b1;
                        window_timer <= window_timer + 1'b1;
                        if (window_timer == window_len) begin
                            window_phase <= W_ANSWER;
                            window_req   <= 1'b0;
                            window_timer <= 1;
                        end
                    end
                    W_ANSWER: begin
                        window_timer <= window_timer + 1'b1;
                        // count_held has been steady since before done rose, so it crosses as a
                        // plain bus; the flow treats it as a multicycle path from clk_fb2
                        if (done_was_low && window_done_seen) begin
                            window_phase <= W_IDLE;
                            window_end   <= 1'b1;
                            window_ok    <= 1'b1;
                            count_last   <= count_held;
                        end else if (window_timer == ANSWER_CYCLES) begin
                            window_phase <= W_IDLE;
                            window_end   <= 1'b1;
                            window_ok    <= 1'b0;
                        end
                    end
                    default: window_phase <= W_IDLE;
                endcase
            end
        end
    end

    wire window_busy = window_phase != W_IDLE;
    wire count_fast = count_last >= window_len;
    wire slip = window_end && window_ok &&
                (count_last > window_len + 1'b1 || count_last + 1'b1 < window_len);

    // Flag a count outside the bank's range
    wire [COUNT_BITS:0] bank_low  = window_len - (window_len >> BANK_SPAN_SHIFT);
    wire [COUNT_BITS:0] bank_high = window_len + (window_len >> BANK_SPAN_SHIFT) - (window_len >> BANK_TRIM_SHIFT);
    wire outside_bank = window_end && window_ok && (count_last < bank_low || count_last > bank_high);

    // ---------------------------------------------------------------------------------------------
    // Beats for loss of reference, and the feedback-alive counter

    logic       ref_phase, fb_beat_last, fb_dead;
    logic [3:0] alive_timer;

    always_ff @(posedge clk_ref2 or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ref_phase    <= 1'b0;
            ref_beat     <= 1'b0;
            fb_beat_last <= 1'b0;
            alive_timer  <= '0;
            fb_dead      <= 1'b0;
        end else begin
            ref_phase <= !ref_phase;
            if (ref_phase)
                ref_beat <= !ref_beat;

            fb_beat_last <= fb_beat_seen;
            if (fb_beat_seen != fb_beat_last)
                alive_timer <= '0;
            else if (alive_timer != ALIVE_CYCLES)
                alive_timer <= alive_timer + 1'b1;
            fb_dead <= alive_timer == ALIVE_CYCLES;
        end
    end

    // ---------------------------------------------------------------------------------------------
    // PHERR, one sample a reference edge: clk_ref2 toggles on every REF edge, so its falling edge
    // takes the samples between rising edges. The PFD clocks PHERR from UP or DN, which follows FB
    // when FB leads, so out of lock it moves at any time and is synchronised like an asynchronous input.

    logic       pherr_rise, pherr_fall;
    logic [8:0] clean_run;
    logic [2:0] error_run;

    pll_ctrl_sync #(.RESET_VALUE(1'b1)) sync_pherr_rise (.clk(clk_ref2), .rst_n(rst_ref_n), .d(pherr),
                                                        .q(pherr_rise));
    pll_ctrl_sync_fall sync_pherr_fall (.clk(clk_ref2), .rst_n(rst_ref_n), .d(pherr), .q(pherr_fall));

    // pherr_rise holds the older sample of the pair, pherr_fall the one taken half a cycle later
    always_ff @(posedge clk_ref2 or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            clean_run <= '0;
            error_run <= '0;
        end else begin
            if (pherr_fall)
                clean_run <= '0;
            else if (pherr_rise)
                clean_run <= 9'd1;
            else if (clean_run < LOCK_SAMPLES)
                clean_run <= clean_run + 9'd2;

            if (!pherr_fall)
                error_run <= '0;
            else if (!pherr_rise)
                error_run <= 3'd1;
            else if (error_run < LOL_SAMPLES)
                error_run <= error_run + 3'd2;
        end
    end

    wire lock_clean = clean_run >= LOCK_SAMPLES;
    wire lock_error = error_run >= LOL_SAMPLES;

    // ---------------------------------------------------------------------------------------------
    // Sequencer

    typedef enum logic [1:0] {Q_SETTLE, Q_MEASURE} search_t;

    search_t    search_step;
    logic [2:0] sar_bit;
    logic [5:0] sar_base, result_band;
    logic       pair_step;
    logic [COUNT_BITS-1:0] first_count, prior_count;
    logic [11:0] timer;
    logic       centred, lock_slipped;
    logic [1:0] centre_steps;
    logic       centre_up;
    logic [5:0] best_band;
    logic [1:0] best_rank;

    // Rank of the control voltage: inner window 0, just low 1, just high 2, outside the outer window 3
    wire [1:0] rank = (out_hi_s || out_lo_s) ? 2'd3 : in_hi_s ? 2'd2 : in_lo_s ? 2'd1 : 2'd0;
    wire       vctrl_low = in_lo_s || out_lo_s;
    state_t    recover_state;
    wire       better = rank < best_rank;
    wire       step_allowed = centre_steps != 2'd2 && rank != 2'd0
                              && (centre_steps == 2'd0 || centre_up == vctrl_low)
                              && (vctrl_low ? band_q != 6'd63 : band_q != 6'd0);

    always_comb begin
        if (ctrl_auto)
            recover_state = S_PRESET;
        else
            recover_state = S_FAIL;
    end

    function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] a,
                                                      input logic [COUNT_BITS-1:0] b);
        distance = a > b ? a - b : b - a;
    endfunction

    // Flag a count that did not follow the band step; a WINDOW write between the two counts skips the check
    wire band_still = search_step == Q_MEASURE && sar_bit == STILL_BIT && !pair_step && window_kept
                      && distance(count_last, prior_count) < (window_len >> STILL_SHIFT);

    always_ff @(posedge clk_ref2 or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state        <= S_PRESET;
            band_q       <= START_BAND;
            timer        <= '0;
            search_step  <= Q_SETTLE;
            sar_bit      <= 3'd5;
            sar_base     <= '0;
            result_band  <= START_BAND;
            first_count  <= '0;
            prior_count  <= '0;
            pair_step    <= 1'b0;
            centred      <= 1'b0;
            centre_steps <= '0;
            centre_up    <= 1'b0;
            best_band    <= START_BAND;
            best_rank    <= 2'd3;
            lock_slipped <= 1'b0;
            lor_ack      <= 1'b0;
            window_go    <= 1'b0;
            set_lol      <= 1'b0;
            set_fail     <= 1'b0;
            set_dead     <= 1'b0;
            set_window   <= 1'b0;
        end else begin
            window_go  <= 1'b0;
            set_lol    <= 1'b0;
            set_fail   <= 1'b0;
            set_dead   <= 1'b0;
            set_window <= 1'b0;
            if (timer != '1)
                timer <= timer + 1'b1;

            if (restart || !ctrl_enable) begin
                state   <= S_PRESET;
                timer   <= '0;
                lor_ack <= 1'b0;
            end else if (lor_seen && state != S_HOLD) begin
                state   <= S_HOLD;
                timer   <= '0;
                lor_ack <= 1'b0;
            end else begin
                case (state)
                    S_PRESET:
                        if (timer == PRESET_CYCLES - 1) begin
                            state <= S_VCO_ON;
                            timer <= '0;
                        end

                    S_VCO_ON:
                        if (timer == VCO_ON_CYCLES - 1) begin
                            state       <= S_SEARCH;
                            timer       <= '0;
                            search_step <= Q_SETTLE;
                            sar_bit     <= 3'd5;
                            sar_base    <= '0;
                            pair_step   <= 1'b0;
                            band_q      <= START_BAND;
                        end

                    S_SEARCH:
                        case (search_step)
                            Q_SETTLE:
                                if (timer == SETTLE_CYCLES - 1) begin
                                    window_go   <= 1'b1;
                                    search_step <= Q_MEASURE;
                                end
                            Q_MEASURE:
                                if (window_end) begin
                                    timer       <= '0;
                                    search_step <= Q_SETTLE;
                                    if (!window_ok || outside_bank || band_still) begin
                                        set_dead <= 1'b1;
                                        set_fail <= 1'b1;
                                        state    <= S_FAIL;
                                    end else if (!pair_step) begin
                                        // Keep a bit while the VCO is still fast: higher bands are slower
                                        if (sar_bit != 3'd0) begin
                                            prior_count <= count_last;
                                            if (count_fast)
                                                sar_base <= band_q;
                                            sar_bit <= sar_bit - 1'b1;
                                            band_q  <= (count_fast ? band_q : sar_base) | (6'd1 << (sar_bit - 1'b1));
                                        end else if (count_fast) begin
                                            result_band <= band_q;
                                            first_count <= count_last;
                                            if (band_q == 6'd63) begin
                                                if (count_last > window_len + 1'b1) begin
                                                    set_fail <= 1'b1;
                                                    state    <= S_FAIL;
                                                end else begin
                                                    state <= S_CLOSE;
                                                end
                                            end else begin
                                                pair_step <= 1'b1;
                                                band_q    <= band_q + 1'b1;
                                            end
                                        end else begin
                                            // Result is the code below; its slow neighbour was just counted
                                            result_band <= sar_base;
                                            first_count <= count_last;
                                            pair_step   <= 1'b1;
                                            band_q      <= sar_base;
                                        end
                                    end else begin
                                        // Second count of the pair: keep the code nearest W
                                        if (band_q == result_band) begin
                                            if (band_q == 6'd0 && count_last + 1'b1 < window_len) begin
                                                set_fail <= 1'b1;
                                                state    <= S_FAIL;
                                            end else begin
                                                state <= S_CLOSE;
                                                if (distance(first_count, window_len)
                                                        < distance(count_last, window_len))
                                                    band_q <= band_q + 1'b1;
                                            end
                                        end else begin
                                            state <= S_CLOSE;
                                            if (distance(count_last, window_len)
                                                    >= distance(first_count, window_len))
                                                band_q <= result_band;
                                        end
                                    end
                                end
                            default: search_step <= Q_SETTLE;
                        endcase

                    S_CLOSE: begin
                        state        <= S_ACQUIRE;
                        timer        <= '0;
                        centred      <= 1'b0;
                        centre_steps <= '0;
                        best_rank    <= 2'd3;
                        best_band    <= band_q;
                    end

                    S_ACQUIRE:
                        if (fb_dead) begin
                            set_dead <= 1'b1;
                            set_lol  <= 1'b1;
                            state    <= recover_state;
                            timer    <= '0;
                        end else if (timer == ACQUIRE_CYCLES - 1) begin
                            state        <= S_CENTRE;
                            timer        <= '0;
                            lock_slipped <= 1'b0;
                        end

                    S_CENTRE:
                        if (fb_dead || outside_bank) begin
                            set_dead <= 1'b1;
                            set_lol  <= 1'b1;
                            state    <= recover_state;
                            timer    <= '0;
                        end else if (!centred) begin
                            // Step one band toward the middle, at most twice and never back and forth
                            if (better) begin
                                best_rank <= rank;
                                best_band <= band_q;
                            end
                            timer <= '0;
                            if (step_allowed) begin
                                centre_steps <= centre_steps + 1'b1;
                                centre_up    <= vctrl_low;
                                band_q       <= vctrl_low ? band_q + 1'b1 : band_q - 1'b1;
                                state        <= S_ACQUIRE;
                            end else if ((better ? rank : best_rank) == 2'd3) begin
                                set_fail <= 1'b1;
                                state    <= S_FAIL;
                            end else begin
                                centred <= 1'b1;
                                if (!better && best_band != band_q) begin
                                    band_q <= best_band;
                                    state  <= S_ACQUIRE;
                                end
                            end
                        end else begin
                            // Wait for lock on the chosen band; a slip holds it off until a clean window
                            if (!window_busy && !window_go)
                                window_go <= 1'b1;
                            if (window_end)
                                lock_slipped <= slip || !window_ok;
                            if (lock_clean && timer >= 12'd128 && !lock_slipped && !window_end) begin
                                state <= S_LOCKED;
                            end else if (timer == LOCK_TIMEOUT - 1) begin
                                set_lol <= 1'b1;
                                state   <= recover_state;
                                timer   <= '0;
                            end
                        end

                    S_LOCKED: begin
                        if (!window_busy && !window_go)
                            window_go <= 1'b1;
                        if (out_hi_s || out_lo_s)
                            set_window <= 1'b1;
                        if (fb_dead || (window_end && !window_ok) || outside_bank) begin
                            set_dead <= 1'b1;
                            set_lol  <= 1'b1;
                            state    <= recover_state;
                            timer    <= '0;
                        end else if (lock_error || slip) begin
                            set_lol <= 1'b1;
                            timer   <= '0;
                            if (ctrl_auto) begin
                                state <= S_PRESET;
                            end else begin
                                state   <= S_ACQUIRE;
                                centred <= 1'b1;
                            end
                        end
                    end

                    S_HOLD:
                        if (!lor_ack) begin
                            lor_ack <= !cp_en_q && lane_q == 4'b0;
                        end else if (!lor_seen) begin
                            lor_ack <= 1'b0;
                            state   <= S_PRESET;
                            timer   <= '0;
                        end

                    S_FAIL: ;

                    default: state <= S_PRESET;
                endcase
            end
        end
    end

    // The window counter runs only where the sequencer reads it
    assign window_abort = !((state == S_SEARCH && search_step == Q_MEASURE)
                            || (state == S_CENTRE && centred) || state == S_LOCKED);

    // ---------------------------------------------------------------------------------------------
    // Outputs, registered so that a state change never glitches them

    always_ff @(posedge clk_ref2 or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            vco_en_q <= 1'b0;
            preset_q <= 1'b1;
            cp_en_q  <= 1'b0;
            lane_q   <= 4'b0;
            locked_q <= 1'b0;
        end else begin
            vco_en_q <= state != S_PRESET;
            preset_q <= !(state == S_ACQUIRE || state == S_CENTRE || state == S_LOCKED || state == S_CLOSE);
            cp_en_q  <= state == S_CLOSE || state == S_ACQUIRE || state == S_CENTRE || state == S_LOCKED;
            lane_q   <= state == S_LOCKED ? lane_reg : 4'b0;
            locked_q <= state == S_LOCKED;
        end
    end

    // lor closes the pump and the gates at once, without clk_ref2
    assign vco_en      = vco_en_q;
    assign preset      = preset_q;
    assign cp_en       = cp_en_q && !lor_fb;
    assign lane_en     = lor_fb ? 4'b0 : lane_q;
    assign band        = band_q;
    assign locked      = locked_q && !lor_fb;
    assign lol         = sticky_lol;
    assign lor         = lor_fb;
    assign search_fail = sticky_fail;
    assign vco_dead    = sticky_dead;
endmodule
