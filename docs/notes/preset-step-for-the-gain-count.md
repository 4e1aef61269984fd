# Bias: the preset step for the gain count (VPRE_HI, then VPRE_LO)

Cells: pll_bias (analog/pll_bias.spice), through pll_lpf's preset switch (analog/pll_lpf.spice).
The logic counts FB at VPRE and at a second preset level about 0.3 V away, in one band under the
preset, so PSTEP high must move VPRE by 0.25 to 0.35 V at every corner, and VCTRL must follow it
through the preset switch within the sequencer's 24 cycles. The step first went up (VPRE_HI,
sections 1 and 2); it now goes down (VPRE_LO, section 3). Figures are from the schematic:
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

## 2. VCTRL does not follow an upward step through the preset switch (fixed in section 3)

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

Alternatives measured then: an upward step needs a preset switch that conducts near 2/3 VDD, a
pfet beside the nfet (a transmission gate), which needs PRE's complement and an n-well at VDD in
pll_lpf, whose ports have neither. A step down through the same divider (scratch cell, its tap at
VDD / 3 and MF's gate switched to VSS through a pass pfet) gave mean errors of +3.65 / +6.24 /
+5.23 mV at the low level and -1.13 / -2.70 / -2.18 mV back at VPRE (tt / ss / ss_cold): the
nfet switch has 1.1 V of gate drive at 0.6 V. That became the fix.

## 3. Fix: the step goes down (VPRE_LO, about VDD / 3)

PSTEP high (with EN high) now puts VPRE at VPRE_LO: the same three units, the tap one unit up
from the bottom (VDD -- MPT -- RU1 -- RU2 -- VPRE -- RU3 -- MNB -- VSS), the follower MF and its
sink MS both off. The logic's gain count is at VPRE_LO; the parameter file's key is vpre_lo.

MF off: the scratch cell switched MF's gate from VG to VSS through a pass pfet. With PSTEP low
that pass device's node loaded VG by 0.76 nA at tt (the configuration's 10 Gohm node shunts and
the pull-down nfet's leakage, at VG's source resistance of about 50 kohm) and moved VPRE by 30 to
36 uV at the five corners, against the 0.01 mV the step may move it. An nfet MFD (0.42/0.15, as
MGD) pulling VG itself to VSS while PSTEP is high moves VPRE by 7.1 / 6.2 / 6.5 / 7.6 / 7.0 uV
instead (tt / ss / ff / ss_cold / ff_hot; l = 1 um the same), at the cost of R1's current while
PSTEP is high (16.4 uA at tt).

Measured (pll_bias's header has the tables and their runs; op runs of the cell alone, transients
of the deck above, each corner's header of `signoff sim signoff/metxpll.toml lpfleak --corner
tt,ss,ff,ss_cold,ff_hot -j 2`):

| corner | VPRE (PSTEP low) | VPRE_LO | step | current low / high | output resistance high |
|---|---|---|---|---|---|
| tt | 0.89170 V | 0.59890 V | -0.2928 V | 42.17 / 107.64 uA | 6.29 kohm |
| ss | 0.84459 V | 0.57018 V | -0.2744 V | 33.95 / 87.81 uA | 7.29 kohm |
| ff | 0.93765 V | 0.62715 V | -0.3105 V | 52.95 / 134.31 uA | 5.29 kohm |
| ss_cold | 0.83457 V | 0.56756 V | -0.2670 V | 31.81 / 92.77 uA | 6.85 kohm |
| ff_hot | 0.94747 V | 0.63007 V | -0.3174 V | 54.48 / 126.88 uA | 5.65 kohm |

VCTRL against VPRE's settled level (times to within 1 mV and 0.3 mV; mean error over 24 to 152
reference cycles after the edge, positive above the level):

| corner | after PSTEP rises: 1 mV / 0.3 mV | mean | after PSTEP falls: 1 mV / 0.3 mV | mean |
|---|---|---|---|---|
| tt | 1.61 / 2.03 us | +3.67 mV | 1.13 / 1.46 us | -1.13 mV |
| ss | 2.07 / 2.61 us | +6.28 mV | 1.58 / 2.04 us | -2.69 mV |
| ss_cold | 1.92 / 2.42 us | +5.26 mV | 1.46 / 1.89 us | -2.17 mV |
| ff | 1.22 / 1.52 us | +1.78 mV | 0.80 / 1.04 us | -0.38 mV |
| ff_hot | 1.31 / 1.64 us | +2.22 mV | 0.90 / 1.16 us | -0.57 mV |

The mean error at the low level is 6.28 mV at worst (ss) against the upward step's -42.3 mV (ss)
and -116.6 mV (ss_cold): 0.19 % of the frequency at Kvco / f of 0.3 /V, 0.24 of one count in 128.
Most of what is left is VPRE's own (26.7 mV of VCTRL's 27.6 mV at 0.48 us at tt): the filter's
charge through the divider's 6.3 kohm, not the switch. Units half as long halved it (+1.53 mV at
tt, +2.80 mV at ss) for 54 uA more during the gain step, and were not taken. With PSTEP low VPRE
is within 0.008 mV of the upward-step cell at every corner; EN low is unchanged.

The benches measure the same on their own deck (blocks.filter_and_preset: vpre_lo, vctrl_lo_lag,
vctrl_back_lag; pll_pfdcp and pll_vco extracted), called from a scratch script with the corner
headers above: vpre_lo 0.59890 / 0.57019 / 0.62715 / 0.56756 / 0.63007 V, vctrl_lo_lag +3.684 /
+6.262 / +1.776 / +5.245 / +2.226 mV, vctrl_back_lag -1.129 / -2.691 / -0.381 / -2.172 /
-0.570 mV (tt / ss / ff / ss_cold / ff_hot).
