# The loop's margin and bandwidth where the devices' and the passives' corners part

Rows: loop_bandwidth (1 to 4 MHz) and phase_margin (at least 45 deg), at every lock point of every
band, at the sign-off's corners. Since the corners changed, each extreme process is signed off once
with each passive corner: ss_rc_low (ss, 1.71 V, 85 C, low passives) and ff_rc_high (ff, 1.89 V,
-40 C, high passives) are new. ss_cold and ff_hot stay. With the earlier filter both rows missed
at the new corners, and frac_phase_margin at ss_rc_low. Attempt 2 below (a trim whose R spans
8.65 times, the rule re-derived with physical drift pairs) holds both rows and frac_phase_margin
at every corner in the model; the transistor loop from the preset then locks at four corners and
misses lock_corners' window at ss_cold (signoff/pending); the rows after a temperature drift in
hold band are missed.

Runs: `signoff sim signoff/metxpll.toml model --corner ss_rc_low,ff_rc_high -j 2` and `... model
--corner tt,ss_cold,ff_hot -j 3` on 84b51c1. This is the model bench, with every block measured at
the corner: the drawn pll_pfdcp and pll_vco as their extractions, the others as their schematics.

## What moves with what
At code 4, R is the filter's series resistance, C1 its series capacitor and C2 its ripple
capacitor. The zero is 1 / (2 pi R C1), the same at every code. The ripple pole is
1 / (2 pi R C1 C2 / (C1 + C2)). Icp and Kvco / f are over every lock point, f = N x 50 MHz. The
crossover and margin are at every lock point, at the trim the product's rule picks.

| corner | R at code 4 / 7, kohm | C1 at code 4, pF | C2, pF | zero, MHz | ripple pole at code 4, MHz | Icp at lock, uA | Kvco / f at lock, /V | lowest crossover (band, N, V, code) | highest crossover | least margin (band, N, code) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 19.10 / 38.17 | 11.06 | 0.302 | 0.753 | 28.4 | 36.4..56.4 | 0.166..0.297 | 1.301 MHz (13, 20, 1.50 V, 5) | 2.741 MHz (12, 16, 0.47 V, 6) | 52.13 deg (13, 20, 5) |
| ss_rc_low | 16.36 / 32.58 | 9.73 | 0.294 | 1.000 | 34.0 | 25.0..35.7 | 0.110..0.205 | 0.736 MHz (16, 16, 1.46 V, 5) | 1.200 MHz (9, 18, 0.96 V, 4) | 32.22 deg (16, 16, 5) |
| ff_rc_high | 21.84 / 43.71 | 12.48 | 0.310 | 0.584 | 24.1 | 51.5..80.0 | 0.252..0.424 | 3.155 MHz (22, 17, 1.44 V, 5) | 6.368 MHz (15, 16, 0.67 V, 6) | 39.77 deg (15, 16, 6) |
| ss_cold | 20.45 / 40.87 | 12.48 | 0.311 | 0.624 | 25.7 | 21.3..43.1 | 0.204..0.410 | 1.181 MHz (10, 16, 1.45 V, 6) | 3.589 MHz (3, 16, 0.41 V, 6) | 53.88 deg (10, 16, 6) |
| ff_hot | 17.45 / 34.84 | 9.73 | 0.296 | 0.937 | 31.8 | 35.8..68.0 | 0.149..0.224 | 1.342 MHz (26, 19, 1.49 V, 4) | 1.972 MHz (20, 19, 0.78 V, 4) | 47.45 deg (21, 17, 5) |

(Table from a scratch script on those runs' model_params.txt and lockpoints.csv.)

- **The passives alone set the zero.** It runs from 0.584 MHz with high passives to 1.000 MHz
  with low ones: 1.71 times. At one passive corner it is the same at either temperature (ss_cold
  and ff_rc_high 0.584 to 0.624, ss_rc_low and ff_hot 0.937 to 1.000). pll_lpf's trim keeps R C1
  fixed, so no code moves the zero.
- **The devices set the gain.** Icp x Kvco / f at a lock point runs from 2.96 to 7.30 uA/V at
  ss_rc_low, and from 15.82 to 33.58 uA/V at ff_rc_high. The crossover goes with Icp x Kvco / f x R, so R's own corner, from
  16.4 to 21.8 kohm at code 4, moves it too.
- **Slow devices with low passives** give the least gain against the highest zero. At ss_rc_low's
  worst point, band 16 at N = 16 and 1.46 V, the top of the band's tuning, Kvco / f is 0.110 /V and
  Icp 26.9 uA. There the crossover is 0.736 MHz at code 5, under the 1.000 MHz zero.
- **Fast devices with high passives** give the most gain against the lowest zero. At ff_rc_high's
  worst point, band 15 at N = 16 and 0.67 V, code 6 gives 6.368 MHz, 39.8 deg. There the ripple
  pole at code 6, 15.7 MHz, lies within 2.5 times the crossover.
- **What the rule reads.** pll_ctrl_trim's rule reads the band, N and the gain step's counts.
  - The counts see Kvco at VPRE. The band and the offset see the ring's speed against its MIM
    bank.
  - Nothing it reads sees the poly resistor.
  - Its constants came from corners where the passives moved with the process: high with slow,
    low with fast.

## The product's rule at the search's lock points, and at two corners off the sign-off's
This is the rule of logic/pll_ctrl_trim.sv as built, read by `python3 scripts/trim_rule.py` (print
mode) on the runs above (model). The two further corners are model bench runs on a scratch copy
whose limits add them, `signoff sim signoff/metxpll.toml model --corner ss_cold_rc_low,ff_cold_rc_typ
-j 2` on 2f10e95's blocks. They are not the sign-off's, and their names are the scratch copy's:
- ss_cold_rc_low: ss devices, 1.71 V, -40 C, low passives;
- ff_cold_rc_typ: ff devices, 1.89 V, -40 C, typical passives.

| corner | search's lock points: crossover, least margin, code | every lock point: crossover, least margin, codes |
|---|---|---|
| tt | 2.285..2.522 MHz, 58.93 deg, 4 | 1.301..2.741 MHz, 52.13 deg, 4..6 |
| ss_rc_low | 1.039..1.145 MHz, 40.62 deg, 4 | 0.736..1.200 MHz, 32.22 deg, 4..6 |
| ff_rc_high | 3.938..5.577 MHz, 50.92 deg, 3 and 4 (2 and 3 at N = 20) | 3.155..6.368 MHz, 39.77 deg, 2..6 |
| ss_cold | 2.341..2.583 MHz, 61.38 deg, 4 | 1.181..3.589 MHz, 53.88 deg, 4..6 |
| ff_hot | 1.577..1.627 MHz, 51.61 deg, 2 | 1.342..1.972 MHz, 47.44 deg, 2..5 |
| ss_cold_rc_low (off the sign-off) | 1.592..1.704 MHz, 47.99 deg, 4 | 0.818..2.291 MHz, 32.61 deg, 4..6 |
| ff_cold_rc_typ (off the sign-off) | 3.092..4.450 MHz, 55.50 deg, 2 and 4 | 2.087..4.959 MHz, 48.54 deg, 2..6 |

The aims are 1.6 to 2.5 MHz at the search's lock points and at least 50 deg at every lock point.
- The margin's aim is met at tt and ss_cold.
- The crossover's aim is met at no corner of the seven. tt and ss_cold run up to 2.522 and
  2.583 MHz. ff_hot and ss_cold_rc_low come down to 1.577 and 1.592 MHz. ss_rc_low and
  ff_rc_high lie far outside.

## Attempt 1: the rule re-derived on the new corners, its inputs unchanged
- **What was run.** `python3 scripts/trim_rule.py` (print mode, no --write) on the five runs
  above.
- **What was derived.** K0 17, WX 138, WD 22486, WE -782, WA -3926, TH1..TH7 185543, 197151,
  280056, 328055 (x4), P_MAX 6, SAFE 5. It used 1554 readings of 288 lock points.
- **What it gives (model):**

  | corner | every lock point, derived | least margin, derived | the product's rule today |
  |---|---|---|---|
  | tt | 1.301..2.992 MHz | 52.13 deg | 1.301..2.741 MHz, 52.13 deg |
  | ss_rc_low | 1.001..1.985 MHz | 38.27 deg | 0.736..1.200 MHz, 32.22 deg |
  | ff_rc_high | 2.055..5.302 MHz | 52.23 deg | 3.155..6.368 MHz, 39.77 deg |
  | ss_cold | 0.961..3.082 MHz | 50.99 deg | 1.181..3.589 MHz, 53.88 deg |
  | ff_hot | 1.348..2.523 MHz | 47.44 deg | 1.342..1.972 MHz, 47.45 deg |

  Its codes at the search's lock points:
  - ss_rc_low: 5 to 7, 1.21 to 1.88 MHz.
  - ff_rc_high: 0 at every N, 3.15 to 3.24 MHz. Codes 4 and 5 serve the other lock points, and
    codes 1 to 3 are used nowhere.
- **Why it falls short.**
  - ss_rc_low's worst point is the rows' bound. There, at code 7, the largest R, the crossover
    reaches only 1.014 MHz against the 1.000 MHz zero, and 38.27 deg.
  - No code of today's filter holds 45 deg there. R7 / R0 is 3.6, and the zero is fixed.
  - The pattern search then trades the other corners against that point. ss_cold's bandwidth falls
    to 0.961 MHz, where the product's rule meets it, and ff_rc_high's search points take code 0.
  - A loop that drifts in temperature while locked keeps its code. With the derived constants
    such a loop is at least 37.97 deg: read at ff_rc_high, run at ff_hot.
- **Not taken into the product.** It meets neither row. It newly misses the bandwidth at
  ss_cold, and its code jump at ff_rc_high has had no run of the transistor loop. The product's
  rule and constants are those derived on the earlier corners.

## What the next attempt needed (written after attempt 1)
- A trim that moves the zero with the gain, with R raised and C1 held where the gain is low, so
  that the zero falls as the crossover rises. The zero must be at most some 0.4 MHz at ss_rc_low's
  worst point, for 2.5 times over a crossover of 1 to 1.2 MHz.
- Or a reading of the passives that the logic can make. pll_dtc's step is R x C of the same
  res_high_po and cap_mim_m3_1 as pll_lpf, and the fractional calibration's gain g counts its codes
  in an oscillator period, which also goes with the devices. The sequencer could measure it during
  the cold start.
- Either way the model bench must be run at the five corners and at the two corners off the
  sign-off's that the aims name (ss at -40 C with low passives, ff at -40 C with typical passives).
  Then the transistor loop at the five corners, with lock_corners judging each corner's N of the
  largest release error.

## Attempt 2: a trim whose R spans nine times, with the zero falling where R is large (taken)
- **What changed in the cell.** pll_lpf keeps its four parallel units (C1k with Rk, every unit the
  same Rk C1k) and adds a series chain under them: RS2, RS1, RS0 from the units' common node to
  VSS, each shorted by an nfet on the same trim line as unit k. A trim bit at 1 takes unit k out
  (R up, C1 down, the zero kept) and puts segment k in (R up, C1 kept, the zero down). So R spans
  8.65 times from code 0 to 7 at tt (8.42 to 72.84 kohm) against 3.6 before, and the zero sits
  at 0.43..0.56 MHz over codes 4..7 at tt (0.57..0.75 with low passives) against 0.75 (1.00).
  Plate counts 7, 4, 10, 22 (43 in all, 36 before), segments 2.73, 5.70, 15.22 kohm, tau 0.1887
  us: the cell's header gives each size, its reason and the measured R, C1, C2 and zero at every
  code and corner.
- **How it was chosen (scratch, not committed).** The lock points of model bench runs at the
  five corners and at the four drift partners below (Icp and Kvco do not depend on the filter's
  trim) were read with candidate filters scaled by each corner's passive factors, first for
  whether any code holds the rows at every lock point (an exhaustive read over codes), then with
  the rule derived on them by scripts/trim_rule.py's own derivation. The one taken met the rows'
  guard at every corner of the sign-off with the least miss of the drift's rows of the four fits
  tried.
- **The drift pairs made physical.** The rule's HOLD_PAIRS had stood in for a drift with pairs
  at other passive corners (ss_cold with ss_rc_low, ff_rc_high with ff_hot), which no chip makes:
  its resistors and capacitors keep their corner as it warms or cools. With them no rule could hold
  the rows (the derivation's least largest error 4.67 on the candidates). They are now the same
  process, supply and passives at the other end of the temperature range: ss_rc_low with ss at
  -40 C and low passives, ss_cold with ss at 85 C and high, ff_rc_high with ff at 85 C and high,
  ff_hot with ff at -40 C and low. Those four partner corners are not the sign-off's; `make
  trim-rule` runs the model bench at them on a configuration it writes (scripts/trim_partners.toml
  added to the sign-off's), and the derivation uses their runs only as the drift's other end
  (trim_rule.PARTNERS). The stages are now the rows' guard at the sign-off's corners first, the
  rows at the drift items second, then the aims.
- **What was run.** `signoff sim signoff/metxpll.toml model --corner C --out build/trim/C` at the
  five corners, and the same on a scratch copy whose limits add the four partners and
  ff_cold_rc_typ, all on the new cell; then `python3 scripts/trim_rule.py --write --hold` on the
  nine runs (the constants in logic/pll_ctrl_trim.sv; `--check` then passed in Icarus at all 2099
  readings and on the grid).
- **What the derived rule gives (model, the linear loop at every lock point, the code the rule
  picks there):**

  | corner | search's lock points: crossover, least margin, codes | every lock point: crossover, least margin, codes | before (the product's rule on the earlier filter) |
  |---|---|---|---|
  | tt | 1.952..3.847 MHz, 54.80 deg, 2..4 | 1.131..3.847 MHz, 54.80 deg, 2..5 | 1.301..2.741 MHz, 52.13 deg |
  | ss_rc_low | 1.030..2.307 MHz, 52.09 deg, 3..6 | 1.030..2.473 MHz, 47.22 deg, 3..7 | 0.736..1.200 MHz, 32.22 deg |
  | ff_rc_high | 2.490..3.542 MHz, 63.36 deg, 0 and 1 | 1.727..3.807 MHz, 61.06 deg, 0..3 | 3.155..6.368 MHz, 39.77 deg |
  | ss_cold | 2.004..2.718 MHz, 64.09 deg, 2 and 3 | 1.031..3.822 MHz, 51.39 deg, 2..6 | 1.181..3.589 MHz, 53.88 deg |
  | ff_hot | 1.809..2.257 MHz, 60.17 deg, 2 and 3 | 1.155..2.301 MHz, 55.60 deg, 2..5 | 1.342..1.972 MHz, 47.45 deg |
  | ss_cold_rc_low (off the sign-off, a partner) | 1.562..2.443 MHz, 57.59 deg, 3 and 4 | 0.636..3.573 MHz, 39.38 deg, 3..6 | 0.818..2.291 MHz, 32.61 deg |
  | ff_cold_rc_typ (off the sign-off) | 2.080..2.833 MHz, 59.24 deg, 0 and 1 | 1.186..3.550 MHz, 56.19 deg, 0..3 | 2.087..4.959 MHz, 48.54 deg |

  (ss_cold_rc_low and ff_cold_rc_typ: `python3` on the rule's constants and those runs, scratch.)
  - Both rows hold at every lock point at the five corners of the sign-off: 1.030 to 3.847 MHz,
    at least 47.22 deg (ss_rc_low, band 16, N = 16, code 7, the top of that band's tuning).
  - The aims: 50 deg at every lock point is met at tt, ff_rc_high, ss_cold, ff_hot and
    ff_cold_rc_typ, and missed at ss_rc_low (47.22) and ss_cold_rc_low (39.38 deg at band 8, N =
    20, code 3, 0.636 MHz). 1.6 to 2.5 MHz at the search's lock points is met at ff_hot and
    ss_cold_rc_low only: the score now spreads each corner's search points over two to four codes,
    with tt's N = 19 (band 10) at 3.847 MHz and ss_rc_low's N = 18 at 1.030.
- **The drift (a miss).** A loop started at one end of the temperature range and kept in hold
  band while it warms or cools keeps its code (model, the same runs):

  | started at | run at | crossover | least margin |
  |---|---|---|---|
  | ss_cold_rc_low | ss_rc_low | 0.718..2.365 MHz | 44.02 deg |
  | ss_rc_low | ss_cold_rc_low | 0.822..3.839 MHz | 45.82 deg |
  | ss_cold | ss_hot_rc_high | 0.969..3.062 MHz | 54.77 deg |
  | ss_hot_rc_high | ss_cold | 0.826..5.474 MHz | 32.01 deg |
  | ff_rc_high | ff_hot_rc_high | 1.072..2.271 MHz | 56.38 deg |
  | ff_hot_rc_high | ff_rc_high | 3.340..5.808 MHz | 48.34 deg |
  | ff_cold_rc_low | ff_hot | 0.823..1.860 MHz | 42.86 deg |
  | ff_hot | ff_cold_rc_low | 2.425..4.724 MHz | 47.82 deg |

  The rows do not hold after a drift of the whole range in six of the eight directions. The worst is
  a loop released at ss, 85 C with high passives on code 6 (band 6, N = 16) and cooled to -40 C:
  5.474 MHz and 32.01 deg. Cooling raises Kvco / f (the ring's starvers in weak inversion) and the
  loop gain with it at a fixed code, on top of the rule's spread at a start (started at each end
  with its own code, the same (band, N) runs up to 1.84 times apart in crossover, medians 1.14 to
  1.19: `--hold`'s report). Started from the preset at each end
  (the gain step read anew), the rows' guard holds at both for 190 of the 193 (band, N) pairs. A
  loop that must hold its rows through a drift of 125 C has to be restarted through the preset
  (the gain step then reads the new temperature); the rule alone cannot serve both ends.
- **The model bench on the new cell and rule.** `signoff sim signoff/metxpll.toml model --corner
  ss_rc_low` on commit 83c6fe1's blocks: loop_bandwidth 1.0298..2.4727 MHz and phase_margin at
  least 47.219 deg (met), the cold start 17.69 us at every N (at most 20), jitter 4.902 ps,
  frac_phase_margin 57.827 deg (met; 41.03 before), frac_spur -34.43 dBc and frac_lock_time 206 us
  (missed, as before). The other corners' model figures are those of the sign-off run.
- **The transistor loop from the preset** (`signoff sim signoff/metxpll.toml loop --corner C` on
  commit 83c6fe1's blocks, each corner's N of the largest release error; the five corners' loop
  runs and five model runs side by side on one 8-core machine):

  | corner | N, band, trim | released from the preset | locked, spread over cycles 75 to 125 | settled within 20 ps from | model from the same release: locked, spread, settled | model_max_diff_ps | first pairing |
  |---|---|---|---|---|---|---|---|
  | tt | 21, 7, 3 | 2.69 % fast | 1, 4.19 ps | 1.28 us | 1, 6.90 ps, 1.38 us | 274.8 | -587.2 ps |
  | ss_rc_low | 21, 4, 5 | 1.64 % fast | 1, 3.13 ps | 1.36 us | 1, 3.37 ps, 1.38 us | 206.3 | +364.5 ps |
  | ff_rc_high | 21, 11, 0 | 2.07 % slow | 1, 1.81 ps | 1.20 us | 1, 1.65 ps, 1.18 us | 56.6 | +552.8 ps |
  | ss_cold | 19, 3, 2 | 2.68 % slow | 0, 24.45 ps | 1.62 us (cycle 81) | 0, 24.74 ps, 1.62 us | 96.6 | +1105.7 ps |
  | ff_hot | 22, 16, 2 | 1.21 % slow | 1, 0.28 ps | 1.20 us | 1, 0.35 ps, 1.20 us | 74.8 | +770.6 ps |

  No cycle slip at any corner, in the transistors or the model. model_agreement (the phase step's
  response) 1.61 to 3.45 %. The model's first pairing lies within 41 to 99 ps of the transistors'
  (-670.5, +266.0, +511.6, +1041.7 and +715.5 ps in the order of the table), and its settling
  time within 8 % (tt: 1.38 against 1.28 us).
  - ss_rc_low, where the earlier filter left N = 21 at 250.91 ps, now settles by 1.36 us.
  - ss_cold misses the window by its first six cycles: trim 2 there has its zero at 0.44 MHz
    (0.62 MHz with the earlier filter's fixed zero), and the tail of a 2.7 % pull-in settles
    within 20 ps only at 1.62 us, where the earlier filter settled every N there by 0.74 to 1.28
    us. The model, from the same release, misses it the same way. lock_corners stays in
    signoff/pending with these figures.
- **Not run on this cell:** the loop at every N (`make loop-sweep`; docs/loop-sweep.md is of the
  earlier filter), the pump sweep, and the transistor loop after a drift in temperature.
- **What is left.** The drift's rows (above); the aims at ss_rc_low and at ss, -40 C with low
  passives; lock_corners at ss_cold, whose cause is the lower zero at the lower-middle codes (a
  code map that keeps the zero of codes 0 to 3 at the earlier filter's 0.75 MHz, with the segments
  only on the upper codes, trades the R range against it); and a reading of the passives (pll_dtc's
  R x C step counted against an oscillator period during the cold start) that would let the rule
  see R's own corner (0.80 to 1.22 of its typical value over these runs), one part of the spread
  the rule leaves.
