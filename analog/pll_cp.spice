* pll_cp: charge-transfer charge pump of metxpll.
*
* Technique: "A charge transfer-based high performance, ultra-low power CMOS charge pump for PLLs"
* (Schober and Choma, Analog Integrated Circuits and Signal Processing, 2016), sections 3.1 and 3.6:
* four minimum switches and one MIM capacitor Cp, shared by up and down, with no current mirror
* and no bias current.
*
* Topology (A = top plate of Cp, B = bottom plate):
*
*            VDD                         VCTRL
*             |                       .----+----.
*        S1 pfet (gate UP)       S3 pfet      S4 nfet
*             |                  (gate UPB)   (gate DN)
*             A -----------------'                |
*             |                                   |
*            === Cp (cap_mim_m3_1, 7 um x 7 um)   |
*             |                                   |
*             B ----------------------------------'
*             |
*        S2 nfet (gate DNB)
*             |
*            VSS
*
*   Idle (UP=DN=0): S1 and S2 on, S3 and S4 off: Cp is recharged to VDD (A at VDD, B at VSS).
*   Up   (UP=1):    S1 off, S3 on: A shares its charge with the filter; the charge delivered goes
*                   with (VDD - VCTRL) (path VSS-S2-Cp-S3-VCTRL).
*   Down (DN=1):    S2 off, S4 on: B pulls charge out of the filter; the charge taken goes with
*                   VCTRL (path VDD-S1-Cp-S4-VCTRL).
*   Both (in lock, during the phase detector's reset overlap): A and B are both tied to VCTRL, so
*                   Cp discharges into itself through VCTRL: the charge that leaves plate A is the
*                   charge that enters plate B, and the net charge into the filter is zero whatever
*                   the switches' resistances. Only what is not Cp (the plates' junction and wire
*                   capacitance, the switches' channel charge) nets to a residue, and that residue,
*                   divided by the pump gain, is the static phase error.
*   The order of the edges comes from the phase detector (pll_pfd): each transfer switch turns on
*   before the hold switch of its side lets go (S3 on before S1 off, S4 on before S2 off: make
*   before break, no plate floats at a pulse's start), and turns off before it comes back.
*
* Ports: UP UPB DN DNB   phase detector outputs, full swing; each drives one switch gate only
*        VCTRL           pump output, into pll_lpf (the control voltage of the oscillator)
*        VDD VSS         supply, 1.8 V +- 5 %
*
* Sizes:
*   S1..S4  W = 0.42 um, L = 0.15 um: the kit's minimum, as the technique asks. A minimum switch
*           has little channel charge and junction capacitance, so the residue of the overlap is
*           small, and its on-resistance (about 15 to 40 kohm, the pfet's saturation current
*           bounding it at large VDD-VCTRL) with Cp sets the transfer time constant
*           tau = R*Cp of 1.5 to 4 ns: longer than any phase error met near lock, so the pump is
*           linear there (charge proportional to pulse width), and it saturates at
*           Cp*(VDD-VCTRL) up or Cp*VCTRL down for a large error, which bounds the step on the
*           filter during acquisition.
*   Cp      cap_mim_m3_1 7 um x 7 um: 102 fF at tt (2 fF/um^2 over the kit's 7.15 um effective
*           edges), about the paper's 100 fF. Its size is set against the filter: per cycle it can
*           move at most 102 fF*0.9 V = 92 fC at mid-range, which on the
*           filter's ripple capacitor (pll_lpf) is a bounded step, and at small errors it makes the
*           linear pump gain measured below. The arithmetic with the filter is in pll_lpf's header.
*   Cw_A, Cw_B  estimated wire loads of the two plate nets (short local wires, 1 fF each).
*
* Measured (schematic, tt, 1.8 V, 25 C; scratch deck with ideal pulses on the gates, VCTRL held by a
* source; charge from the integral of the source current):
*   linear pump current (slope of charge against pulse width, 200 to 400 ps):
*     VCTRL = 0.3 V: up 46 uA, down 21 uA;  0.9 V: up 40 uA, down 47 uA;  1.5 V: up 19 uA, down 51 uA.
*   Section 3.1 of the paper gives the up charge as going with (VDD - Vc) and the down charge with
*   Vc; here, for a short pulse, the charge is the switch current times the pulse width, and that
*   current falls with the switch's overdrive: S3 (pfet, source at A = VDD, drain at VCTRL) and S4
*   (nfet, source at B = 0) conduct with a drain-source voltage of VDD - Vc and Vc, so the up gain
*   falls and the down gain rises with Vc, as in the paper, but less than linearly (saturation).
*
* With the real phase detector (pfdcp bench: pll_pfd + this pump into pll_lpf preset at vc, tt,
* nominal devices, schematic; `signoff sim signoff/metxpll.toml pfdcp --corner tt --at vc=V` with
* -40 and 85 C, and the pumpsweep bench for tt 25 C):
*     vc      gain up / down ((Q(+100 ps) - Q(0)) / 100 ps and (Q(0) - Q(-100 ps)) / 100 ps)   zero
*     0.3 V   47.6 / 27.8 uA (-40 C), 50.3 / 30.8 uA (85 C)                              -16.4 ps (tt)
*     0.9 V   47.4 / 52.0 uA (-40 C), 46.8 / 51.3 uA (85 C)                               +4.2 ps
*     1.5 V   33.1 / 55.7 uA (-40 C), 28.6 / 53.1 uA (85 C)                              +30.4 ps
*   The up gain falls and the down gain rises with vc, as section 3.1 of the paper has it, so the
*   charge a cycle rises through zero with a kink between the two (the detector spreads it; see its
*   header and the design note on its dead zone). What sets the zero: while S3 and S4 are both on
*   (the detector's reset overlap) Cp's plates float between them, and since the nfet S4 conducts
*   more than the pfet S3 they rise together (A to 2.0 to 2.2 V above VDD, B to 0.3 to 0.5 V, tt,
*   0.9 to 1.5 V), charging the plates' junction, wire and channel capacitance from VCTRL: 0.4 to
*   1.4 fC a cycle, more at high vc; and the overlaps' through-charges, which cancel between the
*   two sides only where the up and down gains are equal. Static phase error over the sign-off's
*   30 mismatch samples: at most 49.1 ps (1.5 V), 40.2 ps (0.3 V), 21.9 ps (0.9 V).
*
.subckt pll_cp UP UPB DN DNB VCTRL VDD VSS
XS1 A UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 A UPB VCTRL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 B DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 B DN VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP A B sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* estimated wire loads
Cw_A A VSS 1f
Cw_B B VSS 1f
.ends pll_cp
