# Oscillator: gain spread at the lock points, attempt 1

Cell: pll_vco (analog/pll_vco.spice). Figures are from the schematic. Full runs are the ring bench,
`signoff sim signoff/metxpll.toml ring --corner tt` (and `--corner ss`, `--corner ff`), with its
real loads. Quick runs ("scratch") are the same bench's deck, built by benches/ring.py, for a few
codes only (16 and 0, VCTRL 0.3..1.5 V in 0.3 or 0.15 V steps), with the sign-off tool's header
(corner lines edited for ss and ff) and cells.spice from a ring run folder with pll_vco swapped.

Result: no variant was clearly better, so pll_vco is unchanged.

## Symptom
The tuning curves are flat below about 0.9 V and steep above it. The loop gain goes with
Icp x (Kvco / f) x R; N cancels since f = N x 50 MHz. So the figure that matters is Kvco/f at
the lock point. The loop gain spans about 20x over bands and corners, and a 1-4 MHz bandwidth
allows 4x.

## Measure
Lock points: each N = 16..22 (f = N x 50 MHz) and each band whose f(0.3 V) <= f <= f(1.5 V) in
the bench's tuning.csv (5 points a band). Kvco is the slope between the two bench points around
the lock voltage, and Kvco/f divides it by the target f. Spread = max / min over the lock points
of a corner.

| ring bench run       | lock points | Kvco/f, 1/V  | spread | where min / max                          |
|----------------------|-------------|--------------|--------|------------------------------------------|
| present cell, tt     | 79          | 0.196..0.497 | 2.54x  | N=22 code 7 at 0.59 V / N=17 code 16 at 0.91 V |
| present cell, ss     | 49          | 0.180..0.379 | 2.10x  | N=22 code 3 at 0.57 V / N=16 code 12 at 0.98 V |
| present cell, ff     | 99          | 0.211..0.620 | 2.94x  | N=22 code 13 at 0.52 V / N=22 code 16 at 0.91 V |
| present cell, all three corners | 227 | 0.180..0.620 | 3.44x |                                   |

Kvco/f of each 0.3 V segment (slope over the segment's mean frequency) hardly changes from band
to band (the bank scales f and Kvco alike). The spread therefore comes from the curve's shape
alone. Range over the 32 bands at 0.3-0.6 / 0.6-0.9 / 0.9-1.2 / 1.2-1.5 V:
tt 0.18-0.21 / 0.26-0.28 / 0.44-0.47 / 0.29-0.32; ss 0.17-0.20 / 0.23-0.26 / 0.34-0.37 / 0.21-0.24;
ff 0.19-0.22 / 0.27-0.28 / 0.56-0.57 / 0.39-0.41.
Cause: the low range comes from MVP (pfet in the PB bias, off by about 0.9 V). The standard nfet
MSV (0.9/0.3) turns on near 0.6 V and gives the 0.9-1.2 V hump. Above that only the pull-down
speeds up, and the fixed pull-up limits the frequency, so the curve flattens again.

## What was tried
1. Control moved into the bias (scratch, tt, code 16, 0.15 V steps). MSV was removed and an nfet
   (2/0.5, 10 kohm source resistor) was added from PB to ground, so both starvers would follow
   VCTRL. Result: 726..991 MHz, Kvco/f 0.24 .. 0.43 .. 0.05. That nfet's drain sits at PB
   (about 0.4 V), so it runs into triode, and the curve flattens hard above 1.05 V.
2. Low-threshold MSV (nfet_01v8_lvt, L = 0.5 um), so it turns on earlier and more gradually:
   - 0.6/0.5 (scratch, code 16): tt 730..967 MHz, Kvco/f 0.165..0.270 (9 points), a good shape.
     But the top fell 10 %: ss 585..736 MHz against 586..806, so the fastest band at ss would
     drop to about 1490 MHz. That is far below the headroom that must be kept.
   - 1.0/0.5, ring bench at all three corners (the candidate; table below).
   - 1.0/0.5 with starvers 14/0.3 (p) and 4/0.3 (n) (scratch, ss): slower everywhere (code 0
     1085..1565 MHz). With MVP 3/0.5: no change at the top (code 0 at ss 1208..1607 MHz).
3. A parallel control branch in each stage (inverter 2/0.15 and 1/0.15 fed by its own starvers,
   6/0.35 low-threshold pfet and 6/0.3 nfet). Their bias PC/NC is mirrored from a low-threshold
   nfet with VCTRL on its gate and a 50 kohm source resistor. The main branch keeps its fixed
   current. Scratch at tt, code 16: Kvco/f 0.25..0.38 (9 points), no flattening at the top. The
   ring bench at tt and ss gave spreads of 1.63x and 1.62x, but those runs are wrong:
   - OUT was off, yet 39.3 uA (tt) and 28.4 uA (ss) flowed with EN low. The path: NC's pull-up,
     the PC-to-NC mirror pfet backwards into the switched bias supply, the PB diode, PB's
     pull-down.
   - PC was held at VSS while EN was low, so the branch ran at full current at first. PC then
     settled slowly through its diode, since the diode's current is small at low VCTRL. The
     bench's 5th-10th edges therefore read high: code 0 at 0.3 V gave 1408 MHz against
     1197 MHz at the 40th-45th edges (scratch, tt).
   With the branch held off while EN is low and smaller mirrors (3/0.35, 3/0.3), the 5th-10th and
   40th-45th edges agree at 0.3 V (1216 MHz at code 0 both ways). In the middle of the range
   they still differ by 2-3 % (code 0, 0.9 V: 1368 against 1409 MHz). Its settled curves are then
   1216..1546 MHz (code 0) and 662..863 MHz (code 16) at tt, against 1439..2052 and 731..1069:
   the idle branch's capacitance costs 15-25 % of speed, and the fastest band falls far short of
   the headroom.

## The candidate on the ring bench (MSV nfet_01v8_lvt 1.0/0.5, everything else as in the cell)

| corner | coverage margin | overlap min | f max (code 0, 1.5 V) | f min | nonmonotonic | VCO power near 1 GHz | EN-low current |
|--------|-----------------|-------------|-----------------------|-------|--------------|----------------------|----------------|
| tt     | 14.9 % (16.6)   | 78.8 % (79.8) | 2026 MHz (2052)     | 502 MHz | 0 | 0.615 mW at code 18, 1.5 V (0.500 at code 8, 0.3 V) | 0.017 uA |
| ss     | 12.7 % (12.7)   | 72.5 % (74.2) | 1607 MHz (1630)     | 390 MHz | 0 | 0.476 mW at code 11, 1.5 V (0.422 at code 5, 0.6 V) | 0.018 uA |
| ff     | 16.3 % (16.3)   | 83.0 % (83.4) | 2663 MHz (2683)     | 670 MHz | 0 | 0.764 mW at code 28, 1.2 V (0.687 at code 20, 0.9 V) | 0.017 uA |

(present cell in brackets.) Kvco/f at the lock points (same measure as above):

| corner | lock points | Kvco/f, 1/V | spread (present cell) |
|--------|-------------|-------------|-----------------------|
| tt     | 75          | 0.215..0.402 | 1.87x (2.54x) |
| ss     | 46          | 0.168..0.328 | 1.95x (2.10x) |
| ff     | 98          | 0.233..0.520 | 2.23x (2.94x) |
| all    | 219         | 0.168..0.520 | 3.08x (3.44x) |

Segments at tt: 0.21-0.24 / 0.36-0.38 / 0.35-0.38 / 0.21-0.23. At ss: 0.20-0.23 / 0.30-0.32 /
0.25-0.29 / 0.16-0.18. At ff: 0.22-0.24 / 0.43-0.44 / 0.48-0.49 / 0.27-0.28. The hump is wider and lower, but the top segment now flattens more,
worst at ss.

Why it is not taken:
- The spread shrinks at tt (1.87x against 2.54x) and at ff (2.23x against 2.94x), but ss gains
  little (1.95x against 2.10x), and over the three corners it is still 3.08x (3.44x).
- The fastest band at ss drops to 1607 MHz, so N = 22 stays covered only down to 0.684 of the
  schematic's speed (0.675 today).
- Power at the bench's point nearest 1 GHz rises to 0.615 mW at tt, 0.476 mW at ss and 0.764 mW
  at ff. The MSV devices now conduct more, and that point moves to a slow band at high VCTRL.
(In the candidate's netlist the MSV junction areas were still those of 0.9 um.)

## What the attempts show
- The curve's shape sets the spread. The bank does not (Kvco/f is the same in every band).
- Any control that acts only on the pull-down flattens above about 1.2 V, because the fixed
  pull-up limits the frequency. Control that acts on both edges through PB needs a device whose
  drain is not at PB's 0.4 V.
- A separate control branch does remove the flattening, but it costs speed through its own
  capacitance. It could only pay for itself in a ring made faster elsewhere (smaller stage, or
  fewer or smaller bank units), at the same current.
- Such a branch's bias must be held off while EN is low, and must be checked as settled within
  the bench's first five cycles (compare the 5th-10th with the 40th-45th edges).
