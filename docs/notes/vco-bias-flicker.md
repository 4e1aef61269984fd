# Oscillator: the flicker of the NB bias diode set the jitter

Cell: pll_vco (analog/pll_vco.spice). Every figure is from the schematic. Jitter figures are the
jitter budget's estimate (budget/jitter.py, an estimate, not a noise simulation), run through a
temporary bench: `signoff sim signoff/metxpll.toml budget --corner tt` (and ss, ff) with
`python3 budget/jitter.py --n 16,22 --band 10 --vlock 0.9 --kvco 400e6 --icp 32e-6 --r 26.7e3
--c1 11.79e-12 --c2 1e-12 --fref 50e6`. Band rows: the ring bench,
`signoff sim signoff/metxpll.toml ring --corner tt` (ss, ff).

## Symptom
The budget gave 30.3 / 36.3 ps rms (N = 16 / 22) at tt, 28.2 / 33.6 at ss and 32.1 / 38.5 at ff,
against a limit of 15 ps. The five largest at N = 22, tt were all in the ring's bias: the NB diode
MND 33.9 ps, the nfet starvers MSN 8.8, the mirror pfet MPM 6.0, the PB diode MPD 3.6, MSV 3.2.
Without MND the rest still came to about 13 ps.

## Cause
NB was made by mirroring the PB current (MPM 1/0.3) into an nfet diode (MND 1/0.3, 25 uA at tt)
whose gate drove the three starvers MSN 5/0.3. The diode's flicker voltage (gate area 0.3 um^2)
sat on NB unfiltered and moved the pull-down current of all three stages at once, so it added
coherently through the ring's dc sensitivity. The starvers ran at NB = 0.93 V, 0.27 V above
threshold, where a given gate noise gives a large current noise (MSN1: 176 uS at the ring's
frozen operating point). A filter on NB was not an option: 2 x 200 fF had already made the bias
take about 7 ns to settle after EN (design note "Oscillator: bias decoupling capacitors made the tuning curves read high").

## What was tried
1. A long, high-overdrive NB diode (MND 1.5/3, MPM 2/0.6 mirror, MSN 2.75/0.6 at NB = 1.18 V).
   Budget 17.0 / 19.5 ps at tt (MND 12.4, MPM 8.8, MSN 7.6 ps), and NB, with 25 fF of diode gate
   and the starver gates on 60 uS, was still 64 to 83 mV off at the 5th edge after EN at code 0:
   frequency of edges 5..10 up to 3.6 % above that of edges 20..25 (scratch run of the ring
   bench's deck, tt). Dropped.
2. The nfet starvers' gate at VDD (NB tied high, no mirror, no diode), MSN 1.5/0.6, MSV 1.1/0.3,
   MVP 6/0.5 with XRVP 0.35 x 6 um: budget 6.4 ps at tt, bands kept at tt (coverage 13.5 %), but
   the fastest band at 1.5 V reached only 1565 MHz at ss against 1630 MHz before, and the ff
   coverage margin fell to 3.3 % (slowest band 774 MHz at 0.3 V). The linear-region starver
   follows the nfet's corner, the supply and the temperature directly, where the mirror followed
   XRF's current.

## Fix
The second topology with the control part resized: MSN 1.3/0.6 with its gate at VDD through a
tie (MNT, pfet 1/0.15, gate VSS), MSV 1.6/0.3 (was 0.9/0.3), MVP 6/0.5 with XRVP 0.35 x 6 um
(was 2/0.5 and 20 um: it now acts on the pull-up alone and swings 23.4 uA at 0.3 V instead of
8.6 uA). MPM, MND, MNSW2 and MNBU are gone; PB, MPD, XRF and the switches are as before. At
VGS = VDD the starver is a linear-region resistance with 1.2 V of overdrive: 18..24 uS at the
frozen operating point, and its gate carries no device noise.

| figure (schematic) | before | after |
|---|---|---|
| budget tt, N = 16 / 22 | 30.3 / 36.3 ps | 5.41 / 6.14 ps |
| budget ss, N = 16 / 22 | 28.2 / 33.6 ps | 6.34 / 7.14 ps |
| budget ff, N = 16 / 22 | 32.1 / 38.5 ps | 4.89 / 5.60 ps |
| largest at N = 22, tt | MND 33.9, MSN 8.8, MPM 6.0, MPD 3.6, MSV 3.2 | MIN 3.35, MSV 3.10, MSN 2.47, MSP 1.74, MPD 1.52 |
| coverage margin tt / ss / ff | 16.6 / 12.7 / 16.2 % | 18.7 / 19.7 / 7.8 % |
| overlap min tt / ss / ff | 79.8 / 74.2 / 83.4 % | 84.1 / 84.7 / 82.5 % |
| f(code 0, 1.5 V) tt / ss / ff | 2052 / 1630 / 2683 MHz | 2163 / 1651 / 2943 MHz |
| f(code 31, 0.3 V) tt / ss / ff | 502 / 390 / 670 MHz | 494 / 341 / 738 MHz |
| nonmonotonic bands | 0 / 0 / 0 | 0 / 0 / 0 |
| Kvco at 0.9 V over the bands, tt | 221..593 MHz/V | 280..764 MHz/V |
| VCO power, bench point nearest 1 GHz, tt | 0.50 mW (code 8, 0.3 V) | 0.60 mW (code 21, 1.5 V) |
| VCO power at code 8, 0.3 V, tt (scratch) | 0.50 mW, 1004 MHz | 0.45 mW, 985 MHz |
| EN low, oscillator supply current tt | 0.017 uA | 0.016 uA |
| settling: f(edges 5..10) / f(edges 20..25) - 1, code 0 at 1.5 V, tt (scratch) | +0.29 % | +0.05 % |
| supply pushing, code 10, 0.9 V, tt (scratch) | 1368 MHz/V | 1316 MHz/V |

The settling and power scratch figures are from runs of the ring bench's deck carried to the 25th
rising edge of OUT (worst after: +0.13 % at ss, code 0, 1.5 V). The ff coverage margin is now set by
the 800 MHz target against the slowest band at 0.3 V (738 MHz).

## What it costs (for the loop and the integration)
- The bands spread more between corners (the pull-down is no longer referenced to XRF), and the
  per-band range is wider (f(1.5 V) / f(0.3 V) 1.55..1.59 at tt, was 1.43..1.46), so Kvco is
  higher: 280..764 MHz/V at 0.9 V at tt, 224..638 at ss, 353..933 at ff.
- A rough check of the lock points (scratch: blocks.lock_point on the ring bench's 0.3 V grid,
  a constant 32 uA pump gain, loopmath.crossover_pm with 26.7 kohm, 11.79 pF, 1.0 pF) gave
  bw 1.37..2.72 MHz and pm >= 46.8 deg at tt (1.10..2.29 MHz, 49.8 deg before), 0.93..2.98 MHz and
  44.9 deg at ss, 1.84..2.95 MHz and 45.2 deg at ff. The model bench, with its 0.1 V grid and
  the measured pump gain, is the judge; the ss corner's edge points (band 3 near 0.3 V) are the
  ones to watch.
- The bench's power point moved to a band with most of the bank in; at the earlier point the
  cell takes less than before.
- Start-up from the EN-high operating point is slower (tt, code 31, 0.3 V: 12.2 ns, was 8.7 ns);
  started by EN it is within 0.9 ns at every code and corner.
