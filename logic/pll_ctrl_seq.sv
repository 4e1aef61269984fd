// pll_ctrl_seq: start-up sequencer and band search of metxpll.
//
// What it does (states, 3-bit code as read back in register 7; every code is a state)
//   0 OFF     en low, pre low, div_hold low, detector off. Mode off, and after reset (the mode
//             register resets to off).
//   1 BIAS    en high, pre high: the bias block starts and VPRE charges the loop filter to the
//             preset through the preset switch. Lasts bias_wait x 16 reference cycles (register 5;
//             reset value 8: 128 cycles = 2.56 us; the register keeps at least 7 = 112 cycles,
//             2.24 us). A register, not a localparam: the preset's settling is set by the bias
//             block and the filter and may change with them. With the present bias block (VPRE
//             from a source follower, 2..3.5 kohm, and a low-threshold preset switch) VCTRL is
//             within 1 mV of its final value 1.1 to 2.2 us after EN rises over tt, ss, ff and ss at
//             -40 C (pll_bias header), so 2.56 us covers the slowest corner with margin.
//             Then: search mode goes to the search, track and hold band modes to the gain step
//             (below), then HOLD (the release).
//             The phase detector and pump run whenever en is high and the divider hold is not
//             holding (pll_core gives them EN; pll_divhold holds the detector reset while it
//             holds the divider), so during the bias wait and the search they pull VCTRL toward
//             lock through the preset's series resistance: with the earlier 80 kohm preset by up
//             to 0.3 V (design note: the band search and the pump's pull), with the present few
//             kohm by a few mV. A trial code the pull can bring to N x f_ref counts exactly W and
//             is kept. The pump runs through the gain step as well: at VPRE_LO the ring runs
//             slow and each packet pulls VCTRL up on the ripple capacitor, restored through the
//             preset in a few ns (VCTRL read at mid-cycle, the logic bench's check).
//   2 SETTLE  search step, part 1: the trial code is on band (pre stays high, VCTRL at the
//             preset); SETTLE = 4 cycles pass, covering the three cycles the feedback count
//             takes to cross the synchroniser and the ring's settling to the new code (ns). In
//             the gain step (flag gain, below) SETTLE_K = 24 cycles instead: the preset's level
//             has changed, and VCTRL follows it through the preset switch and the filter.
//   3 COUNT   search step, part 2: feedback edges are summed over W = 32 reference cycles
//             (in the gain step W_GAIN = 128 at VPRE_LO, then W_NEAR = 128 at VPRE).
//   4 DECIDE  the trial bit is kept while the feedback is still at least as fast as the reference
//             (count >= W), since a higher code is slower. Five steps, bit 4 down to bit 0, give
//             c, the highest code whose oscillator, at the preset, still reaches N x f_ref;
//             count(c) is the count of the step that kept c. If no bit was kept, code 0 has not
//             been measured yet and a sixth step (flag verify) measures it (c = 0, count(c) that
//             step's count).
//             Calibration fails (state FAIL) when code 0 is still slower than the target
//             (count < W), or when c is faster than the target by more than PULL_MAX = 7 counts
//             of 32 (21.9 %, as 14 of 64 before the window was halved: the slowest band pulls
//             down from the preset to 0.3 V by 18 % in frequency at tt, code 31 from about 604 to
//             494 MHz, and by more at ss and ff, whose bands span more: oscillator header; 8
//             counts of 64, sized for the oscillator's earlier, narrower bands, failed a cold
//             start at N = 16 at ff whose code 31 could still reach 800 MHz at 0.44 V). Both are
//             decided on c, before the gain step, and a failed calibration never takes it.
//             The gain step (flag gain; flag hi its first half), in band m = min(c + 1, 31):
//               pstep high (pll_bias lowers VPRE by about 0.30 V to VPRE_LO), SETTLE_K cycles,
//               COUNT over W_GAIN cycles -> cnt_step, pstep falling on the edge that ends that
//               COUNT, DECIDE; then at VPRE: SETTLE_K cycles, COUNT over W_NEAR cycles -> cnt_pre,
//               DECIDE. pstep is high for SETTLE_K + W_GAIN = 152 cycles, and in no other state.
//               The rule's inputs, held from here on (a restart from TRACK into TRACK keeps them,
//               and so does a new search until its own gain step): dcnt = cnt_pre - cnt_step and
//               ecnt, the band the loop is about to run against the target at VPRE in counts of
//               W_NEAR: cnt_pre - W_NEAR where that band is the one counted (c + 1, or c = 31, or
//               the held band), (W_NEAR / W) count(c) - W_NEAR where the search ends on c; each
//               saturated to -128..127 (8 bits, two's complement). (ecnt was first cnt_pre - W_NEAR
//               always: a search ending on c then told the rule c + 1's offset, up to a whole band
//               step off the lock point's; design note: the gain step's counts.)
//               A count that can't occur, dcnt <= 0 (a lower control voltage always slows the
//               ring; the rule's bad output, seen in this DECIDE on the new counts), fails the
//               calibration: FAIL on c, cal_fail.
//             The band nearest the target: when c < 31, cnt_pre is the count of c + 1 at VPRE over
//             W_NEAR, and in the gain step's last DECIDE the search ends on c + 1 when it is
//             nearer the target than c:
//                 c + 1  iff  (W_NEAR / W) x count(c) + count(c + 1) > 2 x W_NEAR,
//             i.e. f(c) + f(c + 1) > 2 x N x f_ref (f(c) >= the target >= f(c + 1) at the preset),
//             the weight W_NEAR / W = 4 a shift; on equality it keeps c, the faster band. c starts
//             the loop up to a whole band step fast (3 to 12 % between adjacent codes at the
//             preset, tt: +7.6 % at N = 20); the nearer band starts it within half a step of the
//             target, plus the sum's quantisation: each count is within one of its frequency's
//             share, so the sum is within +-5 counts of 256 (4 x +-1 and +-1), +-2.0 % of the
//             target. With c = 31 there is no slower neighbour: the gain step runs on c itself
//             and there is no decision.
//             Every successful search ends in HOLD, with the band it ended on.
//             Track and hold band (from the bias wait): the same gain step in the band the loop
//             is about to run (the present band in track, the held band, band_ovr followed live,
//             in hold band), no decision, then HOLD; dcnt <= 0 there releases the loop on the
//             rule's SAFE code with cal_fail set (to_track).
//   7 HOLD    the release from the preset, part 1 (every release from the preset: the end of a
//             successful search, the end of the gain step in track and hold band modes): en high,
//             pre high, the trim still TRIM_RESET (every filter unit in, as under every preset),
//             band at the band the loop is about to run (the search's result, the held band in
//             hold band, followed live, the present band in track), div_hold high, for
//             HOLD_CYCLES = 2 reference cycles. pll_divhold stops the divider just after its next
//             FB rising edge (FB held high) and holds the detector reset. That edge comes while
//             HOLD is high whenever the FB period at the preset is under HOLD_CYCLES reference
//             periods: after a search it is at most some 1.1 (the band nearest the target lies
//             within half a band step and the sum's quantisation of it: at most 7.3 % slow at
//             tt). (With a longer FB period, in track or hold band on a band far too slow, the
//             divider may not stop, and the release is then not in phase.) Then, on one
//             reference edge, the release: pre low, div_hold low, the trim from the rule (or the
//             override; the rule on the band, N and the held dcnt and ecnt) and, in search mode,
//             the lock timeout armed; in track and hold band, cal_fail when the rule flags the
//             held counts (bad: a count that can't occur, or none measured since reset, whose
//             dcnt is 0): TRACK, with det_en rising
//             DET_DELAY = 3 reference edges after the release edge (below). pll_divhold restarts
//             the divider with the oscillator's next full cycle, so its first FB rising edge comes
//             N oscillator periods later, one reference period less the frequency error after the
//             release edge, and enables the detector again
//             after that edge has passed: the release edge is not paired, and the first pairing is
//             that of the first FB edge with the reference edge next to it, a phase error of about
//             the frequency error times one period (pll_divhold header).
//             DET_DELAY: an FB edge shows in delta three reference edges later (pll_ctrl_fbcount),
//             so the lock detector, enabled on the release edge, would first count the cycles of
//             the hold, in which the stopped divider gives one FB edge fewer than cycles: its run
//             would start a cycle behind, and a locked loop's FB edge, which sits at the
//             reference edge that samples the count, then took the run past lock_tol and
//             restarted it (lock 18.69 us after the release of rst_n against 17.43 in the model's
//             cold start at tt, N = 16, model/tb_coldstart.sv on the typed parameters; design
//             note: the lock detector counted the divider hold as a lost cycle). Enabled three
//             edges after the release, its first count is that of the first reference cycle after
//             the release edge.
//   5 TRACK   en high, pre low, div_hold low, the lock detector runs (det_en, from DET_DELAY
//             cycles after a release from HOLD, at once after a restart into TRACK from TRACK). In search
//             mode the loop must lock within LOCK_TIMEOUT = 512 cycles (10.24 us) of the release
//             or calibration fails; a loss of lock restarts at BIAS (preset again, then a new
//             search): recovery. In track and hold band modes a loss of lock is only flagged
//             (lock_lost) and the loop keeps its band. Hold band takes the band override register
//             (live); track keeps the band it has.
//   6 FAIL    the safe state: cal_fail high, en high, pre high (VCTRL tied to the preset, away
//             from the rails; the pump, still running, pulls it by up to its pull range: 0.63 V
//             with every band too fast, 1.08 V with code 0 too slow, in the logic bench at tt),
//             div_hold low, pstep low, band at the code the search ended on (0 when code 0 was
//             too slow, c when it was too fast or when the gain step's counts can't occur),
//             detector off, locked low. It stays until the mode register is
//             written or a restart is commanded (register 7).
//   div_hold is high in HOLD only: low after reset and in every other state, and it falls on
//   every restart and mode change but a restart into track or hold band from a preset, which
//   enters HOLD (anew, if it came in HOLD).
//   The loop-gain trim (trim[2:0], pll_lpf's units: a higher code switches units out, a larger R
//   and a smaller C1 with the same R C1). After reset and on every entry to BIAS (a restart into
//   search, the start from OFF, a loss of lock in search) the trim is TRIM_RESET = 0, every unit
//   in, and stays so through the bias wait, the search and HOLD: every unit's capacitor charges
//   to the preset under PRE. On every entry to TRACK (the release at the end of HOLD, a restart
//   into track or hold band) the trim is loaded from the rule, pll_ctrl_trim, on the band the
//   loop then runs (the search's result, the held band in hold band, the present band in track)
//   and N: from the preset's code 0 it only switches units out, which keeps every unit's charge
//   (pll_lpf header). In hold band it follows the held band while it tracks, as the band does;
//   elsewhere it keeps its value. A code that switches a unit in while the loop tracks (a held
//   band changed live, a restart into track or hold band from TRACK, the override) makes a step
//   at VCTRL (pll_lpf header). With the override enabled (register 1 bit 2) the trim is the
//   override field (register 2 bits 7:5) instead, live, in every mode; the rule's value is kept
//   meanwhile.
//   A write of the mode register (restart pulse) restarts: off -> OFF; search -> BIAS (div_hold
//   low in both); track or hold band -> BIAS from OFF; from a preset (pre high: the bias wait,
//   the search, the gain step, HOLD, FAIL) -> HOLD, so that this release from the preset is in
//   phase too (the band the loop has, the held band in hold band; HOLD counts its two cycles
//   anew; the trim on the counts of the last gain step, no new one); from TRACK -> TRACK (the
//   loop runs on: pre low, the rule's trim, no hold). Every restart takes pstep low and ends a
//   gain step. Writing N in search mode restarts the search. cal_fail clears on a restart.
//
// Lock time with the reset values (reference cycles of 20 ns): bias wait 128 (2.56 us), search
// 5 x (SETTLE + W + 1) = 185 (3.70 us), the gain step 2 x (SETTLE_K + 128 + 1) = 306 (6.12 us),
// HOLD 2 (0.04 us): 621 cycles, 12.42 us to the release of the preset; then DET_DELAY 3 (0.06 us)
// and the lock detector's run of 8 windows of 32 cycles (5.12 us, pll_ctrl_lockdet: it covers
// the analog settling), 880 cycles, 17.60 us in all at the least, against the 20 us bound. A
// search that measures code 0 (the sixth step) takes 37 cycles more (18.34 us); one that ends on
// c = 31 takes the same 880 (the gain step runs on c). The model's cold start at tt with the typed
// parameters (model/tb_coldstart.sv, +params=tests/cases/model_params_tt.txt, N = 16..22) locks
// 17.69 us after the release of rst_n at every N (its vpre_lo then a stand-in 0.300 V above vpre):
// 2.65 us to the search's start (the register writes and the bias wait), 9.86 us of search, gain
// step and hold to the fall of pre, 5.18 us to the lock point. Before the gain step (W = 64, the
// nearest-band step of 128 cycles) the same run gave 17.43 us: the halved binary windows pay for
// all but 0.26 us of it.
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
//   pstep                to pll_core's PSTEP (registered): high in the gain step's half at VPRE_LO
//   div_hold             to pll_core's HOLD (registered): high in HOLD
//   trim[2:0]            loop-gain trim code (registered; pll_ctrl sends its complement to
//                        pll_core)
//   cal_fail             calibration failed (registered, sticky until a restart)
//   det_en               runs the lock detector (registered)
//   dcnt[7:0], ecnt[7:0] the last gain step's counts, the rule's inputs (registered, two's
//                        complement; 0 after reset, so the rule flags them until a gain step)
//   state[2:0]           the state code above
//
// Sizes
//   W = 32: a binary step misjudged by the count's quantisation lies within 1/32 of the target,
//   which leaves c within about 3 % of it (the adjacent codes' steps are 3 to 12 % at the
//   preset), and the nearest-band decision compares c and c + 1 with c + 1 counted over W_NEAR;
//   the time the halved windows free (5 x 32 cycles) pays for most of the gain step.
//   PULL_MAX = 7: 21.9 % of W, as 14 of 64 (above). W_NEAR = 128 = 4 W: the weight of count(c) is
//   W_NEAR / W = 4, a shift. W_GAIN = 128: dcnt resolves 1/128 of the frequency, some 7 to 20
//   counts for the 0.30 V step (Kvco / f of 0.2 to 0.5 per volt). SETTLE_K = 24 (0.48 us): VCTRL
//   follows the preset's step down through the preset switch and the filter at the reset trim
//   (every unit in), and back up; pll_bias's header measures the error each leaves over the count
//   that follows (a step up, towards VDD, did not settle: the preset switch's gate drive).
//   The window count acc has 13 bits: W_GAIN x 63 = 8064 < 8192 (delta carries at most 63 a
//   cycle); acc_keep holds a count of W cycles, 11 bits: 32 x 63 = 2016 < 2048; cnt_step 13 bits as
//   acc; the sum 4 x 2016 + 8064 = 16128 < 16384, 14 bits; dcnt and ecnt come from 14-bit signed
//   differences, saturated to 8 bits. The timer cnt has 12 bits: the bias wait reaches 255 x 16 =
//   4080 cycles, and the lock timeout 512. The trim has 3 bits (pll_lpf's eight codes);
//   TRIM_RESET = 0, every pll_lpf unit in, is the trim of every preset.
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
    output logic          pstep,
    output logic          div_hold,
    output logic          cal_fail,
    output logic          det_en,
    output logic [7:0]    dcnt,
    output logic [7:0]    ecnt,
    output logic [2:0]    state
);
  localparam logic [1:0] M_OFF = 2'd0, M_SEARCH = 2'd1, M_TRACK = 2'd2, M_HOLD = 2'd3;
  localparam logic [2:0] S_OFF = 3'd0, S_BIAS = 3'd1, S_SETTLE = 3'd2, S_COUNT = 3'd3,
                         S_DECIDE = 3'd4, S_TRACK = 3'd5, S_FAIL = 3'd6, S_HOLD = 3'd7;
  localparam int W            = 32;   // counting window of one binary search step, reference cycles
  localparam int W_NEAR       = 128;  // counting window at VPRE of the gain step (a multiple of W)
  localparam int W_GAIN       = 128;  // counting window at VPRE_LO of the gain step
  localparam int SETTLE       = 4;    // cycles after a band change before counting
  localparam int SETTLE_K     = 24;   // cycles after a preset level change before counting
  localparam int PULL_MAX     = 7;    // counts (of W) a band may run fast at the preset
  localparam int HOLD_CYCLES  = 2;    // reference cycles in HOLD before the release
  localparam int DET_DELAY    = 3;    // cycles from the release to det_en (the count's latency)
  localparam int LOCK_TIMEOUT = 512;  // cycles in TRACK without lock before cal_fail (search)
  localparam logic [2:0] TRIM_RESET = 3'd0;  // trim after reset and under every preset: all units in

  logic [11:0] cnt;       // timer
  logic [12:0] acc;       // feedback edges in the window
  logic [10:0] acc_keep;  // count(c): the count at the last kept trial code, or code 0's
  logic [12:0] cnt_step;  // the gain step's count at VPRE_LO
  logic [4:0]  trial;     // code under test (the gain step's band m in search mode)
  logic [4:0]  result;    // bits kept so far (c once the binary part is done)
  logic [2:0]  bitidx;    // bit under test
  logic        verify;    // measuring code 0 after no bit was kept
  logic        gain;      // in the gain step
  logic        hi;        // the gain step's half at VPRE_LO (pstep high)
  logic        armed;     // lock timeout running
  logic [1:0]  det_wait;  // TRACK cycles left before det_en rises after a release from HOLD

  logic        keep;
  logic [4:0]  bitmask, new_result;
  logic [10:0] acc_final;
  assign keep       = (acc >= 13'(W));
  assign bitmask    = 5'd1 << bitidx;
  assign new_result = keep ? trial : result;
  assign acc_final  = keep ? acc[10:0] : acc_keep;

  // The nearest-band rule: c + 1 when (W_NEAR / W) count(c) + count(c + 1) > 2 W_NEAR, count(c + 1)
  // the gain step's count at VPRE (acc in its last DECIDE).
  logic [13:0] near_sum;
  logic        take_near;
  assign near_sum  = 14'(acc_keep) * 14'(W_NEAR / W) + 14'(acc);
  assign take_near = (near_sum > 14'(2 * W_NEAR));

  // The gain step's results: dcnt = cnt_pre - cnt_step; ecnt the band the loop runs against the
  // target at VPRE, in counts of W_NEAR: cnt_pre - W_NEAR, or, where a search ends on c rather than
  // on c + 1 (the band counted), (W_NEAR / W) count(c) - W_NEAR; each saturated to -128..127
  // (cnt_pre is acc in the gain step's last DECIDE).
  logic signed [13:0] dcnt_wide, ecnt_wide;
  logic        [7:0]  dcnt_new, ecnt_new;
  logic               ends_on_c;
  logic        [12:0] count_c;   // (W_NEAR / W) count(c): 4 x 2016 = 8064 < 8192
  assign ends_on_c = (mode == M_SEARCH) && (result != 5'd31) && !take_near;
  assign count_c   = 13'(acc_keep) * 13'(W_NEAR / W);
  assign dcnt_wide = $signed({1'b0, acc}) - $signed({1'b0, cnt_step});
  assign ecnt_wide = ends_on_c ? $signed({1'b0, count_c}) - 14'sd128
                               : $signed({1'b0, acc}) - 14'sd128;
  assign dcnt_new  = (dcnt_wide > 14'sd127) ? 8'h7f : (dcnt_wide < -14'sd128) ? 8'h80 : dcnt_wide[7:0];
  assign ecnt_new  = (ecnt_wide > 14'sd127) ? 8'h7f : (ecnt_wide < -14'sd128) ? 8'h80 : ecnt_wide[7:0];

  // The trim rule, on the band the loop is about to run: the held band (hold band) or the
  // present band (at the release, the band the search ended on), and the gain step's held counts
  // (registered in the gain step's last DECIDE, two reference cycles or more before a release,
  // HOLD's). The count that can't occur is seen in that DECIDE on the new difference itself
  // (new_bad, the rule's own test, dcnt <= 0). The rule is the pipelined one (PIPE): its code
  // follows its inputs one reference cycle late (the whole rule in one period missed the flow's
  // setup at the slow corner, -0.84 ns: design note on the gain step's counts).
  logic [2:0]  trim_auto;  // the rule's value, loaded on entry to TRACK
  logic [2:0]  rule_trim;
  logic        rule_bad, new_bad;
  logic [4:0]  rule_band;
  assign rule_band = (mode == M_HOLD) ? band_ovr : band;
  assign new_bad   = (dcnt_wide <= 14'sd0);

  pll_ctrl_trim #(.PIPE(1'b1)) u_rule (.band(rule_band), .p(p), .dcnt(dcnt), .ecnt(ecnt),
                                      .trim(rule_trim), .bad(rule_bad), .clk_ref(clk_ref),
                                      .rst_n(rst_n));

  // Into TRACK: preset released, divider hold off, the trim from the rule (or the override),
  // the lock detector on: at once, or (the release from HOLD) DET_DELAY cycles later. In track
  // and hold band a count that can't occur (the rule's bad: its trim is SAFE) sets cal_fail.
  task automatic to_track(input logic from_hold);
    state     <= S_TRACK;
    pre       <= 1'b0;
    div_hold  <= 1'b0;
    det_en    <= !from_hold;
    det_wait  <= from_hold ? 2'(DET_DELAY - 1) : 2'd0;
    trim_auto <= rule_trim;
    trim      <= trim_ovr_en ? trim_ovr : rule_trim;
    if (mode != M_SEARCH && rule_bad) cal_fail <= 1'b1;
  endtask

  // Into HOLD: the divider hold before the release (pre, the trim and the band stay).
  task automatic to_hold();
    state    <= S_HOLD;
    div_hold <= 1'b1;
    cnt      <= '0;
  endtask

  // The gain step in band m (search: min(c + 1, 31); track: the present band; hold band: the
  // held band, live): its half at VPRE_LO first, pstep rising now.
  task automatic to_gain(input logic [4:0] m);
    gain  <= 1'b1;
    hi    <= 1'b1;
    pstep <= 1'b1;
    trial <= m;
    cnt   <= '0;
    state <= S_SETTLE;
  endtask

  // A failed calibration: the safe state.
  task automatic to_fail();
    state    <= S_FAIL;
    cal_fail <= 1'b1;
  endtask

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_OFF;
      cnt      <= '0;
      acc      <= '0;
      acc_keep <= '0;
      cnt_step   <= '0;
      trial    <= 5'd16;
      result   <= '0;
      bitidx   <= 3'd4;
      verify   <= 1'b0;
      gain     <= 1'b0;
      hi       <= 1'b0;
      armed    <= 1'b0;
      det_wait <= '0;
      band     <= 5'd16;
      trim_auto <= TRIM_RESET;
      trim     <= TRIM_RESET;
      en       <= 1'b0;
      pre      <= 1'b0;
      pstep    <= 1'b0;
      div_hold <= 1'b0;
      cal_fail <= 1'b0;
      det_en   <= 1'b0;
      dcnt     <= '0;
      ecnt     <= '0;
    end else if (restart || (mode == M_OFF && state != S_OFF)) begin
      trim     <= trim_ovr_en ? trim_ovr : trim_auto;
      cal_fail <= 1'b0;
      cnt      <= '0;
      det_en   <= 1'b0;
      armed    <= 1'b0;
      pstep    <= 1'b0;
      gain     <= 1'b0;
      hi       <= 1'b0;
      if (mode == M_OFF) begin
        state    <= S_OFF;
        en       <= 1'b0;
        pre      <= 1'b0;
        div_hold <= 1'b0;
      end else if (mode == M_SEARCH || state == S_OFF) begin
        state     <= S_BIAS;
        en        <= 1'b1;
        pre       <= 1'b1;
        div_hold  <= 1'b0;
        trim_auto <= TRIM_RESET;
        trim      <= trim_ovr_en ? trim_ovr : TRIM_RESET;
        if (mode == M_HOLD) band <= band_ovr;
      end else if (pre) begin
        // track or hold band from a preset (the bias wait, the search, the gain step, HOLD,
        // FAIL): a release from the preset, so through HOLD (div_hold written high only: no
        // zero-width fall when HOLD is re-entered), on the counts of the last gain step
        to_hold();
        en <= 1'b1;
        if (mode == M_HOLD) band <= band_ovr;
      end else begin
        to_track(1'b0);
        en <= 1'b1;
        if (mode == M_HOLD) band <= band_ovr;
      end
    end else begin
      trim     <= trim_ovr_en ? trim_ovr : trim_auto;
      // high only in HOLD (to_hold, S_HOLD); not written low first while it stays high, so that
      // a simulator, which applies each non-blocking write in turn, shows it no zero-width fall
      // (design note: div_hold fell for zero time in simulation in the middle of the hold)
      if (state != S_HOLD) div_hold <= 1'b0;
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
              to_gain(band);         // track: the present band; hold band: band_ovr, live
            end
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_SETTLE: begin
          if (mode == M_SEARCH) band <= trial;
          else if (mode == M_HOLD) band <= band_ovr;
          acc  <= '0;
          if (cnt >= (gain ? 12'(SETTLE_K - 1) : 12'(SETTLE - 1))) begin
            cnt   <= '0;
            state <= S_COUNT;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_COUNT: begin
          if (mode == M_HOLD) band <= band_ovr;
          acc <= acc + 13'(delta);
          if (cnt >= (!gain ? 12'(W - 1) : hi ? 12'(W_GAIN - 1) : 12'(W_NEAR - 1))) begin
            cnt   <= '0;
            state <= S_DECIDE;
            if (gain && hi) pstep <= 1'b0;   // VPRE_LO's count is done: back to VPRE
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_DECIDE: begin
          if (mode == M_HOLD) band <= band_ovr;
          if (gain && hi) begin
            // the count at VPRE_LO; now the same band at VPRE (SETTLE_K, then W_NEAR cycles)
            cnt_step <= acc;
            hi     <= 1'b0;
            state  <= S_SETTLE;
          end else if (gain) begin
            // the count at VPRE: the rule's inputs, held from here on
            gain <= 1'b0;
            dcnt <= dcnt_new;
            ecnt <= ecnt_new;
            if (mode == M_SEARCH) begin
              if (new_bad) begin
                band <= result;            // a count that can't occur: the safe state on c
                to_fail();
              end else begin
                // c + 1 (the trial, on band now) when it is nearer the target, else c; then HOLD
                band <= (result != 5'd31 && take_near) ? trial : result;
                to_hold();
              end
            end else begin
              to_hold();                   // track and hold band: no nearest-band decision
            end
          end else if (verify) begin
            if (acc < 13'(W) || acc > 13'(W + PULL_MAX)) begin
              to_fail();
            end else begin
              acc_keep <= acc[10:0];
              to_gain(5'd1);               // c = 0: the gain step on c + 1 = 1
            end
          end else begin
            result <= new_result;
            if (keep) acc_keep <= acc[10:0];
            if (bitidx != 3'd0) begin
              bitidx <= bitidx - 1'b1;
              trial  <= new_result | (bitmask >> 1);
              state  <= S_SETTLE;
            end else if (new_result == 5'd0) begin
              verify <= 1'b1;
              trial  <= 5'd0;
              state  <= S_SETTLE;
            end else if (acc_final > 11'(W + PULL_MAX)) begin
              band <= new_result;          // the safe state on c
              to_fail();
            end else if (new_result == 5'd31) begin
              to_gain(5'd31);              // no slower neighbour: the gain step on c itself
            end else begin
              to_gain(new_result + 5'd1);  // on c + 1, which goes on band in SETTLE
            end
          end
        end
        S_HOLD: begin
          en       <= 1'b1;
          pre      <= 1'b1;
          det_en   <= 1'b0;
          div_hold <= 1'b1;
          if (mode == M_HOLD) band <= band_ovr;
          if (cnt >= 12'(HOLD_CYCLES - 1)) begin
            cnt   <= '0;
            to_track(1'b1);
            armed <= (mode == M_SEARCH);
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_TRACK: begin
          en     <= 1'b1;
          pre    <= 1'b0;
          det_en <= (det_wait == 2'd0);
          if (det_wait != 2'd0) det_wait <= det_wait - 1'b1;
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
      endcase
    end
  end
endmodule
