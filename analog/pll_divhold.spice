* pll_divhold: the release-in-phase hold in pll_div's clock path, between the oscillator's OUT and
* the first 2/3 cell X1: it stops the divider's clock low just after an FB rising edge while HOLD is
* high, holds the detector reset meanwhile (DEN low), and restarts the clock with CKIN's next whole
* pulse when HOLD falls, so that the first FB edge after the loop's release comes N oscillator
* periods later (design note: acquisition from the preset, its last section).
*
* Topology: static CMOS gates and one clocked gate with its keeper, 50 devices.
*
*     HOLD ---------+------------------+---------------------+
*                   v                  v                     v
*   FB --+-> INV -fbb-> [arm latch] --arm--> [stop latch] --D--> NAND(EN, D) -> INV --> DEN
*        |              arm = HOLD.(arm + fbb)   D = NOT(FB.arm + HOLD.stop), stop = NOT D
*        |                              |           |
*        '------------------------------+-----------+--> [clock-gate latch g: the same function
*                                                         as D, evaluated only while CKIN is low,
*                                                         kept while CKIN is high]
*   CKIN --+--> INV --> ckb (the clock-gate latch's clock)        |
*          '-----------------------------------------> NAND(CKIN, g) --nb--> INV --> CKOUT (X1)
*
*   arm latch: armb = NOT(HOLD AND (arm OR fbb)), arm = NOT armb. With HOLD low arm is 0; HOLD
*     high arms it while FB is low (fbb high), and it stays armed until HOLD falls. A HOLD that
*     rises while FB is high waits for FB to fall: the stop comes at the next FB rising edge, never
*     partway through a feedback pulse (an edge-triggered start, from static gates).
*   stop latch: D = NOT((FB AND arm) OR (HOLD AND stop)), stop = NOT D (arm implies HOLD). The
*     armed FB rising edge pulls D low; stop then holds it low until HOLD falls, even if FB drooped.
*     D high = run: DEN = EN AND D (the detector held reset, its pump idle, from the stop to HOLD's
*     fall).
*   clock-gate latch (the integrated clock gate's latch, transparent while CKIN is low): g is the
*     same and-or-invert of FB, arm, HOLD and stop as D, built as one clocked gate whose pull-up
*     has a pfet gated by CKIN and whose pull-down an nfet gated by ckb, so that g changes only
*     while CKIN is low; a clocked inverter from gb = NOT g holds g while CKIN is high. CKOUT =
*     CKIN AND g then has only whole pulses: the stop lands on the CKIN rise after the armed FB
*     edge (FB rises while CKIN is high, g falls in the low phase that follows, and that rise never
*     reaches CKOUT), and the restart on the first CKIN rise after g rose in a low phase. g takes
*     FB directly, not D through a latch behind it: one gate from FB to the gate's input (at ss
*     with the fastest band, 1.48 GHz and OUT high 65 % of the period, the low phase lasts 233 ps,
*     which a latch behind D missed: design note on the clock gate's latch).
*   The divider held: CKOUT low, X1..X4 stand in the state just after the FB edge (FB high); their
*   TSPC nodes are dynamic while the clock stands (the retention below).
*
* Ports: CKIN   the oscillator's OUT (full swing, up to 2.5 GHz in the bench: band 0 at VPRE, ff_hot)
*               gate load PGc 1.26 + NGc 1.26 (NAND) + PKi 0.84 + NKi 0.64 (ckb inverter) + PYk
*               1.68 + NK2 0.42 = 6.10 um at L = 0.15, against X1's 7.36 um that OUT drove before
*        FB     the divider's output (the FB net): gate load 0.84 (FBb) + 0.84 (D) + 1.68 um (g)
*        HOLD   from the logic (pll_ctrl's div_hold), full swing: high = hold
*        EN     the block enable: DEN = EN AND D
*        CKOUT  to X1's CKIN, same polarity as CKIN
*        DEN    to pll_pfdcp's EN (its gates PR3 0.84 + NR3 1.26 um and pll_core's 5 fF of wire)
*        VDD VSS
*
* Sizes (W/L in um, every L 0.15, the minimum: the clock path runs up to 2.5 GHz and the stop must
* settle inside one low phase):
*   NAND(CKIN, g): PGc 1.26, NGc 1.26 (CKIN, at the output) and NGm 0.84 (g, at VSS: static while
*     the clock runs, so CKIN's edge meets a discharged stack node), PGm 0.42 (g high while it
*     runs: holds nb only while held). INV: PO 2.5, NO 1.5: X1's eight clock gates (7.36 um, about
*     12 fF) and 2 fF of wire, CKOUT's edges 74..104 ps rising, 48..77 ps falling (10-90 %, table);
*     the CKIN-to-CKOUT delay is two gates (85..138 ps).
*   ckb inverter 0.84/0.64: drives the clocked gate's NYk (1.26) and the keeper's PK2 (0.42).
*   clocked gate g: pull-down NYf (FB) 1.26 over NYa (arm) 1.26 over NYk (ckb) 1.26, the path of the
*     stop (FB to g in one gate); NYh (HOLD) 0.42 over NYs (stop) 0.42, the hold term, static.
*     Pull-up PYk (CKIN) 1.68 over PYa (arm) 1.68 parallel PYf (FB) 0.42, over PYh (HOLD) 1.68
*     parallel PYs (stop) 0.42: the release's path (arm and HOLD falling), three in series, wide
*     enough that g rises within a 233 ps low phase at ss (with 1.26 um it reached 0.93 V there
*     and the keeper took it back each cycle: design note on the clock gate's latch); PYf is weak:
*     it only holds g high while armed before the FB edge.
*   keeper: gb inverter 0.42/0.42, PK1/PK2 and NK2/NK1 0.42: the least that holds g for half a
*     period, and weak next to the clocked gate.
*   arm latch: PAh (HOLD) 1.26 and NAi 1.26 / PAi 0.84 (arm's inverter): arm falls fast when HOLD
*     falls (the release waits for it); the rest 0.42. The arm aperture: HOLD's rise must lead the
*     FB edge by some tens of ps for that edge to stop the clock (sweep below), else the next FB
*     edge does.
*   stop latch, DEN, FBb: 0.42 everywhere (not on a timing path), DEN's inverter 0.84/0.42 for the
*     detector's EN gates and wire.
*   Junction areas: ad = as = 0.29 W, pd = ps = 2 W + 0.58 (each device's own contacted diffusion).
*   Estimated wire loads (not yet drawn): 1 fF on g, nb, ckb, arm and stop (each reaches several
*     gates), 0.5 fF on the others; in pll_div 2 fF on ck0 (CKOUT to X1), in pll_core 5 fF on DEN.
*
* Measured (schematic, junction areas and estimated wire loads included; the divhold bench,
* `signoff sim signoff/metxpll.toml divhold --corner C` for each corner C: pll_vco at VPRE in the
* band the logic's search finds for N = 16, 20, 22 (and band 0 at N = 22, the fastest the search
* can visit) into pll_div with this cell, pll_outbuf and its serializer load on OUT, FB into
* pll_pfdcp (extracted) and DEN into its EN, the pump into pll_lpf under the preset; REF 50 MHz,
* HOLD raised on one reference edge, dropped two later, both through 1 kohm with 150 ps edges; the
* bench's docstring has the run in full):
*                     CKIN->CKOUT  CKOUT 10-90 %  fastest  held   CKOUT max  FB least  longest  power    EN low
*                     rise / fall  rise / fall    band     edges  held       held      hold     1 GHz    (static)
*   tt 1.8V 25C       102..106 /   79 / 51 ps     1889 MHz   0    1.5 mV     1.787 V   33.2 ns  89.5 uW   49 nW
*                     105..109 ps
*   ss 1.71V 85C      134..137 /   94 / 62        1477       0    2.2        1.694     42.4     80.9      48
*                     135..139
*   ff 1.89V -40C      79..82 /    69 / 44        2484       0    1.6        1.875     35.9     97.3      53
*                      85..93
*   ss_cold 1.71V -40C 131..135 /  91 / 53        1391       0    1.2        1.696     29.2     77.4      43
*                     136..138
*   ff_hot 1.89V 85C   85..90 /    74 / 48        2489       0    2.1        1.877     42.0    106.1     369
*                      87..92
*   (CKIN->CKOUT: VDD/2 to VDD/2, the range over the four cases; CKOUT's edges in the fastest band's
*   case, whose step limit is 20 ps: the near-1 GHz cases, at 40 ps, read 84..104 / 63..77 ps;
*   fastest band: band 0 at VPRE; held edges: CKOUT rises after the stopping FB edge while HOLD
*   was high, in every case and sweep step; FB least: FB's least level while held (it stays within
*   16 mV of VDD); longest hold: the longest stand of the clock, the sweep's last stop at
*   the 85 C corners (ss, ff_hot: the TSPC nodes leak most), after which the count was exact too;
*   power: the cell's own supply, open, in the case nearest 1 GHz scaled to 1 GHz (it includes
*   driving X1's clock gates, which OUT drove before); EN low: the operating point, CKIN low, with
*   the simulator's 10 Gohm shunts; 369 nW at ff_hot is the devices' leakage at 85 C.)
*   The count: CKOUT rises from HOLD's fall to the first FB rise after it = N in every release at
*   every corner (N = 16, 20, 22 and 22 in the four cases, 16 in each of the sweep's 11 releases):
*   the divider restarts from the state just after its FB edge. No runt (a CKOUT pulse narrower than
*   a quarter period, or an excursion past 10 % of VDD that missed 90 %) in any run.
*   The stop swept over an FB period (N = 16, the 1 GHz case's band; 10 phases of HOLD's rise: 8 at
*   (k + 1/2) / 8 of the period, the widest gap between phases read 1.88 / 2.00 / 1.97 / 1.95 /
*   1.98 ns, and two 20 ps from an FB edge, landing 9 to 20 ps before and 15 to 31 ps after it):
*   the clock stopped right after an FB edge at every phase, never one oscillator edge later (no
*   such window at any corner); a rise 9 to 20 ps before an FB edge stops at the next FB edge (the
*   arm latch needs HOLD some tens of ps before FB's edge), as does a rise just after it.
*   The release at the four cases (HOLD falling 150 ps after the release's reference edge): the
*   first CKOUT edge 0.34 to 1.41 ns after HOLD's fall (the next CKIN rise after g's rise in a low
*   phase); the charge into VCTRL from the release edge to the first FB edge 0.022 fC at most (the
*   release edge not paired: UPB never fell, DN never rose there; pll_pfdcp's flip-flops, whose
*   reset lifts while REF and FB are high, fire only on their next rising edges, as its header has
*   it). The first pairing, first FB edge less the next reference edge, n16 / n20 / n22: tt -0.60 /
*   -1.01 / +0.16 ns, ss -0.71 / +0.39 / -0.17, ff +0.09 / -0.17 / -0.19, ss_cold +0.24 / +0.20 /
*   +0.72, ff_hot -0.17 / -0.60 / -0.29 ns, against N T_osc - T_ref (the frequency error alone)
*   -0.23 / -1.32 / -0.24 at tt (+7.05 % at N = 20, band 11): the release's latency adds -0.37 to
*   +0.85 ns over these cases (up to one oscillator period, as the restart waits for a CKIN edge), so
*   near a zero error REF may come first; either way the detector pairs that FB edge with the next
*   reference edge (FB first: DN from the FB edge, 235 to 475 ps later, to the reference edge;
*   REF first: the up state, ended by FB).
*   CPU of the bench: 83 / 79 / 114 / 90 / 86 s (tt / ss / ff / ss_cold / ff_hot, two runs at once).
.subckt pll_divhold CKIN FB HOLD EN CKOUT DEN VDD VSS
* ---- FBb = NOT FB
XPFi fbb FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNFi fbb FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- arm latch: armb = NOT(HOLD AND (arm OR FBb)), arm = NOT armb
XPAh armb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPAa pa arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPAf armb fbb pa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAa armb arm na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAf armb fbb na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAh na HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPAi arm armb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNAi arm armb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ---- stop latch: D = NOT((FB AND arm) OR (HOLD AND stop)), stop = NOT D
XNDf D FB nd1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDa nd1 arm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDh D HOLD nd2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDs nd2 stop VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDf D FB pd1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDa D arm pd1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDh pd1 HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDs pd1 stop VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSi stop D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSi stop D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- clock-gate latch: g = NOT((FB AND arm) OR (HOLD AND stop)), the same function as D, evaluated
*      only while CKIN is low (ckb high) and held by a keeper while CKIN is high
XPKi ckb CKIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNKi ckb CKIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNYf g FB ny1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNYa ny1 arm nyk VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNYh g HOLD ny2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNYs ny2 stop nyk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNYk nyk ckb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPYk g CKIN py1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPYf py1 FB py2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPYa py1 arm py2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPYh py2 HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPYs py2 stop VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* ---- DEN = EN AND D
XPEe denb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPEd denb D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNEd denb D ne VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNEe ne EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPEo DEN denb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNEo DEN denb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- estimated wire loads
Cw_fbb fbb VSS 0.5f
Cw_armb armb VSS 0.5f
Cw_arm arm VSS 1f
Cw_D D VSS 0.5f
Cw_stop stop VSS 1f
Cw_ckb ckb VSS 1f
Cw_g g VSS 1f
Cw_gb gb VSS 0.5f
Cw_nb nb VSS 1f
Cw_denb denb VSS 0.5f
.ends pll_divhold
