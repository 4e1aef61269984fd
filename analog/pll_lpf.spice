* pll_lpf: loop filter of metxpll, with the control-voltage preset switch and a 3-bit loop-gain
* trim whose R spans 9 times, its zero falling where R is large.
*
* Topology: the series branch from VCTRL down is four parallel units over a series resistor chain.
* Each unit is a capacitor C1k from VCTRL to its inner node and a resistor Rk from there to the
* chain's top NB; the base unit (C1B, RB) is always in, and each of the three others ends at an
* nfet Sk to NB whose gate is one trim line (the unit in while its TN line is high). Every unit
* has the same Rk C1k (tau), so the units are one Rp = tau / C1 in series with one C1 = the sum of
* the C1k in. Below NB the chain RS2, RS1, RS0 goes to VSS, each segment shorted by an nfet SSk
* whose gate is the same trim line TNk: a segment is in while its line is low. So a trim bit k = 1
* (TNk low) takes unit k out and puts segment k in, and the branch is one R in series with one C1
* at every code: R = tau / C1 + the segments in, the zero 1 / (2 pi R C1). A ripple capacitor C2
* lies across the branch (second-order passive filter, third-order loop); one nfet ties VCTRL to
* VPRE while PRE is high. Each C1k has its bottom plate on VCTRL and its resistor below it, so in
* lock (no dc current in the branch) every node below the capacitors rests at 0 V and every switch
* sits there with all of VDD on its gate while on.
*
*   VCTRL --+---------+-------------+--------------+--------------+----- (pump pll_pfdcp, oscillator
*           |         |             |              |              |       pll_vco)
*          === C2    === C1B       === C10        === C11        === C12      SP nfet (gate PRE)
*           |    (7 plates)    (4 plates)     (10 plates)    (22 plates)      --- VPRE (pll_bias)
*          VSS        NZ            NZ0            NZ1            NZ2
*                     RB            R0             R1             R2
*                     |             M0 -S0-+       M1 -S1-+       M2 -S2-+
*                     +--------------------+--------------+--------------+-- NB
*                                                             RS2 || SS2 (gate TN2)
*                                                          NS1
*                                                             RS1 || SS1 (gate TN1)
*                                                          NS0
*                                                             RS0 || SS0 (gate TN0)
*                                                          VSS
*
* Ports: VCTRL  control voltage: the pump's output and the oscillator's input
*        PRE    preset, full-swing logic: high ties VCTRL to VPRE (band search, start-up); gate
*               load SP 6/0.15 (0.9 um^2)
*        VPRE   preset voltage from pll_bias (about VDD/2, 2.6 kohm at tt)
*        TN2 TN1 TN0  loop-gain trim, the complement of the trim code K = 4 K2 + 2 K1 + K0 (0..7,
*               pll_ctrl's trim_n): TNk high switches unit k in and shorts segment k, so a higher
*               code is a larger R (more loop gain). Full-swing logic; gate loads 0.95 + 5, 2.4 + 5
*               and 5.25 + 5 um x 0.15 um (Sk + SSk)
*        VSS    ground
*
* Why this trim. The crossover goes with Icp x (Kvco / f) x R and the margin with where it lies
* between the zero 1 / (2 pi R C1) and the ripple pole (C1 + C2) / (2 pi R C1 C2). The kit's
* transistors and its passives have corners of their own, and the sign-off pairs each extreme
* process with each passive corner (design note: the loop's margin and bandwidth where the
* devices' and the passives' corners part). Over the five corners of the sign-off and the four
* at the other end of their temperature drifts (the model bench's lock points, every band and N)
* the loop gain Icp x Kvco / N runs from 139 to 1682 A Hz/V, and with the poly resistor's own
* corner (0.80 to 1.22 of its typical value) the product that sets the crossover spans 17 times.
* The earlier filter's trim (R7 / R0 = 3.6, the zero fixed at 0.75 MHz at tt, 1.00 MHz with low
* passives) left slow devices with low passives a crossover of 0.74 to 1.20 MHz under a zero of
* 1.00 MHz and 32 deg: no code reached 45 deg there. Here R spans 9.1 times, and the segments that
* raise R leave C1 alone, so the zero stays at 0.43..0.56 MHz at tt over the upper codes, where
* the gain is least, against 0.75 MHz before; at the lower codes, where the gain is high, it sits
* at 0.49..0.80 MHz, under a crossover that the higher gain keeps near 2 MHz (the tables below).
*
* Sizes (tt values of the kit's devices, op and ac runs of single pieces; measured figures below):
*   tau = Rk C1k = 0.1887 us, plate counts 7, 4, 10, 22 and segments RS0, RS1, RS2 of 2.73, 5.70
*       and 15.22 kohm: a least-squares fit (scratch search over plate counts up to 48 in all, the
*       segments and tau) of R to 7.95 kohm x 1.38^K and of the zero to 0.75 MHz x (0.53)^(K/7),
*       codes K = 0..7, and then the loop-gain rule derived on the model bench's lock points of
*       the five corners of the sign-off and the four drift partners with each candidate filter
*       scaled by each corner's passives (scripts/trim_rule.py's derivation, scratch runs): of the
*       four fits tried (7.0..8.0 kohm at code 0, steps 1.33..1.40, zeros 0.38..0.45 MHz at code 7)
*       this one met the rows' guard at every corner of the sign-off with the least miss of the
*       drift's rows (the design note, its second attempt).
*   R at code K: tau / C1(K) + the segments in: 7.95, 11.49, 16.06, 20.21, 31.50, 38.06, 52.00,
*       72.48 kohm (the design's sums; the switches' on resistance adds some 0.15 kohm a shorted
*       segment), steps 1.21 to 1.56 times; C1(K) 23.7, 21.5, 18.2, 16.0, 11.6, 9.4, 6.1 and 3.9 pF.
*       Units of binary weight cannot be geometric (the step 3 to 4 needs unit 2 above units 0 and
*       1 together, and segment 2 above segments 0 and 1); the fit leaves its largest step, 1.56,
*       at 3 to 4.
*   C1k  cap_mim_m3_1 16.5 um x 16.5 um plates (0.552 pF each at tt), 43 in all. C1 sets the slew
*       from the preset to the lock voltage: a saturated pump's few uA move the C1 of the upper
*       codes (3.9 to 11.6 pF, the slow corners') faster than the 23.7 pF of code 0, the preset's.
*   Rk  res_high_po 0.35 um wide (0.994 kohm a micrometre + 0.97 kohm, op runs at tt), each
*       tau / C1k less its switch's 1 %:
*         RB  48.16 um   48.8 kohm   (base, 3.86 pF, no switch)
*         R0  84.15 um   84.6 kohm + S0 0.86 kohm = 85.5 kohm   (unit 0, 2.21 pF)
*         R1  33.07 um   33.8 kohm + S1 0.34 kohm = 34.2 kohm   (unit 1, 5.52 pF)
*         R2  14.50 um   15.4 kohm + S2 0.16 kohm = 15.5 kohm   (unit 2, 12.14 pF)
*       The narrowest piece: an off unit hangs on VCTRL through its C1k, loaded by its resistor's
*       own capacitance, which a narrow resistor keeps small; no dc current flows in the branch, so
*       the voltage coefficient does not enter.
*   RSk res_high_po 0.35 um wide: RS0 1.77 um (2.73 kohm), RS1 4.76 um (5.70 kohm), RS2 14.33 um
*       (15.22 kohm). RS0's head resistance (0.97 kohm of its 2.73) follows the kit's contact
*       model, not the body's; the ac fit below measures R at every code and corner, and the rule
*       is derived on what it measures.
*   S0..S2  nfet_01v8, l = 0.15, widths 0.95, 2.4, 5.25 um: each 1 % of its unit's R at tt (815 ohm
*       um at VGS = VDD, 10 mV across); each switched unit's resistor is drawn that much short of
*       its share, so every unit's R C1 is the same at tt. Source at NB, 0 V in lock.
*   SS0..SS2  nfet_01v8 5/0.15: 0.16 kohm on at tt, 2 % of code 0's R for each shorted segment;
*       off, each holds its segment's few mV of pump packets. Junctions ad = as = 0.29 um x W.
*   An off unit: its capacitor floats on VCTRL and keeps its charge; VCTRL sees it only through the
*       series of C1k and its inner nodes' capacitance to VSS. Its inner node follows VCTRL's moves
*       from where the unit went out (the preset): in lock it sits at Vlock - Vpre, down to about
*       -0.3 V, under its switch's grounded gate; the switch's drain then sits under its gate and
*       source and does not conduct (an earlier scratch transient of the same switch held such a
*       node at -0.297 V for 2.8 us). The logic sets every unit in and every segment shorted under
*       the preset (TRIM_RESET = 0, pll_ctrl_seq) and the rule's code on entering TRACK only takes
*       units out and segments in, with every unit charged to the preset: the units in keep one
*       voltage, and C1's voltage is continuous across the change.
*   A unit switched in while the loop tracks (an override, a held band changed live, a restart into
*       track from TRACK) carries the voltage it held when it went out (the preset) against the
*       others' (the lock voltage): charge sharing steps VCTRL by C1k (Vpre - Vlock) / (C1 + C2)
*       once its inner node returns to 0 V (the unit's own R C1k), which the loop pulls back as a
*       disturbance.
*   C2  cap_mim_m3_1 5 um x 5 um (0.06 pF) drawn: with C1's bottom plate (below) and the loads on
*       VCTRL (pump, oscillator gates, wire: about 40 fF) the ripple capacitance is about 0.33 pF
*       at tt (the run below). It sets the ripple pole, lowest at code 7 (the largest R). A pump
*       packet (up to 92 fC, saturated, during acquisition) steps VCTRL by 0.3 V before R and C1
*       take it up; in lock a few fC, some mV.
*   Cbp  C1's bottom plate to the substrate, an estimate (the kit's MIM model has none): 43 top plates
*       on one met3 plane of 6 x 8 places with 1.2 um gaps, 105.0 um x 140.4 um: 14742 um^2 x 12.37
*       aF/um^2 + 491 um x 41 aF/um (met3 to substrate, area and fringe, the kit's extraction rules
*       in Magic) = 0.20 pF. Every unit's bottom plate is VCTRL, so one plane serves them all and its
*       parasitic lands on VCTRL, in parallel with C2, at every code.
*   Cw_nz..  estimated wire loads of the units' top plates: met4 from the plates to the resistor,
*       about 1.2 fF a plate (8, 5, 12, 26 fF; over the VCTRL plane, so mostly to VCTRL, taken to
*       VSS here, the worse case), 1 fF at each switch's drain, 3 to 5 fF at the chain's nodes.
*   SP  nfet_01v8_lvt 6/0.15: the preset switch. Its source sits near VDD/2, so a standard nfet
*       has little gate drive left (VDD - VPRE = 0.86 V at ss against a threshold of 0.8 V with body
*       effect): an earlier minimum standard nfet (0.42/0.15) was 15 kohm on at tt and 65 kohm at
*       ss and -40 C (design note: the control-voltage preset settled slowly). The low-threshold
*       device at 6/0.15 is 0.49 kohm on at tt, 0.93 k at ss, 0.26 k at ff, 0.86 k at ss and -40 C
*       (op runs, with VPRE from pll_bias), small next to VPRE's 2..3.5 kohm.
*
* NZ in transients: VCTRL's fast steps reach the inner nodes through the C1k (a preset that pulls
* VCTRL down by 0.6 V takes them to -0.6 V, which then decays with R C1); the switches' junctions
* then conduct a little. In lock the inner nodes carry only the pump's packets, some mV.
*
* Measured (model bench: `signoff sim signoff/metxpll.toml model --corner C --out build/trim/C` on
* this cell, 2026-12-23, at the five corners of the sign-off; pll_lpf as this schematic with its
* estimated loads; the ac fit of benches/blocks/lpf.py at each code K, 10 kHz..100 MHz, read off
* each run's lpf_ac_tK.txt by that fit). The zero 1 / (2 pi R C1) and the ripple pole
* (C1 + C2) / (2 pi R C1 C2) are computed from those R, C1, C2. At tt:
*   code            0       1       2       3       4       5       6       7
*   R (kohm)    8.420  11.828  16.417  20.440  31.947  38.377  52.433  72.842
*   C1 (pF)    23.787  21.572  18.249  16.036  11.610   9.400   6.081   3.872
*   C2 (pF)     0.344   0.352   0.355   0.360   0.357   0.359   0.358   0.359
*   fit (%)     0.093   0.273   0.331   0.615   0.394   0.516   0.548   0.983
*   zero (MHz)  0.795   0.624   0.531   0.486   0.429   0.441   0.499   0.564
*   pole (MHz)   55.7    38.9    27.8    22.1    14.4    12.0     9.0     6.6
* At the other corners (ss_rc_low: ss, 1.71 V, 85 C, low passives; ff_rc_high: ff, 1.89 V, -40 C,
* high passives; ss_cold: ss, 1.71 V, -40 C, high passives; ff_hot: ff, 1.89 V, 85 C, low
* passives), R in kohm and C1 in pF at codes 0..7:
*   ss_rc_low  R  7.42 10.27 14.19 17.57 27.46 32.89 44.90 62.19
*              C1 20.92 18.97 16.05 14.10 10.21 8.27 5.35 3.41
*              C2 0.337..0.353 pF, zero 0.568..1.025 MHz, pole 8.0..64.7 MHz, fit within 1.24 %
*   ff_rc_high R  9.40 13.37 18.63 23.30 36.40 43.83 59.92 83.42
*              C1 26.83 24.33 20.59 18.09 13.10 10.60 6.86 4.37
*              C2 0.352..0.368 pF, zero 0.334..0.631 MHz, pole 5.6..48.7 MHz, fit within 0.87 %
*   ss_cold    R  8.96 12.64 17.56 21.90 34.18 41.10 56.15 78.06
*              C1 26.83 24.33 20.59 18.09 13.10 10.60 6.86 4.37
*              C2 0.353..0.370 pF, zero 0.356..0.662 MHz, pole 6.0..51.0 MHz, fit within 0.87 %
*   ff_hot     R  7.84 10.90 15.09 18.71 29.26 35.07 47.90 66.48
*              C1 20.92 18.98 16.05 14.11 10.21 8.27 5.35 3.41
*              C2 0.339..0.353 pF, zero 0.533..0.971 MHz, pole 7.5..61.0 MHz, fit within 1.89 %
* R rises with the code at every corner (8.65 times from code 0 to 7 at tt). The crossover and
* margin with the rule derived on the model bench runs of these blocks and the drift partners'
* (scripts/trim_rule.py, model: the linear loop at every reading of the gain step at every lock
* point, with the code the rule picks there; the design note on the loop-gain trim, its last
* section): tt 1.097..3.892 MHz and at least 54.55 deg, ss_rc_low 1.175..2.625 MHz and 50.10 deg,
* ff_rc_high 1.489..3.805 MHz and 61.07 deg, ss_cold 1.067..3.259 MHz and 56.94 deg, ff_hot
* 1.131..3.541 MHz and 53.68 deg; codes 0..6 in use.
*
.subckt pll_lpf VCTRL PRE VPRE TN2 TN1 TN0 VSS
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
Cbp VCTRL VSS 0.20p
XC1 NZ VCTRL sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 m=7
XRB NZ NB VSS sky130_fd_pr__res_high_po w=0.35 l=48.16
XC10 NZ0 VCTRL sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 m=4
XR0 NZ0 M0 VSS sky130_fd_pr__res_high_po w=0.35 l=84.15
XS0 M0 TN0 NB VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
XC11 NZ1 VCTRL sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 m=10
XR1 NZ1 M1 VSS sky130_fd_pr__res_high_po w=0.35 l=33.07
XS1 M1 TN1 NB VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XC12 NZ2 VCTRL sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 m=22
XR2 NZ2 M2 VSS sky130_fd_pr__res_high_po w=0.35 l=14.50
XS2 M2 TN2 NB VSS sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XRS2 NB NS1 VSS sky130_fd_pr__res_high_po w=0.35 l=14.33
XSS2 NB TN2 NS1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRS1 NS1 NS0 VSS sky130_fd_pr__res_high_po w=0.35 l=4.76
XSS1 NS1 TN1 NS0 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRS0 NS0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.77
XSS0 NS0 TN0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP VCTRL PRE VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cw_nz NZ VSS 8f
Cw_nz0 NZ0 VSS 5f
Cw_nz1 NZ1 VSS 12f
Cw_nz2 NZ2 VSS 26f
Cw_m0 M0 VSS 1f
Cw_m1 M1 VSS 1f
Cw_m2 M2 VSS 1f
Cw_nb NB VSS 5f
Cw_ns1 NS1 VSS 3f
Cw_ns0 NS0 VSS 3f
.ends pll_lpf
