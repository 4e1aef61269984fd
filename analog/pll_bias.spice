* pll_bias -- bias block of metxpll: the control-voltage preset VPRE (and its lowered level
* VPRE_LO while PSTEP is high) and the output buffer's tail bias VBN, all switched off by EN.
*
* Topology
*
*   EN --- INV (MIN, MIP) --- ENB
*
*   VPRE: a replica chain sets the gate of an nfet source follower whose source is VPRE.
*   VDD -- MPS1 (gate ENB) -- ntop -- R1 -- VG -- MR (diode) -- VM -- R2 -- VQ -- MQ (diode) -- VSS
*   VDD -- MF (gate VG) -- VPRE -- MS (gate VQ) -- VSS          (MF = 4 x MR, MS = 4 x MQ)
*   EN low: MGD pulls VG and MVD pulls VPRE to VSS.
*
*   VPRE_LO (the preset step, downward): PSTEP --- NAND with EN (NA1, NA2, PA1, PA2) --- PSB ---
*   INV (NI, PI) --- PSE; PSE high only while PSTEP and EN are both high.
*   VDD -- MPT (gate PSB) -- ndt -- RU1 -- ndm -- RU2 -- VPRE -- RU3 -- ndb -- MNB (gate PSE) -- VSS
*   MFD (gate PSE) pulls the follower's gate VG to VSS while PSE is high. MS's gate VQS: VQ
*   through MSP (gate PSB) while PSE is low, VSS through MSD (gate PSE) while it is high.
*   PSE high: the divider of three equal units holds VPRE at VDD / 3, the follower MF and its
*   sink MS both off (MF's gate at 0.04..0.06 V, its source at VPRE_LO), so the divider alone
*   sources and sinks. PSE low: MPT, MNB and MFD off, the divider floats on VPRE (leakage only),
*   VQS = VQ: the cell as it was before the step was added.
*
*   VDD -- MPS2 (gate ENB) -- nrb -- RB --+-- VBN (MD diode-connected, drain = gate)
*                                         |   MD (2 x 1/0.5) -- nsw -- MSW (gate EN) -- VSS
*                                         +-- MPD (gate ENB) -- VSS  (EN low: VBN to VSS)
*                                         +-- CB (0.5 pF) -- VSS
*
* Ports
*   EN    enable, active high, full swing; gate load MIN 0.42/0.15 + MIP 0.84/0.15
*         + MSW 1/0.15 (0.34 um^2).
*   VPRE  control-voltage preset, near VDD/2, through pll_lpf's preset switch to VCTRL.
*         Output resistance 2.6 kohm at tt (3.5 k at ss, 1.9 k at ff; op runs below); it
*         sources freely (follower) and sinks up to MS's current, 13 uA at tt. EN low:
*         VPRE held at VSS by MVD.
*   VBN   tail bias of pll_outbuf (mirrored 12:1 there). EN low: pulled to VSS.
*   PSTEP preset step, active high, full swing (pll_ctrl's pstep through pll_core); gate load
*         NA1 0.84/0.15 + PA1 0.84/0.15 (0.25 um^2). High with EN high: VPRE = VPRE_LO, about
*         VDD / 3, 0.267..0.317 V under VPRE at the five corners (table below), output
*         resistance 5.3..7.3 kohm (the divider's, sourcing and sinking alike). Low: VPRE as
*         without the step (within 0.008 mV at every corner). EN low: ignored (VPRE at VSS).
*   VDD, VSS  1.8 V supply and ground.
*
* Why a follower. An earlier VPRE was a resistive divider (2 x 150 kohm, 75 kohm source
* resistance, 5.9 uA) behind a minimum preset switch (15 kohm on at tt, 65 kohm at ss
* and -40 C): with the filter's 12.8 pF the preset took several microseconds after EN
* rose (design note: the control-voltage preset settled slowly). A divider stiff enough
* (about 5 kohm) would draw about 90 uA. The follower gives 2..3.5 kohm for 17 uA.
*
* Sizes and why
*   MR, MQ (nfet_01v8_lvt 8/0.5) and MF, MS (the same, m = 4): the chain's two diodes put
*     VM at (VDD - Vgs(MR) + Vgs(MQ)) / 2 when R1 = R2; MF copies MR at four times the
*     current (MS mirrors MQ, 4:1), so VPRE = VM. MR and MF carry body effect (source at
*     VPRE, bulk at VSS) that MQ lacks, so R1 is shorter than R2 (85 against 124 um) to put
*     VPRE back at VDD/2. The low-threshold nfet leaves room in 1.71 V for two Vgs and the
*     resistors at ss and -40 C (the standard nfet's Vgs of 0.83 V with body effect, 0.67 V
*     without, would not); L = 0.5 um and W/L = 16 keep the follower near weak inversion,
*     where its gm per uA is highest: output resistance about 1/(gm + gmb) = 2.6 kohm at tt.
*   R1, R2 (res_high_po 0.35 x 85 and 0.35 x 124 um): the chain current, 3.4 uA at tt;
*     the follower carries 13.4 uA.
*   MPS1 (pfet 1/0.15): cuts the chain when EN is low; a drop of a few mV.
*   MGD, MVD (nfet 0.42/0.15, gate ENB): EN low, hold VG and VPRE at VSS (the follower off).
*   RB (res_high_po 0.35 x 36 um, 36.7 kohm at tt): (VDD - VBN)/RB = 24 uA at tt. The
*     same resistor type as the buffer's loads, so the buffer swing (12 x I(RB) x RL)
*     follows RL/RB and not the resistor corner.
*   MD (2 x nfet 1/0.5) and MSW (nfet 1/0.15): the unit devices of the buffer tail
*     (24 x 1/0.5 over 12 x 1/0.15 there); L = 0.5 for mirror accuracy against the
*     tail node voltage.
*   MPS2 (pfet 4/0.15): about 0.5 kohm on, about 1 % of RB; cuts the reference
*     current when EN is low.
*   MPD (nfet 0.42/0.15): holds VBN at VSS when disabled.
*   CB (MIM 16 x 16 um, about 0.51 pF): keeps VBN quiet against the tail node's
*     switching through the tail gate-drain capacitance.
*   RU1..RU3 (res_high_po 0.69 x 18.5 um, about 9.4 kohm each): three equal units, so the tap
*     a unit up from the bottom sits at 1/3 of the supply whatever the resistor corner and the
*     head-to-body share of each unit (each has one head), and VPRE - VPRE_LO = VPRE - VDD / 3
*     follows VDD / 6 (VPRE being near VDD / 2): 0.267..0.317 V. The divider's 6.3 kohm (tt) is
*     the follower's 2.6 kohm x 2.4 for 62.6 uA while PSTEP is high. It sets VCTRL's settling
*     after the step: C1's charge flows out through the preset switch into the divider, and
*     VPRE itself is still 26.7 mV above VPRE_LO 0.48 us after PSTEP rises at tt, VCTRL 27.6 mV
*     (table below); units half as long are measured below.
*     Why downward: an upward step (the same divider with its tap two units up, VPRE_HI about
*     2/3 VDD) left VCTRL 21 / 42 / 117 mV under VPRE_HI on average over the gain count at tt /
*     ss / ss_cold, because pll_lpf's preset switch (an nfet gated at VDD) is near its threshold
*     at 2/3 VDD; at VDD / 3 it has 1.14..1.26 V of gate drive (design note: the preset step
*     for the gain count). Why a divider and not the follower's chain: the chain's step goes as
*     VDD - 2 Vgs (0.151..0.271 V upward with most of R1 shorted; same note).
*   MPT (pfet 12/0.25) and MNB (nfet 4/0.15): 0.44 and 0.19 kohm on at tt (27.6 and 12.1 mV
*     at the divider's 62.6 uA, op run); with the tap a unit up, MNB's drop adds to the lower
*     unit's and MPT's comes off the two upper units' share, so VPRE_LO sits 1.1 mV under
*     VDD / 3 at tt (0.59890 V). L = 0.25 um on MPT: 8/0.15 (the same on resistance within
*     0.1 kohm) leaked 0.33 uA more at ff, 85 C with EN low than the cell without the step
*     (12/0.25: 35 nA more).
*   MFD (nfet 0.42/0.15, gate PSE): turns the follower off while PSTEP is high by pulling VG to
*     VSS (0.047 V at tt), as MGD does with EN low; R1's current then flows into it, 16.4 uA at tt
*     (the cell's current with PSTEP high 107.6 against 91.2 uA with the follower's gate left at
*     VG, op runs). Why not switch MF's gate through a pass device (VG to MF's gate by a pfet
*     0.42/0.15, that gate to VSS by an nfet): the pass device's node loaded VG by 0.76 nA at tt
*     (the run's 10 Gohm node shunts and the nfet's leakage; VG's source resistance is about
*     50 kohm), which moved VPRE by 30..36 uV with PSTEP low at the five corners, against 6.2..
*     7.6 uV with MFD on VG (scratch op runs); l = 1 um on MFD gave the same 7 uV.
*   NA1, NA2 (nfet 0.84/0.15, in series), PA1, PA2 (pfet 0.84/0.15), NI (nfet 0.42/0.15),
*     PI (pfet 0.84/0.15): the gate of PSTEP with EN, minimum logic; MPT's and MNB's gates are
*     their only loads.
*   MSP, MSD (nfet 0.42/0.15): MS's gate switch, so MS does not sink from the divider while
*     VQ decays after VG falls. No dc current flows through MSP (gate only),
*     so VQS = VQ exactly while PSE is low; cutting MS's drain instead (nfet 2/0.15 in series)
*     moved VPRE by 0.5 mV at tt and 1.0 mV at ss_cold (its drop across MS's output
*     conductance; scratch op).
*
* Estimated wire loads: 2 fF on VPRE (the run to pll_lpf), 1 fF on VG, VQ, VQS, ENB, PSB and
*   PSE, 0.5 fF on short local nets.
*
* Measured (schematic, junction areas and estimated wire loads included). DC operating
* points of this cell alone with EN high and low (VBN unloaded; scratch op runs with the
* sign-off tool's header for each corner, `signoff sim signoff/metxpll.toml ring --corner tt`
* run folder, temperature, supply and corner libraries edited):
*   corner          VPRE      VBN       pll_bias current   VPRE output     VPRE rise after EN
*                                       (EN high)          resistance      (unloaded, 63 % / 99 %)
*   tt 1.8V 25C     0.892 V   0.883 V   42.2 uA (76 uW)    2.57 kohm       5.0 / 20 ns
*   ss 1.71V 85C    0.845 V   0.876 V   34.0 uA            3.48 kohm       5.9 / 24 ns
*   ff 1.89V -40C   0.938 V   0.892 V   52.9 uA            1.87 kohm       4.2 / 16 ns
*   ss 1.71V -40C   0.834 V   0.901 V   31.8 uA            3.21 kohm
*   The divider it replaced: VPRE 0.889 / 0.844 / 0.934 / 0.843 V, 30.4 / 24.4 / 38.2 /
*   25.3 uA, 75 kohm, rise 75 / 96 / 57 ns (63 %) at tt / ss / ff / ss -40 C: the follower
*   adds 11.8 uA at tt (21 uW), 9.5 uA at ss, 14.7 uA at ff, 6.5 uA at ss -40 C.
*   EN low (same op runs, each node with the configuration's 10 Gohm shunt): VPRE below
*   1.3 uV, cell current 3.8 nA tt, 5.3 nA ss, 3.4 nA ff (the divider: 3.6, 4.8, 3.2 nA).
*   Preset with pll_lpf and the oscillator's VCTRL gate load: see pll_lpf's header.
*   Buffer tail current (outbuf characterisation deck, VBN as above): 287 uA tt at 1.1 GHz,
*   227 uA ss, 367 uA ff.
*
* Measured with the preset step (schematic, junction areas and estimated wire loads). DC
* operating points of this cell alone, EN high, VBN unloaded, the output resistance from a 1 kHz
* ac current into VPRE: scratch op runs including the header.spice of each corner's run folder of
* `signoff sim signoff/metxpll.toml lpfleak --corner tt,ss,ff,ss_cold,ff_hot -j 2` (the sign-off
* tool's models, supply, temperature, resistor and capacitor corners):
*   corner     VPRE      VPRE_LO    step       current             output resistance
*              PSTEP low PSTEP high             low / high          low / high
*   tt         0.89170   0.59890    -0.2928 V  42.17 / 107.64 uA   2.64 / 6.29 kohm
*   ss         0.84459   0.57018    -0.2744 V  33.95 / 87.81 uA    3.62 / 7.29 kohm
*   ff         0.93765   0.62715    -0.3105 V  52.95 / 134.31 uA   1.91 / 5.29 kohm
*   ss_cold    0.83457   0.56756    -0.2670 V  31.81 / 92.77 uA    3.36 / 6.85 kohm
*   ff_hot     0.94747   0.63007    -0.3174 V  54.48 / 126.88 uA   2.22 / 5.65 kohm
*   The same runs of the cell with the upward step it replaced, PSTEP low: VPRE 7.1 / 6.2 / 6.5 /
*   7.6 / 7.0 uV higher (0.891705 / 0.844597 / 0.937654 / 0.834581 / 0.947475 V; that cell was
*   itself within 0.01 mV of the cell without a step), the current within 0.2 nA, the output
*   resistance equal to 0.01 kohm. VBN unchanged (0.8826 / 0.8763 / 0.8917 / 0.9015 / 0.8729 V).
*   EN low, PSTEP low or high: VPRE 0.07 / 1.23 / 0.004 / 0.004 / 2.67 uV, cell current 7.6 /
*   9.5 / 7.2 / 6.4 / 208 nA (PSTEP low; 0.4 nA more with PSTEP high), as with the upward step;
*   without any step 3.8 / 5.3 / 3.4 / 2.9 / 173 nA (the same op runs on that cell, earlier).
*
* VCTRL after the step, under the preset (scratch transient, schematic: this cell, pll_lpf with
* PRE high at trim code 0 (every unit in), an idle pll_pfdcp (EN low, its schematic), pll_vco's
* schematic with EN low (its gates on VCTRL, the ring stopped), 10 fF of wire on VCTRL, pll_outbuf
* on VBN; the same corner headers; 2 ns largest step; EN rising at 10 ns, PSTEP rising at 4 us and
* falling at 9 us, 150 ps edges). Error = VCTRL less VPRE's settled level in the same run (its value
* at the end of each 5 us phase); the mean is over the 128 reference cycles (2.56 us) that follow
* 24 cycles (0.48 us) of settling, the gain count's window and the count at VPRE after it; the
* count error is that mean x Kvco / f (about 0.3 /V); VPRE's own error at 0.48 us in brackets:
*   corner    PSTEP rises (down to VPRE_LO)                   PSTEP falls (back to VPRE)
*             to 1 mV / 0.3 mV  at 0.48 us      mean (count)    to 1 mV / 0.3 mV  at 0.48 us      mean (count)
*   tt        1.61 / 2.03 us  +27.6 (+26.7) mV  +3.67 mV 0.11 %  1.13 / 1.46 us  -10.3 (-8.6) mV   -1.13 mV 0.03 %
*   ss        2.07 / 2.61 us  +36.4 (+34.7) mV  +6.28 mV 0.19 %  1.58 / 2.04 us  -17.8 (-14.0) mV  -2.69 mV 0.08 %
*   ss_cold   1.92 / 2.42 us  +32.5 (+31.5) mV  +5.26 mV 0.16 %  1.46 / 1.89 us  -15.3 (-12.0) mV  -2.17 mV 0.07 %
*   ff        1.22 / 1.52 us  +17.8 (+17.4) mV  +1.78 mV 0.05 %  0.80 / 1.04 us  -4.9 (-4.3) mV    -0.38 mV 0.01 %
*   ff_hot    1.31 / 1.64 us  +20.8 (+20.1) mV  +2.22 mV 0.07 %  0.90 / 1.16 us  -6.7 (-5.7) mV    -0.57 mV 0.02 %
*   VCTRL ends each phase within 0.002 mV of VPRE's level. VPRE itself carries most of the error
*   (the bracketed figures): the filter's charge through the divider's 5..7 kohm, the preset
*   switch adding 0.4..1.6 mV after the rise and 0.6..3.8 mV after the fall. The upward step it
*   replaced: -21.2 / -42.3 / -116.6 mV mean at tt / ss / ss_cold after the rise (design note:
*   the preset step for the gain count).
*   The benches' own reading (blocks.filter_and_preset, the model and loop benches' preset deck:
*   pll_pfdcp and pll_vco extracted, PSTEP rising 7 us after PRE and falling 4 us later; called
*   from a scratch script with each corner's header above and the leaf netlist of `signoff sim
*   signoff/metxpll.toml model --corner tt`'s run folder, stopped once written): vpre_lo 0.59890
*   / 0.57019 / 0.62715 / 0.56756 / 0.63007 V, vctrl_lo_lag +3.684 / +6.262 / +1.776 / +5.245 /
*   +2.226 mV, vctrl_back_lag -1.129 / -2.691 / -0.381 / -2.172 / -0.570 mV (tt / ss / ff /
*   ss_cold / ff_hot).
*   Units half as long (0.69 x 9.25 um; the same scratch op and transient): 3.39 kohm and
*   162.0 uA with PSTEP high at tt (3.93 kohm, 132.4 uA at ss), mean +1.53 mV after the rise at tt
*   and +2.80 mV at ss, the return unchanged (-1.13 / -2.69 mV): not taken, the 9.4 kohm units'
*   error being 0.24 of one count in 128 at worst (ss) for 54 uA less during the gain step.
*
.subckt pll_bias EN VPRE VBN PSTEP VDD VSS
* step gate: PSB = NAND(PSTEP, EN), PSE its complement
XNA1 PSB PSTEP nna VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA2 nna EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA1 PSB PSTEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA2 PSB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI PSE PSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI PSE PSB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* VPRE_LO: a divider of three equal units switched across the supply, its tap (a third up) on VPRE
XMPT ndt PSB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRU1 ndt ndm VSS sky130_fd_pr__res_high_po w=0.69 l=18.5
XRU2 ndm VPRE VSS sky130_fd_pr__res_high_po w=0.69 l=18.5
XRU3 VPRE ndb VSS sky130_fd_pr__res_high_po w=0.69 l=18.5
XMNB ndb PSE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enable inverter
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* VPRE: replica chain and nfet follower
XMPS1 ntop ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 ntop VG VSS sky130_fd_pr__res_high_po w=0.35 l=85
XMR VG VG VM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2 VM VQ VSS sky130_fd_pr__res_high_po w=0.35 l=124
XMQ VQ VQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF VDD VG VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
* the follower off while PSTEP is high: MFD pulls its gate VG to VSS
XMFD VG PSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the follower's sink, its gate VQS: VQ through MSP (PSTEP low), VSS through MSD (PSTEP high)
XMSP VQ PSB VQS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD VQS PSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS VPRE VQS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XMGD VG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVD VPRE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VBN reference leg
XMPS2 nrb ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB nrb VBN VSS sky130_fd_pr__res_high_po w=0.35 l=36
XMD VBN VBN nsw VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMSW nsw EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB VBN VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* estimated wire loads (short local nets)
Cw_ENB ENB VSS 1f
Cw_ntop ntop VSS 0.5f
Cw_vg VG VSS 1f
Cw_vm VM VSS 0.5f
Cw_vq VQ VSS 1f
Cw_vpre VPRE VSS 2f
Cw_nrb nrb VSS 0.5f
Cw_nsw nsw VSS 0.5f
Cw_psb PSB VSS 1f
Cw_pse PSE VSS 1f
Cw_nna nna VSS 0.5f
Cw_vqs VQS VSS 1f
Cw_ndt ndt VSS 0.5f
Cw_ndm ndm VSS 0.5f
Cw_ndb ndb VSS 0.5f
.ends pll_bias
