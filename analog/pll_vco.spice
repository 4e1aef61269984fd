* pll_vco -- oscillator of metxpll: three-stage current-starved ring, lightly starved, with a
* 5-bit switched-capacitor band bank and a CMOS output stage.
*
* Topology
*
*   Bias (switched off by EN):
*     VDD -- MPSW (gate ENB) -- psw -- MPD (diode, gate = drain = PB) -- PB
*     PB -- XRF (fixed part) -- nrf -- MNSW (gate EN) -- VSS
*     psw -- XRVP -- nvp -- MVP (pfet, gate VCTRL) -- PB       (feeds part of XRF's current as
*                                                              VCTRL falls, so the diode's own
*                                                              current rises with VCTRL)
*     PB drives MPM (pfet mirror) -- NB (MND diode) -- nsw -- MNSW2 (gate EN) -- VSS
*     EN low: MPBD pulls PB to VSS and MNBU pulls NB to VDD (starvers fully on, no bias current),
*     MAUP pulls A to VDD and MEN1 opens stage 1's pull-down: the ring stands still at full
*     CMOS levels (A high, B low, C high), OUT low, no static current.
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
*      MSNk      MSVk   nfet 5/0.3 gate NB (fixed part) || nfet 0.9/0.3 gate VCTRL (control part)
*        +----+----+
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
*               0.9/0.3 and MVP 2/0.5): no DC current, so the charge-transfer pump and filter see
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
*   Starvers MSP 12/0.3 and MSN 5/0.3: L = 0.3 um (twice the minimum) for flicker, since these set
*     the stage current. They are about twice as strong as the inverter device they feed, so the
*     ring is lightly starved: they are biased at |VGS| = 1.36..1.39 V (pfet, PB = 0.41..0.44 V at
*     tt) and 0.93..0.94 V (nfet, NB), well above threshold, and the fixed part (PB, NB) carries most of the
*     stage current at every VCTRL.
*   MSV 0.9/0.3 (gate VCTRL, in parallel with MSN): the control part. Off below about 0.5 V, it
*     adds pull-down current up to 1.5 V; its width sets Kvco (see below). With this part alone
*     the frequency would be flat from 0.3 to 0.6 V.
*   MVP 2/0.5 with XRVP (res_high_po 0.35 x 20 um): the low-range control part. MVP's current
*     (8.6 uA at 0.3 V, 2.4 uA at 0.6 V, 0.1 uA at 0.9 V, tt) feeds part of XRF's current from
*     the supply directly, so the diode current (30.6, 34.8, 36.4 uA) and with it both starvers' current
*     rise with VCTRL where MSV is still off: every band is monotonic from 0.3 V.
*   MPD 2/0.3 (PB diode) with XRF (res_high_po 0.35 x 10 um, about 11 kohm): the fixed reference,
*     36.5 uA at tt; MSP is 6x MPD. MPM 1/0.3 and MND 1/0.3 mirror it to NB (about 18 uA), MSN is
*     5x MND. No decoupling capacitor on PB or NB: with 2 x 200 fF the bias took about 7 ns to
*     settle after EN rose (frequency 1.3 % high 10 cycles later); without, it settles within
*     about four cycles.
*   MEN1 4/0.15: stage 1's enable, wide so that its drop is small next to MSN1 and MSV1.
*   MAUP 0.42/0.15, MPBD 0.42/0.15, MNBU 0.42/0.15, MPSW 2/0.15, MNSW 2/0.15, MNSW2 1/0.15, the
*     enable inverter 0.42/0.84: minimum or near-minimum switches; the bias switches are sized for
*     a drop of a few mV.
*   Bank MIMs: units of 1.25 um x 1.25 um (3.9 fF at tt); the whole bank, 125 fF, sets the
*     slowest band below 0.8 GHz at ff (0.3 V) while the bank's off-state parasitics still leave
*     the fastest band at 2.0 GHz at tt (1.5 V). Switches 0.3 um of nfet per unit (0.42 minimum):
*     on-resistance times capacitance about 10 ps; small switches keep the off-state load (the
*     switch junction plus 0.5 fF of wire in series with the MIM) low.
*   Output stage: o1 0.84/0.84 (small, so B carries little extra load; its nfet as wide as its
*     pfet puts its threshold below the ring's); OUT 1/2 drives the divider's first CKIN, the
*     buffer's NAND and 5 fF of wire.
*
* Estimated wire loads: 2 fF on the ring nodes, PB and NB (they run across the three stages),
*   1 fF on ENB, o1 and OUT's local part, 0.5 fF on short local nets and on each bank plate.
*
* Measured (schematic, junction areas and estimated wire loads included; ring bench, with its
* real loads: pll_div at N = 20, pll_outbuf with pll_bias, 5 fF wire, 40 fF on OUTP and OUTN)
*   corner          coverage  overlap  f(code 0, 1.5 V)  f(code 31, 0.3 V)  Kvco at 0.9 V     start  VCO power   bench
*                   margin    min      (fastest)         (slowest)          over the bands    after  near 1 GHz  run time
*                                                                                             EN
*   tt 1.8V 25C      16.6 %    79.8 %    2052 MHz           502 MHz          221.. 593 MHz/V  0.47 ns 0.50 mW    3 min 36 s
*   ss 1.71V 85C     12.7 %    74.2 %    1630 MHz           390 MHz          143.. 399 MHz/V  0.61 ns 0.42 mW    3 min 22 s
*   ff 1.89V -40C    16.2 %    83.4 %    2683 MHz           670 MHz          341.. 874 MHz/V  0.36 ns 0.69 mW    4 min 57 s
*   (coverage margin: pllmeas.coverage_margin_pct, targets 800..1100 MHz in 50 MHz steps; overlap:
*   pllmeas.overlap_min_pct over adjacent codes; start: latest first OUT edge after EN rises;
*   every band monotonic in VCTRL at every corner: nonmonotonic_bands = 0 (tt), 0 (ss), 0 (ff))
*   EN low (operating point, code 0, 0.3 V): OUT below 1 uV and oscillator supply current 0.16 uA (tt), 0.16 uA (ss), 0.17 uA (ff).
*   VCO power: the cell's own supply at the bench point nearest 1 GHz (tt: code 8, 0.3 V, 1004 MHz;
*   ss: code 5, 0.6 V, 999 MHz; ff: code 20, 0.9 V, 998 MHz), OUT driving the loads; bias included.
*   Tuning at tt, MHz at VCTRL = 0.3 / 0.9 / 1.5 V and Kvco (slope 0.6..1.2 V), MHz/V:
*     code  0:  1439 /  1643 /  2052, Kvco 593;   code  1:  1368 /  1564 /  1959, Kvco 570
*     code  2:  1319 /  1511 /  1890, Kvco 553;   code  3:  1251 /  1436 /  1803, Kvco 532
*     code  4:  1200 /  1377 /  1720, Kvco 505;   code  5:  1137 /  1307 /  1638, Kvco 484
*     code  6:  1093 /  1259 /  1580, Kvco 473;   code  7:  1038 /  1196 /  1507, Kvco 453
*     code  8:  1004 /  1156 /  1456, Kvco 433;   code  9:   972 /  1118 /  1407, Kvco 418
*     code 10:   950 /  1094 /  1376, Kvco 408;   code 11:   916 /  1056 /  1329, Kvco 395
*     code 12:   838 /   968 /  1224, Kvco 370;   code 13:   812 /   938 /  1187, Kvco 358
*     code 14:   790 /   914 /  1155, Kvco 350;   code 15:   766 /   885 /  1120, Kvco 339
*     code 16:   732 /   846 /  1069, Kvco 322;   code 17:   711 /   822 /  1039, Kvco 313
*     code 18:   693 /   802 /  1014, Kvco 306;   code 19:   674 /   780 /   986, Kvco 298
*     code 20:   661 /   764 /   963, Kvco 289;   code 21:   642 /   742 /   936, Kvco 281
*     code 22:   626 /   725 /   915, Kvco 276;   code 23:   609 /   705 /   890, Kvco 268
*     code 24:   589 /   681 /   861, Kvco 260;   code 25:   576 /   666 /   843, Kvco 254
*     code 26:   565 /   654 /   827, Kvco 249;   code 27:   553 /   640 /   809, Kvco 244
*     code 28:   534 /   618 /   780, Kvco 235;   code 29:   523 /   605 /   764, Kvco 230
*     code 30:   513 /   594 /   750, Kvco 226;   code 31:   502 /   581 /   734, Kvco 221
*   ss: code 0 1224..1630 MHz, code 15 610..840 MHz, code 16 586..806 MHz, code 31 390..538 MHz (0.3..1.5 V)
*   ff: code 0 1749..2683 MHz, code 15 996..1549 MHz, code 16 945..1469 MHz, code 31 670..1037 MHz (0.3..1.5 V)
*   Start-up from the EN-high DC operating point (the loop bench's start), scratch deck with the
*   ring bench's loads, EN a DC source, 20 ps maximum step, .option gshunt=1e-10; time of the first
*   rising crossing of VDD/2 at OUT, ns, at VCTRL 0.3 / 1.5 V:
*     tt: code 31  8.7 / 7.5,  code 16  6.9 / 5.2,  code 0  3.4 / 2.6
*     ss: code 31 12.3 / 11.6, code 16  9.0 / 7.6,  code 0  4.3 / 3.2
*     ff: code 31  6.9 / 5.7,  code 16  5.5 / 4.1,  code 0  2.8 / 2.3
*   The ring grows from the operating point's numerical residue (about 1e-13 V on A at tt, code
*   31), by about 10x a ns, so this is about 4 to 5 periods of the band, not "a few ns" at the slow
*   bands; an earlier draft's bench, which started every point from that operating point, once saw
*   a point (code 19, 0.6 V, tt) not start within 40 ns. Started by EN (the ring bench) it runs
*   within 0.6 ns at every code and corner.
*   Frequencies of runs started by EN and from the operating point agree within 0.3 % (tt, code 31,
*   0.3 V: 502.8 and 502.4 MHz; scratch run and ring bench).
*
* Range left for an extracted ring (arithmetic on the ring bench's schematic figures above: an
* extracted ring runs at a fraction k = 0.45..0.8 of the schematic's speed, and a uniform k scales
* every band alike, so the overlap between bands is kept and only the ends move):
*   The top target, 1100 MHz (N = 22), needs the fastest band at 1.5 V to reach it: 2052 MHz * k at
*   tt, 1630 MHz * k at ss, 2683 MHz * k at ff. It is covered down to k = 0.54 at tt, 0.67 at ss and
*   0.41 at ff. The bottom target, 800 MHz, stays covered at every k, since the slowest band at
*   0.3 V (502, 390, 670 MHz) only moves down.
*   So an extracted ring at 0.8 of the schematic leaves room at every corner (tt top 1642 MHz,
*   ss 1304 MHz); at 0.55 only tt (1129 MHz) and ff hold N = 22, and at 0.45 none but ff
*   (1207 MHz) does: tt would reach 923 MHz (N <= 18) and ss 734 MHz (no N). A drawn ring that
*   comes out near 0.45 needs a faster ring (fewer or smaller bank units, or a smaller stage) before
*   the bank's range is enough; the drawn block's extracted ring bench will tell.
*
.subckt pll_vco VCTRL B4 B3 B2 B1 B0 EN OUT VDD VSS
* enable inverter
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bias: PB diode (fixed part through XRF, low-range control part through MVP), switched by EN
XMPSW psw ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD PB PB psw VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF PB nrf VSS sky130_fd_pr__res_high_po w=0.35 l=10
XMVP PB VCTRL nvp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRVP psw nvp VSS sky130_fd_pr__res_high_po w=0.35 l=20
XMNSW nrf EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBD PB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias: mirror of the PB current into the NB diode
XMPM NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND NB NB nsw VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSW2 nsw EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNBU NB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ring stage 1: C -> A (enable MEN1 in its pull-down, MAUP holds A high while EN is low)
XMSP1 sp1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIP1 A C sp1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN1 A C sn1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSN1 sn1 NB se1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMEN1 se1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSV1 sn1 VCTRL se1 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.3 ad=0.261 as=0.261 pd=2.38 ps=2.38
* ring stage 2: A -> B
XMSP2 sp2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIP2 B A sp2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN2 B A sn2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSN2 sn2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSV2 sn2 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.3 ad=0.261 as=0.261 pd=2.38 ps=2.38
* ring stage 3: B -> C
XMSP3 sp3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIP3 C B sp3 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN3 C B sn3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSN3 sn3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSV3 sn3 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.3 ad=0.261 as=0.261 pd=2.38 ps=2.38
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
Cw_NB NB VSS 2f
Cw_ENB ENB VSS 1f
Cw_o1 o1 VSS 1f
Cw_OUT OUT VSS 1f
Cw_psw psw VSS 0.5f
Cw_nrf nrf VSS 0.5f
Cw_nsw nsw VSS 0.5f
Cw_se1 se1 VSS 0.5f
Cw_sp1 sp1 VSS 0.5f
Cw_sp2 sp2 VSS 0.5f
Cw_sp3 sp3 VSS 0.5f
Cw_sn1 sn1 VSS 0.5f
Cw_sn2 sn2 VSS 0.5f
Cw_sn3 sn3 VSS 0.5f
Cw_nvp nvp VSS 0.5f
.ends pll_vco
