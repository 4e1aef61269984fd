# Fractional-N architecture: the candidates by numbers

The fractional-N mode of metxpll is built as a second-order MASH 1-1 modulator (16-bit fraction,
an LSB dither) in pll_ctrl and a 7-bit digital-to-time converter (DTC) on the reference path whose
gain is calibrated by sign-sign LMS on a bang-bang sampler. This note gives the numbers behind that
choice. Every table below was printed by the script budget/frac_arch.py (command:
`python3 budget/frac_arch.py --markdown`, about 5 minutes on one core, fixed seeds; run of commit
ad99b60) and is copied here unchanged. They are ESTIMATES from equations and a short simulation of
the modulator's sequence, not a circuit simulation; what is assumed is said where it enters.

## Method

- Modulator quantization, output phase density (one-sided, rad^2/Hz; the step one oscillator
  period T): 2 x (2 pi)^2 / (12 x 50 MHz) x (2 sin(pi f / 50 MHz))^(2(m-1)) x |H(f)|^2, m the
  order (1: a first-order accumulator, its error the residue; 2: MASH 1-1; 3: MASH 1-1-1). Rms
  jitter: its integral from 10 kHz to 25 MHz, square root, over 2 pi f0 (f0 = 1 GHz unless stated).
- H: a type-II loop, G(s) = K (1 + s/wz) / (s^2 (1 + s/wp)), zero and pole a factor k either side
  of the crossover fc; phase margin atan(k) - atan(1/k) (k = 3.2: 55.3 deg).
- A residue r_k in seconds on reference edge k (the DTC's rounding, gain error and INL; a charge
  DAC's charge over the pump's slope; a phase selection's mismatch) goes through the same H: its
  Welch density (sampled at 50 MHz) times |H|^2, integrated over the same band. Spurs: a
  flat-top-windowed DFT of r_k over 2^17 reference cycles; a line of timing amplitude a at offset f
  gives 20 log10(pi f0 a |H(f)|) dBc a sideband. A line is called a spur when it stands 10 dB over
  its neighbouring bins; otherwise the largest bin is printed as "(noise bin)", an upper bound.
- The modulators are simulated bit-true (16-bit accumulators; MASH with a fixed-seed random LSB
  each cycle, the first order without) at the words the model bench runs: 20 + 2^-16, 20.25, 20.5,
  21.9, and spread spectrum on at N.F = 16.0 and 22.0 (a triangle 0.50 % down, half a period of
  794 reference cycles: the register's largest spread). For the first order six more words whose
  spur falls inside the loop's band (20.01 .. 20.1). Each figure is the worst over these words.
- The phase error of feedback edge k is e_k = sum_{j<=k} (M_j - x_j); it lies in (-1, 0] for the
  first order, (-1, +1] for MASH 1-1 and (-2, +2] for MASH 1-1-1: ranges of 1, 2 and 4 oscillator
  periods. A DTC of b = 7 bits spans that range (step = range / 127 in the candidates' table).

## Inputs, with their sources

- Loop: crossover at the integer loop's search lock points tt 2.29-2.52, ss 1.52-1.72, ff
  2.46-2.50, ss_cold 2.34-2.58, ff_hot 1.58-1.63 MHz; phase margin 47.4 to 61.4 deg (the loop
  bandwidth and phase margin rows of the sign-off run of 960da94, model). The modulator's noise
  grows with the margin (59.9 ps at 47.4 deg, 63.4 ps at 61.4 deg, MASH 1-1, 2.58 MHz) and a white
  residue falls with it, so every figure is the worse of the two ends. The candidates' table is at
  the highest crossover, 2.58 MHz (ss_cold).
- Random part of the jitter: tt 3.304, ss 5.134, ff 2.691, ss_cold 3.331, ff_hot 4.139 ps (the
  jitter budget's estimate, each corner's worst N, sign-off run of 960da94); the candidates' table
  uses the largest, 5.134 ps. The total is the root sum of squares against the specification's
  15 ps; spurs against -40 dBc.
- The DTC's step: 15..40 ps over the corners, an estimate until the DTC's own bench measures it
  (no measured figure existed when this was run). The corner table uses 40 ps (the residue grows
  with the step); the range check uses 15 ps.
- The pump's nonlinearity, for the charge DAC: the slope falls 4 to 9 times between 0 and +-2 ns
  and its two sides differ by up to 3.7 times at ss, -40 C (the review's sweep of the extracted
  pll_pfdcp into a 20 pF hold capacitor, offsets -2 to +2 ns). Modelled as a slope
  s0 / (1 + (fall - 1)(t / 2 ns)^2), the negative side's slope 1/3.7 of the positive side's, the
  loop settling where the mean charge is zero, the DAC's gain the best linear fit.
- Assumed (design targets, to be measured): the calibration's residual gain error 2 %; a DTC's or
  charge DAC's INL a smooth bow (zero at both ends of the codes, peak in the middle) of 0.5 % of
  its full range (10 ps over MASH 1-1's 2 ns); the ring's six edges, as selected, 3 ps rms apart
  from T/6 (2 % of T/6 at 1 GHz; a fixed-seed pattern).

## The script's check

The uncancelled modulators at k = 3.2, fc = 1, 2, 2.5, 3, 3.8 MHz, 1 GHz (ps rms): first order
87.1 / 123.2 / 137.8 / 150.9 / 169.6, MASH 1-1 16.3 / 43.4 / 58.8 / 74.9 / 101.6, MASH 1-1-1
10.5 / 37.9 / 56.4 / 77.3 / 114.6, against the reference table 87/124/138/151/170, 16/43/59/75/102,
10/38/56/77/114: all within 1 ps (the largest difference 0.8 ps, first order at 2 MHz). The script's
test types that table in; a two-sided density (a factor 2) misses it by 17 ps (41.6 against 59 ps,
MASH 1-1 at 2.5 MHz).

## Candidates

(a) a DTC on the reference path; (b) a charge DAC into the loop filter that cancels the error's
charge; (c) a divider that steps by the three-stage ring's six edges (T/6), with and without a DTC
after it. "without gain error and INL": the DTC's (or DAC's) rounding alone, for (b) with the
pump's nonlinearity; for (c) without a DTC it repeats the uncancelled T/6 column, and the edges'
mismatch enters the simulation's "deterministic, all".
"gain error x uncancelled": 2 % of the uncancelled column (the equation). "deterministic, all": the
simulation with rounding, gain error and INL together, and the word where it is worst.

With the DTC's code rounded, code = round(g (e + 1)):

| | candidate | uncancelled (ps) | without gain error and INL (ps) | gain error x uncancelled (ps) | deterministic, all (ps) | RSS with random (ps) | largest spur (dBc) | power (uW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| a | DTC on REF after a first-order accumulator | 148.6 | 2.33 | 2.97 | 7.62 (20 + 0.05) | 9.19 | -30.8 at 1.5 MHz (20 + 0.03) | 39 | 1378 |
| a | DTC on REF after MASH 1-1 | 63.4 | 3.21 | 1.27 | 3.50 (20 + 2^-16) | 6.22 | -42.3 at 0.145 MHz (20 + 2^-16) | 70 | 2098 |
| a | DTC on REF after MASH 1-1-1 | 66.8 | 5.93 | 1.34 | 6.52 (20 + 2^-16) | 8.30 | -35.4 at 0.0366 MHz (20 + 2^-16) | 113 | 2818 |
| b | charge DAC into the filter, first-order accumulator | 148.6 | 160.23 | 2.97 | 156.85 (20 + 0.05) | 156.94 | -4.3 at 1.5 MHz (20 + 0.03) | 119 | 1613 |
| b | charge DAC into the filter, MASH 1-1 | 63.4 | 133.07 | 1.27 | 131.59 (20.5) | 131.69 | -11.8 at 5 MHz (21.9) | 147 | 2446 |
| b | charge DAC into the filter, MASH 1-1-1 | 66.8 | 248.84 | 1.34 | 246.86 (16.0 ssc) | 246.91 | -17.2 at 5 MHz (21.9) | 185 | 3391 |
| c | six-edge divider (T/6), first-order accumulator, no DTC | 24.8 | 24.77 | 0.00 | 66.26 (20 + 0.01) | 66.46 | -14.7 at 3 MHz (20 + 0.01) | 408 | 990 |
| c | six-edge divider (T/6), MASH 1-1, no DTC | 10.6 | 10.57 | 0.00 | 10.73 (16.0 ssc) | 11.89 | -53.1 (noise bin) at 4.01 MHz (22.0 ssc) | 428 | 1710 |
| c | six-edge divider (T/6), MASH 1-1, DTC after it | 10.6 | 1.91 | 0.21 | 1.93 (16.0 ssc) | 5.49 | -56.8 at 0.63 MHz (20 + 2^-16) | 438 | 2368 |

With the DTC's (or DAC's) code from a first-order requantizer of g (e + 1) with a random
dither of one code each cycle (see "The DTC's code" below):

| | candidate | uncancelled (ps) | without gain error and INL (ps) | gain error x uncancelled (ps) | deterministic, all (ps) | RSS with random (ps) | largest spur (dBc) | power (uW) | area (um^2) |
|---|---|---|---|---|---|---|---|---|---|
| a | DTC on REF after a first-order accumulator | 148.6 | 1.30 | 2.97 | 7.71 (20 + 0.05) | 9.26 | -30.8 at 1.5 MHz (20 + 0.03) | 39 | 1378 |
| a | DTC on REF after MASH 1-1 | 63.4 | 2.53 | 1.27 | 3.22 (20.5) | 6.06 | -55.1 at 5 MHz (21.9) | 70 | 2098 |
| a | DTC on REF after MASH 1-1-1 | 66.8 | 5.08 | 1.34 | 5.71 (20 + 2^-16) | 7.68 | -56.1 at 2.01 MHz (20.5) | 113 | 2818 |
| b | charge DAC into the filter, first-order accumulator | 148.6 | 160.25 | 2.97 | 156.87 (20 + 0.05) | 156.96 | -4.3 at 1.5 MHz (20 + 0.03) | 119 | 1613 |
| b | charge DAC into the filter, MASH 1-1 | 63.4 | 133.05 | 1.27 | 131.57 (20.5) | 131.67 | -11.8 at 5 MHz (21.9) | 147 | 2446 |
| b | charge DAC into the filter, MASH 1-1-1 | 66.8 | 248.78 | 1.34 | 246.79 (16.0 ssc) | 246.85 | -17.2 at 5 MHz (21.9) | 185 | 3391 |
| c | six-edge divider (T/6), first-order accumulator, no DTC | 24.8 | 24.77 | 0.00 | 66.26 (20 + 0.01) | 66.46 | -14.7 at 3 MHz (20 + 0.01) | 408 | 990 |
| c | six-edge divider (T/6), MASH 1-1, no DTC | 10.6 | 10.57 | 0.00 | 10.73 (16.0 ssc) | 11.89 | -53.1 (noise bin) at 4.01 MHz (22.0 ssc) | 428 | 1710 |
| c | six-edge divider (T/6), MASH 1-1, DTC after it | 10.6 | 1.91 | 0.21 | 1.94 (16.0 ssc) | 5.49 | -56.9 at 10 MHz (21.9) | 438 | 2368 |

The pump's nonlinearity alone (charge DAC after MASH 1-1, no rounding, no INL; same run): slope
falling 4 times, sides equal: 17.30 ps, spur -28.8 dBc; falling 9 times: 37.15 ps, -22.0 dBc;
falling 9 times, sides 3.7 apart (ss, -40 C): 133.07 ps, -11.8 dBc.

The six-edge divider without a DTC against its edges' rms mismatch (RSS with 5.134 ps / spur, same
run): at 1 GHz 11.78 ps / -53.3 dBc at 1 ps, 11.89 / -53.1 at 3 ps, 13.04 / -47.0 at 10 ps,
14.64 / -43.3 at 15 ps; at 0.8 GHz 14.21 / -53.3 at 1 ps, 14.30 / -53.2 at 3 ps, 14.74 / -52.6 at
7 ps, 15.27 / -49.1 at 10 ps (misses 15 ps).

Power and area (estimates, same for both tables; the modulator's accumulators included: 16 bits
each, 45 um^2 and 15 fF a bit, activity 0.5, at 50 MHz):
- DTC: a load bank C = I x range / (VDD/2) on a slewing stage of I = 50 uA (an assumed current),
  switched each 50 MHz cycle, (C/2 + 50 fF) VDD^2 x 50 MHz, plus the stage's current over the
  range; 127 unit cells of 4 um^2 and 150 um^2 for the stage and the sampler. Its gain g by
  sign-sign LMS on the sampler's EARLY against sign(e).
- Charge DAC: capacitors C = slope x range / (VDD/2) (slope 50.6 uA, tt at 0.9 V, extracted:
  the pll_pfdcp page, section "Extracted against schematic"), C VDD^2 x 50 MHz, and a reference buffer of 50 uA
  that settles in 10 ns; units below the MIM's minimum, so 4 times the MIM area at 2 fF/um^2. Its
  gain must follow the pump's slope, which moves 22 to 82 uA with corner and control voltage
  (same table): an LMS against the detector's sign.
- Six-edge divider: six equal tap buffers of 10 fF on the ring at 1 GHz and a 6:1 multiplexer with
  its retiming flop (30 fF, two switchings a cycle) at 1 GHz; no gain to calibrate for T/6 itself,
  but the six edges' mismatch needs a trim of each edge; with a DTC after it, the DTC's bank over
  T/3 and the same LMS.

## The pick and why

- (b) is out: the detector still sees one to four oscillator periods of phase error, where the
  pump's slope is far from constant; its nonlinearity alone leaves 17 to 133 ps and spurs of -29
  to -12 dBc (MASH 1-1), whatever the DAC.
- The first-order accumulator is out with any cancellation: its periodic error puts a spur in the
  loop's band from the INL bow (-30.8 dBc with a 5 ps bow over its 1 ns range); -40 dBc would need
  a bow under about 2 ps, and with (c) its mismatch leaves 66 ps.
- MASH 1-1-1 is out: twice MASH 1-1's range (4 periods, 5 ns at 0.8 GHz) halves the DTC's
  resolution for the same bits (6.52 / 5.71 ps against 3.50 / 3.22 ps deterministic), and the
  divider must reach N - 3 .. N + 4 (moduli down to 12); more logic (113 against 70 uW).
- (c) without a DTC meets at 1 GHz (11.89 ps, -53.1 dBc) but leaves 14.30 ps at 0.8 GHz
  (N.F = 16) with 3 ps of edge mismatch and misses 15 ps from 10 ps: its margin is the ring's edge
  spacing, which nothing here has measured (the ring's pull-downs are set by VCTRL, its pull-ups
  are not, so the rising and falling edges need not be T/6 apart). It costs 428 uW (about 6 times
  the DTC's 70 uW, a quarter of the loop's 1.781 mW at tt: the datasheet's power by block) and
  puts a 6:1 phase multiplexer at 1 GHz in the feedback path, loading the drawn ring's nodes.
  With a DTC after it, it is the quietest (5.49 ps RSS) at 438 uW and both blocks.
- (a) after MASH 1-1 is the pick: 3.22..3.50 ps deterministic, 6.06..6.22 ps RSS, -42.3 dBc with the
  code rounded and -55.1 dBc requantized, at 70 uW and about 2100 um^2; its gain has one
  calibration (g), whose residual error may be about 15 % before the 15 ps is reached (corner
  table below).

DTC on REF or on FB: equal for the noise (the same residue, through the same H). What differs:
- The code's timing. On REF the code can change on clk_ref's falling edge, 10 ns from every REF
  edge that goes through the DTC, so no code changes while an edge is inside it. On FB the
  modulator's flops are clocked by fb_clk, which is FB before the delay: the new code would be
  launched by the very edge that is passing through the DTC (0.2 ns to 5 ns of delay), so it would
  need its own retiming, half a feedback cycle later.
- The loop's delay. On REF the DTC is outside the loop: in integer mode its code is 0, a constant
  delay of the reference, and the loop's dynamics and every integer row stay as they are. On FB its
  whole delay, t0 + code x step, is inside the loop: a phase lag of 360 x fc x delay, e.g. 1.2 deg
  at 2.58 MHz for a mid-range 1.3 ns, taken from a margin whose least is 47.4 deg; in integer mode
  t0 stays in the loop.

## The DTC's code: round against a dithered requantizer

With the code rounded, the near-integer word 20 + 2^-16 leaves a spur of about -28 dBc at the
slow corner's 40 ps step, whatever the INL: e_k then takes two values, -r1 and 1 - r1, with r1 the
slowly ramping first residue, and the rounding error of g (e + 1) is a sawtooth in r1 of one step
peak to peak, repeating g times over r1's ramp (25 times at 40 ps, 1 GHz: the line at 28.6 kHz, 25
times the 1.14 kHz of the dithered ramp). Its fundamental, step / pi, gives 20 log10(f0 x step)
dBc inside the loop's band: -28 dBc at 40 ps and 1 GHz. The rounding needs a dither: with the code
from floor(g (e + 1) + u), u uniform over one code from an LFSR, the error is white (variance
step^2 / 6); with a first-order error-feedback requantizer of g (e + 1) with the same dither, it is
shaped by (1 - z^-1) out of the loop's band. Both are a few more bits of g's fraction in pll_ctrl.
The requantizer's code moves up to 1.5 codes either way from g (e + 1) (-1.48..+1.48 over the
script's sequences at 40 ps, 1 GHz), so the DTC's codes must hold 2 g + 4: an offset of 2 codes
and 2 at the top.

## The chosen block at each corner

DTC on REF after MASH 1-1, step 40 ps (the estimate's upper end), gain error 2 %, INL 0.5 % of the
DTC's full range (25 ps over 127 x 40 ps), worst of each corner's two crossovers, of 1 and 0.8 GHz,
of 47.4 and 61.4 deg and of the six words. Every word is taken at both 1 GHz and 0.8 GHz (the
oscillator period scales the uncancelled error; the words themselves run at 0.8 to 1.1 GHz), so
the 0.8 GHz figures bound them. "gain error allowed": the gain error that leaves the
RSS at 15 ps, least over the same cases.

Code rounded (as the interfaces state it today): misses -40 dBc at every corner.

| corner | fc (MHz) | at | deterministic (ps) | random (ps) | RSS (ps) | without INL: deterministic (ps) / spur (dBc) | largest spur (dBc) | 15 ps and -40 dBc | gain error allowed |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.52 | 1.0 GHz | 12.16 (20 + 2^-16) | 3.304 | 12.60 | 11.94 / -27.8 | -27.7 at 0.0286 MHz (20 + 2^-16) | misses | 14.0% |
| ss | 1.52 | 1.0 GHz | 12.12 (20 + 2^-16) | 5.134 | 13.16 | 11.96 / -27.8 | -27.7 at 0.0286 MHz (20 + 2^-16) | misses | 20.7% |
| ff | 2.50 | 1.0 GHz | 12.15 (20 + 2^-16) | 2.691 | 12.45 | 11.93 / -27.8 | -27.7 at 0.0286 MHz (20 + 2^-16) | misses | 14.5% |
| ss_cold | 2.58 | 1.0 GHz | 12.16 (20 + 2^-16) | 3.331 | 12.61 | 11.94 / -27.8 | -27.7 at 0.0286 MHz (20 + 2^-16) | misses | 13.6% |
| ff_hot | 1.58 | 1.0 GHz | 12.12 (20 + 2^-16) | 4.139 | 12.81 | 11.96 / -27.8 | -27.7 at 0.0286 MHz (20 + 2^-16) | misses | 23.9% |

Code floor(g (e + 1) + u), dithered:

| corner | fc (MHz) | at | deterministic (ps) | random (ps) | RSS (ps) | without INL: deterministic (ps) / spur (dBc) | largest spur (dBc) | 15 ps and -40 dBc | gain error allowed |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.52 | 0.8 GHz | 8.92 (20.5) | 3.304 | 9.51 | 8.64 / -54.9 | -54.6 at 2.02 MHz (20.25) | meets | 15.5% |
| ss | 1.72 | 0.8 GHz | 7.28 (20.5) | 5.134 | 8.91 | 7.11 / -54.4 | -54.2 at 1.06 MHz (16.0 ssc) | meets | 26.4% |
| ff | 2.50 | 0.8 GHz | 8.88 (20.5) | 2.691 | 9.28 | 8.60 / -54.9 | -54.6 at 2.02 MHz (20.25) | meets | 15.9% |
| ss_cold | 2.58 | 0.8 GHz | 9.03 (20.5) | 3.331 | 9.63 | 8.74 / -54.8 | -54.6 at 2.02 MHz (20.25) | meets | 14.9% |
| ff_hot | 1.63 | 0.8 GHz | 7.08 (20.5) | 4.139 | 8.20 | 6.92 / -54.4 | -54.2 at 1.06 MHz (16.0 ssc) | meets | 29.6% |

Code from the dithered first-order requantizer (recommended):

| corner | fc (MHz) | at | deterministic (ps) | random (ps) | RSS (ps) | without INL: deterministic (ps) / spur (dBc) | largest spur (dBc) | 15 ps and -40 dBc | gain error allowed |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.52 | 0.8 GHz | 6.94 (16.0 ssc) | 3.304 | 7.68 | 6.64 / -57.1 | -56.8 at 1.6 MHz (22.0 ssc) | meets | 17.0% |
| ss | 1.72 | 0.8 GHz | 5.42 (20.5) | 5.134 | 7.47 | 5.25 / -57.7 | -57.3 at 1.06 MHz (20.25) | meets | 28.4% |
| ff | 2.50 | 0.8 GHz | 6.90 (16.0 ssc) | 2.691 | 7.40 | 6.61 / -57.1 | -56.8 at 1.6 MHz (22.0 ssc) | meets | 17.4% |
| ss_cold | 2.58 | 0.8 GHz | 7.05 (16.0 ssc) | 3.331 | 7.80 | 6.75 / -57.0 | -56.8 at 1.6 MHz (22.0 ssc) | meets | 16.5% |
| ff_hot | 1.63 | 0.8 GHz | 5.25 (20.5) | 4.139 | 6.69 | 5.09 / -57.7 | -57.3 at 1.06 MHz (20.25) | meets | 31.5% |

Against the INL bow's peak, requantized, fc 2.58 MHz, random 5.134 ps (same run): at the least
step that still spans 2.6 ns (20.5 ps, the fastest corner) and 0.8 GHz, 6.48 ps / -57.9 dBc at a
10 ps bow, 7.24 / -49.6 at 25 ps, 8.47 / -45.4 at 40 ps, 10.53 / -41.9 at 60 ps; at 40 ps steps
and 0.8 GHz 8.56 / -56.9 at 10 ps and 9.31 / -53.9 at 60 ps. So the INL may reach the scan's top,
60 ps of bow; rounded, no INL helps (-34.4 dBc at 20.5 ps steps, -27.8 at 40 ps).

## The DTC's range and the divider's moduli

- MASH 1-1 needs two oscillator periods: 2.50 ns at 0.8 GHz, 2.6 ns with margin. 127 steps of
  15..40 ps span 1.91..5.08 ns: 2.6 ns needs a step of at least 20.5 ps at the fastest corner
  (script run, range check), so a 15 ps step would not reach it; with the requantizer's 4 codes
  of excursion, 2.6 ns over 123 codes: a step of at least 21.1 ps.
- Moduli each modulator needs (the structure's bound: y = M - int(x) in -1..2 for MASH 1-1, -3..4
  for MASH 1-1-1; in brackets what 2^15 cycles of the simulation reached), spread spectrum 0.5 %
  down: MASH 1-1 at N.F = 16.0: 14..18 (14..17), at 22.0: 20..24 (20..23); MASH 1-1-1 at 16.0:
  12..20 (13..19), at 22.0: 18..26 (19..25). That is N - 1 .. N + 2 for MASH 1-1 and N - 3 ..
  N + 4 for MASH 1-1-1, down to 14 and 12 with the spread at N.F = 16.0; pll_div's extended chain
  (8..31) holds both.

## What the design leaves to measure

- The DTC's step at each corner (here 15..40 ps, an estimate) and its INL (here a bow of 0.5 % of
  the range; the requantized code tolerates at least 60 ps of bow at 20.5 ps steps).
- The calibration's residual gain error (assumed 2 %; 14.9 % allowed at the worst corner with the
  dithered code, 16.5 % requantized).
- Whether pll_ctrl's code is dithered or requantized: with round(g (e + 1)) the near-integer word's
  spur is -27.7 dBc at 40 ps steps (-34.4 dBc at 20.5 ps), against the -40 dBc row.
- The pump's charge against offset over +-2 ns in fractional lock, which sets how much of the
  DTC's residue the loop sees linearly (not part of these figures: the DTC aligns the edges, so the
  detector works near zero offset).
