# Loop: the bandwidth's spread over bands, N and corners (row loop_bandwidth)

Row: loop_bandwidth (model.bw_mhz, 1 to 4 MHz at every lock point: each band and each N from 16 to
22 that the band holds at 0.3-1.5 V). Figures are the model bench's (`signoff sim
signoff/metxpll.toml model --corner tt|ss|ff`, block figures measured on the schematic at the
corner, crossover of the linear loop with the sampling delay, benches/loopmath.py) unless said.

## Symptom
The first model bench run, on the first cut (break-before-make detector, oscillator with the NB
mirror, 80 kohm preset; tt): crossover 0.33..1.05 MHz, phase margin 29.0..51.1 deg over 79 lock
points, 73 of them under 1 MHz. The pump's slope at its zero was 6.7 to 11 uA: the detector's
dead zone (design note on the detector's dead zone).

## What sets the spread
The loop gain goes with Icp x (Kvco / f) x R (N cancels, f = N x 50 MHz). Over the lock points of
one corner Kvco / f varies about 3x with the control voltage (the tuning curve is flat low and
steep high; at tt 170 MHz/V at band 30, 1.48 V, N = 16 against 707 MHz/V at band 11, 0.91 V,
N = 22); over the corners the pump's gain varies about 2x (41..52 uA at tt, 21..34 at ss, 58..74
at ff, pumpsweep and model bench) and R by 0.84..1.16. The crossover goes nearly linearly with the
gain above the zero, so the spread of the crossover is about that of the gain: 2.6x within tt and
4.4x over the three corners, where the row allows 4x.

## Attempts
1. The oscillator's gain spread (design note: oscillator gain spread, attempt 1): low-threshold
   control devices and a parallel control branch cut Kvco / f's spread from 2.54x to 1.87x at tt
   but hardly at ss, cost headroom and power; the cell was left unchanged.
2. The detector's dead zone removed (make-before-break drive, design note on the detector's dead
   zone) and the oscillator's bias flicker removed (starvers at full gate drive, design note on the
   bias flicker): the pump's slope at lock rose to 41..52 uA at tt and no longer collapses near
   zero, and the pump gain varies only 1.3x over 0.3..1.5 V. With the first cut's filter (R 26.7
   kohm, C1 11.8 pF, C2 1.0 pF): tt 1.94..5.09 MHz and 26.9..51.2 deg, ss 1.22..4.09 MHz and
   29.4..53.7 deg, ff 2.59..5.35 MHz and 31.1..48.8 deg. The crossover moved into the window but
   spread past both ends, and the phase margin fell under 45 deg at the high crossovers, 1.3 to
   1.6 times under the C2 pole at 6.5 MHz.
3. The filter rescaled (pll_lpf: R x 0.7, C1 x 1.5, C2 x 0.5; zero 0.49 MHz, pole about 12 MHz):
   chosen with loopmath on the ss and ff lock points of attempt 2 (ss 0.95..3.80 MHz, ff
   2.03..4.59 MHz, phase margin 53.6 deg at least) to centre the crossover and give the phase
   margin room. The model bench at tt then gave 1.45..4.68 MHz (27 of 101 lock points above
   4 MHz) and a phase margin of 51.2..62.3 deg. The sign-off run's figures at every corner are in
   the README's table.

4. The oscillator's tuning shape (design note on the oscillator's tuning shape): each stage's
   pull-down a fixed resistor beside a native and a standard nfet, gates at VCTRL, so that one
   control path conducts over the whole range; Kvco / f inside a band 1.36..1.48x at the five
   corners (was up to 20x at ss, -40 C). With the filter of attempt 3 untrimmed, the crossover
   inside one corner spread 1.8..2.0x (tt, ss_cold), but the pump's 2x over the corners remained.
5. A loop-gain trim of the filter's resistor, set by pll_ctrl from the band its search found and N
   (design note on the loop-gain trim): the model bench met the row at the five corners (1.09..3.67
   MHz), but the trim moved the zero with R and the transistor loop's step had not settled in the
   lock test's window at four corners.
6. The trim with a fixed zero (the same note, second attempt): R and C1 switched together, one
   R C1 at every code. Model bench at the five corners (`signoff sim signoff/metxpll.toml model
   --corner tt,ss,ff,ss_cold,ff_hot`, the rule derived on the same cells): crossover 1.74..3.31
   MHz at tt, 1.33..2.19 at ss, 2.20..3.91 at ff, 1.65..3.24 at ss_cold, 1.32..2.40 at ff_hot;
   phase margin 46.7 deg at least (ff_hot); and the transistor loop locks at the five corners.

## Where it stands
Met at the five corners since attempt 6: 1.32..3.91 MHz over every lock point (model bench, the
runs above; the sign-off run's figures are in the README's table and the datasheet). The margin is
thin at the top (3.91 MHz at ff, 2 % under 4) and the goal of a 2x spread (1.4..2.9 MHz) is not
met (2.96x): the rule's proxy, the band found for N, sees the process but not the temperature, so
ff and ff_hot get the same codes while their Kvco / f differs about 1.5x (the oscillator's control
devices lose conductance with temperature while its resistor holds its current). The row has left
signoff/pending.
