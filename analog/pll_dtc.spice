* pll_dtc: the digital-to-time converter on metxpll's reference path, one leaf: a 7-bit
* resistor-limited ramp loaded by binary-weighted switched MIM capacitors, a threshold stage and a
* buffer that drives pll_pfdcp's REF (DREF), and a kit flip-flop that samples FB on DREF (EARLY).
*
* It delays the reference by t0 + code x step (code D6..D0, D6 the most significant, 0 the least
* delay), so that the detector's reference edge follows the feedback edge's quantization error in
* the fractional-N mode; in integer mode its code is 0, a constant delay of the reference.
*
* Ports: REF       the reference pin, full swing (benches: 1 kohm source, 150 ps edges); gate load
*                  the NAND's PNA 1.0/0.15 and NNA 1.0/0.15
*        D6..D0    the code, full swing, from the logic's dtc[6:0]; it changes only on clk_ref's
*                  falling edge, while N1 holds R reset; gate load a minimum inverter a bit
*        EN        enable, active high: low holds R reset and DREF low, no static current
*        FB        pll_div's FB (the sampler's D: the kit flip-flop's D pin)
*        DREF      the delayed reference, to pll_pfdcp's REF (pll_core: 5 fF of wire)
*        EARLY     the sampler's Q: FB sampled on DREF's rising edge, 1 = FB rose before DREF
*        VDD VSS   1.8 V +- 5 %
*
* Topology:
*
*            VDD                    VDD  VDD
*   REF -+    |                      |    |
*        NAND -- rb --+-|P1 4.0  ----'    +---------+
*   EN --+            |   |               |         |
*                     |  m1               |      INV PT/NT -- t1 -- INV -- t2 -- INV -- t3 -- INV -- DREF
*                     |   XR (res_high_po 0.35 x 6)          (threshold)  (sharpen)         (150 ps edges)
*                     |   |                                                                    |
*                     +--N1 2.5-- R ---+------+------ ... -----+                        kit dfxtp_1: CLK = DREF,
*                            |         |      |                |                        D = FB, Q = EARLY
*                           VSS       TG0    TG1              TG6   (nfet gate ds_i, pfet gate db_i)
*                                      |      |                |
*                                     K0     K1               K6
*                                      |      |                |
*                                    1 Cu   2 Cu    ...      64 Cu   (cap_mim_m3_1 units, to VSS)
*
*   REF low (or EN low): rb high, P1 off, N1 on: R is held at VSS, so DREF is low.
*   REF rises (EN high): rb falls, N1 lets go and P1 joins R to VDD through the resistor XR: R
*   rises as an RC charge of C0 + code x Cu (C0 the node's own capacitance: the transmission
*   gates' R-side junctions, N1, the threshold inverter's gate and the wire), and DREF rises when
*   R passes the threshold inverter's switching point, about VDD / 2, at
*     t = t_in + (R_XR + R_P1) x (C0 + code x Cu) x ln(VDD / (VDD - V_M)) + t_out,
*   linear in the code (the charge needed grows with the capacitance alone, whatever the ramp's
*   shape), and with V_M / VDD nearly fixed, little moved by the supply.
*   Each bit i is 2^i copies of one unit: a 1.5 x 1.5 um MIM capacitor behind a transmission gate
*   of a 0.84/0.15 nfet and a 0.84/0.15 pfet (m = 2^i for both): every bit has the same
*   switch-resistance-to-capacitance ratio and the same parasitics per unit, so its weight is 2^i
*   units by construction (the DNL of a binary array without a thermometer segment).
*   Top-plate switching (the capacitor's other plate on VSS, the gate between R and the plate): an
*   off unit's plate K is cut from R and holds its level; bottom-plate switches left K floating on
*   a junction and gave the delay a memory of the code before (design note on the DTC's
*   bottom-plate memory).
*   No bias current: at rest R sits at a rail (VDD with REF high, VSS with REF low), every gate is
*   complementary CMOS and the resistor carries current only while R ramps.
*   The threshold stage sees a slow input (R's slope at the switching point is VDD / 2 over some
*   R x C: 0.3 to 2 V/ns), so it is small (its gate is part of C0) and two inverters after it
*   sharpen the edge before the last stage, which is sized for about 120 ps (10-90 %) into
*   pll_pfdcp's REF, its wire and the sampler's clock, as the bench's source gives pll_pfdcp.
*
* Sizes (W/L in um, L = 0.15 unless given) and why:
*   NAND PNA, PNB 1.0; NNA, NNB 1.0 (series): drives rb, the gates of P1 and N1 (about 10 fF),
*     within some 40 ps; the enable is in the same gate, so no other device sees EN.
*   P1 pfet 4.0: R's switch to VDD, on-resistance about 0.3 to 0.5 kohm, a small part of the
*     ramp's 6.5 kohm, so that the ramp's time constant follows the poly resistor, whose spread
*     over process and temperature is smaller than a transistor's.
*   XR res_high_po 0.35 x 6 um (about 6 kohm): sets the step, 26.9 ps at ff (1.89 V, -40 C), so
*     that 127 steps (3.42 ns) exceed 2.6 ns there (two oscillator periods at 0.8 GHz with margin).
*   N1 nfet 2.5: resets R while REF is low. The reset must finish within REF's 10 ns low half at
*     every corner, or the next ramp starts where the code before left it: with 1.0 um, at ss
*     (about 1.2 pF at code 127) the first cycle at 127 after 0 was 31 ps off the next (and the
*     table's smooth bow was 22 ps); 2.5 / 3.0 / 4.0 um left 0.079 / 0.037 / 0.089 ps (scratch, ss,
*     the bench's delay deck with FB low, codes 0, 127, 0, 127, 64, 63, 64, three cycles each), t0
*     at ss 1461.9 / 1470.8 / 1488.1 ps against 1434.4 ps: the narrowest that settles, as N1's drain
*     on R and its gate on rb add to t0 (design note on the ramp's reset).
*   Cu cap_mim_m3_1 1.5 x 1.5 um: a small unit (the kit's area capacitance), so that 127 units
*     and C0 charge through a resistor a few squares long, with the unit switch's junctions
*     against it.
*   Unit transmission gate n 0.84 + p 0.84: the nfet carries the unit's charge over the lower
*     half of the ramp, where the pfet is still off; with a minimum nfet (0.42, the draft) the
*     slow corner bent the delay by -61.5 / -64.5 / -30.3 ps at codes 32 / 64 / 96 (ss, against the
*     endpoint line; a 1.26 um pfet with it: -67.4 ps at 64, no better), with 0.84 / 0.84 by -4.8 /
*     -1.4 / +13.7 ps (ss), +6.1 / +6.4 / +0.7 ps (ff) and +11.1 / +6.9 / +5.3 ps (tt) (scratch, five
*     codes). The gates' R-side junctions on R (all 127 units, on or off) are the larger part of
*     C0, so t0 rose from 712 to 1061 ps at tt (and the range from 4.3 to 5.0 ns).
*   Code buffers: two inverters a bit (db_i = NOT D_i drives the pfets' gates and the second
*     stage, ds_i = NOT db_i the nfets'), each stage n and p of one width: 0.42 for D0..D3, and
*     0.84, 1.68, 3.36 for D4, D5, D6, which drive 16, 32 and 64 unit gates (0.84 um each); the
*     logic's line D6 sees two 3.36 um gates, D0..D3 two minimum ones.
*   Threshold inverter PT 2.52, NT 1.26: its own delay (from R's crossing to t1's) shrinks as R's
*     ramp slows (a slow input moves t1 before R reaches the switching point), which bends the
*     delay against the code; a strong inverter into a small next stage keeps that delay short.
*     0.84/0.42 (the first draft) bent it by +9.0 / +11.0 / +8.9 ps at codes 64 / 32 / 96 at ff
*     (the endpoint line through codes 0 and 127; R's crossing of VDD / 2 to DREF: 180 ps at code 0,
*     -5 ps at code 127) and -4.6 / +0.6 / +4.4 ps at tt; 2.52/1.26: +1.7 / +4.9 / +1.5 ps at ff and
*     -3.7 / -4.4 / -0.7 ps at tt (scratch, five codes, the deck of the block measurement); 3.36/1.68
*     into a 0.84/0.42 next stage: +6.8 / +5.0 / +1.3 ps at ff. Its gate (3.8 um) is part of C0.
*   Sharpening inverters P2, P3 1.0, N2, N3 0.5; last stage P4 1.0, N4 0.5: DREF rises in about
*     120 ps (10-90 %) into pll_pfdcp, its 5 fF of wire and the sampler (0.84/0.15 gave 138 ps,
*     0.42/0.15 272 ps: scratch, tt).
*   Sampler: the kit's sky130_fd_sc_hd__dfxtp_1 (its SPICE netlist from the kit's libs.ref, which
*     the .include above the cell gives; the sign-off tool takes that cell from it), clocked by
*     DREF, D = FB, Q = EARLY, its supplies and wells on VDD and VSS.
*   Junction areas as the other cells: AD = AS = 0.29 um x W, PD = PS = 2 W + 0.58 um. Estimated
*   wire loads (not yet drawn): R 3 fF (it runs along the capacitor array, about 20 x 20 um), rb
*   1 fF, t1 to t3 0.5 fF each.
*
* Measured (schematic, junction areas and estimated wire loads; cell of commit d264427, N1 of
* 2.5 um, which this header's text follows): the DTC bench, benches/dtc.py, in four calls of two
* jobs at most: `signoff sim signoff/metxpll.toml dtc --corner tt,ss -j 2 --out build/dtc2`, then
* `... dtc --corner ss_cold --out build/dtc2_cold`, `... --corner ff --out build/dtc2_ff` and
* `... --corner ff_hot --out build/dtc2_hot` (the corners `make dtc` runs): one transient with the
* code stepped 0..127, one reference cycle a code; the delay from REF's 50 % at the cell's input
* (1 kohm, 150 ps edges) to DREF's 50 % at pll_pfdcp's input (its 5 fF of wire and the sampler), FB
* a 1 ns pulse 0.2 ns after REF; INL and DNL by an endpoint fit (LSB = the step); each corner's
* table is build/dtc2*/spec/dtc/CORNER/dtc_table.txt:
*                                               tt       ss       ff  ss_cold   ff_hot
*   t0 (code 0), ps                       1116.86  1462.04   841.52  1412.64   933.13
*   step, ps                               39.623   56.361   26.939   48.220   32.721
*   range (127 steps), ps                  5032.1   7157.8   3421.2   6124.0   4155.6
*   |DNL| largest, LSB                      0.039    0.055    0.046    0.153    0.030
*   |INL| largest, LSB                      0.198    0.105    0.291    0.127    0.181
*   |INL| largest, ps                        7.85     5.89     7.85     6.12     5.91
*   INL's smooth part, ps                    7.66     4.47     7.99     2.73     5.94
*   INL less that part, ps                   1.90     3.22     2.76     3.82     2.09
*   early offset, code 0, ps                30.28    48.91    24.83    34.29    26.72
*   early offset, code 127, ps              32.14    48.91    24.59    32.78    24.76
*   power, code 0, uW                       34.99    32.40    36.24    31.20    42.36
*   power, code 127, uW                    138.53   121.35   152.53   114.71   180.05
*   settling 127/0 -> 0/127, ps             0.043    0.017    0.017    0.041    0.040
*   supply, code 0, ps/mV                 -0.6036  -0.8902  -0.4088  -1.3582  -0.3870
*   supply, code 127, ps/mV               -1.2913  -1.8901  -0.8794  -2.4859  -1.0817
*   at rest, REF low, nA                   37.989   40.538   38.202   34.404  478.532
*   at rest, REF high, nA                  58.632  178.855   46.068  129.603  507.209
*   EN low, nA                             38.677   41.327   38.800   34.931  479.238
*   jitter estimate, code 0, fs             580.8    911.0    368.1    633.7    533.9
*   jitter estimate, code 127, fs          3437.3   4890.2   2379.6   2452.6   3488.4
*   bench CPU, s                            571.2    545.3    779.6    556.0    468.8
*   (INL's smooth part: the largest value of a cubic least-squares fit to the INL against the code;
*   early offset: the sampler's decision point, EARLY = 1 when FB rises more than this before DREF,
*   to 1 to 5 ps; power: the cell's own supply over one reference cycle at that code; settling: the
*   two cycles of each code after the changes 127 to 0 and 0 to 127 (all seven bits), after a
*   run-in code; supply: the delay's change for +-10 mV; at rest: the simulator's 10 Gohm shunts
*   and leakage; jitter: an estimate, not a noise simulation: .noise at the threshold stage's
*   output biased at VDD / 2, 1 MHz to 10 GHz, over that node's slope at its crossing in the
*   transient; pessimistic, since the node sits at its bias for a moment only; CPU on this
*   machine, 8 cores under load.)
*   Monotonic at every corner run, and settled (the bench's 0.5 ps) at every corner run. With N1
*   of 1.0 um the settling was 0.56 / 29.4 / 2.03 ps at tt / ss / ss_cold and the INL's smooth part
*   22.3 ps at ss: both were the unfinished reset (design notes on the ramp's reset and on the slow
*   corner's bow); t0 rose by 21 ps at tt, 27 ps at ss, 16 ps at ff, 24 ps at ss_cold and 16 ps
*   at ff_hot with the wider N1. The full range exceeds 2.6 ns at ff (3.42 ns) and ff_hot
*   (4.16 ns).
*   The INL's smooth part, the part that the fractional spur row is sensitive to, is under about
*   5 ps at ss (4.47) and ss_cold (2.73) only; 7.66 ps at tt, 7.99 ps at ff, 5.94 ps at ff_hot.
*   The random jitter estimate against the loop's 15 ps budget: at most 4.9 ps (code 127, ss).
*   Cost of blocks.measure_dtc (the model's: one delay transient with FB held low and the sampler's
*   two rounds at code 0): 574 CPU-s at ff on the cell before N1's widening (scratch, this machine,
*   8 cores under load), the delay transient alone 340 CPU-s; the sampler's rounds are now narrower
*   (5 ps steps). Its cheaper deck options (chgtol 1e-15 C) are within 0.86 ps of the bench at
*   every code at tt but 1.89 ps at ss, so they are not its default (its docstring).
*   In the loop (integer mode, code 0): `signoff sim signoff/metxpll.toml loop --corner tt` on the
*   cell before its last three resizings (threshold inverter 0.84/0.42, gates 0.42 um, N1 1.0 um):
*   locked, lock spread 0.42 ps, lock time 1.08 us, spur -67.57 dBc, duty 49.47 %, power 1.801 mW
*   (the DTC's 0.0203 mW), the model's step agreement 2.08 %, the DTC's delay there 792.75 ps.
*
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt pll_dtc REF D6 D5 D4 D3 D2 D1 D0 EN FB DREF EARLY VDD VSS
XPNA rb REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNB rb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNNA rb REF nm VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNNB nm EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 m1 rb VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR m1 R VSS sky130_fd_pr__res_high_po w=0.35 l=6.0
XN1 R rb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB0a db0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB0a db0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB0b ds0 db0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB0b ds0 db0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCU0 K0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1
XNS0 K0 ds0 R VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPS0 K0 db0 R VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB1a db1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB1a db1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB1b ds1 db1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB1b ds1 db1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCU1 K1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2
XNS1 K1 ds1 R VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XPS1 K1 db1 R VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XNB2a db2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2a db2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB2b ds2 db2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2b ds2 db2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCU2 K2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4
XNS2 K2 ds2 R VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
XPS2 K2 db2 R VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
XNB3a db3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB3a db3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB3b ds3 db3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB3b ds3 db3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCU3 K3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8
XNS3 K3 ds3 R VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8
XPS3 K3 db3 R VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8
XNB4a db4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB4a db4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB4b ds4 db4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB4b ds4 db4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCU4 K4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16
XNS4 K4 ds4 R VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
XPS4 K4 db4 R VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
XNB5a db5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB5a db5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNB5b ds5 db5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB5b ds5 db5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XCU5 K5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=32
XNS5 K5 ds5 R VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
XPS5 K5 db5 R VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
XNB6a db6 D6 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XPB6a db6 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XNB6b ds6 db6 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XPB6b ds6 db6 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XCU6 K6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=64
XNS6 K6 ds6 R VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64
XPS6 K6 db6 R VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64
XPT t1 R VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNT t1 R VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP2 t2 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 t2 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3 t3 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 t3 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP4 DREF t3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 DREF t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFF DREF FB VSS VSS VDD VDD EARLY sky130_fd_sc_hd__dfxtp_1
Cw_R R VSS 3f
Cw_rb rb VSS 1f
Cw_t1 t1 VSS 0.5f
Cw_t2 t2 VSS 0.5f
Cw_t3 t3 VSS 0.5f
.ends pll_dtc
