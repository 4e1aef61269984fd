* pll_outbuf -- output buffer of metxpll: single-ended CMOS to differential CML,
* with a duty-cycle correction loop closed around the CML outputs.
*
* Topology
*
*            EN
*            |
*  IN --- NAND1 --- Y1 --||-- X2 --- I2 --- Y2 --+-- I3 ------- A --- I4A --- DP --+
*                        Cc   |                  +-- TG (on) -- B --- I4B --- DN --|--+
*                             Rb                                                   |  |
*                             |                                                    |  |
*                             VC <-- error amplifier (integrator on Ci) <-- SP, SN |  |
*                             |      MA1..MA4, tail MAT (gate VBN)          ^      |  |
*               EN low: MVC pulls VC to VDD          divider low-pass filters      |  |
*                                                  RF, RG, CF on each output       |  |
*   CML stage:                                                     |               |  |
*     VDD -- RLP -- OUTP ------------------------------------------+-- MPP gate DN -+  |
*     VDD -- RLN -- OUTN ------------------------------------------+-- MPN gate DP ----+
*     MPP, MPN sources -- TL -- MT (gate VBN) -- TS -- MTS (gate EN) -- VSS
*     the two RG resistors meet at SG -- MGS (gate EN) -- VSS
*
*   Polarity: OUTP is in phase with IN.
*   Duty loop: the averages of OUTP and OUTN (divider low-pass filters, nodes SP and
*   SN) are compared by a five-transistor error amplifier; its output VC, integrated
*   on Ci, sets the DC level of the AC-coupled node X2 through Rb. Moving the DC level
*   of X2 against the threshold of I2 moves the two switching instants of each cycle
*   in opposite directions, so the loop drives the differential output duty to 50 %
*   whatever the input duty (40 to 60 % input measured, below). The loop senses the
*   CML outputs themselves, so it also removes the duty error of the CML stage.
*   All resistors are res_high_po (linear model); see the design note on the false
*   operating point of res_xhigh_po.
*
* Ports
*   IN    full-swing CMOS clock from the oscillator (0.8 to 1.1 GHz in use, checked
*         to 1.5 GHz). Gate load: NAND1 only (XN1A 0.84/0.15 + XP1A 0.84/0.15), sum
*         of gate W*L = 0.252 um^2; measured input charge 4.2 fC a cycle, i.e. 2.3 fF
*         effective (tt, 1.1 GHz; ss and ff within 2 %).
*   EN    enable, active high, full swing (gate area 2.1 um^2, mostly MTS). Low:
*         input gated, tail switch off, dividers cut, duty loop parked (VC at VDD);
*         no static current; OUTP and OUTN both sit at VDD through the load resistors.
*   VBN   tail bias from pll_bias (a diode-connected 2 x 1/0.5 nfet over a 1/0.15
*         switch, fed about 24 uA at tt). Load: MT 24 x 1/0.5 plus MAT 0.42/2 gates,
*         12.8 um^2; no DC current.
*   OUTP, OUTN  differential CML outputs, each built to drive 40 fF to VSS.
*   VDD, VSS    1.8 V supply and ground.
*
* Sizes and why
*   NAND1 (XN1A, XN1B 0.84/0.15 in series, XP1A 0.84/0.15, XP1B 0.42/0.15): the
*     smallest gate that charges Cc plus the I2 gate (about 25 fF) rail to rail at
*     1.5 GHz at ss; XN1B and XP1B are the enable. Its edges at X2 (about 140 ps at
*     tt) set the duty-correction gain: -0.29 per volt of VC at 1.1 GHz, tt.
*   Cc (MIM 3.16 x 3.16 um, 20 fF): about 5x the I2 gate plus wiring, so X2 keeps
*     about 85 % of the NAND swing (1.58 V pp at tt). In layout the bottom plate,
*     with the larger parasitic, goes on the driven node Y1.
*   Rb (res_high_po 0.35 x 299.9 um, 300 kohm at tt): Rb*(Cc + X2 node) is about
*     7.5 ns, a high-pass corner near 20 MHz, far below 0.8 GHz, and a pole well above
*     the duty loop's 2 MHz unity gain.
*   I2 (n 0.64, p 1.28), I3 (0.64/1.28), TG (n 0.64, p 0.84, gates tied on), I4A and
*     I4B (1.0/2.0), all L 0.15: an inverter path against an inverter-plus-pass-gate
*     path, so DP and DN are complements with about 15 ps of residual skew (the loop
*     removes the duty error that skew leaves); I4 drives a 4 um pair gate (about
*     8 fF) plus wiring with 50 ps class edges.
*   MPP, MPN (4/0.15): switched fully by rail-to-rail gates; 4 um keeps the gate-
*     source drop small enough that the tail node stays at 0.22 V or more (lowest
*     instant at any corner, frequency and input duty, 40 to 60 %), so MT stays
*     out of deep triode.
*   RLP, RLN (res_high_po 1 x 4.98 um, 2.0 kohm at tt): 2 kohm x 287 uA = 0.57 V; with
*     40 fF + about 8 fF of own load, tau = 96 ps, settled in a half period up to
*     1.5 GHz. pll_bias sets the reference current with the same resistor type, so
*     the swing follows RL/RB and not the resistor corner.
*   MT (24 x 1/0.5) and MTS (12 x 1/0.15, gate EN): 12x the 2 x 1/0.5 diode over
*     1 x 1/0.15 switch of pll_bias at the same current density: tail 287 uA at tt
*     (227 uA ss, 367 uA ff); L = 0.5 for output resistance.
*   RF (res_high_po 0.35 x 49.2 um, 50 kohm), RG (0.35 x 99.3 um, 100 kohm), CF (MIM
*     12.25 x 12.25 um, 300 fF): divide the output common mode (about 1.5 V) to about
*     1.0 V, inside the input range of the nfet-input error amplifier, and average
*     each output with RF||RG*CF = 10 ns (ripple about 12 mV pp at 0.8 GHz). They draw
*     10 uA a side at tt; MGS (0.42/0.15, gate EN) cuts them when EN is low.
*   Error amplifier: MA1, MA2 (2/2, 4 um^2 gates for low offset), MA3, MA4 pfet mirror
*     (1/1), tail MAT (0.42/2 from VBN, 2.4 uA at tt). Ci (MIM 12 x 12 um, 288 fF)
*     sets the loop unity gain near 2 MHz, below the 16 MHz filter pole and the
*     20 MHz Rb pole.
*   MVC (0.42/0.15, gate EN): parks VC at VDD while disabled, which holds X2 high and
*     every CMOS node at a rail.
*
* Measured (all from the schematic, junction areas and estimated wire loads included;
* outbuf characterisation deck: pulse source with 150 ps edges through a kit inverter
* nfet 0.84/0.15, pfet 1.68/0.15 into IN; pll_bias driving VBN; 40 fF on OUTP and on
* OUTN; transient from the operating point, trap, 5 ps step, 400 ns; figures over
* the last 40 ns; input duty at IN at VDD/2, output duty where OUTP - OUTN crosses 0)
*   corner          f       IN duty (%)      OUT duty (%)     swing P/N   buffer
*                                                             (mV pp)     power
*   tt 1.8V 25C     0.8GHz  45.3/50.3/55.3   49.9/49.9/49.9   585/591     0.67 mW
*   tt              1.1GHz  45.0/50.0/55.0   49.8/49.7/49.7   577/586     0.72 mW
*   tt              1.5GHz  44.6/49.6/54.6   49.6/49.5/49.4   554/571     0.77 mW
*   ss 1.71V 85C    0.8GHz  45.7/50.7/55.7   49.9/49.8/49.8   533/544     0.53 mW
*   ss              1.1GHz  45.6/50.6/55.6   49.7/49.6/49.6   520/536     0.57 mW
*   ss              1.5GHz  45.5/50.5/55.5   49.5/49.4/49.3   492/516     0.61 mW
*   ff 1.89V -40C   0.8GHz  44.8/49.8/54.8   49.9/49.9/49.9   632/633     0.87 mW
*   ff              1.1GHz  44.3/49.3/54.3   49.8/49.8/49.7   629/630     0.92 mW
*   ff              1.5GHz  43.7/48.7/53.7   49.6/49.6/49.5   614/621     0.98 mW
*   (swing and power at the middle input duty; power is the buffer's own VDD
*   current, pll_bias excluded; swing is single-ended peak to peak)
*   tt with mismatch (seed 7), 1.1 GHz: IN 45.3/50.3/55.3 % -> OUT 49.8/49.8/49.7 %,
*     swing 657 mV (tail mirror mismatch raises the tail current), 0.79 mW.
*   Wider input duty, 500 ns: tt 1.1 GHz IN 40.0/60.0 % -> 49.8/49.6 %; ff 0.8 GHz
*     IN 39.7/59.7 % -> 49.8/49.7 %; ss 1.5 GHz IN 40.5/60.6 % -> 49.6/49.1 %.
*   Settling: from the operating point, within 1 % of final in about 250 ns; from
*     EN rising (tt, 1.1 GHz, 45 % input) duty within 45..55 % after 0.2 us (ss,
*     55 % input: 0.24 us); from an all-zero start (uic, tt) after 0.16 us.
*   EN low (IN still toggling at 1.1 GHz): buffer supply current 0.7 nA tt, 2.1 nA ss,
*     0.1 nA ff; OUTP = OUTN = VDD.
*
.subckt pll_outbuf IN EN VBN OUTP OUTN VDD VSS
* input gate NAND1: Y1 = not(IN and EN)
XN1A Y1 IN n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1B n1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1A Y1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1B Y1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* AC coupling, DC level of X2 from the duty loop
XCC Y1 X2 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
XRB VC X2 VSS sky130_fd_pr__res_high_po w=0.35 l=299.9
* I2: X2 -> Y2
XN2 Y2 X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XP2 Y2 X2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* I3: Y2 -> A (inverting path)
XN3 A Y2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XP3 A Y2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* TG: Y2 -> B (pass gate, always on, matches the delay of I3)
XNT B VDD Y2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPT B VSS Y2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* I4A: A -> DP, I4B: B -> DN (pair gate drivers)
XN4A DP A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4A DP A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4B DN B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4B DN B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CML stage
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po w=1 l=4.98
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po w=1 l=4.98
XMPP OUTP DN TL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN OUTN DP TL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT TL VBN TS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24
XMTS TS EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12
* duty sensing: divider low-pass filters on the CML outputs, cut by EN
XRFP OUTP SP VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XRGP SP SG VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XCFP SP VSS sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XRFN OUTN SN VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
XRGN SN SG VSS sky130_fd_pr__res_high_po w=0.35 l=99.3
XCFN SN VSS sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XMGS SG EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* error amplifier (integrator on Ci): SP non-inverting (diode side), SN inverting
XMA1 OD SP OT VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 VC SN OT VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3 OD OD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4 VC OD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAT OT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCI VC VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMVC VC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads (short local nets 0.5 to 2 fF; pair-gate and output nets 2 fF)
Cw_n1 n1 VSS 0.5f
Cw_Y1 Y1 VSS 1f
Cw_X2 X2 VSS 1f
Cw_Y2 Y2 VSS 1f
Cw_A A VSS 1f
Cw_B B VSS 1f
Cw_DP DP VSS 2f
Cw_DN DN VSS 2f
Cw_TL TL VSS 1f
Cw_TS TS VSS 0.5f
Cw_SP SP VSS 1f
Cw_SN SN VSS 1f
Cw_SG SG VSS 0.5f
Cw_OD OD VSS 0.5f
Cw_OT OT VSS 0.5f
Cw_VC VC VSS 1f
Cw_OUTP OUTP VSS 2f
Cw_OUTN OUTN VSS 2f
.ends pll_outbuf
