* pll_pden: the phase detector's enable after the release, retimed to the delayed reference.
*
* Why: pll_divhold holds the detector reset (DEN low) from the FB edge it stops the divider after
* until HOLD falls, on the release's reference edge (pll_ctrl's div_hold), so that the detector
* does not see that edge and pairs the first FB edge after the release with the next reference
* edge (the release in phase: pll_divhold's header). With pll_dtc on the reference path the
* detector's reference is DREF, REF delayed by t0 + code x step (0.8 to 1.4 ns at code 0 over
* the corners, up to some 4 ns at the fractional mode's codes: pll_dtc's header), which reaches
* the detector AFTER HOLD's fall and DEN's rise: the detector would see the release edge and pair
* it with the first FB edge, a whole reference period later (design note on the DTC and the
* divider hold's release edge). This cell lets DEN through only from the first falling edge of
* DREF after HOLD's fall: that edge comes half a reference period after the release edge's
* DREF rise (which the detector thus sees held) and half a period before the next one's, whatever
* the DTC's delay and HOLD's clock-to-output (a margin of some 9 ns each way at 50 MHz).
*
* Topology (kit standard cells, as pll_pfdcp and pll_dtc use them):
*   HOLD --[inv_1]-- hb --> RESET_B of [dfrtn_1: CLK_N = DREF (falling edge), D = VDD] -- q
*   PDEN = [and2_1](DEN, q)
*   While HOLD is high, q is reset low and PDEN low (the detector held, as DEN is then too). After
*   HOLD falls, q rises on DREF's next falling edge, and from then PDEN = DEN. With HOLD tied low
*   (a bench with no logic), q rises on DREF's first falling edge and stays high.
*
* Ports: DEN    pll_divhold's detector enable (pll_div's DEN)
*        DREF   pll_dtc's delayed reference (the detector's REF)
*        HOLD   the release in phase (pll_ctrl's div_hold, pll_core's HOLD)
*        PDEN   the detector's enable, to pll_pfdcp's EN
*        VDD VSS supply (the cells' wells on them)
*
* Sizes: the kit's smallest drives (_1): the flop switches once per release and the AND at DEN's
*   rate; the flop's clock pin adds about 2 fF to DREF (a fraction of pll_pfdcp's REF input and the
*   sampler's) and the AND's output drives pll_pfdcp's EN as pll_divhold's DEN buffer did (EN
*   resets the detector's flip-flops: a slow edge there only moves when the detector starts, a
*   reference period before the first pairing). Estimated wire loads (not yet drawn): q and hb
*   0.5 fF each; PDEN's run to pll_pfdcp is in pll_core's DEN estimate.
*
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt pll_pden DEN DREF HOLD PDEN VDD VSS
XIh HOLD VSS VSS VDD VDD hb sky130_fd_sc_hd__inv_1
XFq DREF VDD hb VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtn_1
XAp DEN q VSS VSS VDD VDD PDEN sky130_fd_sc_hd__and2_1
Cw_hb hb VSS 0.5f
Cw_q q VSS 0.5f
.ends pll_pden
