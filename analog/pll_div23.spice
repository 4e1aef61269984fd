* pll_div23: one TSPC divide-by-2/3 cell of the metxpll feedback divider.
*
* Topology: the classic 2/3 cell of two flip-flops (Vaucher's modular prescaler), both true
* single-phase-clock (TSPC) flip-flops clocked by CKIN, with the cell's logic merged into each
* flip-flop's first stage:
*   QB flip-flop: first stage an OAI21 on QB, MB and pb; next state QB+ = Q | (M & P), with
*                 Q = not QB and M = not MB: the cell holds one extra input period when P = 1 and
*                 the mod flop says so;
*   MB flip-flop: first stage a NAND2, MB+ = NAND(MODIN, Q): it arms the swallow once per output
*                 cycle, when the next cell's MODIN says the chain is at its end;
*   then two static inverters: CKOUT = not QB (to the next cell's CKIN) and MODOUT = not MB (to
*   the previous cell's MODIN), and one inverter pb = not P.
*   Each TSPC flip-flop: stage 1 (transparent while CKIN is low) = VDD, logic pfets, clocked pfet,
*   output x, logic nfets; stage 2 = precharge pfet on CKIN, nfets x and CKIN in series (node y);
*   stage 3 = pfet on y, nfets y and CKIN in series, output QB or MB.
*   The clocked pfet of stage 1 sits next to the output, between the logic pfets and x: with it at
*   the rail the stored charge of the pfet stack was shared onto x while CKIN was high and corrupted
*   the state (design note: the divider's TSPC charge sharing).
*
*   CKIN --+--> [TSPC QB: OAI21(Q, MB, P)] --QB--> inv --> CKOUT
*          '--> [TSPC MB: NAND2(MODIN, Q)] --MB--> inv --> MODOUT
*
* Ports: CKIN    clock in (the oscillator's output stage, or the previous cell's CKOUT)
*        MODIN   modulus-control input from the next cell (tied high in the last cell)
*        P       divide-by-3 enable for this cell (full-swing logic level)
*        CKOUT   divided clock to the next cell
*        MODOUT  modulus control to the previous cell (the first cell's MODOUT is the divider's output)
*        VDD VSS supply
*
* Sizes (all L = 0.15 um, the minimum: the first cell must toggle at the oscillator's top band, above
* 2 GHz at tt; the later cells run at half, a quarter and an eighth of that and simply reuse it):
*   stage-1 pfets 1.0 um, nfets 0.84 um: the stacks of two (OAI21, NAND2) must pull x through in
*     under half an input period at ss; pfets are made no wider than that, since they load CKIN.
*   stage-2 precharge pfet 0.84 um, evaluate nfets 1.0 um (two in series, they discharge y quickly).
*   stage-3 pfet 1.0 um, nfets 0.84 um in series.
*   CKOUT inverter 1.26/0.84 um: drives the next cell's five clocked gates and its wire (2 fF).
*   MODOUT inverter 0.84/0.64 um, near balanced, so the divider's output edge stays fast (design
*     note: the divider's slow feedback edge).
*   pb inverter 0.42/0.42 um: static, only a logic level.
*   Wire loads: 0.5 fF on stage nodes, 1 fF on QB and MB (estimates, not yet drawn).
*
* Measured (schematic, scratch deck: the cell chain pll_div driven through two kit inverters from
* a pulse source, FB into 8 fF, division ratio from the 4th to 6th FB rising edges):
*   P = 6 (N = 22) divides correctly at tt 0.3, 2.0 and 2.5 GHz; ss (1.71 V, 85 C) 1.5, 1.8 and
*   2.0 GHz; ff (1.89 V, -40 C) 2.0, 2.6 and 3.2 GHz. P = 0 (N = 16) at tt 1.1, 1.4, 1.7 and 2.0 GHz,
*   ss 0.6 to 1.5 GHz, ff 0.6 to 2.6 GHz; P = 4 and 15 at tt 1.1 GHz (20 and 31).
*   The first two FB periods after the supply comes up may be short (the flops start in an
*   arbitrary state); the phase detector sees them before the loop is released.
*
.subckt pll_div23 CKIN MODIN P CKOUT MODOUT VDD VSS
* ---- QB flip-flop: TSPC, stage 1 = OAI21, QB+ = Q | (M & P)
XP1c x1 CKIN a1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1q a1 qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1m c1 mb VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1p a1 pb c1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1q x1 qb b1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1m b1 mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1p b1 pb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 y1 CKIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2x y1 x1 e1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2c e1 CKIN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 qb y1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3y qb y1 f1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3c f1 CKIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- MB flip-flop: TSPC, stage 1 = NAND2, MB+ = NAND(MODIN, Q)
XP4c x2 CKIN a2 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4m a2 MODIN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4q a2 CKOUT VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4m x2 MODIN b2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4q b2 CKOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP5 y2 CKIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN5x y2 x2 e2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5c e2 CKIN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 mb y2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6y mb y2 f2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN6c f2 CKIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- static inverters
XP7 CKOUT qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN7 CKOUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP8 MODOUT mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN8 MODOUT mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XP9 pb P VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN9 pb P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads
Cw_x1 x1 VSS 0.5f
Cw_y1 y1 VSS 0.5f
Cw_qb qb VSS 1f
Cw_x2 x2 VSS 0.5f
Cw_y2 y2 VSS 0.5f
Cw_mb mb VSS 1f
Cw_pb pb VSS 0.5f
.ends pll_div23
