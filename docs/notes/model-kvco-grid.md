# Model bench: the oscillator gain at a lock point, from its 0.1 V grid

Bench: the model bench (benches/model.py), which takes each lock point's Kvco from a local
least-squares quadratic through the four tuning points nearest the target (blocks.lock_point) on
its grid of 0.1 V steps near the lock points and 0.3 V steps elsewhere; schematic. The reference:
the ring bench's fine grid (benches/ring.py, kf.csv), every band at 0.05 V steps. The comparison:
scripts/kvco_grid_check.py RING MODEL, which applies the model bench's estimator to the ring's own
0.05 V frequencies at the model bench's grid voltages, and compares it with the ring's Kvco / f at
0.05 V steps at the same crossing (so that both read the same measured curve, not two runs with
different loads). Runs: `signoff sim signoff/metxpll.toml ring --corner tt,ss,ff,ss_cold,ff_hot
--out build/runs/r2` and `... model ... --out build/runs/m2` (then m3), on the oscillator of
docs/notes/vco-tuning-shape.md.

## Symptom
With fine points within 0.1 V of each estimated lock point (the bench until now), the estimator
read Kvco up to 7.3 % off the 0.05 V curve at lock voltages inside 0.35..1.45 V (rms 1.1 to 2.4 %
by corner): ss 7.34 % (band 10, N 16, 0.673 V), ff_hot 7.00 % (band 28, N 16, 0.628 V), tt
5.36 %.

## Cause
Where a lock point lies between two 0.1 V points with no third fine point within 0.1 V on one
side, the four nearest grid points reach the coarse 0.3 V points: for 0.673 V, 0.6, 0.7, 0.9 and
0.3 V, a quadratic over 0.6 V of a curve whose Kvco / f moves 1.4x over the range.

## Fix
Fine points within 0.2 V of each estimated lock point (FINE_SPAN = 0.2): the four nearest points
then lie within about 0.15 V of the crossing. The model bench's count of tuning points rose by
about 5 % (tt 169 -> 176 levels; cpu_s 323.5 -> 318.3 at tt, 411.5 -> 406.9 at ff: within the
machine's noise). Result (m3 against r2), Kvco of the model bench's grid against the 0.05 V curve:

| corner | inside 0.35..1.45 V: points, rms, largest | at the ends: points, largest | ref3 against ref, largest |
|---|---|---|---|
| tt | 43, 0.93 %, +2.07 % | 5, +0.74 % | +3.98 % |
| ss | 31, 0.90 %, +2.17 % | 4, +0.93 % | +6.09 % |
| ff | 73, 0.87 %, +3.05 % | 6, +4.25 % | +5.04 % |
| ss_cold | 41, 0.68 %, +1.60 % | 4, -1.35 % | -4.05 % |
| ff_hot | 53, 0.83 %, +2.28 % | 4, -7.92 % (0.300 V) | -16.3 % (1.495 V) |

Inside the range the grid's Kvco errs by 3.1 % at most, under the 5 % asked. At the ends of the
range (a lock point within 0.05 V of 0.3 or 1.5 V) both references are one-sided: the ring's own
five-point reading and a three-point parabola through its 0.05 V points (ref3) differ there by up
to 16 % (ff_hot), so the 7.9 % there is the references' scatter as much as the grid's error; those
are lock points the band search does not leave the loop at (it presets VCTRL near 0.85..0.95 V).
A 0.05 V grid within 0.1 V of every lock point (the same check, applied to the ring's points at
those voltages: 1.6 to 1.7 times the grid points of the bands that hold a lock point) read about
as close inside the range (largest 1.6 to 2.8 %, against 1.6 to 3.0 % for the 0.1 V grid within
0.2 V) and no closer at the ends (up to 16 % at ff_hot): each of its chords spans a frequency step
of only about 1.2 %, against a frequency scatter of about 0.1 % a point; the 0.1 V grid within
0.2 V is kept, with about two thirds of the points.
