* pll_vco -- oscillator of metxpll: three-stage ring, its pull-up starved from a resistor-set bias
* and its pull-down limited by linear-region nfets, with a 5-bit switched-capacitor band bank and
* a CMOS output stage.
*
* Topology
*
*   Bias (switched off by EN):
*     VDD -- MPSW (gate ENB) -- psw -- MPD (diode, gate = drain = PB) -- PB
*     PB -- XRF (fixed part) -- nrf -- MNSW (gate EN) -- VSS
*     psw -- XRVP -- nvp -- MVP (pfet, gate VCTRL) -- PB       (feeds part of XRF's current as
*                                                              VCTRL falls, so the diode's own
*                                                              current rises with VCTRL)
*     NB -- MNT (pfet, gate VSS) -- VDD: a tie, no dc current. The nfet starvers' gates sit at
*     VDD; NB has no diode and no mirror (see Sizes and why, starvers).
*     EN low: MPBD pulls PB to VSS (pfet starvers fully on; NB is high in both states), MAUP
*     pulls A to VDD and MEN1 opens stage 1's pull-down: the ring stands still at full CMOS
*     levels (A high, B low, C high), OUT low, no static current.
*
*   Ring stage k (in -> out: C -> A, A -> B, B -> C), stage 1 with the enable in its source:
*
*            VDD
*             |
*           MSPk  (pfet 12/0.3, gate PB)          fixed bias part, pfet side
*             |
*           MIPk  (pfet 6/0.15, gate in)
*             |
*   in ------+------ out (A, B, C) ---- band bank, output stage
*             |
*           MINk  (nfet 3/0.15, gate in)
*             |
*        +----+----+
*      MSNk      MSVk   nfet 1.3/0.6 gate NB (= VDD, fixed part) || nfet 1.6/0.3 gate VCTRL
*        +----+----+                                                (control part)
*             |  (stage 1 only: MEN1, nfet 4/0.15, gate EN)
*            VSS
*
*   Band bank: binary-weighted cap_mim_m3_1 from the ring nodes, each bottom plate switched to
*   VSS by an nfet whose gate is the band bit (bit high = capacitor in = slower; code 0 fastest):
*     B0: 1 unit on A;  B1: 2 units on B;  B2: 4 units on C;  B3: 4 units on A and 4 on B;
*     B4: 5 units on A, 5 on B and 6 on C  (1 unit = 1.25 um x 1.25 um, 3.9 fF at tt). The low bits
*     sit on one node each, since a unit spread over three nodes would be below the kit's smallest
*     MIM; the frequency follows the sum of the three nodes' loads, and each node carries about a
*     third of the bank (A 39 fF, B 43 fF, C 39 fF at tt with every bit on).
*
*   Output: B -> o1 (nfet 0.84/0.15, pfet 0.84/0.15) -> OUT (nfet 1/0.15, pfet 2/0.15).
*
* Ports (blocks-and-ports order)
*   VCTRL       control voltage, 0.3 to 1.5 V; frequency rises with it. Gate load only (MSV1..3
*               1.6/0.3 and MVP 6/0.5): no DC current, so the charge-transfer pump and filter see
*               a capacitor.
*   B4..B0      band code, full swing, B4 the MSB; a higher code is slower. Gate load only.
*   EN          enable, active high, full swing. Low: ring stopped, OUT low, no static current.
*   OUT         full-swing CMOS clock; drives pll_div's first pll_div23 CKIN, pll_outbuf IN and
*               the wire between them.
*   VDD, VSS    1.8 V +- 5 % supply and ground.
*
* Sizes and why
*   Ring inverters MIN/MIP 3/0.15 and 6/0.15: the minimum length, not twice it. With 0.3 um
*     inverters (and 0.3 um starvers) the unloaded ring, without any band bank, ran at only
*     0.87 to 1.07 GHz at tt over 0.3 to 1.5 V (scratch run, loads as in the ring bench): no room
*     for the bank or for the 0.45..0.8 speed of an extracted ring. With 0.15 um inverters and
*     0.3 um starvers the same ring ran at 1.73 to 2.27 GHz. Speed does not allow L = 0.3 here.
*     The pfet is twice the nfet (the kit's pfet gives about a quarter of the nfet's current a um).
*     The widths (3x a first 1/2 draft) make the ring's own node capacitance large enough that a
*     bank unit of 3.9 fF (near the kit's smallest MIM) is a step of 2 to 9 % in frequency
*     between adjacent codes (largest where B2 takes over from B1 + B0).
*   Starvers, pfet side: MSP 12/0.3, 6x MPD, biased at |VGS| = 1.30..1.39 V (PB = 0.41..0.50 V at
*     tt over VCTRL 0.9..0.3 V), well above threshold; L = 0.3 um (twice the minimum) for flicker.
*   Starvers, nfet side: MSN 1.3/0.6 with its gate at VDD (through NB and the tie MNT). An
*     earlier bias mirrored the PB current (MPM 1/0.3) into an NB diode (MND 1/0.3) and ran MSN
*     5/0.3 at NB = 0.93 V: the diode's flicker reached all three stages at once through the
*     mirror, and the jitter budget gave 36.3 ps at N = 22, tt (the diode alone 33.9 ps; design
*     note "Oscillator: the flicker of the NB bias diode set the jitter"). At VGS = VDD the starver works in its linear region with
*     1.2 V of overdrive, as a fixed pull-down resistance: its transconductance at the ring's
*     frozen operating point is 18..24 uS (VCTRL 0.9..0.3 V) against 176 uS before, so its own
*     flicker reaches the stage far weaker, and its gate carries no device noise at all. L = 0.6 um
*     (four times the minimum) gives its own flicker the area; the width sets the slowest point
*     of each band (MSV off). NB takes no bias current (the branch of the mirror, 25 uA at tt, is
*     gone) and has nothing to settle after EN. The cost: the pull-down is no longer set by XRF's
*     current but by the nfet's corner, the supply and the temperature, so the bands spread more
*     between corners than before (slowest band at 0.3 V: 341 / 494 / 738 MHz at ss / tt / ff,
*     against 390 / 502 / 670 before); MSV and MVP are sized to keep the band rows at every corner
*     (below), and the per-band range is wider.
*   MSV 1.6/0.3 (gate VCTRL, in parallel with MSN): the control part. Off below about 0.5 V, it
*     adds pull-down current up to 1.5 V; its width sets Kvco (see below). Widened from 0.9 um so
*     that the fastest band at 1.5 V stays at least as fast as before at ss (1651 against
*     1630 MHz), where the linear-region MSN loses more than the mirrored one did.
*   MVP 6/0.5 with XRVP (res_high_po 0.35 x 6 um): the low-range control part. MVP's current
*     (23.4 uA at 0.3 V, 5.7 uA at 0.6 V, 0.1 uA at 0.9 V, tt) feeds part of XRF's current from
*     the supply directly, so the diode current (20.9, 32.5, 36.4 uA) and with it the pfet
*     starvers' current rise with VCTRL where MSV is still off: every band is monotonic from
*     0.3 V. It acts on the pull-up alone now (before, also on the pull-down through the mirror),
*     so it swings about three times the current of the earlier 2/0.5 with 0.35 x 20 um (8.6, 2.4,
*     0.1 uA).
*   MPD 2/0.3 (PB diode) with XRF (res_high_po 0.35 x 10 um, about 11 kohm): the fixed reference,
*     36.4 uA at tt (VCTRL 0.9 V); MSP is 6x MPD. No decoupling capacitor on PB: with 200 fF the
*     bias took about 7 ns to settle after EN rose (frequency 1.3 % high 10 cycles later); without,
*     it settles within about four cycles (measured below).
*   MNT 1/0.15 (pfet, gate VSS): holds NB at VDD, a tie so that no gate sits on the rail itself;
*     no dc current, so only the thermal noise of its channel (0.54 ps in the budget, N = 22, tt).
*   MEN1 4/0.15: stage 1's enable, wide so that its drop is small next to MSN1 and MSV1.
*   MAUP 0.42/0.15, MPBD 0.42/0.15, MPSW 2/0.15, MNSW 2/0.15, the enable inverter 0.42/0.84:
*     minimum or near-minimum switches; the bias switches are sized for a drop of a few mV.
*   Bank MIMs: units of 1.25 um x 1.25 um (3.9 fF at tt); the whole bank, 125 fF, sets the
*     slowest band below 0.8 GHz at ff (0.3 V) while the bank's off-state parasitics still leave
*     the fastest band above 2.0 GHz at tt (1.5 V). Switches 0.3 um of nfet per unit (0.42
*     minimum): on-resistance times capacitance about 10 ps; small switches keep the off-state
*     load (the switch junction plus 0.5 fF of wire in series with the MIM) low.
*   Output stage: o1 0.84/0.84 (small, so B carries little extra load; its nfet as wide as its
*     pfet puts its threshold below the ring's); OUT 1/2 drives the divider's first CKIN, the
*     buffer's NAND and 5 fF of wire.
*
* Estimated wire loads: 2 fF on the ring nodes, PB and NB (they run across the three stages),
*   1 fF on ENB, o1 and OUT's local part, 0.5 fF on short local nets and on each bank plate.
*
* Measured (schematic, junction areas and estimated wire loads included; ring bench,
* `signoff sim signoff/metxpll.toml ring --corner tt` (ss, ff), with its real loads: pll_div at
* N = 20, pll_outbuf with pll_bias, 5 fF wire, 40 fF on OUTP and OUTN)
*   corner          coverage  overlap  f(code 0, 1.5 V)  f(code 31, 0.3 V)  Kvco at 0.9 V     start  VCO power near 1 GHz
*                   margin    min      (fastest)         (slowest)          over the bands    after  (bench point)
*                                                                                             EN
*   tt 1.8V 25C      18.7 %    84.1 %    2163 MHz           494 MHz          280.. 764 MHz/V  0.67 ns 0.60 mW (code 21, 1.5 V)
*   ss 1.71V 85C     19.7 %    84.7 %    1651 MHz           341 MHz          224.. 638 MHz/V  0.88 ns 0.43 mW (code 9, 1.2 V)
*   ff 1.89V -40C     7.8 %    82.5 %    2943 MHz           738 MHz          353.. 933 MHz/V  0.50 ns 0.68 mW (code 27, 0.9 V)
*   (coverage margin: pllmeas.coverage_margin_pct, targets 800..1100 MHz in 50 MHz steps; overlap:
*   pllmeas.overlap_min_pct over adjacent codes; start: latest first OUT edge after EN rises;
*   every band monotonic in VCTRL at every corner: nonmonotonic_bands = 0 (tt), 0 (ss), 0 (ff).
*   The ff margin is set by the 800 MHz target against the slowest band at 0.3 V, 738 MHz.)
*   EN low (operating point, code 0, 0.3 V): OUT below 1 uV and oscillator supply current
*   0.016 uA (tt), 0.017 uA (ss), 0.016 uA (ff).
*   VCO power: the cell's own supply at the bench point nearest 1 GHz, OUT driving the loads;
*   bias included (36 uA of it at tt). The bench's point moves with the grid: at tt it is now
*   code 21 at 1.5 V (most of the bank in, MSV fully on). At the earlier design's point, code 8
*   at 0.3 V, the cell takes 0.45 mW at 985 MHz (0.50 mW at 1004 MHz before), and 0.51 mW at
*   code 12, 0.9 V, 1000 MHz (scratch runs of the ring bench's deck, tt).
*   Bias settling after EN (scratch runs of the ring bench's deck, run to the 25th rising edge):
*   frequency of edges 5..10 against edges 20..25, code 31 at 0.3 V / code 0 at 1.5 V:
*   tt -0.04 / +0.05 %, ss +0.02 / +0.13 %, ff -0.04 / +0.12 % (the earlier NB mirror: +0.29 % at
*   code 0, 1.5 V, tt).
*   Supply pushing (scratch, tt, code 10, 0.9 V, VDD 1.78 and 1.82 V): 1316 MHz/V (1368 before).
*   Tuning at tt, MHz at VCTRL = 0.3 / 0.9 / 1.5 V and Kvco (slope 0.6..1.2 V), MHz/V:
*     code  0:  1398 /  1660 /  2163, Kvco 764;   code  1:  1332 /  1586 /  2070, Kvco 735
*     code  2:  1282 /  1530 /  1995, Kvco 711;   code  3:  1221 /  1460 /  1908, Kvco 682
*     code  4:  1164 /  1396 /  1815, Kvco 647;   code  5:  1107 /  1331 /  1733, Kvco 619
*     code  6:  1063 /  1282 /  1672, Kvco 601;   code  7:  1013 /  1223 /  1598, Kvco 575
*     code  8:   985 /  1187 /  1550, Kvco 555;   code  9:   953 /  1150 /  1500, Kvco 537
*     code 10:   931 /  1124 /  1465, Kvco 525;   code 11:   899 /  1087 /  1417, Kvco 507
*     code 12:   822 /  1000 /  1306, Kvco 470;   code 13:   797 /   970 /  1267, Kvco 455
*     code 14:   775 /   944 /  1232, Kvco 444;   code 15:   752 /   916 /  1196, Kvco 430
*     code 16:   718 /   876 /  1142, Kvco 409;   code 17:   698 /   853 /  1111, Kvco 398
*     code 18:   680 /   831 /  1082, Kvco 388;   code 19:   662 /   809 /  1053, Kvco 377
*     code 20:   647 /   791 /  1028, Kvco 367;   code 21:   630 /   770 /  1000, Kvco 357
*     code 22:   613 /   751 /   976, Kvco 349;   code 23:   597 /   731 /   950, Kvco 339
*     code 24:   580 /   710 /   923, Kvco 329;   code 25:   568 /   695 /   903, Kvco 322
*     code 26:   556 /   681 /   885, Kvco 315;   code 27:   545 /   667 /   867, Kvco 309
*     code 28:   525 /   644 /   836, Kvco 297;   code 29:   514 /   631 /   819, Kvco 291
*     code 30:   504 /   618 /   802, Kvco 286;   code 31:   494 /   606 /   787, Kvco 280
*   ss: code 0 1051..1651 MHz, code 15 530..862 MHz, code 16 509..828 MHz, code 31 341..555 MHz (0.3..1.5 V)
*   ff: code 0 1946..2943 MHz, code 15 1105..1713 MHz, code 16 1047..1625 MHz, code 31 738..1147 MHz (0.3..1.5 V)
*   Start-up from the EN-high DC operating point (the loop bench's start), scratch deck with the
*   ring bench's loads, EN a DC source, 20 ps maximum step, .option gshunt=1e-10; time of the first
*   rising crossing of VDD/2 at OUT, ns, at VCTRL 0.3 / 1.5 V:
*     tt: code 31 12.2 / 8.1,  code 16  8.1 / 5.9,  code 0  4.0 / 3.0
*     ss: code 31 16.1 / 11.1, code 16 12.5 / 8.3,  code 0  5.2 / 3.5
*     ff: code 31  8.1 / 5.7,  code 16  5.6 / 4.1,  code 0  3.2 / 2.2
*   The ring grows from the operating point's numerical residue, so this is several periods of
*   the band, not "a few ns" at the slow bands (the earlier bias: tt code 31 8.7 / 7.5, code 16
*   6.9 / 5.2, code 0 3.4 / 2.6 ns). Started by EN (the ring bench) it runs within 0.9 ns at
*   every code and corner. Frequencies of runs started by EN and from the operating point agree
*   within 0.2 % at code 31 (tt, 0.3 V: 493.8 and 494.4 MHz; the 20 ps step of the start-up deck
*   reads the fast bands low, e.g. 2113 against 2163 MHz at code 0, 1.5 V).
*
* Jitter budget (an estimate, budget/jitter.py; `signoff sim signoff/metxpll.toml budget --corner
* tt` (ss, ff) through a temporary bench: N = 16,22, band 10, 0.9 V, 400 MHz/V, 32 uA, R 26.7 kohm,
* C1 11.79 pF, C2 1.0 pF; schematic): N = 16 / 22: tt 5.41 / 6.14 ps, ss 6.34 / 7.14 ps, ff 4.89 /
* 5.60 ps (the earlier NB mirror: tt 30.3 / 36.3, ss 28.2 / 33.6, ff 32.1 / 38.5 ps). Largest at
* N = 22, tt: the ring's MIN 3.35 ps, MSV 3.10, MSN 2.47, MSP 1.74, MPD 1.52.
*
* Range left for an extracted ring (arithmetic on the ring bench's schematic figures above: an
* extracted ring runs at a fraction k = 0.45..0.8 of the schematic's speed, and a uniform k scales
* every band alike, so the overlap between bands is kept and only the ends move):
*   The top target, 1100 MHz (N = 22), needs the fastest band at 1.5 V to reach it: 2163 MHz * k at
*   tt, 1651 MHz * k at ss, 2943 MHz * k at ff. It is covered down to k = 0.51 at tt, 0.67 at ss and
*   0.37 at ff. The bottom target, 800 MHz, stays covered at every k, since the slowest band at
*   0.3 V (494, 341, 738 MHz) only moves down.
*   So an extracted ring at 0.8 of the schematic leaves room at every corner (tt top 1730 MHz,
*   ss 1321 MHz); at 0.55 tt (1190 MHz) and ff (1619 MHz) hold N = 22 and ss (908 MHz) N <= 18,
*   and at 0.45 ff (1324 MHz) holds N = 22, tt (973 MHz) N <= 19 and ss (743 MHz) no N. A drawn
*   ring that comes out near 0.45 needs a faster ring (fewer or smaller bank units, or a smaller
*   stage) before the bank's range is enough; the drawn block's extracted ring bench will tell.
*
.subckt pll_vco VCTRL B4 B3 B2 B1 B0 EN OUT VDD VSS
* enable inverter
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bias: PB diode (fixed part through XRF, low-range control part through MVP), switched by EN
XMPSW psw ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD PB PB psw VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF PB nrf VSS sky130_fd_pr__res_high_po w=0.35 l=10
XMVP PB VCTRL nvp VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRVP psw nvp VSS sky130_fd_pr__res_high_po w=0.35 l=6
XMNSW nrf EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBD PB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NB: tie to VDD for the nfet starvers' gates (no mirror, no diode)
XMNT NB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_NB NB VSS 2f
* ring stage 1: C -> A (enable MEN1 in its pull-down, MAUP holds A high while EN is low)
XMSP1 sp1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIP1 A C sp1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN1 A C sn1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSN1 sn1 NB se1 VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.6 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMEN1 se1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSV1 sn1 VCTRL se1 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 ad=0.464 as=0.464 pd=3.78 ps=3.78
* ring stage 2: A -> B
XMSP2 sp2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIP2 B A sp2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN2 B A sn2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSN2 sn2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.6 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMSV2 sn2 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 ad=0.464 as=0.464 pd=3.78 ps=3.78
* ring stage 3: B -> C
XMSP3 sp3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIP3 C B sp3 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN3 C B sn3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSN3 sn3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.6 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMSV3 sn3 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 ad=0.464 as=0.464 pd=3.78 ps=3.78
* EN low: A held at VDD
XMAUP A EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* band bank: bit B0 on A, B1 on B, B2 on C, B3 on A and B, B4 on A, B and C
XCB0 A cb0 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XMBS0 cb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_cb0 cb0 VSS 0.5f
XCB1 B cb1 sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83
XMBS1 cb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Cw_cb1 cb1 VSS 0.5f
XCB2 C cb2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XMBS2 cb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Cw_cb2 cb2 VSS 0.5f
XCB3 A cb3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XMBS3 cb3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Cw_cb3 cb3 VSS 0.5f
XCB4 B cb4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XMBS4 cb4 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Cw_cb4 cb4 VSS 0.5f
XCB5 A cb5 sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
XMBS5 cb5 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cw_cb5 cb5 VSS 0.5f
XCB6 B cb6 sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
XMBS6 cb6 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cw_cb6 cb6 VSS 0.5f
XCB7 C cb7 sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
XMBS7 cb7 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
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
Cw_PB PB VSS 2f
Cw_ENB ENB VSS 1f
Cw_o1 o1 VSS 1f
Cw_OUT OUT VSS 1f
Cw_psw psw VSS 0.5f
Cw_nrf nrf VSS 0.5f
Cw_se1 se1 VSS 0.5f
Cw_sp1 sp1 VSS 0.5f
Cw_sp2 sp2 VSS 0.5f
Cw_sp3 sp3 VSS 0.5f
Cw_sn1 sn1 VSS 0.5f
Cw_sn2 sn2 VSS 0.5f
Cw_sn3 sn3 VSS 0.5f
Cw_nvp nvp VSS 0.5f
.ends pll_vco
