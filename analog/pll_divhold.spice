* pll_divhold: the release-in-phase hold in pll_div's clock path, between the oscillator's OUT and
* the first 2/3 cell X1: it stops the divider's clock low just after an FB rising edge while HOLD is
* high, holds the detector reset meanwhile (DEN low), and restarts the clock with CKIN's next whole
* pulse when HOLD falls, so that the first FB edge after the loop's release comes N oscillator
* periods later (design note: acquisition from the preset, its last section).
*
* Topology: an edge-triggered stop flip-flop clocked by FB, an integrated clock gate (a latch open
* while CKIN is low, then a NAND) and an AND for DEN; static CMOS but for the flip-flop's
* precharged node and the latch's transmission gate, 33 devices (the cell it replaces had 50: arm
* and stop latches of static gates and a clocked gate with its keeper; design note on the clock
* gate's latch, section 4).
*
*     HOLD --+--> INV --hb--+
*            |              v
*   FB ------+--> [stop flip-flop: fy, run] --run--+--> NAND(EN, run) -> INV --> DEN
*            |    run = NOT(FB.fy.HOLD)             |
*            '---------------------------------     v
*   CKIN --+--> INV --> ckb              [latch: transmission gate open while CKIN is low,
*          |                              keeper while CKIN high] --g--+
*          '-------------------------------------------------> NAND(CKIN, g) --nb--> INV --> CKOUT (X1)
*
*   stop flip-flop (a TSPC flip-flop with D = HOLD, its output stage cleared while HOLD is low):
*     fy is precharged high while FB is low (XPYp) and discharged at FB's rise when HOLD is low
*     (XNYh on hb = NOT HOLD, XNYf on FB). run = NOT(FB AND fy AND HOLD): its pull-down is FB, fy
*     and HOLD in series, its pull-ups fy (XPRy) and FB (XPRf). At an FB rise with HOLD high fy
*     stays high and run falls: the stop; XPYk (gate run) then holds fy high, so the stopped state
*     is static for as long as HOLD stays high. At an FB rise with HOLD low fy falls and run stays
*     high (XNRh keeps the pull-down open while fy falls). A HOLD that rises while FB is high finds
*     fy already low: nothing pulls it up until FB falls, run stays high and the stop comes at the
*     next FB rising edge, never partway through a feedback pulse. HOLD's fall opens the pull-down
*     at once and lets fy fall (FB is high while held), and run rises: the release. run is driven in
*     every state (high through XPRf while FB is low, through XPRy once fy fell while FB is high,
*     low through the series pull-down), so CKIN stopped (EN low) never leaves it floating.
*     DEN = EN AND run: the detector held reset from the stop to the release.
*   clock gate (an integrated clock gate): g follows run through the transmission gate XNT/XPT
*     while CKIN is low (ckb high) and is held by the keeper (gb = NOT g, then the clocked inverter
*     XPK1/XPK2/XNK2/XNK1 of gb, on while CKIN is high) while CKIN is high; CKOUT = CKIN AND g then
*     has only whole pulses: the stop lands on the CKIN rise after the stopping FB edge (FB rises
*     while CKIN is high, run falls about then, and g falls in the low phase that follows, before
*     the next CKIN rise, which never reaches CKOUT), the restart on the first CKIN rise after g
*     rose in a low phase. The keeper decides a g caught partway at a CKIN rise (a release whose
*     run rises just then): without it g stood there for the whole high phase, and the divider's
*     clock had a partial pulse and the count was wrong (design note on the clock gate's latch,
*     section 5).
*   The divider held: CKOUT low, X1..X4 stand in the state just after the FB edge (FB high); their
*   TSPC nodes are dynamic while the clock stands (the retention below).
*
* Ports: CKIN   the oscillator's OUT (full swing, up to 2.5 GHz in the bench: band 0 at VPRE, ff_hot)
*               gate load PGc 1.26 + NGc 1.26 (NAND) + PKi 0.84 + NKi 0.42 (ckb inverter) + PT
*               0.84 (transmission gate) + NK2 0.42 (keeper) = 5.04 um at L = 0.15, against
*               X1's 7.36 um that OUT drove before the hold cell (and 6.10 um with the cell before)
*        FB     the divider's output (the FB net): gate load XPYp 0.42 + XNYf 0.84 + XPRf 0.42 +
*               XNRf 1.68 = 3.36 um, as before
*        HOLD   from the logic (pll_ctrl's div_hold), full swing: high = hold; gate load 2.52 um
*        EN     the block enable: DEN = EN AND run
*        CKOUT  to X1's CKIN, same polarity as CKIN
*        DEN    to pll_pfdcp's EN (its gates PR3 0.84 + NR3 1.26 um and pll_core's 5 fF of wire)
*        VDD VSS
*
* Sizes (W/L in um, every L 0.15, the minimum: the clock path runs up to 2.5 GHz and the stop must
* settle inside one low phase, 233 ps at ss in band 0):
*   stop flip-flop: the pull-down of run, XNRf (FB) over XNRy (fy) over XNRh (HOLD), 1.68 each:
*     the stop's path; run falls some 50 ps after FB's mid-swing and then sinks g's charge through
*     the transmission gate once CKIN is low (with 1.26 um g crossed 10 % of VDD 67 ps before the
*     next CKIN rise at ss in band 0, with 1.68 107 ps; scratch decks without the keeper, design
*     note section 4). FB, the latest input, at the output. XPRy 0.84: run's rise at the release
*     and its high level while FB is high; XPRf 0.42 only holds run high while FB is low. fy:
*     XPYp 0.42 (precharge, over FB's low phase), XNYh and XNYf 0.84 (the discharge, which beats
*     the keeper XPYk 0.42 at the release), XPYk 0.42 (weak: it holds a high fy and turns a fy
*     partly discharged by a HOLD rising within FB's edge into a stop). hb inverter 0.42/0.42: it
*     drives XNYh only, on the release's path, which has no deadline (the restart waits for CKIN).
*   ckb inverter 0.84/0.42: its rise after CKIN's fall turns on the transmission gate's nfet,
*     which passes the stop's low (the pfet only reaches |Vtp|); it drives XNT and XPK2.
*   transmission gate XNT/XPT 0.84/0.84: g's load is the NAND's g input (0.84 + 0.42), the keeper's
*     inverter and drains and 1 fF of wire.
*   keeper: gb inverter 0.42/0.42, PK1/PK2/NK2/NK1 0.42 (the earlier cell's keeper): off while
*     CKIN is low, so the transmission gate writes g without a fight.
*   NAND(CKIN, g): PGc 1.26, NGc 1.26 (CKIN, at the output) and NGm 0.84 (g, at VSS: static while
*     the clock runs, so CKIN's edge meets a discharged stack node), PGm 0.42 (g high while it
*     runs: holds nb only while held). INV: PO 2.5, NO 1.5: X1's eight clock gates (7.36 um, about
*     12 fF) and 2 fF of wire, CKOUT's edges 69..94 ps rising, 43..62 ps falling in band 0 (table);
*     the CKIN-to-CKOUT delay is two gates (78..138 ps). These and DEN's are the earlier cell's.
*   DEN: NAND 0.42 everywhere (not on a timing path), its inverter 0.84/0.42 for the detector's EN
*     gates and wire.
*   Junction areas: ad = as = 0.29 W, pd = ps = 2 W + 0.58 (each device's own contacted diffusion).
*   Estimated wire loads (not yet drawn): 1 fF on run, ckb, g and nb (each reaches several gates),
*     0.5 fF on hb, fy, gb and denb; in pll_div 2 fF on ck0 (CKOUT to X1), in pll_core 5 fF on DEN.
*
* Measured (schematic, junction areas and estimated wire loads included; the divhold bench,
* `signoff sim signoff/metxpll.toml divhold --corner tt,ss,ff,ss_cold,ff_hot -j 5`: pll_vco at
* VPRE in the band the logic's search finds for N = 16, 20, 22 (and band 0 at N = 22, the fastest
* the search can visit) into pll_div with this cell, pll_outbuf and its serializer load on OUT, FB
* into pll_pfdcp (extracted) and DEN into its EN, the pump into pll_lpf under the preset; REF 50
* MHz, HOLD raised on one reference edge, dropped two later, both through 1 kohm with 150 ps edges;
* the bench's docstring has the run in full):
*                     CKIN->CKOUT  CKOUT 10-90 %  fastest  held   CKOUT max  FB least  longest  power    EN low
*                     rise / fall  rise / fall    band     edges  held       held      hold     1 GHz    (static)
*   tt 1.8V 25C       101..106 /   79 / 50 ps     1889 MHz   0    1.6 mV     1.787 V   33.2 ns  86.7 uW   32 nW
*                     103..108 ps
*   ss 1.71V 85C      133..136 /   94 / 62        1477       0    2.0        1.694     42.4     78.3      31
*                     133..137
*   ff 1.89V -40C      78..81 /    69 / 43        2485       0    1.7        1.876     36.0     94.0      34
*                      84..91
*   ss_cold 1.71V -40C 129..134 /  91 / 53        1391       0    1.3        1.696     29.2     74.9      28
*                     134..138
*   ff_hot 1.89V 85C   84..89 /    74 / 48        2489       0    2.2        1.878     42.0    102.2     286
*                      86..91
*   (CKIN->CKOUT: VDD/2 to VDD/2, the range over the four cases; CKOUT's edges in the fastest band's
*   case, whose step limit is 20 ps: the near-1 GHz cases, at 40 ps, read 79..104 / 50..77 ps;
*   fastest band: band 0 at VPRE; held edges: CKOUT rises after the stopping FB edge while HOLD
*   was high, in every case and sweep step; FB least: FB's least level while held (it stays within
*   17 mV of VDD); longest hold: the longest stand of the clock, the sweep's last stop at the 85 C
*   corners (ss, ff_hot: the TSPC nodes leak most), after which the count was exact too; power: the
*   cell's own supply, open, in the case nearest 1 GHz scaled to 1 GHz (it includes driving X1's
*   clock gates, which OUT drove before; the earlier cell read 89.5 / 80.9 / 97.3 / 77.4 / 106.1
*   uW); EN low: the operating point, CKIN low, with the simulator's 10 Gohm shunts (the earlier
*   cell 49 / 48 / 53 / 43 / 369 nW); 286 nW at ff_hot is the devices' leakage at 85 C.)
*   The count: CKOUT rises from HOLD's fall to the first FB rise after it = N in every release at
*   every corner (N = 16, 20, 22 and 22 in the four cases, 16 in each of the sweep's 11 releases):
*   the divider restarts from the state just after its FB edge. No runt (a CKOUT pulse narrower than
*   a quarter period, or an excursion past 10 % of VDD that missed 90 %) in any run.
*   The stop swept over an FB period (N = 16, the 1 GHz case's band; 10 phases of HOLD's rise: 8 at
*   (k + 1/2) / 8 of the period, the widest gap between phases read 1.88 / 2.00 / 1.98 / 1.94 /
*   1.98 ns, and two 20 ps from an FB edge, landing 9 to 29 ps before and 12 to 31 ps after it):
*   the clock stopped right after an FB edge at every phase, never one oscillator edge later (no
*   such window at any corner); a rise up to 31 ps after an FB edge's mid-swing still stops at that
*   edge (the flip-flop samples HOLD as fy evaluates, after FB's mid-swing), with the same state and
*   count as a rise before it.
*   The release at the four cases (HOLD falling 150 ps after the release's reference edge): the
*   first CKOUT edge 0.41 to 1.41 ns after HOLD's fall (the next CKIN rise after g's rise in a low
*   phase); the charge into VCTRL from the release edge to the first FB edge 0.022 fC at most (the
*   release edge not paired: UPB never fell, DN never rose there; pll_pfdcp's flip-flops, whose
*   reset lifts while REF and FB are high, fire only on their next rising edges, as its header has
*   it). The first pairing, first FB edge less the next reference edge, n16 / n20 / n22: tt -0.60 /
*   -1.02 / +0.15 ns, ss -0.71 / +0.38 / -0.17, ff +0.10 / -0.18 / -0.19, ss_cold +0.23 / +0.19 /
*   +0.71, ff_hot -0.17 / +0.38 / +0.61 ns, against N T_osc - T_ref (the frequency error alone)
*   -0.23 / -1.32 / -0.24 at tt (+7.06 % at N = 20, band 11): the release's latency adds -0.37 to
*   +0.85 ns over these cases (up to one oscillator period, as the restart waits for a CKIN edge), so
*   near a zero error REF may come first; either way the detector pairs that FB edge with the next
*   reference edge (FB first: DN from the FB edge, 236 to 477 ps later, to the reference edge;
*   REF first: the up state, ended by FB).
*   The restart's setup window (schematic; the divhold bench's restart_setup_ps, `signoff sim
*   signoff/metxpll.toml divhold --corner tt,ss,ff,ss_cold,ff_hot -j 2`: pll_vco in the 1 GHz
*   case's band at VPRE into this cell alone, OUT with the buffer's input load, CKOUT into X1's,
*   FB and HOLD bench trains through 1 kohm with 150 ps linear edges; 32 releases, HOLD's fall
*   moving a 32nd of the period from one to the next): HOLD's fall (its mid-swing) less than
*   t_miss before a rising CKIN crossing of VDD/2 misses that edge, and the clock restarts one
*   period later (the first FB edge N + 1 oscillator edges after the fall): hb, fy and run must
*   rise, and g follow through the transmission gate, before CKIN rises and the latch closes.
*     t_miss  tt 344, ss 451, ff 281, ss_cold 500, ff_hot 256 ps (+-16 ps, half a step; a second
*     run of the five, the same commands: 341 / 449 / 280 / 499 / 280 ps, each bracket overlapping
*     the first's, ff_hot's two within 270..272 ps together), read in
*     the bands of N = 16 and 22 too (0.8 and 1.1 GHz, scratch runs of the same deck): tt 357 /
*     355, ss 437 / 451, ff 256 / 264, ss_cold 492 / 502, ff_hot 261 / 262 ps: a time, not a
*     part of the period. No runt in any of those releases (a fall inside the window misses the
*     edge whole). A release lands anywhere in the period (the reference and the oscillator are
*     not in phase at the release): the first FB edge after it comes N or N + 1 oscillator edges
*     after HOLD's fall, and the loop bench read N + 1 at tt (N = 19, the next rise 239 ps after
*     HOLD's fall, inside the 353 ps of its band) and ff (N = 17, 112 ps, inside 284 ps). The
*     model takes the window (pll_divhold_model's restart_setup; design note on the model's
*     restart).
*   CPU of the bench: 108 / 100 / 137 / 105 / 111 s (tt / ss / ff / ss_cold / ff_hot, the run above
*   with -j 5 beside five runs of a patched copy; the 50-device cell read 83 / 79 / 114 / 90 / 86 s
*   two at a time); with the bands found at run time and the restart's window, 153 / 155 / 192 / 161
*   / 151 s (the run above, two at a time). The whole loop's CPU with this cell: benches/loop.py's
*   docstring.
.subckt pll_divhold CKIN FB HOLD EN CKOUT DEN VDD VSS
* ---- the stop flip-flop, clocked by FB: hb = NOT HOLD; fy precharged while FB is low, discharged at
*      FB's rise when HOLD is low, kept high by XPYk once stopped; run = NOT(FB AND fy AND HOLD)
XPHi hb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNHi hb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPYp fy FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNYh fy hb ny VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNYf ny FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPYk fy run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRy run fy VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRf run FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRf run FB nr1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNRy nr1 fy nr2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNRh nr2 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ---- the clock gate's latch: ckb = NOT CKIN; g = run through a transmission gate open while CKIN is
*      low; gb = NOT g; the keeper, a clocked inverter of gb, holds g while CKIN is high
XPKi ckb CKIN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNKi ckb CKIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT g ckb run VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT g CKIN run VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPGi gb g VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNGi gb g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPK1 pk gb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPK2 g ckb pk VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK2 g CKIN nk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK1 nk gb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- the gate: nb = NAND(CKIN, g), CKOUT = NOT nb
XPGc nb CKIN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPGm nb g VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNGc nb CKIN ng VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNGm ng g VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPO CKOUT nb VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNO CKOUT nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ---- DEN = EN AND run
XPEe denb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPEr denb run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNEr denb run ne VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNEe ne EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPEo DEN denb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNEo DEN denb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- estimated wire loads
Cw_hb hb VSS 0.5f
Cw_fy fy VSS 0.5f
Cw_run run VSS 1f
Cw_ckb ckb VSS 1f
Cw_g g VSS 1f
Cw_gb gb VSS 0.5f
Cw_nb nb VSS 1f
Cw_denb denb VSS 0.5f
.ends pll_divhold
