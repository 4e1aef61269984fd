* pll_div: the metxpll feedback divider, modulus M = 16*P4 + 8*P3 + 4*P2 + 2*P1 + P0, 8..31
* (P4 = 0: three cells, M = 8..15 with P3 = 1; the integer N = 16..22 with P4 = 1; the fractional
* mode asks N-1 .. N+2, 14..24, of it cycle by cycle).
*
* Parent cell (not a leaf of the sign-off configuration): the decks that use it .include
* analog/pll_div.spice after the leaf cells, which bring pll_div23 and pll_divhold; its own devices
* (P's register, the extension and clock gates, the FB buffer) are simulated as written here.
*
* Topology: the hold cell pll_divhold in the clock path, then four pll_div23 cells in a modular
* chain with the extended range (Vaucher et al., "A family of low-power truly modular
* programmable dividers in standard 0.35-um CMOS technology", IEEE JSSC 2000, the extended
* division range), the cells' P from a register:
*
*   CKIN -> [Xhold] -ck0-> [X1 q0] -ck1-> [X2 q1] -ck2-> [X3 q2] -ck3-+-> [AND q4] -ck3g-> [X4 q3] -ck4
*           ^  ^  |           ^ mod1 <-mod2-- | <--min3-- | <--[OR !q4]-- mod4 ---|  <-- VDD
*      HOLD EN FB '-> DEN     '-- mod1 -> inv -> inv -> FB (also into Xhold)
*   P4..P0 -> [register: a static master-slave flip-flop a bit, clocked by mod2] -> q4..q0
*   Each cell divides by 2, or by 3 once per output cycle when its P is 1, so the four-cell chain
*   divides by 2^4 + sum(q_i 2^i). The extension gate min3 = mod4 OR NOT q4 (XPe/XNe: an inverter
*   on mod4, then NAND(m4b, q4)) forces X3's MODIN high while q4 = 0, so X3 is the chain's last
*   cell and X1..X3 divide by 8 + 4 q2 + 2 q1 + q0. X4's clock gate ck3g = ck3 AND q4 (XPg/XNg:
*   NAND then inverter) stops X4 while q4 = 0: it stands (clock low) in the state that it has at
*   every cycle's boundary in the four-cell chain (mod4 high, the state it entered at its last
*   ck3 edge before the FB edge), so the first four-cell cycle after three-cell ones counts right.
*   Without the gate X4 ran on, dividing by 3 (q3 = 1), and its phase at the return was one of
*   three: the first 18 after 15s counted 10 (design note: the divider's extended range, X4's
*   phase). q4 moves only while ck3 is low (from about 2.7 periods before an FB rise to 1.2 after
*   it, in both ranges), so the gate passes no partial pulse.
*   The register (XR devices): each bit a transmission-gate master (open while rcm is low) and
*   slave (open while rcs is high), each with a clocked keeper, so the word is static between
*   cycles. rcm = mod2 AND NOT ho, rcs = mod2 OR ho, with ho = HOLD OR NOT EN the open command
*   (from m2b = NOT mod2, enb = NOT EN, hb = NOR(HOLD, enb) and ho = NOT hb: rcm = NOR(m2b, ho),
*   rcs = NAND(m2b, hb), and their complements). With HOLD low and EN high it is a
*   flip-flop on mod2's rise, about one oscillator period before each FB rising edge (mod2, X2's
*   MODOUT, rises once a cycle and ends it through X1): the word present then sets the next cycle,
*   the one that FB rising edge begins, and stands until the same point of that cycle. The cells
*   read their q at different points of a cycle (X1 q0 at the first ck0 rising edge after the FB
*   edge, 0.8 ns at tt, 1 GHz; X2 q1 1.9 ns, X3 q2 4.1 ns and X4 q3 8.2 ns after it; q4 through min3
*   at X3's end of cycle, about 2.9 ns before the next FB edge), all of them between two of the
*   register's edges. Without the register the word had to change between 2.9 ns before an FB
*   edge and 0.8 ns after it (less the setup), and the logic changes P 0.3 to 1 ns after FB's rise
*   (design note: the divider's P window). With HOLD high both latches are open (q = P): the
*   release cycle takes the word present at HOLD's fall. With EN low they are open too, so the
*   chain starts from the word at the pins: the register's slave is a latch whose state at power-up
*   is the operating point's choice, and with q4 = 0 there (ss, the divhold bench) X4 stood gated
*   until HOLD opened the register, the first FB edge after that came from the three-cell chain,
*   and the release counted 8 short (design note: the divider's P window, the miss at ss).
*   pll_divhold passes CKIN to X1 (ck0, two gates later) while HOLD is low; while HOLD is high it
*   stops ck0 low just after an FB rising edge, so X1..X4 keep the state they had just after it
*   (FB high), and holds DEN low; when HOLD falls ck0 restarts with CKIN's next whole pulse and the
*   first FB rising edge comes M ck0 edges later (the release in phase: pll_divhold's header).
*   X4 standing in the three-cell range keeps its state on dynamic TSPC nodes, as the whole chain
*   does while held (the divhold bench holds it 40 ns at 85 C): a longer run of three-cell cycles
*   is not verified. After power-up in the three-cell range X4's state is arbitrary, so the first
*   four-cell cycle may count wrong (as the first FB periods after power-up may anyway).
*
* Ports: CKIN          the oscillator's full-swing output (its load: pll_divhold's clock input,
*                      5.04 um of gate at L = 0.15, against X1's 7.36 um before the hold cell)
*        P4 P3 P2 P1 P0 the modulus from the logic (P4 the most significant), through the register
*                      (one master transmission gate a bit, 0.84 um of diffusion; P4..P0 change
*                      once per cycle, 0.3 to 1 ns after FB's rise, from fb_clk's register)
*        FB            divided clock, to the phase detector and the logic
*        HOLD          the release in phase (pll_ctrl's div_hold), high = hold (pll_divhold), and
*                      the register open (gate load 2.1 um more: hb's inverter and the NOR)
*        EN            the block enable, into pll_divhold's DEN, and the register open while it
*                      is low (0.84 um of gate more: enb's inverter)
*        DEN           the detector's enable: EN, held low from the stopping FB edge to HOLD's
*                      fall (to pll_pfdcp's EN)
*        VDD VSS       supply
*
* Sizes: the FB buffer is fbn 0.84/0.42 um then FB 1.26/0.42 um: it drives the phase detector's
*   input and the wire to it and the logic (about 10 fF) and, since the hold cell, pll_divhold's FB
*   inputs (3.4 um of gate); the wide pfet gives the FB rising edge (the edge the phase detector
*   uses) 128 ps 10-90 % at tt, 1.1 GHz before the hold cell (design note: the divider's slow
*   feedback edge), 126 ps with the 50-device hold cell (126 / 143 / 120 / 151 / 115 ps at tt / ss /
*   ff / ss_cold / ff_hot) and 136 / 151 / 127 / 163 / 124 ps with the 33-device one, whose stop
*   flip-flop's pull-down nfet on FB is 1.68 um (the divhold bench's N = 20 case, near 1 GHz, in
*   the sign-off run of 14205cc; 123 to 163 ps over its three near-1 GHz cases).
*   Extension gate: m4b's inverter 0.84/0.42 um (mod4's load 1.26 um of gate, against X3's MODIN
*   gates, 1.84 um, that it drove before); the NAND 0.84 um pfets and two 0.84 um nfets in series,
*   near balanced: it drives X3's MODIN (1.84 um and 2 fF of wire), a level that X3 reads at ck2's
*   edges, an eighth of CKIN's rate at most.
*   X4's clock gate: the NAND 0.84 um throughout (ck3's load 1.68 um of gate, against X4's 7.36
*   um before: ck3 is lighter, ck0..ck2 are as they were); the inverter 1.26/0.84 um, a cell's
*   CKOUT inverter, drives X4's clock (7.36 um and 2 fF).
*   Register: every device 0.42 um (the minimum width) but the clock gates: the word changes once
*   a cycle and is read a period or more later, so no speed is needed; m2b's inverter 0.42/0.42
*   um is all that mod2 gains (0.84 um of gate beside X1's MODIN, 1.84 um); the NAND and NOR
*   0.84 um pfets (the NOR's in series) with 0.84 / 0.42 um nfets and the complements' inverters
*   0.84/0.42 um drive each clock's five bits (4.2 um of gate and 1 fF). The open command's
*   gates (enb's and ho's inverters 0.42/0.42, hb's NOR 0.84 um pfets in series and 0.42 um nfets)
*   are minimum or near it: HOLD and EN move a few times a start-up, never on a timing path; ho
*   adds two gates between HOLD's fall and the master's close, some 100 ps against the logic's P
*   that stands still while the divider is held.
*   Wire loads: 2 fF on each inter-cell clock and mod line (about 20 um) and on ck0 (the hold cell
*   to X1), 2 fF on FB, 1 fF on each q and register clock, 0.5 fF on the gates' inner nodes.
*
* Measured: see pll_div23 (the chain was checked through this cell) and pll_divhold (the hold,
* the restart and the count of M edges from it to FB, the divhold bench at the five corners).
* Measured with the register (schematic, every cell as its schematic but pll_pfdcp's input load,
* the extraction of its drawing): the divtiming bench, `signoff sim signoff/metxpll.toml divtiming
* --corner C` (copies of this cell on a 1.000 GHz bench clock through two inverters, FB into
* pll_pfdcp's input load; tau in oscillator periods after FB rising edge k, the word changed at
* pll_div's pins, all bits at once; "k+1": the change set the cycle after the one in which it
* came, the register's window; a few tau a corner, each a CPU-minute a copy; the cell's devices
* as in commit b89ea79 and since):
*   corner   moduli counted         tau read, outcome (up 15 -> 18 | down 18 -> 15)       FB 10-90 %
*   tt       8..31, each right      -0.51 0.29 13.99: k+1 | -0.51 0.29 16.99: k+1          125.0 ps
*   ss       12..26, each right     -1.12 k, -0.62 0.18 13.38 13.88 k+1, 14.38 k+2 |       142.7 ps
*                                   -1.12 k, -0.62 0.18 16.38 16.88 k+1, 17.38 k+2
*   ff       12..26, each right     -0.44 14.06: k+1 | -0.44 17.06: k+1                    115.1 ps
*   ff_hot   12..26, each right     -0.46 14.05: k+1 | -0.46 17.05: k+1                    114.5 ps
*   ss_cold  12..26, each right     -0.61 13.89: k+1 | -0.61 16.89: k+1                    154.6 ps
*   No change gave a mixed count. The register takes the word between 1.12 and 0.62 periods
*   before each FB rising edge (ss: the bracket read; tt: within it), so a word changed 0.3 to 1 ns
*   after FB edge k (the logic's point) sets cycle k+1 with 0.8 periods or more to spare on the
*   early side and M - 2 periods or more on the late side (logic_margin_early_T 0.81 / 0.92 / 0.74
*   / 0.91 / 0.76 at tt / ss / ff / ss_cold / ff_hot, lower bounds but at ss; logic_margin_late_T
*   12.99 / 12.88 / 13.06 / 12.89 / 13.05). The source edge to FB's rise: 366 / 468 / 289 / 465 /
*   308 ps (latency_ps).
*   The divhold bench at tt with this cell (`signoff sim signoff/metxpll.toml divhold --corner
*   tt`): every row met (count_error_edges 0, held_edges 0, ckout_runts 0), every release's count
*   N; FB's 10-90 % rise at N = 20 131.97 ps (132.05 ps in the last sign-off run, before the
*   register and the gates), at N = 16 / 22 / band 0 135.45 / 135.44 / 126.98 ps (135.45 / 136.43
*   / 126.70 before). The ring bench at tt (`signoff sim signoff/pll_vco.toml ring --corner tt`):
*   every figure as in the last sign-off run but div_power_mw_1ghz, 0.2316 mW against 0.2288 (the
*   whole pll_div at N = 20 near 1 GHz: the register, the extension and clock gates).
*   With the register open while EN is low (the open command ho), the divhold bench at the five
*   corners (`signoff sim signoff/metxpll.toml divhold --corner tt,ss,ff,ss_cold,ff_hot -j 3`):
*   count_error_edges 0, held_edges 0, ckout_runts 0 at each (before it, 8 at ss: the register's
*   power-up state, design note: the divider's P window); FB's 10-90 % rise at N = 20 at ss 154.9 ps.
*   The divtiming bench at ss with it (`signoff sim signoff/metxpll.toml divtiming --corner ss`):
*   the table's ss row unchanged (12..26 each right, -1.12 k, -0.62 .. 13.88 k+1, 14.38 k+2 up and
*   -0.62 .. 16.88 k+1 down, no mixed count, FB 142.7 ps).
*
.subckt pll_div CKIN P4 P3 P2 P1 P0 FB HOLD EN DEN VDD VSS
Xhold CKIN FB HOLD EN ck0 DEN VDD VSS pll_divhold
X1 ck0 mod2 q0 ck1 mod1 VDD VSS pll_div23
X2 ck1 mod3 q1 ck2 mod2 VDD VSS pll_div23
X3 ck2 min3 q2 ck3 mod3 VDD VSS pll_div23
X4 ck3g VDD q3 ck4 mod4 VDD VSS pll_div23
* X4's clock gate: ck3g = ck3 AND q4 (X4 stands still in the three-cell range)
XPg1m ck3n ck3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPg1p ck3n q4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNg1m ck3n ck3 ng1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNg1p ng1 q4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPg2 ck3g ck3n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNg2 ck3g ck3n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the extension gate: min3 = mod4 | !q4 = NAND(!mod4, q4)
XPe1 m4b mod4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNe1 m4b mod4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPe2m min3 m4b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPe2p min3 q4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNe2m min3 m4b ne2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNe2p ne2 q4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* P's register: a static master-slave flip-flop a bit, q4..q0 to the cells and gates
* its clocks: master closed while rcm = mod2 AND NOT ho is high, slave open while rcs = mod2 OR
* ho is high, ho = HOLD OR NOT EN (HOLD high or EN low: both open, q = P)
XRPa m2b mod2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNa m2b mod2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the register's open command ho = HOLD OR NOT EN, hb = NOT ho = NOR(HOLD, enb), enb = NOT EN
XRPe enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNe enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPh1 rph HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPh2 hb enb rph VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNh1 hb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNh2 hb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPo ho hb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNo ho hb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rcs = NAND(m2b, hb), rcsb = NOT rcs
XRPs1 rcs m2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPs2 rcs hb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNs1 rcs m2b rns VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNs2 rns hb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPsi rcsb rcs VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNsi rcsb rcs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rcm = NOR(m2b, ho), rcmb = NOT rcm
XRPm1 rpm m2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPm2 rcm ho rpm VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNm1 rcm m2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNm2 rcm ho VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPmi rcmb rcm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNmi rcmb rcm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4: master rm4 (open while rcm is low), slave rs4 (open while rcs is high), q4
XRNt4a rm4 rcmb P4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPt4a rm4 rcm P4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPi4a rmb4 rm4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNi4a rmb4 rm4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPk4a rka4 rmb4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPc4a rm4 rcmb rka4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNc4a rm4 rcm rkb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNk4a rkb4 rmb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNt4b rs4 rcs rmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPt4b rs4 rcsb rmb4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPi4b q4 rs4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNi4b q4 rs4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPk4b rkc4 q4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPc4b rs4 rcs rkc4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNc4b rs4 rcsb rkd4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNk4b rkd4 q4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3: master rm3 (open while rcm is low), slave rs3 (open while rcs is high), q3
XRNt3a rm3 rcmb P3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPt3a rm3 rcm P3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPi3a rmb3 rm3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNi3a rmb3 rm3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPk3a rka3 rmb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPc3a rm3 rcmb rka3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNc3a rm3 rcm rkb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNk3a rkb3 rmb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNt3b rs3 rcs rmb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPt3b rs3 rcsb rmb3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPi3b q3 rs3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNi3b q3 rs3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPk3b rkc3 q3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPc3b rs3 rcs rkc3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNc3b rs3 rcsb rkd3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNk3b rkd3 q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2: master rm2 (open while rcm is low), slave rs2 (open while rcs is high), q2
XRNt2a rm2 rcmb P2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPt2a rm2 rcm P2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPi2a rmb2 rm2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNi2a rmb2 rm2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPk2a rka2 rmb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPc2a rm2 rcmb rka2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNc2a rm2 rcm rkb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNk2a rkb2 rmb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNt2b rs2 rcs rmb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPt2b rs2 rcsb rmb2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPi2b q2 rs2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNi2b q2 rs2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPk2b rkc2 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPc2b rs2 rcs rkc2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNc2b rs2 rcsb rkd2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNk2b rkd2 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1: master rm1 (open while rcm is low), slave rs1 (open while rcs is high), q1
XRNt1a rm1 rcmb P1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPt1a rm1 rcm P1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPi1a rmb1 rm1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNi1a rmb1 rm1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPk1a rka1 rmb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPc1a rm1 rcmb rka1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNc1a rm1 rcm rkb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNk1a rkb1 rmb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNt1b rs1 rcs rmb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPt1b rs1 rcsb rmb1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPi1b q1 rs1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNi1b q1 rs1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPk1b rkc1 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPc1b rs1 rcs rkc1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNc1b rs1 rcsb rkd1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNk1b rkd1 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 0: master rm0 (open while rcm is low), slave rs0 (open while rcs is high), q0
XRNt0a rm0 rcmb P0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPt0a rm0 rcm P0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPi0a rmb0 rm0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNi0a rmb0 rm0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPk0a rka0 rmb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPc0a rm0 rcmb rka0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNc0a rm0 rcm rkb0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNk0a rkb0 rmb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNt0b rs0 rcs rmb0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPt0b rs0 rcsb rmb0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPi0b q0 rs0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNi0b q0 rs0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPk0b rkc0 q0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPc0b rs0 rcs rkc0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNc0b rs0 rcsb rkd0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNk0b rkd0 q0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb1 fbn mod1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNb1 fbn mod1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb2 FB fbn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNb2 FB fbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_ck0 ck0 VSS 2f
Cw_ck1 ck1 VSS 2f
Cw_ck2 ck2 VSS 2f
Cw_ck3 ck3 VSS 2f
Cw_ck3n ck3n VSS 0.5f
Cw_ck3g ck3g VSS 2f
Cw_ck4 ck4 VSS 1f
Cw_mod1 mod1 VSS 1f
Cw_mod2 mod2 VSS 2f
Cw_mod3 mod3 VSS 2f
Cw_mod4 mod4 VSS 1f
Cw_m4b m4b VSS 0.5f
Cw_min3 min3 VSS 2f
Cw_fbn fbn VSS 0.5f
Cw_FB FB VSS 2f
Cw_q4 q4 VSS 1f
Cw_q3 q3 VSS 1f
Cw_q2 q2 VSS 1f
Cw_q1 q1 VSS 1f
Cw_q0 q0 VSS 1f
Cw_m2b m2b VSS 0.5f
Cw_enb enb VSS 0.5f
Cw_hb hb VSS 0.5f
Cw_ho ho VSS 0.5f
Cw_rcs rcs VSS 1f
Cw_rcsb rcsb VSS 1f
Cw_rcm rcm VSS 1f
Cw_rcmb rcmb VSS 1f
.ends pll_div
