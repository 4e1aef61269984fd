* pll_lpf: loop filter of metxpll, with the control-voltage preset switch.
*
* Topology: a series R-C1 branch with a ripple capacitor C2 across it (second-order passive filter,
* third-order loop), all to VSS; one nfet ties VCTRL to VPRE while PRE is high.
*
*   VCTRL --+-----------+----------------+---- (pump pll_cp, oscillator pll_vco)
*           |           |                |
*          === C2      R (res_high_po)   SP nfet (gate PRE) --- VPRE (pll_bias)
*           |           |
*          VSS         NZ
*                       |
*                      === C1
*                       |
*                      VSS
*
* Ports: VCTRL  control voltage: the pump's output and the oscillator's input
*        PRE    preset, full-swing logic: high ties VCTRL to VPRE (band search, start-up); gate
*               load SP 6/0.15 (0.9 um^2)
*        VPRE   preset voltage from pll_bias (about VDD/2, 2.6 kohm at tt)
*        VSS    ground (every capacitor's bottom plate)
*
* Where the stabilising zero comes from. The charge-transfer pump paper ("A charge transfer-based
* high performance, ultra-low power CMOS charge pump for PLLs", section 3.4, eqs. 23-26) models the
* pump's Cp and the filter capacitor CL as a second-order filter whose zero is 1/(R_S1 Cp). Here
* R_S1 (a minimum pfet, 15..40 kohm) times Cp (102 fF) is 1.5..4 ns: the zero lies at 40..100 MHz,
* above the 50 MHz reference, and far above a 1..4 MHz loop. It can't stabilise this loop.
* Eq. 26 evaluated: PM = atan(sqrt(1+b)) - atan(1/sqrt(1+b)).
*   With b = Cp/CL as the paper defines it and its ratio of 10 (CL = 1 pF, Cp = 100 fF, b = 0.1):
*   PM = 46.4 - 43.6 = 2.7 deg. With b read the other way (b = CL/Cp = 10): 73.2 - 16.8 = 56.4 deg,
*   which is the 50..56 deg the paper's figure shows for a ratio of 10. So the paper's figure goes
*   with b = CL/Cp, and eq. 25 then puts the crossover at sqrt(11)/tau1, some 260 MHz: far above
*   f_ref/10, where the continuous-time model doesn't hold. With this filter (b = Cp/CL =
*   102 fF / 12.8 pF = 0.008) eq. 26 gives 0.2 deg. The pump here acts as a sampled charge source
*   (its charge per cycle is linear in the phase error near lock: the pump gain), and the zero is
*   made by the filter's own resistor: wz = 1/(R C1).
*
* Loop arithmetic (continuous-time model of a charge-pump PLL, the paper's eqs. 17-20 with
* Z(s) = (1 + s R C1) / (s (C1+C2) (1 + s R C1 C2/(C1+C2))); crossover and phase margin found
* numerically from |I Kvco Z(jw) / (N jw)| = 1, with I the pump gain in A, Kvco in Hz/V):
*   Values at tt (scratch op and ac runs of these devices): R = 26.7 kohm, C1 = 11.79 pF,
*   C2 = 1.00 pF: zero at 0.51 MHz, pole at 6.5 MHz.
*   Pump gain I (pfdcp bench, tt, mean of the up and down slopes near zero): 28.9 uA at 0.3 V,
*   36.3 uA at 0.9 V, 35.1 uA at 1.5 V; about 16 uA at ss and 0.3 V (with the earlier detector
*   sizing; the arithmetic below used 25.5 and 32.3 uA, the earlier tt figures, which bound the
*   present ones from below).
*   Kvco (ring bench, tt): 220..590 MHz/V from the slowest band to the fastest.
*   Crossover and phase margin at tt, N = 16 / 20 / 22:
*     I = 32.3 uA, Kvco = 400 MHz/V: 2.92 / 2.42 / 2.23 MHz, 55.9 / 57.7 / 58.2 deg;
*     I = 32.3 uA, Kvco = 590 MHz/V: 4.00 / 3.35 / 3.10 MHz, 51.1 / 54.0 / 55.1 deg;
*     I = 25.5 uA, Kvco = 220 MHz/V: 1.42 / 1.18 / 1.09 MHz, 58.0 / 56.4 / 55.5 deg;
*     I = 16 uA (ss, 0.3 V), Kvco = 220 MHz/V: 0.96 / 0.81 / 0.75 MHz, 53.8 / 50.8 / 49.4 deg.
*   So the first cut has 49..59 deg of phase margin over the bands and N, and a 0.75..4 MHz
*   crossover whose low end (slow corner, low control voltage, slow band) lies under the 1 MHz the
*   specification asks; the model bench will judge each band and N (see signoff/pending).
*   The crossover is under f_ref/12 everywhere, where the continuous-time model holds.
*
* Sizes:
*   C1  cap_mim_m3_1 27 um x 27 um, m = 8: 11.8 pF, the integrating capacitor; with R it puts the
*       zero at 0.51 MHz, a factor 2..8 under the crossover.
*   C2  cap_mim_m3_1 22.2 um x 22.2 um: 1.00 pF, the ripple capacitor, C1/C2 = 11.8: the pole at
*       6.5 MHz is 2..8 above the crossover and 8x under the reference, so each cycle's pump
*       packet (the residue of the up/down overlap, a few fC) moves VCTRL by a few mV at most.
*       Cp/C2 = 0.1: a full saturated pump cycle (up to 92 fC) moves VCTRL by at most 90 mV.
*   R   res_high_po 1 um x 81 um: 26.7 kohm at tt (31 k at ss, 22 k at ff); 1 um wide for matching
*       and a small voltage coefficient; res_high_po rather than res_xhigh_po, whose operating point
*       was found false under mismatch (design note: the buffer's xhigh_po operating point).
*   SP  nfet_01v8_lvt 6/0.15: the preset switch. Its source sits near VDD/2, so a standard nfet
*       has little gate drive left (VDD - VPRE = 0.86 V at ss against a threshold of 0.8 V with body
*       effect): an earlier minimum standard nfet (0.42/0.15) was 15 kohm on at tt and 65 kohm at
*       ss and -40 C, and with pll_bias's 75 kohm divider of that time it made the preset several
*       microseconds long (design note: the control-voltage preset settled slowly). The
*       low-threshold device at 6/0.15 is 0.49 kohm on at tt, 0.93 k at ss, 0.26 k at ff, 0.86 k at
*       ss and -40 C (op runs, with VPRE from pll_bias), small next to VPRE's 2..3.5 kohm. Its
*       charge when it opens (about 4 fC with overlap) lands on C2 first and then spreads over
*       C1 + C2: a few mV for some 25 ns, then 0.3..0.4 mV (below). PRE low leaves its gate at VSS and
*       both ends at 0.3 V or more, so its leakage stays in the pA.
*   Cw_nz estimated wire load of NZ (the run from R to C1), 2 fF.
*
* Preset settling (schematic; scratch transient of pll_bias + pll_lpf + pll_vco running at code 16
* with its VCTRL gate load, OUT into 10 fF, the sign-off tool's header of a `signoff sim
* signoff/metxpll.toml ring --corner tt` run with temperature, supply and corner libraries edited;
* 20 ps maximum step; all nodes at the EN-low operating point (VCTRL = NZ = 0 V), EN rising at 1 ns
* with PRE high from the start; PRE falls at 5 us through 1 kohm with a 150 ps edge). Time from EN
* rising until VCTRL stays within 5 mV (and 1 mV) of its final value, VCTRL's step when PRE falls
* (200 ns later against just before; peak within the first 20 ns in brackets), pll_bias current:
*   corner          VCTRL final   5 mV      1 mV      step at PRE falling    pll_bias current
*   tt 1.8V 25C     0.892 V       1.01 us   1.60 us   -0.32 mV (-3.9 mV)     42.2 uA
*   ss 1.71V 85C    0.845 V       1.42 us   2.21 us   -0.28 mV (-3.1 mV)     34.0 uA
*   ff 1.89V -40C   0.938 V       0.70 us   1.14 us   -0.41 mV (-4.9 mV)     52.9 uA
*   ss 1.71V -40C   0.834 V       1.31 us   2.07 us   -0.24 mV (-2.8 mV)     31.8 uA
*   The last part of the settling is R C1 itself (0.31 us at tt, about 0.45 us at ss): NZ follows
*   VCTRL through R, and VCTRL's error is that current times VPRE's and SP's resistance.
*   PRE raised with VCTRL = NZ = 1.5 V and EN high (tt): within 5 mV of VPRE 0.99 us later (MS in
*   pll_bias sinks 13 uA, the follower takes over near the end).
*   The earlier preset (75 kohm divider, minimum standard switch), same deck, tt: VCTRL still 339 mV
*   and 168 mV below VPRE 1 and 2 us after EN rose (time constant about 1.4 us).
*
.subckt pll_lpf VCTRL PRE VPRE VSS
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
XR VCTRL NZ VSS sky130_fd_pr__res_high_po w=1 l=81
XC1 NZ VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=8
XSP VCTRL PRE VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cw_nz NZ VSS 2f
.ends pll_lpf
