// pll_ctrl: the logic of metxpll, clocked at the 50 MHz reference.
//
// What it does
//   Sets the oscillator band, the divider and the analog enables of pll_core, and reports lock.
//   It is the top of five blocks, one a file:
//     pll_ctrl_regs     the register block (16 addresses; the map is in its header)
//     pll_ctrl_fbcount  feedback edge counter: Gray code in the fb_clk domain, two-flop
//                       synchroniser into clk_ref, edges per reference cycle
//     pll_ctrl_seq      start-up sequencer and band search with the VCTRL preset (a binary
//                       search, then the gain step: two counts in one band, at VPRE_LO (pstep
//                       high) and at VPRE, which also decide the band nearest the target), the
//                       release from the preset through the divider hold (states, timing,
//                       calibration failure and the safe state in its header), and the
//                       loop-gain trim it loads at the release, from
//     pll_ctrl_trim     the trim rule: band, N and the gain step's two counts to pll_lpf's
//                       resistor trim (its derivation in its header)
//     pll_ctrl_lockdet  lock and loss-of-lock detector (thresholds from the registers)
//     pll_ctrl_frac     the fractional-N and spread-spectrum logic: the MASH 1-1 modulator in the
//                       fb_clk domain (the modulus to P4..P0), the DTC code paired with each
//                       feedback edge, the DTC gain calibration on EARLY, the spread-spectrum
//                       triangle, and the crossings between clk_ref and fb_clk (its header)
//   Integer mode (register 10 bit 0 low, the reset value): the modulus is 16 + the N register's p,
//   from the modulator's register on fb_clk, and dtc is 0, a constant delay of the reference.
//   Fractional-N mode: the modulus is the modulator's, N.F on average (the band search counts
//   against that mean, so it needs no rule of its own), and the DTC code follows each feedback
//   edge's quantisation error. The lock detector counts FB edges per reference cycle in both.
//   Modes (register 1, and the status output mode): 0 off (en low, pre low, locked low), 1 search
//   (bias wait with preset, band search, the gain step, the divider hold, track; a loss of lock
//   restarts the search), 2 track (bias wait, the gain step and the divider hold if it was off,
//   then track with the present band), 3 hold band (the same with the band override register,
//   no search). Every release
//   from the preset after a bias wait or a search goes through the divider hold: div_hold high
//   for two reference cycles, then pre and div_hold fall on one reference edge (pll_ctrl_seq,
//   state HOLD). The trim is the rule's on the band the loop runs (in hold
//   band the held band, followed live) and the last gain step's counts, unless the trim override
//   is enabled (register 1 bit 2).
//   Safe state after a failed calibration: cal_fail high, en high, pre high (VCTRL tied to the
//   preset, away from the rails), band at the code the search ended on, locked low; it holds until
//   the mode register is written or a restart is commanded.
//
// Ports (blocks-and-ports of the specification, logic section)
//   clk_ref        50 MHz reference, the clock of all but the feedback counter's first stage
//   rst_n          asynchronous active-low reset; every register and output has its value in reset
//   fb_clk         divided clock from pll_core (asynchronous until lock)
//   cfg_addr[3:0], cfg_wdata[7:0], cfg_we, cfg_rdata[7:0]   register port (clk_ref domain)
//   band[4:0]      oscillator band to pll_core (B4..B0), code 0 fastest
//   p[4:0]         the divider's modulus M to pll_core (P4..P0), 8..31: 16 + the N register's p
//                  (at most 6, N = 22) in integer mode, the modulator's M in the fractional mode;
//                  it changes only on fb_clk rising edges (pll_ctrl_frac's register), and the
//                  divider's P register takes it about one oscillator period before the next FB
//                  rise, for the cycle after (one cycle of latency: pll_div's header)
//   dtc[6:0]       the DTC code to pll_dtc (D6..D0): changes only on clk_ref falling edges; 0 in
//                  integer mode
//   early          pll_dtc's EARLY (FB rose before DREF), sampled on clk_ref's falling edge
//   trim_n[2:0]    loop-gain trim to pll_core (TN2..TN0), the complement of the trim code 0..7
//                  (a higher code a larger filter resistor): pll_lpf's switches are nfets whose
//                  gates short a resistor segment while high, so a segment is in while its code
//                  bit is 1; the code reads back in register 7 bits 5:3
//   en             enable of the analog blocks
//   pre            preset: ties VCTRL to VPRE
//   pstep          to pll_core's PSTEP (pll_bias): high, VPRE steps down by about 0.30 V (VPRE_LO);
//                  high only in the gain step's half at VPRE_LO (pll_ctrl_seq), low after reset
//   div_hold       to pll_core's HOLD: high, pll_divhold stops the divider just after its next FB
//                  rising edge and holds the detector reset; low, the divider restarts with the
//                  oscillator's next full cycle and the detector runs (after the reference edge
//                  on which div_hold fell)
//   locked         lock detector output
//   lock_lost      sticky: lock was lost (cleared by a write of register 7, bit 0)
//   cal_fail       calibration failed (cleared by a restart)
//   mode[1:0]      the mode register
//
// Sizes: see each block's header; the top adds no state. All outputs come from flip-flops (p on
// fb_clk, dtc on clk_ref's falling edge, the others on clk_ref's rising edge)
// (trim_n through one inverter a bit, from the sequencer's trim flops; div_hold and pstep from
// their own flops in the sequencer). dcnt and ecnt, the rule's held inputs, are internal (the
// register map has no room for 16 bits without moving a field: pll_ctrl_regs).
module pll_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic [3:0] cfg_addr,
    input  logic [7:0] cfg_wdata,
    input  logic       cfg_we,
    output logic [7:0] cfg_rdata,
    input  logic       early,
    output logic [4:0] band,
    output logic [4:0] p,
    output logic [6:0] dtc,
    output logic [2:0] trim_n,
    output logic       en,
    output logic       pre,
    output logic       pstep,
    output logic       div_hold,
    output logic       locked,
    output logic       lock_lost,
    output logic       cal_fail,
    output logic [1:0] mode
);
  localparam int GW = 6;

  logic [GW-1:0] delta;
  logic [4:0]    band_ovr;
  logic [2:0]    trim_ovr, trim;
  logic          trim_ovr_en;
  logic [3:0]    lock_tol, unlock_tol, lock_cnt;
  logic [7:0]    bias_wait;
  logic          restart, clear_lost, det_en, unlock_pulse;
  logic [2:0]    state;
  logic [7:0]    dcnt, ecnt;     // the gain step's counts, held (the rule's inputs; not readable)
  logic          det_restart;
  logic [3:0]    p_int;          // the N register's p (0..6)
  logic [15:0]   frac;
  logic          frac_on, spread_on, dither_on, gain_ovr_en, gain_load, cal_run, cal_fine;
  logic [12:0]   gain_reg, gain_use;
  logic [7:0]    ssc_amp;

  // A restart into off or search (or from off) leaves the loop: locked falls at once. A switch of
  // a running loop to track or hold band keeps the detector's state (the loop runs on).
  assign det_restart = restart && (mode == 2'd0 || mode == 2'd1 || !en);

  pll_ctrl_regs u_regs (
      .clk_ref     (clk_ref),
      .rst_n       (rst_n),
      .cfg_addr    (cfg_addr),
      .cfg_wdata   (cfg_wdata),
      .cfg_we      (cfg_we),
      .cfg_rdata   (cfg_rdata),
      .st_band     (band),
      .st_locked   (locked),
      .st_lock_lost(lock_lost),
      .st_cal_fail (cal_fail),
      .st_en       (en),
      .st_pre      (pre),
      .st_state    (state),
      .st_trim     (trim),
      .st_gain     (gain_use),
      .st_dtc      (dtc),
      .st_cal_run  (cal_run),
      .st_cal_fine (cal_fine),
      .p           (p_int),
      .mode        (mode),
      .band_ovr    (band_ovr),
      .trim_ovr    (trim_ovr),
      .trim_ovr_en (trim_ovr_en),
      .lock_tol    (lock_tol),
      .unlock_tol  (unlock_tol),
      .lock_cnt    (lock_cnt),
      .bias_wait   (bias_wait),
      .frac        (frac),
      .frac_on     (frac_on),
      .spread_on   (spread_on),
      .dither_on   (dither_on),
      .gain_ovr_en (gain_ovr_en),
      .gain_reg    (gain_reg),
      .ssc_amp     (ssc_amp),
      .restart     (restart),
      .clear_lost  (clear_lost),
      .gain_load   (gain_load)
  );

  pll_ctrl_fbcount #(.GW(GW)) u_fbcount (
      .fb_clk (fb_clk),
      .clk_ref(clk_ref),
      .rst_n  (rst_n),
      .delta  (delta)
  );

  pll_ctrl_seq #(.GW(GW)) u_seq (
      .clk_ref     (clk_ref),
      .rst_n       (rst_n),
      .mode        (mode),
      .restart     (restart),
      .band_ovr    (band_ovr),
      .p           (p_int),
      .trim_ovr    (trim_ovr),
      .trim_ovr_en (trim_ovr_en),
      .bias_wait   (bias_wait),
      .delta       (delta),
      .locked      (locked),
      .unlock_pulse(unlock_pulse),
      .band        (band),
      .trim        (trim),
      .en          (en),
      .pre         (pre),
      .pstep       (pstep),
      .div_hold    (div_hold),
      .cal_fail    (cal_fail),
      .det_en      (det_en),
      .dcnt        (dcnt),
      .ecnt        (ecnt),
      .state       (state)
  );

  pll_ctrl_lockdet #(.GW(GW), .LW(32)) u_lockdet (
      .clk_ref     (clk_ref),
      .rst_n       (rst_n),
      .enable      (det_en),
      .delta       (delta),
      .lock_tol    (lock_tol),
      .unlock_tol  (unlock_tol),
      .lock_cnt    (lock_cnt),
      .clear_lost  (clear_lost),
      .restart     (det_restart),
      .locked      (locked),
      .lock_lost   (lock_lost),
      .unlock_pulse(unlock_pulse)
  );

  pll_ctrl_frac u_frac (
      .clk_ref    (clk_ref),
      .rst_n      (rst_n),
      .fb_clk     (fb_clk),
      .p_int      (p_int),
      .frac       (frac),
      .frac_on    (frac_on),
      .spread_on  (spread_on),
      .dither_on  (dither_on),
      .gain_ovr_en(gain_ovr_en),
      .gain_reg   (gain_reg),
      .gain_load  (gain_load),
      .ssc_amp    (ssc_amp),
      .locked     (locked),
      .pre        (pre),
      .track      (state == 3'd5),   // the sequencer's TRACK: the loop released from the preset
      .early      (early),
      .p_out      (p),
      .dtc        (dtc),
      .gain_use   (gain_use),
      .cal_run    (cal_run),
      .cal_fine   (cal_fine)
  );

  assign trim_n = ~trim;
endmodule
