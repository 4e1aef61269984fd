* pll_bias -- bias block of metxpll: the control-voltage preset VPRE and the output
* buffer's tail bias VBN, both switched off by EN.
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
*
* Estimated wire loads: 2 fF on VPRE (the run to pll_lpf), 1 fF on VG, VQ and ENB, 0.5 fF
*   on short local nets.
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
.subckt pll_bias EN VPRE VBN PSTEP VDD VSS
* step gate: PSB = NAND(PSTEP, EN), PSE its complement
XNA1 PSB PSTEP nna VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA2 nna EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA1 PSB PSTEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA2 PSB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI PSE PSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI PSE PSB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* VPRE_HI: a divider of three equal units switched across the supply, its tap on VPRE
XMPT ndt PSB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRU1 ndt VPRE VSS sky130_fd_pr__res_high_po w=0.69 l=18.5
XRU2 VPRE ndm VSS sky130_fd_pr__res_high_po w=0.69 l=18.5
XRU3 ndm ndb VSS sky130_fd_pr__res_high_po w=0.69 l=18.5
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
