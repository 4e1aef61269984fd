* pll_lpf: loop filter of metxpll, with the control-voltage preset switch and a 3-bit loop-gain
* trim of its resistor.
*
* Topology: a series branch C1 - R to VSS with a ripple capacitor C2 across it (second-order
* passive filter, third-order loop); one nfet ties VCTRL to VPRE while PRE is high. C1 sits on
* VCTRL and R below it, so that R's nodes rest at 0 V in lock (no dc current flows in the branch)
* and plain nfets, gates at the trim lines, short R's segments with full gate drive; the
* impedance at VCTRL is that of R above C1 (the same series branch).
*
*   VCTRL --+----------+-----------------------------+---- (pump pll_pfdcp, oscillator pll_vco)
*           |          |                             |
*          === C2     === C1 (bottom plate on VCTRL)  SP nfet (gate PRE) --- VPRE (pll_bias)
*           |          |
*          VSS         NZ -- RB -- N2 -- RS2 -- N1 -- RS1 -- N0 -- RS0 -- VSS
*                                   '-- S2 --'     '-- S1 --'    '-- S0 --'
*                                   (gate TN2)     (gate TN1)    (gate TN0)
*
* Ports: VCTRL  control voltage: the pump's output and the oscillator's input
*        PRE    preset, full-swing logic: high ties VCTRL to VPRE (band search, start-up); gate
*               load SP 6/0.15 (0.9 um^2)
*        VPRE   preset voltage from pll_bias (about VDD/2, 2.6 kohm at tt)
*        TN2 TN1 TN0  loop-gain trim, the complement of the trim code K = 4 K2 + 2 K1 + K0 (0..7,
*               pll_ctrl's trim_n): TNk high shorts segment RSk, so segment k is in while code bit
*               k is 1 and a higher code is a larger R, more loop gain. Full-swing logic; gate load
*               6/0.15 each (0.9 um^2)
*        VSS    ground
*
* Why a trim. The loop gain goes with Icp x (Kvco / f) x R. The pump's gain at lock is a product
* of its four minimum switches' strength and spans about 3x over the corners (22..36 uA at ss and
* ss at -40 C, 29..50 at tt, 31..71 at ff and ff at 85 C, model bench lock points before the trim);
* the filter resistor's own spread (high at ss, low at ff) takes up only part of it. The logic's
* band search tells the corner: the rule of pll_ctrl_trim (its header; design note: the loop-gain
* trim) picks a code from the band found and N.
*
* Sizes (tt values of the kit's resistor and capacitors; measured figures below):
*   R   res_high_po, 1 um wide (matching, a small voltage coefficient; res_high_po rather than
*       res_xhigh_po, whose operating point was found false under mismatch: design note on the
*       buffer's xhigh_po operating point), in four series pieces with three trim switches:
*         RB  1 x 26.9 um  (9.1 kohm)   the base: with the three switches on, R = 9.5 kohm
*         RS0 1 x 9.18 um  (3.36 kohm)  } the segments, in at code bits 0, 1, 2: R at the eight
*         RS1 1 x 22.6 um  (7.71 kohm)  } codes 9.5, 12.7, 17.1, 20.3, 27.2, 30.4, 34.8, 38.0 kohm,
*         RS2 1 x 53.7 um  (17.8 kohm)  } R7 / R0 = 4.0 in steps of 1.34x at most
*       (about 0.38 kohm + 0.325 kohm a micrometre at tt, op runs of single pieces; each segment
*       also gives up its switch's 0.13 kohm when it goes in). Range: the pump gain times R's
*       corner (Icp x R, the gain without Kvco / f) spans 2.3x over the lock points of the five
*       corners, and the oscillator's Kvco / f at lock (0.14..0.71 /V with the present cell; a
*       flatter one is being drawn, whose level is not known yet) moves the R it needs: 4x from
*       9.5 kohm covers 2.3x for a Kvco / f from about 0.31 to 0.5 /V at a 2 MHz crossover. Steps:
*       segments of 0.34, 0.80 and 1.86 R0 give the least largest step (1.343x) of any three
*       segments with R7 / R0 = 4 whose codes rise in order. R0 = 9.5 kohm: scratch evaluations
*       (the linear loop on the untrimmed filter's model bench lock points of the five corners,
*       the rule derived anew for each choice) gave the same largest crossover error, 2.1..2.4x
*       of 2 MHz, for R0 from 7.5 to 10.3 kohm; 9.5 kohm puts the present oscillator's codes in
*       the middle of the range (1..7 used), with room both ways for the new one.
*   S0..S2  nfet_01v8 6/0.15: 0.13 kohm on at tt (0.07..0.17 over the corners; op runs at
*       VGS = VDD, 10 mV across), under 1.8 % of R0 each; their ends sit at 0 V in lock, so the
*       gate has all of VDD, and an off switch sees no voltage across it (its leakage, pA, flows
*       nowhere). Junctions (ad, as 1.74 um^2) add about 2 fF to each segment node.
*   C1  cap_mim_m3_1 27 um x 27 um, m = 17: about 25 pF at tt, the integrating capacitor. Two
*       limits: (1) the zero 1/(2 pi R C1) must lie well under the crossover at the low codes,
*       where the strongest pump (ff) runs: code 1 at ff (10.6 kohm, C1 x 0.88) puts it at
*       0.68 MHz, under the ff lock points' 1.36 MHz and more; (2) C1 sets how fast the loop
*       slews from the preset to its lock voltage, which the band search leaves up to 0.3 V away
*       (the present oscillator's flat low end at ss and -40 C): a saturated pump moves about
*       3 uA into C1 (model cold starts: 80 mV/us at tt with 35 pF), and during a slow slew the
*       lock detector, which accepts a run of about 2 % frequency error, can rise before the loop
*       stops slipping cycles. With m = 24 (35 pF) the model's cold starts at tt (N = 20) and ff
*       (N = 16) each tripped its assertion of one FB edge a cycle while locked; with m = 14..17
*       none did at tt, ss, ff or ff at 85 C (m = 18 and 20: one at ff; ss at -40 C: 1 to 3 for
*       every m tried, the false lock known there before the trim), and m = 17 is the largest of
*       them (scratch cold starts of the model on the runs' parameter files with C1 scaled, the
*       rule derived for each m; design note on the loop-gain trim).
*       With it the rule keeps every lock point's phase margin at 55 deg or more (it counts a
*       margin under 55 deg as an error), using code 1 and up at ff. (The uncalibrated filter had
*       m = 12, 17.7 pF, with 18.7 kohm.)
*   C2  cap_mim_m3_1 10 um x 10 um: about 0.22 pF drawn; with C1's bottom plate (below) and the
*       loads on VCTRL (pump, oscillator gates, wire: about 40 fF) the ripple capacitance is
*       about 0.45 pF at tt. It sets the pole (C1 + C2) / (2 pi R C1 C2), about 9 MHz at the
*       largest R (38 kohm at tt) and 7.5 MHz there at ss: 2.9 MHz keeps 55 deg; smaller gives more
*       margin at the high codes but a larger step of VCTRL a pump packet (a saturated cycle, up
*       to 92 fC: 0.2 V before R and C1 take it up, during acquisition only; a few fC, some mV,
*       in lock).
*   Cbp  C1's bottom plate to the substrate, an estimate (the kit's MIM model has none): 17 top
*       plates on one met3 plane of 6 x 3 places (C2 in the eighteenth) with 1.2 um gaps, 170 um
*       x 84 um: 14300 um^2 x 12.37 aF/um^2 + 508 um x 41 aF/um (met3 to substrate, area and
*       fringe, the kit's extraction rules in Magic) = 0.20 pF, less C2's place, 0.19 pF. C1's
*       bottom plate goes on VCTRL and its top on NZ, so this lands on VCTRL, in parallel with C2
*       (one pole), not on NZ, where it would make a second pole at 1/(2 pi R Cbp), 19 MHz at
*       R = 44 kohm (ss).
*   Cw_nz  estimated wire load of NZ: met4 from the 17 top plates to the resistor (about 20 fF;
*       over C1's bottom plate, so mostly to VCTRL, taken to VSS here, the worse case). With the
*       resistor's own capacitance (the kit's model) and the switches' junctions the inner node
*       holds 22 fF at code 0 and 30 fF at code 7 (ac of the cell at tt: NZ's share of a fast
*       step at VCTRL): a pole at 1/(2 pi R C) of 140 MHz at code 7 and 770 MHz at code 0, more
*       than 40 times the highest crossover.
*   SP  nfet_01v8_lvt 6/0.15: the preset switch. Its source sits near VDD/2, so a standard nfet
*       has little gate drive left (VDD - VPRE = 0.86 V at ss against a threshold of 0.8 V with body
*       effect): an earlier minimum standard nfet (0.42/0.15) was 15 kohm on at tt and 65 kohm at
*       ss and -40 C, and with pll_bias's 75 kohm divider of that time it made the preset several
*       microseconds long (design note: the control-voltage preset settled slowly). The
*       low-threshold device at 6/0.15 is 0.49 kohm on at tt, 0.93 k at ss, 0.26 k at ff, 0.86 k at
*       ss and -40 C (op runs, with VPRE from pll_bias), small next to VPRE's 2..3.5 kohm. Its
*       charge when it opens (about 4 fC with overlap) lands on C2 first and then spreads over
*       C1 + C2. PRE low leaves its gate at VSS and both ends at 0.3 V or more, so its leakage
*       stays in the pA.
*
* NZ in transients: VCTRL's fast steps reach NZ through C1 (a preset that pulls VCTRL down by
* 0.6 V takes NZ to -0.6 V, which then decays with R C1); the switches' junctions then conduct a
* little (a forward-biased 1.7 um^2 junction at 0.6 V passes well under a microampere, against
* 15 uA in R). In lock NZ carries only the pump's packets, some mV.
*
* Measured (model bench, schematic: `signoff sim signoff/metxpll.toml model --corner C` on commit
* a80531d, the ac fit of benches/blocks.py (d) at each code, which includes the estimated loads;
* worst fit error 0.8..1.7 %), R in kohm at codes 0..7, C1 and C2 in pF:
*   tt       9.49 12.74 17.10 20.35 27.21 30.46 34.83 38.07   C1 25.04  C2 0.455..0.466
*   ss      11.11 14.85 19.93 23.68 31.71 35.46 40.54 44.29   C1 28.11  C2 0.484..0.496
*   ff       7.88 10.64 14.30 17.07 22.78 25.54 29.20 31.97   C1 22.13  C2 0.428..0.438
*   ss_cold 10.34 13.92 18.70 22.28 29.77 33.35 38.13 41.71   C1 28.11  C2 0.483..0.495
*   ff_hot   8.56 11.42 15.32 18.18 24.33 27.19 31.08 33.94   C1 22.13  C2 0.427..0.437
* With the codes the logic's rule picks (pll_ctrl_trim: 1..3 at tt, 2..7 at ss, 1 at ff): crossover
* 0.95..3.31 MHz at tt, 1.07..4.00 at ss, 1.36..3.09 at ff, 0.86..3.47 at ss_cold, 1.20..3.56 at
* ff_hot, phase margin 55.9 deg or more at every lock point (design note: the loop-gain trim).
*
.subckt pll_lpf VCTRL PRE VPRE TN2 TN1 TN0 VSS
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
Cbp VCTRL VSS 0.16p
XC1 NZ VCTRL sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 m=10
XRB NZ VSS VSS sky130_fd_pr__res_high_po w=0.35 l=37.28
XC10 NZ0 VCTRL sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 m=3
XR0 NZ0 M0 VSS sky130_fd_pr__res_high_po w=0.35 l=125.3
XS0 M0 TN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XC11 NZ1 VCTRL sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 m=7
XR1 NZ1 M1 VSS sky130_fd_pr__res_high_po w=0.35 l=53.14
XS1 M1 TN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC12 NZ2 VCTRL sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 m=16
XR2 NZ2 M2 VSS sky130_fd_pr__res_high_po w=0.35 l=22.71
XS2 M2 TN2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XSP VCTRL PRE VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cw_nz NZ VSS 12f
Cw_nz0 NZ0 VSS 4f
Cw_nz1 NZ1 VSS 8f
Cw_nz2 NZ2 VSS 19f
Cw_m0 M0 VSS 1f
Cw_m1 M1 VSS 1f
Cw_m2 M2 VSS 1f
.ends pll_lpf
