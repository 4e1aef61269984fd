* pll_lpf: loop filter of metxpll, with the control-voltage preset switch and a 3-bit loop-gain
* trim that keeps the filter's zero in place.
*
* Topology: the series branch is four parallel units, each a capacitor C1k from VCTRL to its inner
* node and a resistor Rk from there down; the base unit (C1B, RB) always in, the three others each
* ending at an nfet to VSS whose gate is one trim line (a unit in while its TN line is high). Every
* unit has the same Rk C1k, so the branch is one R in series with one C1 at every code, R = 1 / (sum
* of the units' 1 / Rk in), C1 = the sum of their C1k, and R C1 (the zero 1 / (2 pi R C1)) is the
* same at every code. A ripple capacitor C2 lies across the branch (second-order passive filter,
* third-order loop); one nfet ties VCTRL to VPRE while PRE is high. Each C1k has its bottom plate on
* VCTRL and its resistor below it, so the resistors' nodes rest at 0 V in lock (no dc current flows
* in the branch) and the switches, gates at the trim lines, sit at 0 V with all of VDD on their
* gates.
*
*   VCTRL --+---------+-------------+--------------+--------------+----- (pump pll_pfdcp, oscillator
*           |         |             |              |              |       pll_vco)
*          === C2    === C1B       === C10        === C11        === C12      SP nfet (gate PRE)
*           |    (10 plates)   (3 plates)     (7 plates)     (16 plates)      --- VPRE (pll_bias)
*          VSS        NZ            NZ0            NZ1            NZ2
*                     RB            R0             R1             R2
*                     |             M0 -S0- VSS    M1 -S1- VSS    M2 -S2- VSS
*                    VSS           (gate TN0)     (gate TN1)     (gate TN2)
*
* Ports: VCTRL  control voltage: the pump's output and the oscillator's input
*        PRE    preset, full-swing logic: high ties VCTRL to VPRE (band search, start-up); gate
*               load SP 6/0.15 (0.9 um^2)
*        VPRE   preset voltage from pll_bias (about VDD/2, 2.6 kohm at tt)
*        TN2 TN1 TN0  loop-gain trim, the complement of the trim code K = 4 K2 + 2 K1 + K0 (0..7,
*               pll_ctrl's trim_n): TNk high switches unit k in, so unit k is out while code bit k
*               is 1 and a higher code is a larger R (more loop gain) with a smaller C1. Full-swing
*               logic; gate loads 0.65, 1.5 and 3.5 um x 0.15 um (S0, S1, S2)
*        VSS    ground
*
* Why a trim, and why a fixed zero. The loop gain goes with Icp x (Kvco / f) x R; the pump's gain
* at lock spans about 3x over the corners (its four minimum switches), and the logic's band search
* tells the corner: the rule of pll_ctrl_trim picks a code from the band found and N (design note:
* the loop-gain trim). The first trim switched R alone under one C1 (25 pF): its zero moved with R,
* to 0.18..0.23 MHz at the code the slow corners used, and the loop's slow pole-zero tail (a time
* constant near R C1, 0.6..0.9 us) had not settled in the transistor loop's 50-cycle lock window at
* four corners (lock spread 20.9..38.9 ps against 20 ps). Here C1 moves with R: the zero stays near
* 0.75 MHz at tt at every code (0.59 at the earlier ss, 85 C with high passives, 1.00 at the earlier
* ff, -40 C with low passives; the tables below).
*
* Sizes (tt values of the kit's devices, op and ac runs of single pieces; measured figures below):
*   R C1 = 0.211 us at tt (0.271 at the earlier ss, 0.160 at the earlier ff: the kit's passive
*       corners move both; the sizing runs were at the earlier corners): scratch model
*       runs of the transistor loop's phase step (tb_step on the loop bench's parameter files, R and
*       C1 replaced) and of the linear loop on the model bench's lock points, the rule derived anew
*       for each: 0.20 to 0.22 us settled the step at every corner's searched lock points to a
*       spread of 14 ps or less over the last 50 of 100 cycles (20 ps allowed); 0.22 us gave 1 deg
*       more margin at ff, 85 C and 3 ps more spread at ss, 0.20 us 1 deg less and a crossover over
*       4 MHz at ff; 0.21 us lies between them.
*   Units' conductances: plate counts 10 (base), 3, 7, 16 of one plate size, each Rk = R C1 / C1k.
*       R at code K is R7 x 10 / M(K), M = 36, 33, 29, 26, 20, 17, 13, 10: R7 / R0 = 3.6 with the
*       largest step 1.31x (codes 5 to 6; 1.30x at 3 to 4 and 6 to 7), the least largest step of any
*       plate counts up
*       to 40 in all with R7 / R0 in 3.6..4.4 (scratch enumeration; units of binary weight cannot be
*       geometric, and the step 3 to 4 needs unit 2 above units 0 and 1 together). R7 = 38 kohm
*       at tt, the earlier trim's top: the oscillator of that sizing used codes 5 and 6 (the rule
*       then derived on the model bench at the earlier five corners), leaving codes 0..4 for an
*       oscillator of larger Kvco / f; R7 = 40 kohm gave the same margins within 0.6 deg and a
*       crossover over 4 MHz at the earlier ff (scratch). Today's rule, with the gain step, picks
*       codes 4..6 at tt (the model bench run below).
*   C1k  cap_mim_m3_1 16.5 um x 16.5 um plates (0.552 pF each at tt; 16 um: 0.522, 17 um: 0.588),
*       36 in all: C1 = 19.9 pF at code 0 (every unit in) down to 5.5 pF at code 7 (the base unit).
*       C1 sets the slew from the preset to the lock voltage: a saturated pump's few uA move the
*       smaller C1 of the codes in use (11.1 pF at code 4 to 7.2 pF at code 6 at tt) faster than the
*       earlier 25 pF (design note: the loop-gain trim, its C1 section).
*   Rk  res_high_po 0.35 um wide (0.994 kohm a micrometre + 0.97 kohm, op runs at tt):
*         RB  37.28 um   38.0 kohm   (base, no switch)
*         R0  125.3 um  125.5 kohm + S0 1.25 kohm = 126.8 kohm   (unit 0, 1.66 pF)
*         R1   53.14 um  53.8 kohm  + S1 0.54 kohm =  54.3 kohm   (unit 1, 3.87 pF)
*         R2   22.71 um  23.5 kohm  + S2 0.23 kohm =  23.8 kohm   (unit 2, 8.84 pF)
*       The narrowest piece: an off unit hangs on VCTRL through its C1k, loaded by its resistor's
*       own capacitance, which a narrow resistor keeps small; no dc current flows in the branch, so
*       the voltage coefficient does not enter. (The earlier filter used 1 um for matching; here a
*       unit's mismatch only moves its own zero a little.)
*   S0..S2  nfet_01v8, l = 0.15, widths 0.65, 1.5, 3.5 um: each 1 % of its unit's R at tt (815 ohm
*       um at VGS = VDD, 10 mV across); each switched unit's resistor is drawn that much short of its
*       R, so every unit's R C1 is the same at tt; the switch's own corner spread (0.07..0.17 kohm
*       at 6 um over the corners) moves a unit's R C1 by 0.5 % at most. Ends at 0 V in lock; an off
*       switch has no voltage across it in lock (leakage, pA, flows nowhere). Junctions ad = as =
*       0.29 um x W.
*   An off unit: its capacitor floats on VCTRL and keeps its charge; VCTRL sees it only through the
*       series of C1k and its inner nodes' capacitance to VSS (wire, resistor, the off switch's
*       drain): the three units out (code 7) load VCTRL with 46 fF in all from 1 to 100 MHz, 0.4 of
*       their 26 plates' share of the bottom plate's parasitic (0.12 pF) (ac of the cell against its
*       base unit alone, scratch, tt). Its inner node follows VCTRL's moves from where the unit went
*       out (the preset): in lock it sits at Vlock - Vpre, down to -0.28 V (the model bench's cold
*       starts on commit 363d5f9: the lock voltage lies up to 0.285 V under the preset, tt, N = 20).
*       A scratch transient at tt with unit 2 out and VCTRL moved 0.3 V down held its inner node at
*       -0.297 V 2.8 us later: the off switch, whose drain then sits under its grounded gate and
*       source, did not conduct. Deeper (some 0.4 V and more, where its channel and drain junction
*       begin to conduct) was not measured.
*       The logic sets every unit in under the preset (TRIM_RESET = 0, pll_ctrl_seq) and the rule's
*       code on entering TRACK only switches units out, with every unit charged to the preset: the
*       units in keep one voltage (each obeys the same equation from the same start), and C1's
*       voltage is continuous across the change: a scratch transient at tt (the preset to 0.9 V,
*       then 3 uA into VCTRL, code 0 to 6 at 2.3 us while VCTRL rises) rose 330.5 mV in the 0.7 us
*       after the change, the model's two equations with C1's voltage carried over and the fitted
*       R, C1, C2 of codes 0 and 6 329.8 mV (104 mV had code 0 stayed).
*   A unit switched in while the loop tracks (an override, a held band changed live, a restart into
*       track from TRACK) carries the voltage it held when it went out (the preset) against the
*       others' (the lock voltage): charge sharing steps VCTRL by C1k (Vpre - Vlock) / (C1 + C2)
*       once its inner node returns to 0 V (the unit's own R C1k). Measured once (scratch transient
*       at tt: VPRE 0.9 V behind 2.6 kohm under PRE with every unit in, unit 2 out at 2 us, the
*       preset then moved to 0.6 V, PRE low at 4 us, unit 2 in at 5 us): VCTRL stepped from 0.600
*       to 0.731 V (+0.130 V; the charge-sharing estimate 8.84 pF x 0.3 V / 20.2 pF = 0.131 V)
*       within unit 2's R C1, with no overshoot. In the loop that is a step of Kvco x 0.13 V in
*       frequency, which the loop pulls back as a disturbance (not run in the loop).
*   C2  cap_mim_m3_1 5 um x 5 um (0.06 pF) drawn: with C1's bottom plate (below) and the loads on
*       VCTRL (pump, oscillator gates, wire: about 40 fF) the ripple capacitance is 0.297..0.309 pF
*       at tt (the run below). It sets the pole (C1 + C2) / (2 pi R C1 C2): 18.5 MHz at code 6 and
*       28.4 MHz at code 4 at tt (the run below); 16 MHz at the earlier ss and 30 MHz at code 5 at
*       the earlier ff (the fixed-zero design's runs). Smaller than the earlier 0.46 pF: the zero
*       now lies nearer the crossover (0.6..1.0 MHz against 1.3..3.9), so the margin needs the pole
*       farther out (scratch, the rule derived anew: a C2 of 0.7 x the earlier filter's left
*       46.1 deg at ff, 85 C, 0.55 x 47.0 deg). A pump packet (up to 92 fC, saturated, during
*       acquisition) steps VCTRL by 0.3 V before R and C1 take it up; in lock a few fC, some mV.
*   Cbp  C1's bottom plate to the substrate, an estimate (the kit's MIM model has none): 36 top plates
*       on one met3 plane of 6 x 6 places with 1.2 um gaps, 107.4 um square: 11500 um^2 x 12.37
*       aF/um^2 + 430 um x 41 aF/um (met3 to substrate, area and fringe, the kit's extraction rules
*       in Magic) = 0.16 pF. Every unit's bottom plate is VCTRL, so one plane serves them all and its
*       parasitic lands on VCTRL, in parallel with C2, at every code.
*   Cw_nz..  estimated wire loads of the units' top plates: met4 from the plates to the resistor,
*       about 1.2 fF a plate (12, 4, 8, 19 fF; over the VCTRL plane, so mostly to VCTRL, taken to
*       VSS here, the worse case), 1 fF at each switch's drain. The inner nodes' own poles lie far
*       above the crossover: the three-element fits to 100 MHz miss by 1.4 % at most.
*   SP  nfet_01v8_lvt 6/0.15: the preset switch. Its source sits near VDD/2, so a standard nfet
*       has little gate drive left (VDD - VPRE = 0.86 V at ss against a threshold of 0.8 V with body
*       effect): an earlier minimum standard nfet (0.42/0.15) was 15 kohm on at tt and 65 kohm at
*       ss and -40 C (design note: the control-voltage preset settled slowly). The low-threshold
*       device at 6/0.15 is 0.49 kohm on at tt, 0.93 k at ss, 0.26 k at ff, 0.86 k at ss and -40 C
*       (op runs, with VPRE from pll_bias), small next to VPRE's 2..3.5 kohm. Its charge when it
*       opens (about 4 fC with overlap) lands on C2 first and then spreads over C1 + C2. PRE low
*       leaves its gate at VSS and both ends at 0.3 V or more, so its leakage stays in the pA.
*
* NZ in transients: VCTRL's fast steps reach the inner nodes through the C1k (a preset that pulls
* VCTRL down by 0.6 V takes them to -0.6 V, which then decays with R C1); the switches' junctions
* then conduct a little. In lock the inner nodes carry only the pump's packets, some mV.
*
* Measured at tt (model bench: `signoff sim signoff/metxpll.toml model --corner tt --out
* /tmp/docs_model_tt` on a clean export of commit abd9127, 2026-12-23; pll_lpf as this schematic,
* with its estimated loads; the figures lpf_tK_r_kohm, lpf_tK_c1_pf, lpf_tK_c2_pf and lpf_tK_fit_pct
* of its command.log: the ac fit of benches/blocks/lpf.py at each code K, 10 kHz..100 MHz). The zero
* 1 / (2 pi R C1) and the ripple pole (C1 + C2) / (2 pi R C1 C2) are computed from those R, C1, C2:
*   code            0       1       2       3       4       5       6       7
*   R (kohm)   10.610  11.565  13.169  14.676  19.105  22.452  29.399  38.167
*   C1 (pF)   19.9135 18.2565 16.0415 14.3845 11.0619  9.4050  7.1899  5.5330
*   C2 (pF)    0.2970  0.3006  0.3003  0.3039  0.3017  0.3054  0.3050  0.3087
*   fit (%)     0.111   0.307   0.176   0.428   0.254   0.436   0.470   0.712
*   zero (MHz)  0.753   0.754   0.753   0.754   0.753   0.754   0.753   0.754
*   pole (MHz)  51.3    46.5    41.0    36.4    28.4    24.0    18.5    14.3
* R C1 0.2111..0.2114 us: the zero stays put at every code.
* Crossovers at tt, the same run (its lockpoints.csv and summary; the linear loop at each lock
* point with the code pll_ctrl's rule picks there, 59 lock points, 272 readings): at the lock points
* the search picks, code 4, crossover 2.285..2.522 MHz and phase margin at least 58.93 deg (36
* readings); at every lock point, with the gain step read in its band, code 4 1.98..2.55 MHz (120
* readings), code 5 1.30..2.46 MHz (80), code 6 2.40..2.74 MHz (36): 1.301..2.741 MHz in all, phase
* margin at least 52.13 deg (band 13, N = 20, code 5, the lowest crossover).
* At the earlier corners (the fixed-zero design's model bench runs, `signoff sim
* signoff/metxpll.toml model --corner C` on commit 363d5f9; the cell's devices unchanged since; ss
* is ss, 1.71 V, 85 C with high passives and ff is ff, 1.89 V, -40 C with low passives, the corners
* the sign-off used until 2026-12-23), R in kohm and C1 in pF at codes 0..7:
*   ss       R  12.09 13.18 15.00 16.71 21.77 25.58 33.49 43.43
*            C1 22.46 20.59 18.10 16.23 12.48 10.61  8.11  6.24
*            C2 0.294..0.307 pF, R C1 0.2711..0.2717 us, zero 0.586..0.587 MHz at every code
*   ff       R   9.10  9.93 11.30 12.60 16.39 19.27 25.24 32.79
*            C1 17.52 16.06 14.11 12.65  9.73  8.27  6.32  4.87
*            C2 0.275..0.285 pF, R C1 0.1594..0.1596 us, zero 0.997..0.998 MHz at every code
*   ss_cold  R  11.36 12.38 14.10 15.71 20.45 24.03 31.48 40.87
*            C1 22.46 20.59 18.10 16.23 12.48 10.61  8.11  6.24
*            C2 0.293..0.306 pF, R C1 0.2549..0.2553 us, zero 0.623..0.624 MHz at every code
*   ff_hot   R   9.69 10.56 12.03 13.40 17.45 20.50 26.84 34.84
*            C1 17.52 16.06 14.11 12.65  9.73  8.27  6.33  4.87
*            C2 0.276..0.287 pF, R C1 0.1696..0.1698 us, zero 0.937..0.938 MHz at every code
* ss_cold and ff_hot are corners of today's sign-off too. At its two new corners, where the passives
* go against the devices (ss_rc_low: ss, 1.71 V, 85 C, low passives; ff_rc_high: ff, 1.89 V, -40 C,
* high passives), the model bench (`signoff sim signoff/metxpll.toml model --corner
* ss_rc_low,ff_rc_high -j 2` on commit 84b51c1; its fitted filter as tabled in the design note on
* the loop's margin and bandwidth where the devices' and the passives' corners part, section "What
* moves with what") gave R at codes 4 / 7 16.36 / 32.58 kohm, C1 at code 4 9.73 pF, C2 0.294 pF and
* the zero at 1.000 MHz at ss_rc_low, and 21.84 / 43.71 kohm, 12.48 pF, 0.310 pF and 0.584 MHz at
* ff_rc_high; with the rule's codes, crossovers 0.736..1.200 MHz and 3.155..6.368 MHz and phase
* margins down to 32.22 and 39.77 deg, outside the rows (signoff/pending: loop_bandwidth,
* phase_margin). The transistor loop (`signoff sim signoff/metxpll.toml loop --corner
* ss_rc_low,ff_rc_high -j 2`, the same commit) did not lock within the window at ss_rc_low (spread
* 248.39 ps against 20 ps over cycles 75 to 125) and locked at ff_rc_high (1.40 ps).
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
