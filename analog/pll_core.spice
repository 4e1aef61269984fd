* pll_core: the whole metxpll loop, every analog block as its transistor cell.
*
* Parent cell (not a leaf of the sign-off configuration). Like every cell file it .includes nothing:
* the decks that use it .include analog/pll_div.spice and this file, and the sign-off tool supplies
* the leaf cells.
*
*  REF --> pll_dtc --DREF--> pll_pfdcp --VCTRL--+--> pll_vco --VCO--+--> pll_outbuf --> OUTP, OUTN
*   D6..D0 -^   |  EARLY        ^    ^ EN: PDEN  pll_lpf             |
*   FB ---------+---------------'                                    |
*   ^       |          (PRE ties VCTRL to VPRE)    |
*   |       '---- DEN ----.                        |
*   '------ pll_div (pll_divhold, then 4 x pll_div23, N = 16 + P) <-'   HOLD, EN into pll_div
*  pll_dtc: the digital-to-time converter on the reference path: DREF is REF delayed by t0 + code
*  x step (code D6..D0, 0 the least delay), into pll_pfdcp's REF; its sampler (a kit flip-flop
*  clocked by DREF, data FB) gives EARLY for the logic's gain calibration. FB, the port, stays
*  pll_div's output, before any delay.
*  pll_pden: the detector's enable (PDEN, pll_pfdcp's EN) is pll_divhold's DEN let through only
*  from DREF's first falling edge after HOLD's fall, so that the release edge, which reaches the
*  detector through pll_dtc after HOLD's fall, is seen with the detector held (pll_pden's header).
*  pll_pfdcp: the phase detector and the charge-transfer pump in one leaf (its gate lines UP, UPB,
*  DN, DNB are internal nets).
*  pll_bias: VPRE (control-voltage preset) to pll_lpf, VBN (tail bias) to pll_outbuf; PSTEP lowers
*  VPRE to VPRE_LO for the logic's loop-gain count.
*  pll_lpf: the loop filter, its resistor trimmed by TN2..TN0.
*  pll_div's hold cell (pll_divhold, in the divider's clock path): while HOLD is high it stops the
*  divider's clock just after an FB rising edge and holds the detector reset (DEN low, and so
*  pll_pden's PDEN, pll_pfdcp's EN); when HOLD falls the clock restarts with the oscillator's next
*  whole pulse and DEN rises (PDEN on DREF's next falling edge), so the first FB edge after the
*  release comes N oscillator periods later and the detector pairs it with the next reference
*  edge (the release in phase: pll_divhold's header).
*
* Ports: REF          50 MHz reference, full-swing CMOS, from the chip's reference buffer, into
*                     pll_dtc
*        EN           enable of every block (low: all off, no static current)
*        PRE          preset: high ties VCTRL to VPRE (the logic holds it during band search)
*        B4..B0       oscillator band code (up: slower)
*        P4..P0       divider setting, the modulus itself: M = 16*P4 + 8*P3 + 4*P2 + 2*P1 + P0
*                     (8..31; P4 = 0 takes three cells, M = 8..15; integer N = 16..22: P4 = 1)
*        FB           divided clock, to the logic (its lock and loss-of-lock detectors)
*        OUTP OUTN    differential half-rate clock into the serializer (40 fF each)
*        TN2 TN1 TN0  loop-gain trim of pll_lpf's resistor, the complement of the trim code
*                     0..7 (from pll_ctrl's trim_n: a higher code is a larger R, more loop gain)
*        D6..D0       the DTC's code, full swing, from pll_ctrl's dtc[6:0] (D6 the most
*                     significant): changes only on clk_ref's falling edge; tied low (code 0, a
*                     constant delay of the reference) in integer mode
*        EARLY        the DTC's sampler, to pll_ctrl's early: FB sampled on DREF's rising edge
*                     (1: FB rose before DREF), stable from DREF + clock-to-Q to the next DREF
*        HOLD         the release in phase, full swing, from pll_ctrl's div_hold (high for two
*                     reference cycles before the release, falling on the release edge with
*                     PRE): high stops the divider just after an FB edge and holds the detector
*                     reset; low (tied low where no logic acts) lets both run
*        PSTEP        preset step, full swing, from pll_ctrl's pstep, to pll_bias: high lowers
*                     VPRE from about VDD / 2 to about VDD / 3 (VPRE_LO, 0.27..0.32 V lower at
*                     the five corners, pll_bias's header), for the count at VPRE_LO of the
*                     logic's gain step under the preset; low (tied low where no logic acts)
*                     leaves VPRE as it was; ignored while EN is low
*        VDD VSS      1.8 V +- 5 %
*
* Estimated wire loads (the blocks are not yet placed): DREF runs from pll_dtc to the detector's
* REF (about 50 um of metal: 5 fF; pll_dtc sits beside pll_pfdcp, the reference pin's long run
* is REF's, ahead of the DTC); the control line VCTRL runs from the pump
* and filter to the oscillator (about 100 um of metal: 10 fF); the oscillator output VCO runs to the
* divider and the buffer (about 50 um: 5 fF); the divider's DEN runs to the detector's EN (about
* 50 um: 5 fF). The pump's four gate lines lie inside pll_pfdcp, whose layout brings their
* capacitance.
*
.subckt pll_core REF EN PRE B4 B3 B2 B1 B0 P4 P3 P2 P1 P0 FB OUTP OUTN TN2 TN1 TN0 HOLD PSTEP D6 D5 D4 D3 D2 D1 D0 EARLY VDD VSS
Xdtc REF D6 D5 D4 D3 D2 D1 D0 EN FB DREF EARLY VDD VSS pll_dtc
Xpden DEN DREF HOLD PDEN VDD VSS pll_pden
Xpfdcp DREF FB PDEN VCTRL VDD VSS pll_pfdcp
Xlpf VCTRL PRE VPRE TN2 TN1 TN0 VSS pll_lpf
Xvco VCTRL B4 B3 B2 B1 B0 EN VCO VDD VSS pll_vco
Xdiv VCO P4 P3 P2 P1 P0 FB HOLD EN DEN VDD VSS pll_div
Xbias EN VPRE VBN PSTEP VDD VSS pll_bias
Xbuf VCO EN VBN OUTP OUTN VDD VSS pll_outbuf
* estimated wire loads
Cw_vctrl VCTRL VSS 10f
Cw_vco VCO VSS 5f
Cw_den DEN VSS 5f
Cw_dref DREF VSS 5f
.ends pll_core
