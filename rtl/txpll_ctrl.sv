// Control logic of the transmit-clock PLL on the reference clock. After reset, start or a new divide
// ratio it runs the band search with the pump off, then resets the divider and the detector, releases the
// divider on one reference edge and enables the pump and detector on the falling edge after the next.
// While the loop runs it moves the fine code through the integral path, hops the coarse code when the fine
// code nears a rail, and watches for loss of lock and for no lock within the acquisition time-out,
// recalibrating up to three times with auto_recal before it stops with cal_fail. A monitor on the feedback
// clock holds the pump and detector while the reference is missing, and the loop resumes from its held
// codes through a fresh divider release once the reference is back.

`timescale 1ps / 1ps

module txpll_ctrl #(
    parameter logic [1:0]  RESET_RANGE = 2'd0,
    parameter logic [4:0]  RESET_COARSE = 5'd16,
    parameter logic [6:0]  RESET_FINE = 7'd64,
    parameter logic [4:0]  RESET_DIV = 5'd16,
    // Centres the model's closed-loop bandwidth near 12 MHz on the corner tables, with the slow corner's
    // N = 8 code at 19, the most that keeps the pump's full scale 1.5 times the largest code
    parameter logic [10:0] RESET_PUMP_CONSTANT = 11'd1750,
    parameter int          BIAS_WAIT = 4096
) (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        early,
    input  logic        rst_n,
    input  logic        start,

    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    output logic [1:0]  dco_range,
    output logic [30:0] coarse,
    output logic [6:0]  fine,
    output logic        dither,
    output logic [4:0]  icp,
    output logic        pump_en,
    output logic        probe_up,
    output logic        probe_dn,
    output logic        div_rst,
    output logic        pfd_rst,
    output logic        bias_fast,
    output logic [4:0]  n
);

    localparam int FRAC = 12;
    localparam int HOP_WAIT = 32;
    localparam int HOP_LOW = 7;
    localparam int HOP_HIGH = 120;
    localparam int SETTLE_WINDOWS = 4;
    localparam int GRACE_WINDOWS = 4;
    localparam int ACQUIRE_WINDOWS = 64;
    localparam logic [4:0] PROBE_CODE = 5'd0;

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Start pin
    logic [2:0] start_sync;
    logic       start_pin;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) start_sync <= 3'b000;
        else          start_sync <= {start_sync[1:0], start};

    assign start_pin = start_sync[1] && !start_sync[2];

    // Registers
    logic        start_reg, auto_recal, hold_band, hold_fine, hold_icp, pump_off, ratio_changed, err;
    logic [4:0]  icp_override, band_coarse;
    logic [10:0] pump_constant;
    logic [1:0]  band_range;
    logic [6:0]  fine_override, fine_codes_per_unit;
    logic [11:0] fine_fraction;
    logic [3:0]  acq_shift, track_shift, count_shift, lock_shift;
    logic        lock, loss, lol, cal_done, cal_fail, fine_rail, ref_lost, ref_missing;
    logic [1:0]  retries;
    logic [4:0]  coarse_code, next_coarse_code;
    logic [6:0]  codes_per_unit;
    logic [14:0] probe_count;
    logic        restart, searching;

    assign restart = start_reg || start_pin || ratio_changed;

    txpll_regs #(
        .RESET_DIV          (RESET_DIV),
        .RESET_PUMP_CONSTANT(RESET_PUMP_CONSTANT)
    ) regs (
        .clk                (ref_clk),
        .reset_n            (reset_n),
        .restart            (restart),
        .write              (reg_write),
        .address            (reg_address),
        .write_data         (reg_write_data),
        .read_data          (reg_read_data),
        .start              (start_reg),
        .auto_recal         (auto_recal),
        .hold_band          (hold_band),
        .hold_fine          (hold_fine),
        .hold_icp           (hold_icp),
        .pump_off           (pump_off),
        .n                  (n),
        .ratio_changed      (ratio_changed),
        .icp_override       (icp_override),
        .pump_constant      (pump_constant),
        .band_range         (band_range),
        .band_coarse        (band_coarse),
        .fine_override      (fine_override),
        .fine_fraction      (fine_fraction),
        .fine_codes_per_unit(fine_codes_per_unit),
        .acq_shift          (acq_shift),
        .track_shift        (track_shift),
        .count_shift        (count_shift),
        .lock_shift         (lock_shift),
        .lock               (lock),
        .lol                (lol),
        .cal_done           (cal_done),
        .cal_fail           (cal_fail),
        .searching          (searching),
        .fine_rail          (fine_rail),
        .ref_lost           (ref_lost),
        .ref_missing        (ref_missing),
        .probe_count        (probe_count),
        .retries            (retries),
        .chosen_range       (dco_range),
        .chosen_coarse      (coarse_code),
        .chosen_icp         (icp),
        .fine               (fine),
        .codes_per_unit     (codes_per_unit),
        .err                (err)
    );

    // Feedback edges
    logic [3:0] edges;

    txpll_edge_counter counter (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .fb     (fb),
        .rst_n  (rst_n),
        .edges  (edges)
    );

    // Reference monitor
    logic       missing, ref_ack;
    logic [1:0] missing_sync;

    txpll_ref_monitor monitor (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .fb     (fb),
        .rst_n  (rst_n),
        .ack    (ref_ack),
        .missing(missing)
    );

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) missing_sync <= 2'b00;
        else          missing_sync <= {missing_sync[0], missing};

    assign ref_missing = missing_sync[1];

    // Band search
    logic [1:0] search_range;
    logic [4:0] search_coarse, search_pump_code;
    logic [6:0] search_fine, fine_start, search_codes_per_unit;
    logic       search_done, search_fail, search_restart, search_abort, search_waking;
    logic       search_probe_up, search_probe_dn, search_probe;
    logic       bias_settling, bias_ready;

    txpll_band_search #(
        .PROBE_CODE  (PROBE_CODE),
        .RESET_RANGE (RESET_RANGE),
        .RESET_COARSE(RESET_COARSE),
        .RESET_FINE  (RESET_FINE)
    ) search (
        .clk           (ref_clk),
        .reset_n       (reset_n),
        .restart       (search_restart),
        .abort         (search_abort),
        .count_shift   (count_shift),
        .pump_constant (pump_constant),
        .edges         (edges),
        .bias_settling (bias_settling),
        .bias_ready    (bias_ready),
        .dco_range     (search_range),
        .coarse        (search_coarse),
        .fine          (search_fine),
        .busy          (searching),
        .waking        (search_waking),
        .probe_up      (search_probe_up),
        .probe_dn      (search_probe_dn),
        .done          (search_done),
        .fail          (search_fail),
        .fine_start    (fine_start),
        .codes_per_unit(search_codes_per_unit),
        .pump_code     (search_pump_code),
        .probe_count   (probe_count)
    );

    assign search_probe = search_probe_up || search_probe_dn;

    // Sequencer
    typedef enum logic [2:0] {SEARCH, DIVIDER_RESET, DIVIDER_RELEASE, RUN, FAILED, REF_WAIT} mode_t;

    mode_t      mode;
    logic       entry, entry_track, hop_up, hop_down, hop;
    logic [5:0] hop_timer;
    logic [10:0] settle_timer;
    logic [13:0] acquire_timer;
    logic       lost, timed_out, recalibrate, give_up, settling;
    logic       pump_on, pfd_hold, probe_up_hold, probe_dn_hold;
    logic       ref_hold, resuming, resume_search;
    logic [3:0] lock_window_shift;

    // No lock within ACQUIRE_WINDOWS lock windows of running counts as a loss of lock.
    assign timed_out    = mode == RUN && !lock && acquire_timer == 14'(ACQUIRE_WINDOWS) << lock_window_shift;
    assign lost         = mode == RUN && (loss || timed_out);
    assign recalibrate  = lost && auto_recal && retries != 2'd3;
    assign give_up      = lost && auto_recal && retries == 2'd3;
    assign ref_hold     = ref_missing && !restart && mode != FAILED && mode != REF_WAIT;
    assign search_restart = (restart && !hold_band) || recalibrate ||
                            (mode == REF_WAIT && !ref_missing && resume_search && !restart);
    assign search_abort   = (restart && hold_band) || (ref_hold && mode == SEARCH);

    // Coarse hop, within a sixteenth of the fine span of a rail
    // With neighbouring bands that overlap by 20 %, a unit is about 102 fine codes, so a hop from within
    // 12 codes of a rail would land within 12 codes of the other and hop straight back.
    assign hop_up   = mode == RUN && !hold_fine && codes_per_unit != 7'd0 && hop_timer == 6'd0 &&
                      fine >= 7'(HOP_HIGH) && coarse_code != 5'd31;
    assign hop_down = mode == RUN && !hold_fine && codes_per_unit != 7'd0 && hop_timer == 6'd0 &&
                      fine <= 7'(HOP_LOW) && coarse_code != 5'd0;
    assign hop      = (hop_up || hop_down) && !lost && !ref_hold;

    // Settling after a hop
    // The hop leaves a frequency error of a code or two, which holds the signs one-sided while the integral
    // path removes it. We run at the acquisition gain and ignore one-sided windows for four lock windows.
    assign lock_window_shift = lock_shift < 4'd3 ? 4'd3 : lock_shift > 4'd8 ? 4'd8 : lock_shift;
    assign settling          = settle_timer != '0;

    always_comb
        if (restart && hold_band)         next_coarse_code = band_coarse;
        else if (restart || mode == SEARCH) next_coarse_code = search_coarse;
        else if (mode == RUN && hop)      next_coarse_code = hop_up ? coarse_code + 1'b1 : coarse_code - 1'b1;
        else                              next_coarse_code = coarse_code;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            mode           <= SEARCH;
            entry          <= 1'b0;
            entry_track    <= 1'b0;
            retries        <= 2'd0;
            lol            <= 1'b0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
            hop_timer      <= '0;
            settle_timer   <= '0;
            acquire_timer  <= '0;
            ref_lost       <= 1'b0;
            resuming       <= 1'b0;
            resume_search  <= 1'b0;
            dco_range      <= RESET_RANGE;
            coarse_code    <= RESET_COARSE;
            codes_per_unit <= '0;
            icp            <= 5'd1;
            pump_on        <= 1'b0;
            probe_up_hold  <= 1'b0;
            probe_dn_hold  <= 1'b0;
            div_rst        <= 1'b1;
            pfd_hold       <= 1'b1;
        end else begin
            coarse_code <= next_coarse_code;
            if (hop) hop_timer <= 6'(HOP_WAIT);
            else if (hop_timer != 6'd0) hop_timer <= hop_timer - 1'b1;
            if (hop) settle_timer <= 11'(SETTLE_WINDOWS) << lock_window_shift;
            else if (mode != RUN) settle_timer <= '0;
            else if (settling) settle_timer <= settle_timer - 1'b1;
            if (mode != RUN || lock || lost) acquire_timer <= '0;
            else                             acquire_timer <= acquire_timer + 1'b1;

            if (restart) begin
                retries       <= 2'd0;
                lol           <= 1'b0;
                cal_done      <= 1'b0;
                cal_fail      <= 1'b0;
                ref_lost      <= 1'b0;
                resuming      <= 1'b0;
                resume_search <= 1'b0;
                entry_track   <= 1'b0;
                pump_on       <= 1'b0;
                probe_up_hold <= 1'b0;
                probe_dn_hold <= 1'b0;
                pfd_hold      <= 1'b1;
                if (hold_band) begin
                    mode           <= DIVIDER_RESET;
                    entry          <= 1'b1;
                    dco_range      <= band_range;
                    codes_per_unit <= fine_codes_per_unit;
                    div_rst        <= 1'b1;
                end else begin
                    mode    <= SEARCH;
                    entry   <= 1'b0;
                    div_rst <= 1'b1;
                end

            // Reference missing: pump and detector held, divider left running for the monitor
            // The monitor clears only after ref_ack, which needs the divider's feedback, so the divider
            // must not be reset until the wait ends.
            end else if (ref_hold) begin
                mode          <= REF_WAIT;
                ref_lost      <= 1'b1;
                resume_search <= mode == SEARCH;
                if (mode == RUN) resuming <= 1'b1;
                pump_on       <= 1'b0;
                probe_up_hold <= 1'b0;
                probe_dn_hold <= 1'b0;
                pfd_hold      <= 1'b1;
                div_rst       <= 1'b0;
            end else begin
                if (lost) lol <= 1'b1;
                if (lost) entry_track <= 1'b0;

                case (mode)
                    SEARCH: begin
                        dco_range     <= search_range;
                        div_rst       <= search_waking;
                        pump_on       <= search_probe;
                        probe_up_hold <= search_probe_up;
                        probe_dn_hold <= search_probe_dn;
                        pfd_hold      <= !search_probe;
                        if (search_probe) icp <= PROBE_CODE;
                        if (search_done) begin
                            mode           <= DIVIDER_RESET;
                            cal_done       <= 1'b1;
                            codes_per_unit <= search_codes_per_unit;
                            div_rst        <= 1'b1;
                        end else if (search_fail) begin
                            mode     <= FAILED;
                            cal_fail <= 1'b1;
                        end
                    end

                    DIVIDER_RESET: mode <= DIVIDER_RELEASE;

                    // Divider released on this edge, pump and detector on the next
                    DIVIDER_RELEASE: begin
                        div_rst <= 1'b0;
                        if (!div_rst) begin
                            mode        <= RUN;
                            resuming    <= 1'b0;
                            pump_on     <= !pump_off;
                            pfd_hold    <= 1'b0;
                            entry_track <= resuming ? entry_track : entry;
                            icp         <= hold_icp || entry ? icp_override : search_pump_code;
                        end
                    end

                    // Reference back and acknowledged: a search resumes from its start, a loop through
                    // a fresh divider release with its codes held
                    REF_WAIT:
                        if (!ref_missing) begin
                            div_rst <= 1'b1;
                            if (resume_search) mode <= SEARCH;
                            else               mode <= DIVIDER_RESET;
                        end

                    RUN: begin
                        pump_on <= !pump_off;
                        icp     <= hold_icp || entry ? icp_override : search_pump_code;
                        if (recalibrate) begin
                            mode      <= SEARCH;
                            entry     <= 1'b0;
                            retries   <= retries + 1'b1;
                            pump_on   <= 1'b0;
                            pfd_hold  <= 1'b1;
                        end else if (give_up) begin
                            mode      <= FAILED;
                            cal_fail  <= 1'b1;
                            pump_on   <= 1'b0;
                            pfd_hold  <= 1'b1;
                        end
                    end

                    default: begin
                        pump_on <= 1'b0;
                        pfd_hold <= 1'b1;
                    end
                endcase
            end
        end

    // Bias filter bypass and handover
    // bias_fast stays high for BIAS_WAIT cycles after reset, a restart or a change of range, while the
    // charging paths fill C3 and C4. When it falls the ring steps by up to a couple of percent as the filters
    // take over, and the step decays through R6 in 1 to 2.3 us, far faster than the tracking step can follow.
    // The search therefore counts nothing for BIAS_WAIT cycles after the fall (about six time constants at
    // the slow corner) and holds the probe, and with it the loop, until then.
    logic [13:0] bias_timer;
    logic [1:0]  last_range;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            bias_timer <= 14'(2 * BIAS_WAIT);
            last_range <= RESET_RANGE;
        end else begin
            last_range <= dco_range;
            if (restart || dco_range != last_range) bias_timer <= 14'(2 * BIAS_WAIT);
            else if (bias_timer != '0) bias_timer <= bias_timer - 1'b1;
        end

    assign bias_settling = bias_timer != '0 && bias_timer <= 14'(BIAS_WAIT);
    assign bias_ready    = bias_timer == '0;

    // Pump, detector, probe and bias filter outputs on the falling edge
    // A detector released while ref is high misses that reference edge and reads the next feedback edge a
    // whole period early. These outputs therefore follow the state machine half a period later, while ref
    // is low, so the first comparison after a release is a short one.
    logic pump_enable, pfd_reset, probe_up_enable, probe_dn_enable;

    always_ff @(negedge ref_clk or negedge reset_n)
        if (!reset_n) {pump_enable, pfd_reset, bias_fast, probe_up_enable, probe_dn_enable} <= 5'b01100;
        else          {pump_enable, pfd_reset, bias_fast, probe_up_enable, probe_dn_enable} <=
                          {pump_on, pfd_hold, bias_timer > 14'(BIAS_WAIT), probe_up_hold, probe_dn_hold};

    // Hold while the reference is missing
    // The pump, detector and probe outputs are gated by the monitor's flag, which comes from the feedback
    // domain. While the reference is stopped the falling-edge flops cannot move, and the monitor releases its
    // flag only after they have turned the pump off, so the gates see one input change at a time.
    assign pump_en  = pump_enable && !missing;
    assign pfd_rst  = pfd_reset || missing;
    assign probe_up = probe_up_enable && !missing;
    assign probe_dn = probe_dn_enable && !missing;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) ref_ack <= 1'b0;
        else          ref_ack <= mode == REF_WAIT && !pump_enable && !probe_up_enable && !probe_dn_enable && pfd_reset;

    // Thermometer coarse bank, code k with units 0 to k-1 on
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) coarse <= (31'd1 << RESET_COARSE) - 1'b1;
        else
            for (int i = 0; i < 31; i++)
                coarse[i] <= 5'(i) < next_coarse_code;

    // Integral path
    localparam logic [FRAC+7:0] TOP = {1'b0, 7'd127, {FRAC{1'b0}}};

    logic [FRAC+6:0] value, preset, hopped, held;
    logic [FRAC+7:0] unit, raised;
    logic            load, clear, enable, track, sign;

    assign held = {fine_override, fine_fraction};

    assign unit   = {1'b0, codes_per_unit, {FRAC{1'b0}}};
    assign raised = {1'b0, value} + unit;
    assign hopped = hop_up ? ({1'b0, value} > unit ? value - unit[FRAC+6:0] : '0)
                           : (raised > TOP ? TOP[FRAC+6:0] : raised[FRAC+6:0]);

    always_comb begin
        load   = 1'b1;
        preset = {fine_start, {FRAC{1'b0}}};
        if (restart && hold_band)
            preset = held;
        else if (mode == SEARCH)
            preset = {search_fine, {FRAC{1'b0}}};
        else if ((mode == DIVIDER_RESET || mode == DIVIDER_RELEASE) && !resuming)
            preset = entry ? held : {fine_start, {FRAC{1'b0}}};
        else if (mode == RUN && hold_fine)
            preset = held;
        else if (mode == RUN && hop)
            preset = hopped;
        else
            load = 1'b0;
    end

    // The modulator restarts empty whenever the loop is not running. In RUN the residue carries on through
    // the hold_fine and hop loads, since hold_fine loads every cycle and must still dither its fraction.
    assign clear  = restart || mode != RUN;
    assign enable = mode == RUN && !hold_fine;
    assign track  = (lock || entry_track) && !settling;

    txpll_integral #(.FRAC(FRAC), .RESET_CODE(RESET_FINE)) integral (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .early      (early),
        .enable     (enable),
        .track      (track),
        .acq_shift  (acq_shift),
        .track_shift(track_shift),
        .load       (load),
        .clear      (clear),
        .preset     (preset),
        .fine       (fine),
        .dither     (dither),
        .fine_rail  (fine_rail),
        .value      (value),
        .sign       (sign)
    );

    // Grace after lock
    // At lock the gain drops to the tracking step while the accumulator still sits a few acquisition steps
    // off its locked value, and the signs stay one-sided while the tracking step walks that off (up to
    // about three windows). One-sided windows do not count for GRACE_WINDOWS lock windows after lock.
    logic        lock_seen, grace;
    logic [10:0] grace_timer;

    assign grace = grace_timer != '0;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            lock_seen   <= 1'b0;
            grace_timer <= '0;
        end else begin
            lock_seen <= lock;
            if (mode != RUN)            grace_timer <= '0;
            else if (lock && !lock_seen) grace_timer <= 11'(GRACE_WINDOWS) << lock_window_shift;
            else if (grace)             grace_timer <= grace_timer - 1'b1;
        end

    // Lock detection
    txpll_lock_detect lock_detect (
        .clk       (ref_clk),
        .reset_n   (reset_n),
        .enable    (mode == RUN),
        .settle    (settling || grace),
        .sign      (sign),
        .fine      (fine),
        .lock_shift(lock_shift),
        .lock      (lock),
        .loss      (loss)
    );

endmodule
