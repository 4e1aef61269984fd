// pll_ctrl_seq: start-up sequencer and binary band search of metxpll.
//
// What it does (states, 3-bit code as read back in register 7)
//   0 OFF     en low, pre low, detector off. Mode off, and after reset (the mode register resets
//             to off).
//   1 BIAS    en high, pre high: the bias block starts and VPRE charges the loop filter to the
//             preset through the preset switch. Lasts bias_wait x 16 reference cycles (register 5;
//             reset value 8: 128 cycles = 2.56 us; the register keeps at least 7 = 112 cycles,
//             2.24 us). A register, not a localparam: the preset's settling is set by the bias
//             block and the filter and may change with them. With the present bias block (VPRE
//             from a source follower, 2..3.5 kohm, and a low-threshold preset switch) VCTRL is
//             within 1 mV of its final value 1.1 to 2.2 us after EN rises over tt, ss, ff and ss at
//             -40 C (pll_bias header), so 2.56 us covers the slowest corner with margin.
//             Then: search mode goes to the search, track and hold band modes go to TRACK.
//             The phase detector and pump run whenever en is high (pll_core gives them the same
//             EN), so during the bias wait and the search they pull VCTRL toward lock through the
//             preset's series resistance: with the earlier 80 kohm preset by up to 0.3 V (design
//             note: the band search and the pump's pull), with the present few kohm by a few mV. A
//             trial code the pull can bring to N x f_ref counts exactly W and is kept, so the
//             search ends on the slowest code the oscillator, at the preset, still reaches.
//   2 SETTLE  search step, part 1: the trial code is on band (pre stays high, VCTRL at the
//             preset); SETTLE = 4 cycles pass, covering the three cycles the feedback count
//             takes to cross the synchroniser and the ring's settling to the new code (ns).
//   3 COUNT   search step, part 2: feedback edges are summed over W = 64 reference cycles.
//   4 DECIDE  the trial bit is kept while the feedback is still at least as fast as the reference
//             (count >= W), since a higher code is slower. Five steps, bit 4 down to bit 0, give
//             the highest code whose oscillator, at the preset, still reaches N x f_ref: the loop
//             then pulls VCTRL a little below the preset to lock. If no bit was kept, code 0 has
//             not been measured yet and a sixth step measures it. Calibration fails (state FAIL)
//             when code 0 is still slower than the target (count < W), or when the chosen code is
//             faster than the target by more than PULL_MAX = 14 counts (21.9 %: the slowest band
//             pulls down from the preset to 0.3 V by 18 % in frequency at tt, code 31 from about
//             604 to 494 MHz, and by more at ss and ff, whose bands span more: oscillator header;
//             8 counts, sized for the oscillator's earlier, narrower bands, failed a cold start
//             at N = 16 at ff whose code 31 could still reach 800 MHz at 0.44 V).
//             Otherwise pre falls and the loop tracks. Both ends of the search (the sixth step's
//             and the fifth's) go through one task, end_search: the safe state, or track with
//             the trim the rule gives for the band found (below).
//   5 TRACK   en high, pre low, the lock detector runs. In search mode the loop must lock within
//             LOCK_TIMEOUT = 512 cycles (10.24 us) or calibration fails; a loss of lock restarts
//             at BIAS (preset again, then a new search): recovery. In track and hold band modes a
//             loss of lock is only flagged (lock_lost) and the loop keeps its band. Hold band
//             takes the band override register (live); track keeps the band it has.
//   6 FAIL    the safe state: cal_fail high, en high, pre high (VCTRL tied to the preset, away
//             from the rails; the pump, still running, pulls it by up to its pull range: 0.63 V
//             with every band too fast, 1.08 V with code 0 too slow, in the logic bench at tt),
//             band at the code the search ended on (0 when code 0 was too slow, the chosen code
//             when it was too fast), detector off, locked low. It stays until the mode register is
//             written or a restart is commanded (register 7).
//   The loop-gain trim (trim[2:0], pll_lpf's units: a higher code switches units out, a larger R
//   and a smaller C1 with the same R C1). After reset and on every entry to BIAS (a restart into
//   search, the start from OFF, a loss of lock in search) the trim is TRIM_RESET = 0, every unit
//   in, and stays so through the bias wait and the search: every unit's capacitor charges to the
//   preset under PRE. On every entry to TRACK (the end of a search, a restart into track or hold
//   band, the bias wait's end in those modes) the trim is loaded from the rule, pll_ctrl_trim, on
//   the band the loop then runs (the search's result, the held band in hold band, the present
//   band in track) and N: from the preset's code 0 it only switches units out, which keeps every
//   unit's charge (pll_lpf header). In hold band it follows the held band while it tracks, as the
//   band does; elsewhere it keeps its value. A code that switches a unit in while the loop
//   tracks (a held band changed live, a restart into track or hold band from TRACK, the override)
//   makes a step at VCTRL (pll_lpf header). With the override enabled (register 1 bit 2) the trim
//   is the override field (register 2 bits 7:5) instead, live, in every mode; the rule's value is
//   kept meanwhile.
//   A write of the mode register (restart pulse) restarts: off -> OFF; search -> BIAS; track or
//   hold band -> TRACK if the loop is already enabled, else BIAS. Writing N in search mode
//   restarts the search. cal_fail clears on a restart.
//
// Lock time with the reset values (reference cycles of 20 ns): bias wait 128 (2.56 us), search
// 5 x (SETTLE + W + 1) = 345 (6.90 us): 9.5 us to the release of the preset; then the lock
// detector's run of 8 windows of 32 cycles (5.12 us, pll_ctrl_lockdet: it covers the analog
// settling), 14.6 us in all at the least, against the 20 us bound.
// The model bench's cold start (benches/model.py around model/tb_coldstart.sv, with the blocks
// measured at the corner) gives the figures of the lock-time row; its split is in the README.
//
// Ports
//   clk_ref, rst_n       reference clock, asynchronous active-low reset
//   mode[1:0]            0 off, 1 search, 2 track, 3 hold band (register 1)
//   restart              one-cycle pulse from the register block
//   band_ovr[4:0]        band override of hold band mode (register 2)
//   p[3:0]               divider setting, N = 16 + p (register 0), for the trim rule
//   trim_ovr[2:0]        trim override (register 2 bits 7:5), used while trim_ovr_en is high
//   trim_ovr_en          trim override enable (register 1 bit 2)
//   bias_wait[7:0]       bias wait in units of 16 reference cycles (register 5)
//   delta[5:0]           feedback edges in the previous reference cycle
//   locked, unlock_pulse from the lock detector
//   band[4:0], en, pre   to pll_core (registered)
//   trim[2:0]            loop-gain trim code (registered; pll_ctrl sends its complement to
//                        pll_core)
//   cal_fail             calibration failed (registered, sticky until a restart)
//   det_en               runs the lock detector
//   state[2:0]           the state code above
//
// Sizes
//   W = 64: the count over the window resolves 1/64 = 1.6 % of frequency, under the smallest step
//   between adjacent codes of the tuning curves (about 2 %). The window count has 12 bits:
//   64 x 63 = 4032 < 4096 (delta carries at most 63 a cycle). The timer cnt has 12 bits: the bias
//   wait reaches 255 x 16 = 4080 cycles, and the lock timeout 512. The trim has 3 bits (pll_lpf's
//   eight codes); TRIM_RESET = 0, every pll_lpf unit in, is the trim of every preset.
module pll_ctrl_seq #(
    parameter int GW = 6
) (
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic [1:0]    mode,
    input  logic          restart,
    input  logic [4:0]    band_ovr,
    input  logic [3:0]    p,
    input  logic [2:0]    trim_ovr,
    input  logic          trim_ovr_en,
    input  logic [7:0]    bias_wait,
    input  logic [GW-1:0] delta,
    input  logic          locked,
    input  logic          unlock_pulse,
    output logic [4:0]    band,
    output logic [2:0]    trim,
    output logic          en,
    output logic          pre,
    output logic          cal_fail,
    output logic          det_en,
    output logic [2:0]    state
);
  localparam logic [1:0] M_OFF = 2'd0, M_SEARCH = 2'd1, M_TRACK = 2'd2, M_HOLD = 2'd3;
  localparam logic [2:0] S_OFF = 3'd0, S_BIAS = 3'd1, S_SETTLE = 3'd2, S_COUNT = 3'd3,
                         S_DECIDE = 3'd4, S_TRACK = 3'd5, S_FAIL = 3'd6;
  localparam int W            = 64;   // counting window of one search step, reference cycles
  localparam int SETTLE       = 4;    // cycles after a band change before counting
  localparam int PULL_MAX     = 14;   // counts (of W) a band may run fast at the preset
  localparam int LOCK_TIMEOUT = 512;  // cycles in TRACK without lock before cal_fail (search)
  localparam logic [2:0] TRIM_RESET = 3'd0;  // trim after reset and under every preset: all units in

  logic [11:0] cnt;       // timer
  logic [11:0] acc;       // feedback edges in the window
  logic [11:0] acc_keep;  // count at the last kept trial code
  logic [4:0]  trial;     // code under test
  logic [4:0]  result;    // bits kept so far
  logic [2:0]  bitidx;    // bit under test
  logic        verify;    // measuring code 0 after no bit was kept
  logic        armed;     // lock timeout running

  logic        keep;
  logic [4:0]  bitmask, new_result;
  logic [11:0] acc_final;
  assign keep       = (acc >= 12'(W));
  assign bitmask    = 5'd1 << bitidx;
  assign new_result = keep ? trial : result;
  assign acc_final  = keep ? acc : acc_keep;

  // The trim rule, on the band the loop is about to run: in DECIDE the code the search ends on
  // (0 after the sixth step), otherwise the held band (hold band) or the present band.
  logic [2:0]  trim_auto;  // the rule's value, loaded on entry to TRACK
  logic [2:0]  rule_trim;
  logic [4:0]  rule_band;
  assign rule_band = (state == S_DECIDE && !restart) ? (verify ? 5'd0 : new_result)
                   : (mode == M_HOLD) ? band_ovr : band;

  pll_ctrl_trim u_rule (.band(rule_band), .p(p), .trim(rule_trim));

  // Into TRACK: preset released, detector on, the trim from the rule (or the override).
  task automatic to_track();
    state     <= S_TRACK;
    pre       <= 1'b0;
    det_en    <= 1'b1;
    trim_auto <= rule_trim;
    trim      <= trim_ovr_en ? trim_ovr : rule_trim;
  endtask

  // The end of a band search: the safe state when it failed, else track (with the lock timeout).
  task automatic end_search(input logic failed);
    if (failed) begin
      state    <= S_FAIL;
      cal_fail <= 1'b1;
    end else begin
      to_track();
      armed <= 1'b1;
    end
  endtask

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_OFF;
      cnt      <= '0;
      acc      <= '0;
      acc_keep <= '0;
      trial    <= 5'd16;
      result   <= '0;
      bitidx   <= 3'd4;
      verify   <= 1'b0;
      armed    <= 1'b0;
      band     <= 5'd16;
      trim_auto <= TRIM_RESET;
      trim     <= TRIM_RESET;
      en       <= 1'b0;
      pre      <= 1'b0;
      cal_fail <= 1'b0;
      det_en   <= 1'b0;
    end else if (restart || (mode == M_OFF && state != S_OFF)) begin
      trim     <= trim_ovr_en ? trim_ovr : trim_auto;
      cal_fail <= 1'b0;
      cnt      <= '0;
      det_en   <= 1'b0;
      armed    <= 1'b0;
      if (mode == M_OFF) begin
        state <= S_OFF;
        en    <= 1'b0;
        pre   <= 1'b0;
      end else if (mode == M_SEARCH || state == S_OFF) begin
        state     <= S_BIAS;
        en        <= 1'b1;
        pre       <= 1'b1;
        trim_auto <= TRIM_RESET;
        trim      <= trim_ovr_en ? trim_ovr : TRIM_RESET;
        if (mode == M_HOLD) band <= band_ovr;
      end else begin
        to_track();
        en <= 1'b1;
        if (mode == M_HOLD) band <= band_ovr;
      end
    end else begin
      trim <= trim_ovr_en ? trim_ovr : trim_auto;
      case (state)
        S_OFF: begin
          en     <= 1'b0;
          pre    <= 1'b0;
          det_en <= 1'b0;
        end
        S_BIAS: begin
          en  <= 1'b1;
          pre <= 1'b1;
          trim_auto <= TRIM_RESET;   // every filter unit in under the preset
          trim      <= trim_ovr_en ? trim_ovr : TRIM_RESET;
          if (mode == M_HOLD) band <= band_ovr;
          if (cnt >= {bias_wait, 4'b0000} - 12'd1) begin
            cnt <= '0;
            if (mode == M_SEARCH) begin
              state    <= S_SETTLE;
              trial    <= 5'd16;
              band     <= 5'd16;
              result   <= '0;
              bitidx   <= 3'd4;
              verify   <= 1'b0;
              acc_keep <= '0;
            end else begin
              to_track();
            end
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_SETTLE: begin
          band <= trial;
          acc  <= '0;
          if (cnt >= 12'(SETTLE - 1)) begin
            cnt   <= '0;
            state <= S_COUNT;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_COUNT: begin
          acc <= acc + 12'(delta);
          if (cnt >= 12'(W - 1)) begin
            cnt   <= '0;
            state <= S_DECIDE;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_DECIDE: begin
          if (verify) begin
            end_search(acc < 12'(W) || acc > 12'(W + PULL_MAX));
          end else begin
            result <= new_result;
            if (keep) acc_keep <= acc;
            if (bitidx != 3'd0) begin
              bitidx <= bitidx - 1'b1;
              trial  <= new_result | (bitmask >> 1);
              state  <= S_SETTLE;
            end else if (new_result == 5'd0) begin
              verify <= 1'b1;
              trial  <= 5'd0;
              state  <= S_SETTLE;
            end else begin
              band <= new_result;
              end_search(acc_final > 12'(W + PULL_MAX));
            end
          end
        end
        S_TRACK: begin
          en     <= 1'b1;
          pre    <= 1'b0;
          det_en <= 1'b1;
          if (mode == M_HOLD) begin
            band      <= band_ovr;
            trim_auto <= rule_trim;
            trim      <= trim_ovr_en ? trim_ovr : rule_trim;
          end
          if (locked) begin
            armed <= 1'b0;
            cnt   <= '0;
          end else if (armed && mode == M_SEARCH) begin
            if (cnt >= 12'(LOCK_TIMEOUT - 1)) begin
              state    <= S_FAIL;
              cal_fail <= 1'b1;
              det_en   <= 1'b0;
              pre      <= 1'b1;
              cnt      <= '0;
            end else begin
              cnt <= cnt + 1'b1;
            end
          end
          if (unlock_pulse && mode == M_SEARCH) begin
            state     <= S_BIAS;
            pre       <= 1'b1;
            trim_auto <= TRIM_RESET;
            trim      <= trim_ovr_en ? trim_ovr : TRIM_RESET;
            det_en <= 1'b0;
            armed  <= 1'b0;
            cnt    <= '0;
          end
        end
        S_FAIL: begin
          en       <= 1'b1;
          pre      <= 1'b1;
          det_en   <= 1'b0;
          cal_fail <= 1'b1;
        end
        default: begin
          state <= S_OFF;
          en    <= 1'b0;
          pre   <= 1'b0;
        end
      endcase
    end
  end
endmodule
