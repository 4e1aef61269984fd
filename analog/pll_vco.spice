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
*   res_high_po  native nfet     nfet 1.03/0.5       the pull-down's starvers, in parallel:
*   0.35 x 1.23  1.255/0.5       gate VCTRL          the fixed part and the two control parts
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
*     B0: XCB0 on A (2.095 um square);  B1: XCB1 on B (2.92);  B2: XCB2 on C (two 2.87 um MIMs);
*     B3: XCB3, XCB4, XCB8 on A, B and C (3.28 each);
*     B4: XCB5, XCB6, XCB7 on A, B and C (three 2.57 um MIMs each),
*   each capacitor on its own switch pair, its MIMs in parallel on one bottom plate (m = 2 or 3),
*   sides on the kit's 5 nm grid. B3 and B4, the large bits, stand in three equal parts on the
*   three nodes, so that the ring's load stays balanced from any code to any other (node shares,
*   below); B4's and B2's capacitors are several small MIMs so that their plate edge keeps pace
*   with the smaller bits' over the kit's MIM corners (design note "Oscillator: the band bank's
*   uneven steps"). A pfet MBT from each bottom plate to its own ring node, gate the same bit,
*   shorts the capacitor while its bit is low: an off plate then follows its node (through MBT
*   while the node is above the pfet's threshold, through the capacitor below it), holds no charge
*   and has one defined voltage, whatever the run's start (design note: the band bank's off plates
*   tied).
*
*   Output: B -> o1 (nfet 0.84/0.15, pfet 0.84/0.15) -> OUT (nfet 1/0.15, pfet 2/0.15).
*
* Ports (blocks-and-ports order)
*   VCTRL       control voltage, 0.3 to 1.5 V; frequency rises with it. Gate load only (MNV1..3
*               1.255/0.5 and MSV1..3 1.03/0.5): no DC current, so the charge-transfer pump and
*               filter see a capacitor.
*   B4..B0      band code, full swing, B4 the MSB; a higher code is slower. Gate load only.
*   EN          enable, active high, full swing. Low: ring stopped, OUT low, no static current.
*   OUT         full-swing CMOS clock; drives pll_div's first pll_div23 CKIN, pll_outbuf IN and
*               the wire between them.
*   VDD, VSS    1.8 V +- 5 % supply and ground.
*
* Sizes and why (figures from the ring bench on the extracted layout unless said; design notes on
* the tuning shape and on the drawn oscillator's drawings)
*   The tuning shape. The loop gain goes with Kvco / f, so Kvco / f should be the same over
*     0.3..1.5 V. The pull-down current of a stage is I0 + I_c(VCTRL): XRN's fixed part and the two
*     control devices. The native nfet (sky130_fd_pr__nfet_03v3_nvt, L at its 0.5 um minimum)
*     conducts from VGS = 0 and nearly linearly in VCTRL (at 0.58/0.5 and VDS 0.9 V, dc: 37 / 91 /
*     147 uA at 0.3 / 0.9 / 1.5 V at tt, 28 / 86 / 147 at ss, -40 C, 46 / 98 / 149 at ff, 85 C), so
*     the control never has a dead spot at any corner; alone it gives a Kvco / f that falls 2.2
*     times from 0.3 to 1.5 V (its gain falls as its own and the fixed current grow). The standard
*     nfet MSV turns on at 0.5..0.7 V and adds its square-law gain over the upper half, where the
*     native's relative gain falls: together they give Kvco / f within 1.58 to 2.46 times over
*     0.3..1.5 V inside a band (table below; 1.36..1.48 on the first schematic cell, whose
*     starvers were 0.69 times these). A low-threshold nfet in MSV's place (0.56/0.7, with
*     MIP 6/0.15, MIN 4/0.15, XRN 2.2 um) put its gain on too early (most at 0.9 V) and left the top
*     falling: 1.66 inside a band at ss_cold (ring bench, schematic).
*   XRN res_high_po 0.35 x 1.23 um: the fixed part I0. Its share sets the per-band range, f(1.5 V)
*     / f(0.3 V) = 1.23..1.26 (ff_hot) .. 1.47..1.49 (ss_cold) over the bands, and so Kvco / f
*     (13..44 %/V). A resistor rather than an nfet with its gate at VDD: no gate to bias, no flicker
*     noise, and it spread the slowest band at 0.3 V less over the corners (ff_hot against ss: 2.14
*     times against 2.28 with a 0.7/0.6 nfet; scratch runs on the schematic).
*   MIN 3.4/0.15, MIP 5.2/0.15: the inverter devices at the minimum length for speed (design note
*     "Oscillator: ring devices at twice the minimum length are too slow"). The pull-up is not
*     starved: with the control on the pull-down only, a starved or weak pull-up limits the top of
*     the range and Kvco / f falls there (a fixed pfet starver 16/0.6 in series: 1.7 times and more).
*     MIN is wider than the earlier 3/0.15 so that it limits the pull-down less at the top of the
*     range (with the low-threshold variant above: MIN 3 against 5 um, window 1.49 against 1.37;
*     scratch runs at 0.1 V steps). Drawn as two fingers each (2 x 2.6 and 2 x 1.7 um, the node on
*     the shared drain).
*   MNV 1.255/0.5, MSV 1.03/0.5, XRN 1.23 um: the three parts of the pull-down current, sized with
*     the bank on the extraction (design note on the drawn oscillator's drawings). The drawing slows
*     the fastest band most (its load is the ring's own devices and wiring, and every off plate's
*     wiring; the slowest band's is mostly the MIMs), so it shrinks the bank's range, and the logic
*     searches the bands at the preset VPRE (0.83..0.95 V over the corners): the fastest band at
*     VPRE has to reach N = 22's 1100 MHz at ss and ss_cold (else the search ends in a calibration
*     failure) and the slowest stay near 800 MHz at ff and ff_hot, with the bands between within a
*     few % of every N. The schematic's first sizes (MNV 0.58, MSV 0.47, XRN 2.65 um, unit 1.725 um)
*     missed band_coverage at ss and ss_cold on the extraction; 1.44 times the current met both rows
*     but left the fastest band at VPRE at 1055 and 988 MHz at ss and ss_cold; the bank 1.3 times
*     larger (unit 1.965 um) and 1.17 times more current, 1097 and 1044; these (2.1 times the first
*     current), 1179 and 1139 MHz, with the slowest band at VPRE 788 (ff) and 791 MHz (ff_hot)
*     (MNV 1.22, MSV 1.0, XRN 1.26 um). The present bank (design note "Oscillator: the band
*     bank's uneven steps") hangs more wiring on the nodes (a ninth capacitor, taller columns) and
*     ran the fastest band at VPRE at 1095 MHz at ss_cold; the starvers 1.03 times wider (these
*     sizes): 1139 and 1103 MHz at ss and ss_cold, the slowest band at VPRE 772 (ff) and 774 MHz
*     (ff_hot).
*   MEN1 6/0.15: stage 1's enable, wide so that its drop is small next to XRN1, MNV1 and MSV1;
*     drawn as three fingers of 2 um.
*   MAUP 0.42/0.15: the minimum switch.
*   Bank MIMs and the ring nodes' shares. Each ring node's share, measured on the extraction of
*     the drawing before this bank (B0 1 unit on A, B1 2 on B, B2 4 on C, B3 4 on A and 4 on B, B4
*     5 on A, 5 on B and 6 on C; unit 1.965 um): a scratch deck of the ring bench's fine deck and
*     loads with one 10 fF capacitor added from A, B or C to VSS, the code and VCTRL held, the
*     frequency from OUT's 4th to 16th rising crossing (ngspice, one deck a corner, each probe
*     against the same deck without it):
*     corner    code  VCTRL  f (MHz)  dT/dC ps/fF A / B / C   df/f %/fF A / B / C
*     tt           0  0.300   1326    5.95 / 5.48 / 6.16      -0.731 / -0.678 / -0.755
*     tt           0  0.892   1530    5.10 / 4.69 / 5.28      -0.724 / -0.669 / -0.747
*     tt           4  0.300   1101    6.99 / 6.31 / 4.92      -0.714 / -0.650 / -0.514
*     tt           8  0.300    930    5.84 / 4.93 / 8.11      -0.516 / -0.439 / -0.702
*     tt          12  0.300    777    6.23 / 5.82 / 6.27      -0.462 / -0.433 / -0.465
*     tt          31  0.300    476    6.28 / 5.74 / 6.19      -0.290 / -0.266 / -0.286
*     tt          31  0.892    555    5.43 / 4.94 / 5.34      -0.292 / -0.267 / -0.288
*     ss_cold      0  0.300    948    8.20 / 7.65 / 8.35      -0.721 / -0.676 / -0.733
*     ss_cold      0  0.834   1142    6.80 / 6.31 / 6.90      -0.721 / -0.672 / -0.731
*     ss_cold      4  0.300    759    9.42 / 8.55 / 6.94      -0.667 / -0.610 / -0.500
*     ss_cold      8  0.300    623    8.08 / 7.01 / 10.44     -0.479 / -0.418 / -0.611
*     ss_cold     12  0.300    516    8.46 / 7.99 / 8.40      -0.418 / -0.396 / -0.415
*     ss_cold     31  0.300    305    8.51 / 7.92 / 8.34      -0.253 / -0.236 / -0.248
*     ff_hot       0  0.300   1746    4.56 / 4.16 / 4.80      -0.737 / -0.677 / -0.773
*     ff_hot       0  0.948   1949    4.02 / 3.66 / 4.24      -0.727 / -0.666 / -0.763
*     ff_hot       4  0.300   1496    5.39 / 4.89 / 3.79      -0.746 / -0.682 / -0.537
*     ff_hot       8  0.300   1302    4.49 / 3.75 / 6.50      -0.552 / -0.466 / -0.780
*     ff_hot      12  0.300   1103    4.85 / 4.49 / 4.97      -0.508 / -0.472 / -0.520
*     ff_hot      31  0.300    701    4.91 / 4.42 / 4.87      -0.333 / -0.300 / -0.330
*     (codes 4, 8 and 12 at VPRE: the same ratios within 2 %.) Where the three nodes carry the same
*     load (codes 0, 12 and 31) their shares agree within 9 % at every corner, B the lowest (it also
*     drives the output stage), and the period grows by the same ps per fF within 6 % at codes 0, 12
*     and 31: the ring is nearly linear in a balanced load. A node's share falls as its own load
*     grows and rises with the others': at code 4 (4 units on C alone) C's share is 0.70 of A's, at
*     code 8 (4 units on A and on B, none on C) 1.39 of A's. A bit on one or two nodes therefore
*     weighs more or less as the other bits come and go (B2, on C alone, weighed 154 ps at tt with
*     B3 out and 212..230 with B3 in, so that step 11 -> 12 was 3 to 4 times its neighbours). Hence
*     B3 and B4 in equal thirds; B0..B2 stay on one node each, the largest of them (B2, 4 of 31)
*     moving a neighbour's share by about 17 %.
*     The sizes: B0 2.095 um, B1 2.92, B2 2 x 2.87, B3 3.28 a node, B4 3 x 2.57 a node, the fourth
*     drawing of this bank, each trimmed on the ring run of the one before (a replay of that run's
*     periods with each bit's change in MIM, at the measured ps per fF; design note). A bit's
*     weight is its MIM less the wiring its off plate hangs on its node (2 to 4 fF a plate), and
*     the kit's MIM corners move the MIM's area and its edge (dw) but not the wiring, so a
*     capacitor of several MIMs tracks the small ones over the corners. Two plates of one node's
*     column couple through their risers, which run side by side (0.8 to 1.1 fF): the coupling
*     loads an off plate only while the other bit is in, so each bit's weight still depends on the
*     others', and the largest ratio of two adjacent steps stays 1.75 to 1.92 (goal 1.5; design
*     note). The fastest to the slowest band at 0.3 V: 2.45 (ff_hot) .. 3.14 (ss_cold). Switches
*     MBS 0.55 um for B0, 0.78 B1, 1.56 B2, 1.0 for each third of B3 and 2.08 for each of B4:
*     on-resistance times capacitance about 20 ps; small switches keep the off-state load low.
*     MBT 0.42/0.15, the minimum pfet: the ties cost about 8 % of the fastest band's speed (their
*     junctions on the ring nodes; scratch run on an earlier cell, code 0 at 0.3 V: 1270 against
*     1398 MHz).
*   Output stage: o1 0.84/0.84 (small, so B carries little extra load; its nfet as wide as its pfet
*     puts its threshold below the ring's); OUT 1/2 drives the divider's first CKIN, the buffer's
*     NAND and 5 fF of wire.
*
* Layout: layout/pll_vco.py (38.72 x 51.22 um, 1983 um^2 with its guard ring; DRC in the kit's
*   KLayout deck and in Magic, LVS in netgen: `signoff run signoff/pll_vco.toml`). The three stages
*   side by side (MIP1..3 over MIN1..3), A's switches left of them, the output stage, C's and B's
*   switches right; each node's capacitors stacked in a column over its switches, each plate left
*   of its own riser so that the risers of the capacitors above it pass beside it, the MIMs of one
*   capacitor 0.84 um apart on one bottom plate; each tie pfet over its switch, one met2 riser from
*   the switch through the tie to the capacitor's plate; the band bits' jumpers at MEN1's lanes,
*   away from the risers; the starvers left with the resistors standing under them; the native
*   nfets in their own thick-oxide islands. In each channel the three nodes' tracks are made as
*   long as the longest.
*   Extracted wiring (capacitance only, `signoff run signoff/pll_vco.toml --only lock,drc,lvs,pex`,
*   every other net counted): A 14.6, B 17.0, C 17.7 fF (B, the middle track in both channels,
*   couples to A and C: 2.1 and 3.1 fF), the bottom plates' nets 5.2..7.9 fF (6.7 fF of it to the
*   bit lines in all), sn1..3 5.8..6.7, se1 4.6, o1 3.3, OUT 3.3 fF. The schematic has no wire
*   loads: every bench simulates the extraction.
*
* Measured (extracted layout, capacitance only; ring bench,
* `signoff sim signoff/pll_vco.toml ring --corner tt,ss,ff,ss_cold,ff_hot -j 4` on the working tree
* of 2026-12-22 with this cell, with its real loads as their schematics: pll_outbuf with pll_bias,
* 5 fF wire, 40 fF on OUTP and OUTN, and pll_div's front (its first stage and the FB inverters, the
* later stages as their load) in the fine deck at 0.05 V steps, whose points give every row below;
* the whole pll_div at N = 20 in one more run, for the block powers near 1 GHz and the EN-low state)
*   corner             coverage  overlap  f(code 0,  f(code 31, Kvco/f     Kvco/f spread  VCO power near 1 GHz
*                      margin    min      1.5 V)     0.3 V)     %/V        in band/corner (bench point)
*   tt 1.8V 25C        12.6 %    83.1 %   1696 MHz   459 MHz    16.0..30.0  1.77 / 1.88   0.853 mW (code 13, 1.5 V)
*   ss 1.71V 85C       10.8 %    78.2 %   1300 MHz   331 MHz    14.0..27.4  1.79 / 1.96   0.625 mW (code 6, 1.5 V)
*   ff 1.89V -40C      15.9 %    85.8 %   2235 MHz   639 MHz    17.9..34.3  1.81 / 1.92   1.161 mW (code 26, 1.5 V)
*   ss_cold 1.71V -40C 16.9 %    84.9 %   1343 MHz   291 MHz    18.1..45.1  2.46 / 2.50   0.630 mW (code 6, 1.5 V)
*   ff_hot 1.89V 85C    9.6 %    76.6 %   2062 MHz   685 MHz    12.8..22.4  1.58 / 1.75   0.912 mW (code 15, 0.3 V)
*   (coverage margin: pllmeas.coverage_margin_pct, targets 800..1100 MHz in 50 MHz steps; overlap:
*   pllmeas.overlap_min_pct over adjacent codes; Kvco / f: at 0.05 V steps of every band, the
*   bench's kf_min_pct_per_v..kf_max_pct_per_v, kf_spread (largest max / min inside one band over
*   0.3..1.5 V) and kf_corner_spread (max / min over every band); nonmonotonic_bands = 0 at every
*   corner. The goal of 1.3 inside a band is not met: 1.58..2.46. The bench's point nearest 1 GHz
*   moves with the grid.)
*   Band steps (f(k + 1) / f(k) - 1 of the same run's points, read at 0.3 V and at the preset VPRE,
*   each band there interpolated between its 0.05 V points): -1.75 to -6.73 %, the largest ratio of
*   two adjacent steps 1.80 / 1.87 / 1.87 / 1.85 / 1.92 at 0.3 V and 1.75 / 1.79 / 1.81 / 1.75 /
*   1.88 at VPRE (tt / ss / ff / ss_cold / ff_hot; 3.68 / 3.39 / 4.25 / 2.73 / 4.82 with the bank
*   before); the nearest band to N x 50 MHz at VPRE within 2.62 / 2.08 / 1.11 / 2.83 / 1.21 % of
*   every N from 16 to 22 (4.74 / 2.92 / 1.33 / 2.60 / 1.92 % before). The fastest band at VPRE
*   1475 / 1139 / 1924 / 1103 / 1875 MHz, the slowest 536 / 375 / 772 / 353 / 774 MHz. Every step
*   and release by corner and N: design note "Oscillator: the band bank's uneven steps".
*   EN low (operating point, code 0, 0.3 V): OUT below 0.1 mV and oscillator supply current
*   0.0212 uA (tt), 0.0224 (ss), 0.0212 (ff), 0.0188 (ss_cold), 0.303 uA (ff_hot, leakage).
*   Start: latest first OUT edge after EN rises (startup_max_ns) 0.71 / 0.87 / 0.59 / 1.02 / 0.57 ns
*   (tt / ss / ff / ss_cold / ff_hot).
*   Tuning at tt, MHz at VCTRL = 0.3 / 1.5 V, and Kvco / f over 0.3..1.5 V, %/V:
*     code  0:  1277 /  1696, 16.0..27.6;   code  1:  1209 /  1616, 16.2..28.1
*     code  2:  1167 /  1565, 16.4..28.6;   code  3:  1105 /  1488, 16.6..28.8
*     code  4:  1071 /  1441, 16.6..29.0;   code  5:  1011 /  1366, 16.7..29.3
*     code  6:   977 /  1322, 16.9..29.4;   code  7:   924 /  1252, 17.1..29.7
*     code  8:   871 /  1182, 17.3..29.7;   code  9:   840 /  1140, 17.0..29.7
*     code 10:   815 /  1108, 17.3..29.9;   code 11:   787 /  1069, 17.2..29.8
*     code 12:   762 /  1036, 17.3..30.0;   code 13:   736 /  1000, 17.1..30.0
*     code 14:   714 /   972, 17.1..30.0;   code 15:   690 /   938, 17.1..29.9
*     code 16:   667 /   904, 16.9..29.6;   code 17:   646 /   876, 17.0..29.6
*     code 18:   630 /   855, 16.9..29.7;   code 19:   611 /   829, 17.1..29.8
*     code 20:   596 /   810, 17.1..29.9;   code 21:   579 /   785, 17.2..29.7
*     code 22:   564 /   767, 17.1..29.9;   code 23:   547 /   743, 17.1..29.8
*     code 24:   535 /   727, 16.9..29.9;   code 25:   524 /   710, 17.0..29.8
*     code 26:   513 /   696, 16.9..29.9;   code 27:   501 /   680, 17.1..29.9
*     code 28:   489 /   664, 17.0..29.9;   code 29:   479 /   651, 17.0..29.9
*     code 30:   469 /   636, 17.0..29.9;   code 31:   459 /   623, 17.1..29.8
*
* The extraction factor (of the drawing and bank before the design note on the band bank's uneven
* steps, with MNV 1.22, MSV 1.0 and XRN 1.26 um; not rerun on this cell): the extracted ring's
* frequency over that schematic's (no wire loads) at
* the same band, control voltage and corner, the ring bench's points (`make vco-factor` runs the
* ring bench on the schematic, through a configuration generated under build/ with the layout key
* emptied, and on the extraction, at the five corners; these from such runs on the working tree of
* 2026-12-21 with this cell, the extraction's being the table's above; scripts/vco_factor.py,
* docs/vco-extraction.md). The drawing slows the fastest band (code 0) to 0.51..0.54 of the
* schematic and the slowest (code 31) to 0.81..0.87: the schematic alone, with no wire loads, would
* miss band_coverage at ff_hot (its slowest band 855 MHz at 0.3 V).
* extraction factor f(extracted) / f(schematic), ring bench; ssc ss_cold, ffh ff_hot
*  code  tt.3 tt1.5  ss.3 ss1.5  ff.3 ff1.5 ssc.3 ssc1.5 ffh.3 ffh1.5
*     0 0.536 0.530 0.537 0.531 0.523 0.514 0.521  0.516 0.539  0.529
*     1 0.559 0.548 0.559 0.547 0.544 0.531 0.550  0.540 0.556  0.543
*     2 0.563 0.549 0.560 0.544 0.550 0.535 0.561  0.546 0.557  0.541
*     3 0.589 0.572 0.587 0.566 0.573 0.555 0.592  0.574 0.577  0.559
*     4 0.585 0.569 0.584 0.567 0.570 0.552 0.590  0.575 0.571  0.553
*     5 0.616 0.597 0.618 0.595 0.597 0.577 0.625  0.608 0.596  0.576
*     6 0.621 0.601 0.621 0.598 0.603 0.583 0.633  0.615 0.599  0.578
*     7 0.653 0.634 0.659 0.635 0.630 0.609 0.667  0.649 0.626  0.605
*     8 0.646 0.626 0.649 0.625 0.625 0.604 0.661  0.645 0.619  0.595
*     9 0.664 0.643 0.668 0.644 0.641 0.619 0.682  0.666 0.633  0.609
*    10 0.662 0.642 0.664 0.641 0.641 0.619 0.680  0.666 0.631  0.608
*    11 0.681 0.660 0.684 0.661 0.657 0.635 0.701  0.686 0.647  0.623
*    12 0.714 0.698 0.725 0.707 0.686 0.667 0.728  0.716 0.681  0.661
*    13 0.730 0.714 0.742 0.725 0.701 0.681 0.745  0.733 0.696  0.676
*    14 0.736 0.721 0.748 0.731 0.707 0.688 0.752  0.740 0.701  0.682
*    15 0.753 0.737 0.766 0.749 0.722 0.703 0.768  0.756 0.717  0.697
*    16 0.752 0.737 0.763 0.749 0.722 0.704 0.765  0.754 0.717  0.699
*    17 0.765 0.750 0.778 0.763 0.735 0.716 0.779  0.767 0.731  0.711
*    18 0.769 0.755 0.781 0.767 0.739 0.720 0.782  0.771 0.734  0.716
*    19 0.782 0.768 0.795 0.782 0.751 0.732 0.795  0.785 0.747  0.729
*    20 0.778 0.763 0.789 0.775 0.747 0.728 0.793  0.781 0.741  0.723
*    21 0.791 0.777 0.803 0.790 0.760 0.741 0.805  0.794 0.755  0.736
*    22 0.793 0.781 0.806 0.793 0.763 0.745 0.807  0.798 0.757  0.741
*    23 0.807 0.794 0.820 0.808 0.775 0.757 0.821  0.811 0.771  0.754
*    24 0.806 0.795 0.819 0.807 0.775 0.758 0.820  0.810 0.771  0.755
*    25 0.818 0.805 0.830 0.818 0.786 0.768 0.830  0.821 0.782  0.766
*    26 0.820 0.808 0.832 0.820 0.788 0.771 0.833  0.823 0.784  0.768
*    27 0.831 0.819 0.843 0.831 0.800 0.782 0.844  0.834 0.795  0.779
*    28 0.830 0.819 0.842 0.831 0.798 0.783 0.841  0.833 0.795  0.781
*    29 0.840 0.830 0.852 0.842 0.809 0.793 0.851  0.843 0.805  0.791
*    30 0.843 0.832 0.855 0.845 0.812 0.796 0.853  0.846 0.807  0.794
*    31 0.854 0.843 0.866 0.855 0.822 0.806 0.864  0.855 0.819  0.805
* least 0.536 0.530 0.537 0.531 0.523 0.514 0.521  0.516 0.539  0.529
*  most 0.854 0.843 0.866 0.855 0.822 0.806 0.864  0.855 0.819  0.805
*
.subckt pll_vco VCTRL B4 B3 B2 B1 B0 EN OUT VDD VSS
* ring stage 1: C -> A, its pull-down through MEN1
XMIP1 A C VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMIN1 A C sn1 VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XRN1 sn1 se1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.23
XMNV1 sn1 VCTRL se1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.255 l=0.5 ad=0.364 as=0.364 pd=3.09 ps=3.09
XMSV1 sn1 VCTRL se1 VSS sky130_fd_pr__nfet_01v8 w=1.03 l=0.5 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
* ring stage 2: A -> B
XMIP2 B A VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMIN2 B A sn2 VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XRN2 sn2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.23
XMNV2 sn2 VCTRL VSS VSS sky130_fd_pr__nfet_03v3_nvt w=1.255 l=0.5 ad=0.364 as=0.364 pd=3.09 ps=3.09
XMSV2 sn2 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1.03 l=0.5 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
* ring stage 3: B -> C
XMIP3 C B VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMIN3 C B sn3 VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XRN3 sn3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.23
XMNV3 sn3 VCTRL VSS VSS sky130_fd_pr__nfet_03v3_nvt w=1.255 l=0.5 ad=0.364 as=0.364 pd=3.09 ps=3.09
XMSV3 sn3 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1.03 l=0.5 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
* enable: stage 1's pull-down switch; A held at VDD while EN is low
XMEN1 se1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMAUP A EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* band bank: bit B0 on A, B1 on B, B2 on C, B3 and B4 each in three equal parts on A, B and C;
* B2's capacitor is two equal MIMs in parallel (m = 2), each of B4's three (m = 3), on one switch;
* MBS puts the bottom plate at VSS (bit high, capacitor in), MBT shorts it to its ring node (bit
* low, out)
XCB0 A cb0 sky130_fd_pr__cap_mim_m3_1 w=2.095 l=2.095
XMBS0 cb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMBT0 cb0 B0 A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB1 B cb1 sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92
XMBS1 cb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
XMBT1 cb1 B1 B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB2 C cb2 sky130_fd_pr__cap_mim_m3_1 w=2.87 l=2.87 m=2
XMBS2 cb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7
XMBT2 cb2 B2 C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB3 A cb3 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
XMBS3 cb3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBT3 cb3 B3 A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4 B cb4 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
XMBS4 cb4 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBT4 cb4 B3 B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB8 C cb8 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
XMBS8 cb8 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBT8 cb8 B3 C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB5 A cb5 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 m=3
XMBS5 cb5 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.08 l=0.15 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
XMBT5 cb5 B4 A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB6 B cb6 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 m=3
XMBS6 cb6 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.08 l=0.15 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
XMBT6 cb6 B4 B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB7 C cb7 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 m=3
XMBS7 cb7 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.08 l=0.15 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
XMBT7 cb7 B4 C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output stage: B -> o1 -> OUT
XMO1N o1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO1P o1 B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO2N OUT o1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2P OUT o1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pll_vco
