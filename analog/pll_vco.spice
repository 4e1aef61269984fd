* pll_vco -- oscillator of metxpll: three-stage current-starved ring, lightly starved, with a
* 5-bit switched-capacitor band bank and a CMOS output stage.
*
* Topology
*
*   Bias (switched off by EN):
*     VDD -- MPSW (gate ENB) -- psw -- MPD (diode, gate = drain = PB) -- PB
*     PB -- XRF (fixed part) -- nrf -- MNSW (gate EN) -- VSS
*     psw -- XRVP -- nvp -- MVP (pfet, gate VCTRL) -- PB       (adds current as VCTRL falls, so
*                                                              the diode current rises with VCTRL)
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
*     The widths (3x the smallest useful stage) put the node capacitance (about 25 fF) near the
*     bank's total, so the kit's smallest MIM (the bank's unit) is a few % step, not 10 %.
*   Starvers MSP 12/0.3 and MSN 5/0.3: L = 0.3 um (twice the minimum) for flicker, since these set
*     the stage current. They are about twice as strong as the inverter device they feed, so the
*     ring is lightly starved: at 0.3 V they are biased at |VGS| = 1.39 V (pfet, PB = 0.41..0.44 V)
*     and 0.93 V (nfet, NB), well above threshold, and the fixed part (PB, NB) carries most of the
*     stage current at every VCTRL.
*   MSV 0.9/0.3 (gate VCTRL, in parallel with MSN): the control part. Off below about 0.5 V, it
*     adds pull-down current up to 1.5 V; its width sets Kvco (about 220 to 590 MHz/V at tt over the
*     bands, see below). With this part alone the frequency would be flat from 0.3 to 0.6 V.
*   MVP 2/0.5 with XRVP (res_high_po 0.35 x 20 um): the low-range control part. MVP's current
*     (8.6 uA at 0.3 V, 2.4 uA at 0.6 V, 0.1 uA at 0.9 V, tt) is taken from the PB diode's
*     supply side, so the diode current (30.6, 34.8, 36.4 uA) and with it both starvers' current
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
*   Output stage: o1 0.84/0.84 loads B with about 2 fF; OUT (1/2) drives the divider's first
*     CKIN, the buffer's NAND and 5 fF of wire (about 25 fF) with edges of about 50 ps.
*
* Estimated wire loads: 2 fF on the ring nodes, PB and NB (they run across the three stages),
*   1 fF on ENB, o1 and OUT's local part, 0.5 fF on short local nets and on each bank plate.
*
* Measured (schematic, junction areas and estimated wire loads included; ring bench, with its
* real loads: pll_div at N = 20, pll_outbuf with pll_bias, 5 fF wire, 40 fF on OUTP and OUTN)
*   (to follow)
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
