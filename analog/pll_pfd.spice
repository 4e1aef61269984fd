* pll_pfd: dual-reset phase-frequency detector of metxpll, with break-before-make gate drive for
* the charge-transfer pump (pll_cp).
*
* Topology (one side shown; the down side is the same with FB, plus one pass gate, see below):
*
*        VDD                      VDD
*         |                        |
*   REF -|PA  (pfet)          Y --|PQ (pfet)
*         |                        |
*   rst -|PB  (pfet)               +---- qb ---+--> INV -- qi
*         |                        |          |
*         +---- Y               REF-|NC        +--> reset gate (OAI21, shared)
*         |                        |          |
*   rst -|NR  (nfet)             Y-|NY         |     non-overlap pair:
*         |                        |          |       w = NAND(qb, n)   (wide, early on, late off)
*        VSS                      VSS         +-->    n = NAND(qi, w)   (narrow, late on, early off)
*
*   Flip-flop (D = 1, rising edge, 6 transistors): Y is the "armed" node. While REF is low and rst
*   low, PA and PB charge Y high. On the rising REF edge NC and NY pull qb low (the flop is set,
*   the output is active). rst high pulls Y low, so PQ drives qb high (reset); with REF still high
*   Y stays low until REF falls, so the flop fires again only on the next rising edge. Y and qb are
*   dynamic for up to a 10 ns half period (Y low, REF high; qb high, REF low); no run showed a lost
*   state, the ss, 85 C ones included.
*
*   Reset: rst = NOT((qbU OR qbD) AND EN), one OAI21 gate: high when both flops are set (the
*   reset delay of the dual-reset scheme is this gate plus NR and PQ and the loads on qb), or when
*   EN is low. EN low holds both flops reset: UP = DN = 0, UPB = DNB = 1, and no static current
*   (every gate is complementary CMOS; Y is held low by NR, qb high by PQ).
*
*   Output drive, for the pump (S1 gate UP, S3 gate UPB, S2 gate DNB, S4 gate DN):
*     up:   UP  = INV(INV(w))  rises first, falls last   (S1 off before S3 on, S3 off before S1 on)
*           UPB = INV(INV(n))  falls after UP rises, rises before UP falls
*     down: DNB = INV(w)       falls first, rises last   (S2 off before S4 on, S4 off before S2 on)
*           DN  = INV(n)       rises after DNB falls, falls before DNB rises
*   The cross-coupled NAND pair orders the wide and the narrow edge of each side by construction.
*   The up outputs need one inversion more than the down outputs; that stage is matched on the
*   down side by a pass gate (TAD, gates tied on) between the down flop's qb and its pair, on an
*   internal node, so that all four pump gates are driven by inverters with sharp edges.
*
* Why the margins are small: the pump moves charge up only while S3 is on and S2 still holds
* plate B at VSS (down: S4 on, S1 holding A at VDD). The lagging side's wide edge turns its supply
* switch off before the leading side's narrow edge, so each side's break-before-make margin is
* also a dead zone of the phase detector: inside it a plate of Cp floats and the net charge is
* small and not monotonic in the offset. The margins are set below one fast gate (10 to 15 ps
* at the 50 % points) with 20 to 65 ps edges (DNB's late rise, which only turns S2 back on,
* takes 75 to 115 ps). See the design note on the pump's dead zone.
*
* Ports: REF, FB  reference and feedback clocks, full swing (bench: 1 kohm source, 150 ps edges);
*                 gate load PA 0.42/0.15 + NC 0.84/0.15 each (W*L 0.19 um^2)
*        EN       enable, active high (gates of PR3 0.84/0.15 and NR3 1.26/0.15, W*L 0.32 um^2)
*        UP UPB DN DNB  pump gate drives, each built for one minimum switch gate (0.42/0.15)
*                 plus 1 fF wire
*        VDD VSS  1.8 V +- 5 %
*
* Sizes (all L = 0.15 um except XPOWD/XNOWD, L = 0.2 um) and why:
*   PA, PB 0.42 (pfet), NR 0.84: arm and reset Y; Y drives only PQ and NY. NR 0.84 shortens the
*     reset path (rst to Y low).
*   PQ 1.26 (pfet), NC, NY 0.84: set and reset qb, which drives the pair, the phase inverter and
*     the reset gate (about 6 fF with wires); PQ is the reset edge that ends the pulse.
*   Phase inverter (XPI/XNI) 1.68/0.84: qi must rise no later than w so the pair's margin is one
*     NAND delay.
*   Pair: w-NAND 0.84 (n and p); n-NAND nfets 2.0, pfets 0.84: the n-NAND's fall after w rises
*     sets the start margin (wide edge to narrow edge), which is also the width of the pump's dead
*     zone on each side. 2.0 um gives 10 to 15 ps at the 50 % points over tt/ss/ff; S1 and S3 (S2
*     and S4) then both have their gate drive past 0.45 V for 2 to 9 ps (tt to ss), a weak overlap,
*     the same on both sides, through two switches in series. 1.5 um gave 18 to 26 ps and no overlap past 0.45 V, but the wider dead zone let the
*     loop creep towards lock with almost no restoring force: the loop bench at ff ended 35.5 ps
*     wide over its last 50 cycles (not locked) with 1.5 um and 8.0 ps (locked) with 2.0 um, and
*     the static phase error at tt fell from 42.5 / 38.1 / 42.9 to 33.7 / 29.9 / 34.9 ps.
*   Up buffers: first stage w path 0.42/0.64 (slow, delays UP to shrink the up margin), n path
*     0.64/1.28; output inverters 0.64/1.28 (edges 21 to 44 ps 10-90 % at the pins over tt/ss/ff).
*   Down outputs: DNB inverter 0.42/0.42 with L = 0.2 (slow, delays DNB to shrink the down
*     margin); DN inverter n 0.42, p 2.0: the strong pfet gives a fast DN rise (S4 on together with
*     S3 on), the weak nfet delays DN's fall so that S4 turns off with S3 (5 to 8 ps apart over
*     tt/ss/ff). With a 1.0 um nfet DN fell 16 to 28 ps ahead of UPB rising, which left plate B
*     floating above VSS while S3 was still on: the net charge rose by a few tenths of a fC a
*     cycle and the static phase error at tt was -57/-36/-31 ps at 0.3/0.9/1.5 V (against
*     -34/+30/+35 ps with the 0.42 um nfet, both with the 2.0 um pair nfets).
*   Pass gate TAD 0.64/0.64: its delay stands for the up side's extra inverter (start skew between
*     UPB falling and DN rising -3 to +6 ps over tt/ss/ff).
*   Reset OAI21: series pfets (qb inputs) 1.68, EN pfet 0.84, nfets 0.84 (qb) and 1.26 (EN): one
*     gate for the AND-with-delay and the enable; it drives both flops' PB and NR gates (about
*     3 fF). The pulse it gives is long enough at ss (see below), so no delay chain is added.
*   Wire loads: 1 fF on qb, Y, w, n of each side, 2 fF on rst (it runs to both flops), 0.5 fF on
*     the others (internal stack nodes included).
*
* Measured, schematic. Timing (with the earlier 1.5 um pair nfets; the 2.0 um pair moves the
* narrow edges UPBv and DN^ about 8 ps earlier, giving the 10 to 15 ps margins above): scratch deck of pll_pfd driving pll_cp, VCTRL held at 0.9 V by a
* source, REF and FB equal 50 MHz pulses through 1 kohm with 150 ps edges, 1 fF wire on each gate
* line; 50 % points in ps after the start of the REF source edge, one cycle after EN rose:
*                 UP^   UPBv  DNBv  DN^  | UPB^  DNv   UPv   DNB^  (ps)
*   tt 1.8 V 25 C  301   322   298   320 |  539   531   615   616
*   ss 1.71 V 85 C 375   397   374   400 |  676   671   781   776
*   ff 1.89 V -40 C 251  269   244   263 |  443   436   497   504
*   Break-before-make holds at every corner: UP rises 21/22/18 ps (tt/ss/ff) before UPB falls,
*   DNB falls 22/26/19 ps before DN rises, and at the end UPB rises 76/105/54 ps before UP falls,
*   DN falls 85/105/68 ps before DNB rises. Over the pulse no switch pair S1/S3 or S2/S4 has both
*   gate drives (|Vgs| with its plate at the rail) above 0.45 V at the same time (tt/ss/ff;
*   waveforms interpolated on a 10 fs grid).
*   The narrow pulse at equal edges: UPB within 5 % of VSS for 170/230/140 ps and DN within 5 %
*   of VDD for 150/190/120 ps (tt/ss/ff); aim was at least 150 ps at ss.
*   Edges at the pins, 10-90 %: 21 to 44 ps (UP, UPB), DN 25 to 65 ps, DNB fall 34 to 59 ps,
*   DNB rise 73 to 114 ps (ff to ss).
*   Supply power of the detector alone, driving the pump, equal edges at 50 MHz: 18.4 uW tt,
*   16.9 uW ss, 19.8 uW ff. EN low (tt, operating point, REF and FB held low or high): UP = DN = 0,
*   UPB = DNB = VDD, supply current 2.6 nA.
*
* pfdcp bench (benches/pfdcp.py run with the scratch tt header, schematic; spe_ps /
* spe_signed_ps / gain_up_ua / gain_dn_ua; one rising zero crossing in every run):
*   this cell (2.0 um pair), tt 25 C:
*              vc 0.3: 33.7 / -33.7 / 37.3 / 20.5   0.9: 29.9 / +29.9 / 32.2 / 40.4
*              vc 1.5: 34.9 / +34.9 / 28.4 / 41.8
*   the earlier 1.5 um pair (the rest of this table; the sign-off table has this cell's figures):
*   tt 25 C    vc 0.3: 42.5 / -42.5 / 33.1 / 18.0   0.9: 38.1 / +38.1 / 28.5 / 36.1
*              vc 1.5: 42.9 / +42.9 / 25.1 / 37.4
*   tt -40 C   vc 0.3: 35.6 / -35.6   0.9: 45.1 / +45.1   1.5: 47.8 / +47.8
*   tt 85 C    vc 0.3: 47.4 / -47.4   0.9: 31.3 / +31.3   1.5: 39.3 / +39.3
*   ss         vc 0.3: 56.5 / -56.5 / 20.6 / 11.1   0.9: 44.1 / +44.1   1.5: 47.9 / +47.9
*   ff         vc 0.3: 30.3 / -30.3   0.9: 34.8 / +34.8   1.5: 39.1 / +39.1
*   tt with mismatch, scratch headers, seeds 7, 11, 23, 42, 99 (spe_signed_ps):
*              vc 0.3: -53.4, -54.7, +35.1, -37.7, +40.9
*              vc 0.9: -35.1, -35.5, +46.9, +35.4, +52.2
*              vc 1.5: +35.3, -31.2, +50.3, +40.6, +55.9
*   tt with mismatch, the sign-off tool's own samples 1 to 8 at vc 0.3 (signoff sim, stopped after
*   those 8): -8.4, -41.5, -45.7, -41.3, -34.9, -25.1, -64.3, -23.5. Worst of all runs 64.3 ps;
*   the specification's limit is 150 ps. The other 22 samples and 0.9/1.5 V were not run there.
*   The zero-charge offset sits at an edge of the detector's dead zone (the net charge there is
*   the pump's small residue, of either sign): a direct sweep of the offset in 5 ps steps (ss,
*   0.3 V) put the zero at -56.5 ps, as the bench did (1.5 um pair). Static phase errors well
*   below 30 ps need a still smaller margin, which means a real overlap of the switch pairs.
*

.subckt pll_pfd REF FB EN UP UPB DN DNB VDD VSS
* ---- up flip-flop (clock REF)
XPAU yaU REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBU yU rst yaU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRU yU rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPQU qbU yU VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNCU qbU REF mqU VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNYU mqU yU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- up phase inverter and non-overlap pair: wU = NAND(qbU, nU), nU = NAND(qiU, wU)
XPIU qiU qbU VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNIU qiU qbU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPWUa wU qbU VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPWUb wU nU VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNWUa wU qbU mwU VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNWUb mwU nU VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBUa nU qiU VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBUb nU wU VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBUa nU qiU mnU VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNBUb mnU wU VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- up drivers: UP = INV(INV(wU)), UPB = INV(INV(nU))
XPOW1U wbU wU VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNOW1U wbU wU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPOB1U nbU nU VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XNOB1U nbU nU VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPOWU UP wbU VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XNOWU UP wbU VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPOBU UPB nbU VDD VDD sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XNOBU UPB nbU VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* ---- down flip-flop (clock FB), the same as the up one
XPAD yaD FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBD yD rst yaD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRD yD rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPQD qbD yD VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNCD qbD FB mqD VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNYD mqD yD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- down phase inverter, pass gate (gates tied on) and non-overlap pair:
*      wD = NAND(qtD, nD), nD = NAND(qiD, wD), qtD = qbD through the pass gate
XPID qiD qbD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNID qiD qbD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNTAD qtD VDD qbD VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPTAD qtD VSS qbD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPWDa wD qtD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPWDb wD nD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNWDa wD qtD mwD VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNWDb mwD nD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBDa nD qiD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBDb nD wD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNBDa nD qiD mnD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNBDb mnD wD VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- down drivers: DNB = INV(wD), DN = INV(nD)
XPOWD DNB wD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNOWD DNB wD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPOBD DN nD VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNOBD DN nD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- reset: rst = NOT((qbU OR qbD) AND EN), one OAI21
XPR1 mr1 qbU VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPR2 rst qbD mr1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPR3 rst EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR1 rst qbU mr2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR2 rst qbD mr2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR3 mr2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ---- estimated wire loads
Cw_yaU yaU VSS 0.5f
Cw_yU yU VSS 1f
Cw_rst rst VSS 2f
Cw_qbU qbU VSS 1f
Cw_mqU mqU VSS 0.5f
Cw_qiU qiU VSS 0.5f
Cw_wU wU VSS 1f
Cw_nU nU VSS 1f
Cw_mwU mwU VSS 0.5f
Cw_mnU mnU VSS 0.5f
Cw_wbU wbU VSS 0.5f
Cw_nbU nbU VSS 0.5f
Cw_yaD yaD VSS 0.5f
Cw_yD yD VSS 1f
Cw_qbD qbD VSS 1f
Cw_mqD mqD VSS 0.5f
Cw_qiD qiD VSS 0.5f
Cw_qtD qtD VSS 0.5f
Cw_wD wD VSS 1f
Cw_nD nD VSS 1f
Cw_mwD mwD VSS 0.5f
Cw_mnD mnD VSS 0.5f
Cw_mr1 mr1 VSS 0.5f
Cw_mr2 mr2 VSS 0.5f
.ends pll_pfd
