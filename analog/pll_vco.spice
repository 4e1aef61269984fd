* pll_vco -- oscillator of metxpll: three-stage ring whose pull-downs are set by the control voltage
* (a fixed resistor, a native nfet and a standard nfet in each stage, gates at VCTRL), plain CMOS
* pull-ups, a 5-bit switched-capacitor band bank with its off plates tied, and a CMOS output stage.
*
* Topology
*
*   Ring stage k (in -> out: C -> A, A -> B, B -> C):
*
*            VDD
*             |
*           MIPk  (pfet 5.2/0.15, gate in)             pull-up: an inverter pfet, not starved
*             |
*   in ------+------ out (A, B, C) ---- band bank, output stage
*             |
*           MINk  (nfet 3.4/0.15, gate in)
*             | snk
*        +----+--------------+
*      XRNk       MNVk            MSVk
*   res_high_po  native nfet     nfet 0.47/0.5       the pull-down's starvers, in parallel:
*   0.35 x 2.65  0.58/0.5        gate VCTRL          the fixed part and the two control parts
*   (fixed)      gate VCTRL
*        +----+--------------+
*             |  (stage 1 only: MEN1, nfet 6/0.15, gate EN)
*            VSS
*
*   No bias circuit: the control devices sit in each stage with their gates on VCTRL, the fixed part
*   is a resistor, so no node is shared by the three stages but VCTRL and the rails (no bias
*   current, no bias flicker mirrored into every stage, nothing to settle after EN).
*   EN low: MEN1 opens stage 1's pull-down and MAUP pulls A to VDD: the ring stands still at full
*   CMOS levels (A high, B low, C high), OUT low, no static current.
*
*   Band bank: binary-weighted cap_mim_m3_1 from the ring nodes, each bottom plate switched to VSS by
*   an nfet MBS whose gate is the band bit (bit high = capacitor in = slower; code 0 fastest):
*     B0: 1 unit on A;  B1: 2 units on B;  B2: 4 units on C;  B3: 4 units on A and 4 on B;
*     B4: 5 units on A, 5 on B and 6 on C  (1 unit = 1.723 um x 1.723 um, 1.9 times the earlier
*     unit's area). A pfet MBT from each bottom plate to its own ring node, gate the same bit, shorts
*     the capacitor while its bit is low: an off plate then follows its node (through MBT while the
*     node is above the pfet's threshold, through the capacitor below it), holds no charge and has
*     one defined voltage, whatever the run's start (design note: the band bank's off plates tied).
*
*   Output: B -> o1 (nfet 0.84/0.15, pfet 0.84/0.15) -> OUT (nfet 1/0.15, pfet 2/0.15).
*
* Ports (blocks-and-ports order)
*   VCTRL       control voltage, 0.3 to 1.5 V; frequency rises with it. Gate load only (MNV1..3
*               0.58/0.5 and MSV1..3 0.47/0.5): no DC current, so the charge-transfer pump and filter
*               see a capacitor.
*   B4..B0      band code, full swing, B4 the MSB; a higher code is slower. Gate load only.
*   EN          enable, active high, full swing. Low: ring stopped, OUT low, no static current.
*   OUT         full-swing CMOS clock; drives pll_div's first pll_div23 CKIN, pll_outbuf IN and
*               the wire between them.
*   VDD, VSS    1.8 V +- 5 % supply and ground.
*
* Sizes and why (figures from the ring bench unless said; design note on the tuning shape)
*   The tuning shape. The loop gain goes with Kvco / f, so Kvco / f should be the same over
*     0.3..1.5 V. The pull-down current of a stage is I0 + I_c(VCTRL): XRN's fixed part and the two
*     control devices. The native nfet (sky130_fd_pr__nfet_03v3_nvt, L at its 0.5 um minimum)
*     conducts from VGS = 0 and nearly linearly in VCTRL (0.58/0.5 at VDS 0.9 V, dc: 37 / 91 / 147 uA
*     at 0.3 / 0.9 / 1.5 V at tt, 28 / 86 / 147 at ss, -40 C, 46 / 98 / 149 at ff, 85 C), so the
*     control never has a dead spot at any corner; alone it gives a Kvco / f that falls 2.2 times
*     from 0.3 to 1.5 V (its gain falls as its own and the fixed current grow). The standard nfet
*     MSV (0 / 8 / 61 uA at tt) turns on at 0.5..0.7 V and adds its square-law gain over the upper
*     half, where the native's relative gain falls: together they give Kvco / f within 1.36 to 1.48
*     times over 0.3..1.5 V in every band at every corner (table below). A low-threshold nfet in
*     MSV's place (0.56/0.7, with MIP 6/0.15, MIN 4/0.15, XRN 2.2 um) put its gain on too early
*     (most at 0.9 V) and left the top falling: 1.66 inside a band at ss_cold (ring bench).
*   XRN res_high_po 0.35 x 2.65 um (3.6 kohm at tt, 3.1..4.1 over the corners, dc): the fixed part
*     I0. Its share sets the per-band range, f(1.5 V) / f(0.3 V) = 1.25 (ff_hot) .. 1.48 (ss_cold),
*     and so Kvco / f (15..39 %/V). A resistor rather than an nfet with its gate at VDD: no gate to
*     bias, no flicker noise, and it spread the slowest band at 0.3 V less over the corners (ff_hot
*     against ss: 2.14 times against 2.28 with a 0.7/0.6 nfet; scratch runs).
*   MIN 3.4/0.15, MIP 5.2/0.15: the inverter devices at the minimum length for speed (design note
*     "Oscillator: ring devices at twice the minimum length are too slow"). The pull-up is not
*     starved: with the control on the pull-down only, a starved or weak pull-up limits the top of
*     the range and Kvco / f falls there (a fixed pfet starver 16/0.6 in series: 1.7 times and more).
*     MIN is wider than the earlier 3/0.15 so that it limits the pull-down less at the top of the
*     range (with the low-threshold variant below: MIN 3 against 5 um, window 1.49 against 1.37;
*     scratch runs at 0.1 V steps).
*   MNV 0.58/0.5, MSV 0.47/0.5: sized together with XRN and MIN for the 1650 MHz of the fastest band
*     at ss and ss_cold against the 800 MHz limit on the slowest band at ff and ff_hot (below), at
*     the least current that holds both: the cell's power goes with that current.
*   MEN1 6/0.15: stage 1's enable, wide so that its drop is small next to XRN1, MNV1 and MSV1.
*   MAUP 0.42/0.15: the minimum switch.
*   Bank MIMs: units of 1.723 um x 1.723 um; the bank is 1.9 times the earlier one, so the ratio of
*     the slowest to the fastest band is larger (3.1..4.2 over the corners at 0.3 V) and makes up for
*     the narrower per-band range, which the flat Kvco / f sets. Switches MBS 1.3 times the earlier
*     widths (0.546 um for B0, then 0.78, 1.56, 1.95, 2.34 um): on-resistance times capacitance about
*     15 ps; small switches keep the off-state load low. MBT 0.42/0.15, the minimum pfet: the ties
*     cost about 8 % of the fastest band's speed (their junctions on the ring nodes; scratch run on
*     the earlier cell, code 0 at 0.3 V: 1270 against 1398 MHz).
*   Output stage: o1 0.84/0.84 (small, so B carries little extra load; its nfet as wide as its pfet
*     puts its threshold below the ring's); OUT 1/2 drives the divider's first CKIN, the buffer's
*     NAND and 5 fF of wire.
*
* Estimated wire loads: 2 fF on the ring nodes, 1 fF on o1 and OUT's local part, 0.5 fF on short
*   local nets (sn1..3, se1) and on each bank plate.
*
* Measured (schematic, junction areas and estimated wire loads included; ring bench,
* `signoff sim signoff/metxpll.toml ring --corner C` for C = tt, ss, ff, ss_cold, ff_hot, with its
* real loads: pll_outbuf with pll_bias, 5 fF wire, 40 fF on OUTP and OUTN, and pll_div's front (its
* first stage and the FB inverters, the later stages as their load) in the fine deck at 0.05 V
* steps, whose points give every row below; the whole pll_div at N = 20 in one more run, for the
* block powers near 1 GHz and the EN-low state. Figures of the sign-off run of `.ci/run` on a clean
* clone (every row met at the five corners; the ring bench's code and this cell unchanged since).)
*   corner            coverage  overlap  f(code 0,  f(code 31, Kvco/f     Kvco/f spread  VCO power near 1 GHz
*                     margin    min      1.5 V)     0.3 V)     %/V        in band/corner (bench point)
*   tt 1.8V 25C       11.4 %    66.9 %   2206 MHz   457 MHz    20.5..30.0  1.36 / 1.46   0.483 mW (code 9, 0.3 V)
*   ss 1.71V 85C      10.8 %    58.4 %   1702 MHz   331 MHz    17.1..26.7  1.40 / 1.55   0.471 mW (code 9, 1.5 V)
*   ff 1.89V -40C     15.4 %    73.3 %   2955 MHz   648 MHz    22.4..34.7  1.45 / 1.55   0.893 mW (code 27, 1.5 V)
*   ss_cold 1.71V -40C 16.3 %   77.9 %   1733 MHz   286 MHz    25.2..38.5  1.48 / 1.53   0.467 mW (code 8, 1.5 V)
*   ff_hot 1.89V 85C  10.8 %    55.4 %   2787 MHz   713 MHz    15.1..23.3  1.40 / 1.55   0.711 mW (code 18, 0.3 V)
*   (coverage margin: pllmeas.coverage_margin_pct, targets 800..1100 MHz in 50 MHz steps; overlap:
*   pllmeas.overlap_min_pct over adjacent codes; Kvco / f: at 0.05 V steps of every band, the
*   bench's kf_min_pct_per_v..kf_max_pct_per_v, kf_spread (largest max / min inside one band over
*   0.3..1.5 V) and kf_corner_spread (max / min over every band); nonmonotonic_bands = 0 at every
*   corner. The goal of 1.3 inside a band is not met: 1.36..1.48. The bench's point nearest 1 GHz
*   moves with the grid: at tt it is code 9 at 0.3 V, the cheapest end of a band.)
*   Since pll_div's clock input is its hold cell (pll_divhold: 6.10 um of gate on OUT in place of
*   X1's 7.36 um), the ring bench at tt (`signoff sim signoff/metxpll.toml ring --corner tt` on
*   56c7001; the other corners not rerun): coverage margin 11.365 % (11.36 in the table's run),
*   least overlap 66.913 % (66.91), f(code 0, 1.5 V) 2206 MHz and f(code 31, 0.3 V) 457 MHz as
*   before, Kvco / f 20.5..30.0 %/V, the oscillator's power at its point nearest 1 GHz 0.477 mW
*   (0.483): OUT's load moves OUT's own edges, not the ring's frequency (OUT is an output stage
*   behind the ring). With the 33-device hold cell (5.04 um of gate on OUT), in the sign-off run of
*   14205cc: coverage margin 11.366 / 10.741 / 15.399 / 16.309 / 10.835 % and least overlap 66.917 /
*   58.484 / 73.245 / 78.000 / 55.463 % at tt / ss / ff / ss_cold / ff_hot.
*   EN low (operating point, code 0, 0.3 V): OUT below 0.1 mV and oscillator supply current
*   0.0162 uA (tt), 0.0168 (ss), 0.0164 (ff), 0.0145 (ss_cold), 0.243 uA (ff_hot, leakage).
*   Start: latest first OUT edge after EN rises (startup_max_ns) 0.75 / 1.21 / 0.57 / 1.87 / 0.55 ns
*   (tt / ss / ff / ss_cold / ff_hot).
*   VCO power at fixed points (scratch runs of the ring bench's row deck, tt), mW at MHz:
*     code 14: 0.464 at 773 (0.3 V), 0.645 at 1051 (1.5 V); code 10: 0.481 at 967, 0.664 at 1323.
*     (The earlier cell: code 8, 0.3 V: 0.454 at 984; code 21, 1.5 V: 0.596 at 1000; about
*     0.03 mW less at the same frequency and end of a band.)
*   Settling after EN (scratch runs of the ring bench's row deck carried to the 25th rising edge):
*   frequency of edges 5..10 against edges 20..25, code 31 / code 0 at 0.3 and 1.5 V:
*   tt +0.06 / -0.02 / -0.06 / +0.01 %, ss_cold +0.02 / +0.04 / +0.11 / +0.07 % (the whole
*   divider's pattern is of this size; the cell has no bias node to settle).
*   Tuning at tt, MHz at VCTRL = 0.3 / 1.5 V, and Kvco / f over 0.3..1.5 V, %/V:
*     code  0:  1658 /  2209, 20.5..27.4;   code  1:  1560 /  2084, 20.7..27.8
*     code  2:  1469 /  1980, 21.2..28.5;   code  3:  1384 /  1867, 21.4..28.7
*     code  4:  1295 /  1755, 21.6..29.2;   code  5:  1218 /  1650, 21.7..29.1
*     code  6:  1154 /  1568, 21.9..29.4;   code  7:  1088 /  1477, 21.7..29.2
*     code  8:  1039 /  1415, 22.0..29.6;   code  9:   998 /  1360, 22.0..29.6
*     code 10:   968 /  1323, 22.3..30.0;   code 11:   931 /  1272, 22.3..29.9
*     code 12:   832 /  1130, 21.8..29.4;   code 13:   803 /  1091, 21.9..29.4
*     code 14:   773 /  1052, 21.9..29.4;   code 15:   748 /  1016, 21.8..29.4
*     code 16:   704 /   956, 21.8..29.4;   code 17:   682 /   927, 21.7..29.5
*     code 18:   660 /   896, 21.9..29.6;   code 19:   640 /   870, 21.8..29.5
*     code 20:   621 /   846, 21.8..29.5;   code 21:   603 /   820, 21.9..29.7
*     code 22:   585 /   795, 21.9..29.4;   code 23:   568 /   772, 21.9..29.5
*     code 24:   546 /   742, 21.9..29.3;   code 25:   534 /   725, 21.9..29.3
*     code 26:   521 /   708, 21.9..29.5;   code 27:   509 /   692, 21.8..29.3
*     code 28:   489 /   663, 21.7..29.3;   code 29:   478 /   648, 21.8..29.2
*     code 30:   466 /   633, 21.7..29.3;   code 31:   457 /   620, 21.7..29.3
*   ss: code 0 1329..1704, code 15 554..726, code 16 524..686, code 31 331..432 MHz (0.3..1.5 V)
*   ff: code 0 2128..2958, code 15 1036..1469, code 16 970..1376, code 31 648..918 MHz (0.3..1.5 V)
*   ss_cold: code 0 1189..1735, code 15 476..707, code 16 452..671, code 31 286..423 MHz (0.3..1.5 V)
*   ff_hot: code 0 2240..2789, code 15 1138..1447, code 16 1064..1352, code 31 713..905 MHz (0.3..1.5 V)
*
* In the loop (the loop bench from the preset, `make loop-sweep` on a clean copy of d543087, tt,
*   N = 20, band 12, locked at 1.035 V; pll_pfdcp extracted): the oscillator in the run against its
*   tuning points at the same VCTRL, vco_scale, 0.99975 before the release (0.99941 to 1.00010
*   over N = 16..22); its power in lock 0.569 mW, the loop's 1.600 mW (0.525..0.569 and
*   1.487..1.610 mW over N = 16..22).
*
* Jitter budget (an estimate, budget/jitter.py run by the model bench,
* `signoff sim signoff/metxpll.toml model --corner tt` and `--corner ss_cold` on a clean copy of
* d543087, schematic, pll_pfdcp extracted; worst N): tt 2.873 ps (N = 21), ss_cold 2.960 ps (N = 20)
* (an earlier model bench run of this cell, on an earlier loop, read 4.42 and 4.29 ps; the cell
* before this one 6.59 and 11.57). Largest at tt, N = 21: the ring's MIN 1.89 ps,
* MIP 1.20, XRN 0.92, MNV 0.89, the filter's R 0.73; at ss_cold, N = 20: MIN 1.99, MIP 1.12, MNV
* 1.07, XRN 0.94, the filter's R 0.77.
*
* Range left for an extracted ring (arithmetic on the ring bench's schematic figures above: an
* extracted ring runs at a fraction k = 0.45..0.8 of the schematic's speed, and a uniform k scales
* every band alike, so the overlap between bands is kept and only the ends move):
*   The top target, 1100 MHz (N = 22), needs the fastest band at 1.5 V to reach it: it is covered
*   down to k = 1100 / f(code 0, 1.5 V) = 0.50 at tt, 0.65 at ss, 0.37 at ff, 0.63 at ss_cold and
*   0.39 at ff_hot (the earlier cell: 0.51, 0.67, 0.37, 0.69, 0.40). The bottom target, 800 MHz,
*   stays covered at every k, since the slowest band at 0.3 V (457, 331, 648, 286, 713 MHz) only
*   moves down. So a drawn ring at 2/3 of the schematic holds N = 22 at every corner, and one at
*   0.55 holds it at tt, ff and ff_hot, N <= 18 at ss (937 MHz) and N <= 19 at ss_cold (954 MHz).
*
.subckt pll_vco VCTRL B4 B3 B2 B1 B0 EN OUT VDD VSS
* ring stage 1: C -> A, its pull-down through MEN1
XMIP1 A C VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMIN1 A C sn1 VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XRN1 sn1 se1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.65
XMNV1 sn1 VCTRL se1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.58 l=0.5 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
XMSV1 sn1 VCTRL se1 VSS sky130_fd_pr__nfet_01v8 w=0.47 l=0.5 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
* ring stage 2: A -> B
XMIP2 B A VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMIN2 B A sn2 VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XRN2 sn2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2.65
XMNV2 sn2 VCTRL VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.58 l=0.5 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
XMSV2 sn2 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=0.5 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
* ring stage 3: B -> C
XMIP3 C B VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMIN3 C B sn3 VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XRN3 sn3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2.65
XMNV3 sn3 VCTRL VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.58 l=0.5 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
XMSV3 sn3 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=0.5 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
* enable: stage 1's pull-down switch; A held at VDD while EN is low
XMEN1 se1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMAUP A EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* band bank: bit B0 on A, B1 on B, B2 on C, B3 on A and B, B4 on A, B and C; MBS puts the bottom
* plate at VSS (bit high, capacitor in), MBT shorts it to its ring node (bit low, out)
XCB0 A cb0 sky130_fd_pr__cap_mim_m3_1 w=1.723 l=1.723
XMBS0 cb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.546 l=0.15 ad=0.1583 as=0.1583 pd=1.672 ps=1.672
XMBT0 cb0 B0 A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_cb0 cb0 VSS 0.5f
XCB1 B cb1 sky130_fd_pr__cap_mim_m3_1 w=2.522 l=2.522
XMBS1 cb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
XMBT1 cb1 B1 B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_cb1 cb1 VSS 0.5f
XCB2 C cb2 sky130_fd_pr__cap_mim_m3_1 w=3.653 l=3.653
XMBS2 cb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
XMBT2 cb2 B2 C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_cb2 cb2 VSS 0.5f
XCB3 A cb3 sky130_fd_pr__cap_mim_m3_1 w=3.653 l=3.653
XMBS3 cb3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
XMBT3 cb3 B3 A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_cb3 cb3 VSS 0.5f
XCB4 B cb4 sky130_fd_pr__cap_mim_m3_1 w=3.653 l=3.653
XMBS4 cb4 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
XMBT4 cb4 B3 B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_cb4 cb4 VSS 0.5f
XCB5 A cb5 sky130_fd_pr__cap_mim_m3_1 w=4.108 l=4.108
XMBS5 cb5 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XMBT5 cb5 B4 A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_cb5 cb5 VSS 0.5f
XCB6 B cb6 sky130_fd_pr__cap_mim_m3_1 w=4.108 l=4.108
XMBS6 cb6 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XMBT6 cb6 B4 B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_cb6 cb6 VSS 0.5f
XCB7 C cb7 sky130_fd_pr__cap_mim_m3_1 w=4.521 l=4.521
XMBS7 cb7 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.34 l=0.15 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
XMBT7 cb7 B4 C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_cb7 cb7 VSS 0.5f
* output stage: B -> o1 -> OUT
XMO1N o1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO1P o1 B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO2N OUT o1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2P OUT o1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire loads
Cw_A A VSS 2f
Cw_B B VSS 2f
Cw_C C VSS 2f
Cw_o1 o1 VSS 1f
Cw_OUT OUT VSS 1f
Cw_se1 se1 VSS 0.5f
Cw_sn1 sn1 VSS 0.5f
Cw_sn2 sn2 VSS 0.5f
Cw_sn3 sn3 VSS 0.5f
.ends pll_vco
