# Bias: the preset step for the gain count (VPRE_HI)

Cells: pll_bias (analog/pll_bias.spice), through pll_lpf's preset switch (analog/pll_lpf.spice).
The logic counts FB at VPRE and at VPRE_HI, about 0.3 V higher, in one band under the preset, so
PSTEP high must raise VPRE by 0.25 to 0.35 V at every corner. Figures are from the schematic:
operating points of pll_bias alone and transients of pll_bias with pll_lpf under the preset (trim
code 0), an idle pll_pfdcp, pll_vco's gates (its EN low) and 10 fF on VCTRL, each deck including
the header.spice of each corner's run folder of `signoff sim signoff/metxpll.toml lpfleak --corner
tt,ss,ff,ss_cold,ff_hot -j 2` (the sign-off tool's models, supply, temperature and passive
corners). Mean errors are over the gain count's window: 128 reference cycles after 24.

## 1. Raising the follower's chain did not reach 0.25 V

Symptom: a pfet shorting the upper 84 um of R1 (85 um, ntop to VG) raised VPRE by 0.214 / 0.198 /
0.226 / 0.151 / 0.271 V at tt / ss / ff / ss_cold / ff_hot; 70 um shorted gave 0.164 V at tt and
0.116 V at ss_cold.

Cause: VPRE is the source of the nfet follower MF, whose gate VG cannot pass VDD: VPRE_HI is at
most VDD - Vgs(MF), 1.69 V - 0.70 V at ss_cold (VG reached 1.690 V of 1.71 V). And the chain's
step goes as VDD - 2 Vgs, 0.49 V at ss_cold against 0.86 V at ff_hot: no share of R1 gives 0.25
to 0.35 V at both.

Fix: while PSTEP (and EN) is high, a divider of three equal res_high_po units across the supply
(a pfet at the top, an nfet at the bottom) holds VPRE at 2/3 VDD, and the follower's sink MS has
its gate switched from VQ to VSS (the follower itself, its gate still at VG, turns off). The step
is 2/3 VDD - VPRE, about VDD / 6: 0.2940 / 0.2824 / 0.3065 / 0.2905 / 0.2979 V. With PSTEP low
the divider floats on VPRE and MS's gate is VQ through a pass nfet that carries no current: VPRE
within 0.01 mV of the cell without the step at every corner. 62.6 uA more while PSTEP is high
(tt), 6.4 kohm output resistance.

## 2. VCTRL does not follow an upward step through the preset switch (open)

Symptom: after PSTEP rises, VCTRL's mean error over the count's window is -21.2 mV at tt,
-42.3 mV at ss and -116.6 mV at ss_cold (0.64, 1.27 and 3.50 % of the frequency at Kvco / f of
0.3 /V: 0.8, 1.6 and 4.5 counts of 128, of a difference of about 11); 5 us after the rise VCTRL is
still 0.8 / 6.2 / 77.2 mV under VPRE_HI. After PSTEP falls the error is +1.73 / +4.46 / +2.99 mV
(0.05 to 0.13 %).

Cause: pll_lpf's preset switch, an nfet_01v8_lvt 6/0.15 gated by PRE at VDD, has a gate drive of
VDD - VPRE_HI = 0.59 V at ss_cold and 0.61 V at tt, at its threshold with body effect: near
VPRE_HI it conducts in weak inversion, and C1 (19.9 pF at tt, 22.5 pF at ss) charges through it.
Not pll_bias's resistance: an ideal 1 ohm source in its place gave mean errors of -19.1 mV at tt
(0.892 to 1.192 V), -38.8 mV at ss and -38.9 mV at ss_cold (0.84 to 1.14 V; VCTRL 1.050 V 5 us
later at ss_cold), -3.4 mV at ff, -0.8 mV at ff_hot (0.94 to 1.24 V). A smaller step helps
little: +0.15 V at ss_cold gave -8.7 mV (6 % of the step), +0.20 V -27.6 mV. The switch 4x wider
(24/0.15) gave -3.7 mV at tt and -37.9 mV at ss_cold.

Measured alternatives, not adopted (the logic's gain step counts at the higher level): a step down through
the same divider with its tap at VDD / 3 (MF's gate switched to VSS as MS's is here; scratch
cell), 0.267..0.317 V down, gave mean errors of +3.65 / +6.24 / +5.23 mV to VPRE_LO and -1.13 /
-2.70 / -2.18 mV back to VPRE (tt / ss / ss_cold), the nfet switch having 1.1 V of gate drive at
0.6 V. An upward step needs a preset switch that conducts near 2/3 VDD: a pfet beside the nfet
(a transmission gate), which needs PRE's complement and an n-well at VDD in pll_lpf, whose ports
have neither.
