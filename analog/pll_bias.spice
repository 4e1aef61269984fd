* pll_bias -- bias block of metxpll: the control-voltage preset VPRE and the output
* buffer's tail bias VBN, both switched off by EN.
*
* Topology
*
*   EN --- INV (MIN, MIP) --- ENB
*
*   VDD -- MPS1 (gate ENB) -- ntop -- RP1 --+-- VPRE -- RP2 -- VSS
*                                           +-- CP (1 pF) -- VSS
*
*   VDD -- MPS2 (gate ENB) -- nrb -- RB --+-- VBN (MD diode-connected, drain = gate)
*                                         |   MD (2 x 1/0.5) -- nsw -- MSW (gate EN) -- VSS
*                                         +-- MPD (gate ENB) -- VSS  (EN low: VBN to VSS)
*                                         +-- CB (0.5 pF) -- VSS
*
* Ports
*   EN    enable, active high, full swing; gate load MIN 0.42/0.15 + MIP 0.84/0.15
*         + MSW 1/0.15 (0.34 um^2).
*   VPRE  control-voltage preset, near VDD/2; source impedance 75 kohm at tt, 1 pF on
*         the node. Meant for a gate-less switch (about zero DC load). EN low: VPRE
*         falls to VSS through RP2.
*   VBN   tail bias of pll_outbuf (mirrored 12:1 there). EN low: pulled to VSS.
*   VDD, VSS  1.8 V supply and ground.
*
* Sizes and why
*   RP1, RP2 (res_high_po 0.35 x 149.5 um, 150 kohm each at tt): equal halves put
*     VPRE at VDD/2 less the small drop of MPS1; 300 kohm in all keeps the divider
*     current at 5.9 uA at tt and 7.3 uA at ff (res low, 1.89 V), under 10 uA.
*     res_high_po rather than res_xhigh_po: the kit's res_xhigh_po model has
*     negative-resistance solutions at large voltages that a DC solver can land in
*     (see the design note on the false operating point).
*   MPS1 (pfet 1/0.15): on-resistance of a few kohm, about 1 % of RP1.
*   CP (MIM 22 x 22 um, about 0.97 pF): noise filter, RP1||RP2*CP = 73 ns.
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
* Measured (schematic, junction areas and estimated wire loads included; DC
* operating point with the buffer's tail devices on VBN, and the outbuf
* characterisation deck for the transient figures):
*   corner          VPRE      VBN       pll_bias current   buffer tail current
*   tt 1.8V 25C     0.889 V   0.883 V   30.3 uA (55 uW)    287 uA (at 1.1 GHz)
*   ss 1.71V 85C    0.844 V   0.876 V   24.4 uA            227 uA
*   ff 1.89V -40C   0.934 V   0.892 V   38.2 uA            367 uA
*   tt with mismatch (seed 7): VPRE 0.893 V, VBN 0.891 V, 30.1 uA.
*   EN low: 0.7 nA tt, 2.0 nA ss, 0.15 nA ff; VPRE and VBN below 0.2 mV.
*
.subckt pll_bias EN VPRE VBN VDD VSS
* enable inverter
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* VPRE divider
XMPS1 ntop ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1 ntop VPRE VSS sky130_fd_pr__res_high_po w=0.35 l=149.5
XRP2 VPRE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=149.5
XCP VPRE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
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
Cw_nrb nrb VSS 0.5f
Cw_nsw nsw VSS 0.5f
.ends pll_bias
