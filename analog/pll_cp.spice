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
*   Break-before-make comes from the phase detector: UP rises before UPB falls (S1 off before S3 on)
*   and DNB falls before DN rises (S2 off before S4 on), and the reverse at the pulse's end.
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
* nominal devices; run of benches/pfdcp.py with the tt header):
*     vc      pump gain up / down (slope of charge per cycle near zero)   static phase error
*     0.3 V   37.3 / 20.5 uA                                              -33.7 ps (FB leads)
*     0.9 V   32.2 / 40.4 uA                                              +29.9 ps (FB lags)
*     1.5 V   28.4 / 41.8 uA                                              +34.9 ps
*   (the gains are lower than with ideal pulses: the detector's pulses have finite edges and a
*   break-before-make margin.) What holds the static phase error: in lock both switches S3 and S4
*   close for the detector's reset pulse, and Cp's two plates then trade equal charge, whatever the
*   switch resistances; what is left is the plates' parasitic charge and the channel charge of the
*   four equal minimum switches, and the detector's break-before-make margin (10 to 15 ps), in
*   which one plate floats and the pump gives no charge: a dead zone whose edge sets much of the
*   error (the zero sits at the zone's edge plus the leftover charge divided by the gain; see the
*   phase detector's header and the design note on its dead zone). The sign-off figures (30 mismatch samples, both
*   temperature ends) are in the README's table.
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
