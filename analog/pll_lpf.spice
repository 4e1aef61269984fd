* pll_lpf: loop filter of metxpll, with the control-voltage preset switch.
*
* Topology: a series R-C1 branch with a ripple capacitor C2 across it (second-order passive filter,
* third-order loop), all to VSS; one nfet ties VCTRL to VPRE while PRE is high.
*
*   VCTRL --+-----------+----------------+---- (pump pll_pfdcp, oscillator pll_vco)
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
*   102 fF / 18.2 pF = 0.006) eq. 26 gives 0.2 deg. The pump here acts as a sampled charge source
*   (its charge per cycle is linear in the phase error near lock: the pump gain), and the zero is
*   made by the filter's own resistor: wz = 1/(R C1).
*
* Loop arithmetic. The model bench (benches/model.py, benches/loopmath.py) measures the blocks at
* the corner and gives the crossover and phase margin of every lock point (each band and each N
* from 16 to 22 the band holds at 0.3..1.5 V) from the linear loop with the reference's sampling
* delay, G(s) = Icp Kvco Z(s) exp(-s T/2) / (N s), Z(s) = (1 + s R C1) / (s (C1+C2) (1 + s R C1 C2 /
* (C1+C2))). With the detector of make-before-break drive (pump gain 41..52 uA at tt, 21..34 at ss,
* 58..74 at ff) and the oscillator of full-drive starvers (Kvco at lock 170..710 MHz/V at tt), the
* first cut of this filter (R 26.7 kohm, C1 11.8 pF, C2 1.0 pF: zero 0.51 MHz, pole 6.5 MHz) gave
* (`signoff sim signoff/metxpll.toml model --corner tt|ss|ff`, schematic):
*     tt  crossover 1.94..5.09 MHz, phase margin 26.9..51.2 deg (101 lock points)
*     ss  crossover 1.22..4.09 MHz, phase margin 29.4..53.7 deg (76)
*     ff  crossover 2.59..5.35 MHz, phase margin 31.1..48.8 deg (77)
*   The least margins were at the highest crossovers (band 11 or 23 at N = 22 near 0.9 V, where
*   Kvco is largest), 1.3 to 1.6 times under the C2 pole, with the sampling delay's 13 to 19 deg.
*   The same lock points evaluated with R x 0.7, C1 x 1.5 and C2 x 0.5 (the values below; the zero
*   stays at 0.49 MHz, the pole moves to 12 MHz): ss 0.95..3.80 MHz and 54.0 deg at least, ff
*   2.03..4.59 MHz and 53.6 deg (loopmath on those runs' lockpoints.csv). The crossover's spread,
*   4.8x over the corners (and 2.6x within tt, where Kvco / f at lock varies 3x with VCTRL), is
*   more than the 1..4 MHz the specification allows: no choice of R, C1 and C2 holds it all, and
*   this one centres it and gives the phase margin room (design note: the loop bandwidth's spread).
*
* Sizes:
*   C1  cap_mim_m3_1 27 um x 27 um, m = 12: 17.7 pF at tt, the integrating capacitor; with R it
*       puts the zero at 0.49 MHz, 2 to 8 times under the crossover. (First cut m = 8, 11.8 pF.)
*   C2  cap_mim_m3_1 15.7 um x 15.7 um: 0.50 pF, the ripple capacitor (first cut 22.2 um, 1.0 pF),
*       C1/C2 = 35: the pole at about 12 MHz lies 2.6 times or more above the highest crossover
*       and 4 times under the reference. Each cycle's pump packet in lock (a few fC) moves VCTRL by
*       some mV; Cp/C2 = 0.2: a full saturated pump cycle (up to 92 fC) moves VCTRL by at most
*       0.18 V before R and C1 take it up (a few tens of ns), during acquisition only.
*   R   res_high_po 1 um x 56.7 um: about 18.7 kohm at tt (first cut 81 um, 26.7 kohm); 1 um wide
*       for matching and a small voltage coefficient; res_high_po rather than res_xhigh_po, whose
*       operating point was found false under mismatch (design note: the buffer's xhigh_po
*       operating point). R sets the crossover (the loop gain goes with R above the zero).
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
* Preset settling, measured with the first cut's R and C1 (R C1 was 0.31 us at tt and is now 0.33 us;
* C1 + C2 is 1.4 times larger, so the follower moves that much more charge; the model bench fits
* the preset at each corner and its cold start includes it) (schematic; scratch transient of pll_bias + pll_lpf + pll_vco running at code 16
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
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 m=1
XR VCTRL NZ VSS sky130_fd_pr__res_high_po w=1 l=56.7
XC1 NZ VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=12
XSP VCTRL PRE VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cw_nz NZ VSS 2f
.ends pll_lpf
