# pll_pfdcp: the drawn phase detector and charge-transfer pump

The one drawn leaf of metxpll: the dual-reset phase-frequency detector and the charge-transfer
pump (four minimum switches, one MIM capacitor) as one cell, `analog/pll_pfdcp.spice` (schematic;
its header gives the floorplan and the reason for each choice) and `layout/pll_pfdcp.py` (the
layout, drawn with klayout.db: every device on the kit's layers at the schematic's sizes, every
track and jumper placed by the script's tables). `make layout` writes build/gds/pll_pfdcp.gds
(never committed); `make layout-plot` draws `docs/plots/pll_pfdcp_layout.png`.

![layout](plots/pll_pfdcp_layout.png)

## Checks

`signoff run signoff/pll_pfdcp.toml` (kind analog): DRC in the kit's KLayout deck and in Magic's
full rules, zero errors; LVS (Magic's extraction of the flattened layout against the schematic,
netgen): 53 devices and 6 ports match on the keeper's drawing (43 on the first drawing), Cp's
top plate B and bottom plate A included;
capacitance-only extraction, which every bench that lists pll_pfdcp simulates, in this
configuration and in signoff/metxpll.toml. The planted layout fault (tests/faults/
layout_plate_gap.patch: the bottom plate's gap to other met3 taken as 0.5 um) fails DRC
(KLayout capm.2b_a, Magic capm.11).

Area: 37.62 um x 14.50 um = 545.6 um^2 inside and with its p-tap guard ring on the keeper's
drawing (the sign-off run of `.ci/run` on a clean clone of 4d9080e; design note on drawing the
keeper). On the first drawing, 35.43 um x 14.07 um = 498 um^2:
the two rows of
strips take 25.3 um of the width, Cp with its 1.3 um gap to B's via stack 7.9 um. Cp sits beside
the rows rather than over them (its plates would pick up the switching wires under them); the
rows' lane pitch, 0.40 um, is the least that a licon and a 0.5 um gate allow with li1 and the
jumpers at their spacing.

## Wiring capacitance (extracted, `signoff extract signoff/pll_pfdcp.toml`, all nets each touches; the first drawing)

(On the keeper's drawing the sign-off run of 4d9080e reports 82.5 fF of wiring over all nets,
`pll_pfdcp.wiring_fF`; the net-by-net table below was not redone.)

| net | UP | UPB | DN | DNB | A | B | VCTRL |
|---|---|---|---|---|---|---|---|
| fF | 3.30 | 4.47 | 5.30 | 4.01 | 2.94 | 1.55 | 1.64 |

A and B are counted without the 4.50 fF of fringe between them, which adds to Cp (102 fF). A's
2.94 fF holds 2.30 fF to VSS, most of it the bottom plate over the substrate. The detector's own
nets: qbU 9.5, qbD 8.9, rst 7.4 fF (the schematic before the layout estimated 1, 1 and 2 fF).

## Extracted against schematic (pfdcp bench, nominal devices)

`signoff sim signoff/pll_pfdcp.toml pfdcp --corner tt,ss,ff --at vc=0.3,0.9,1.5 --samples 0`,
with and without `--schematic` (the schematic of pll_pfdcp has no wire loads). Static phase
error signed (positive: the loop settles with FB lagging), and the pump's slope at the zero
(slope_lock, over the search's last 12.5 ps pair):

| corner | vc (V) | zero, schematic (ps) | zero, extracted (ps) | slope, schematic (uA) | slope, extracted (uA) |
|---|---|---|---|---|---|
| tt 25 C | 0.3 | -28.7 | -65.2 | 32.0 | 29.4 |
| tt | 0.9 | -15.8 | +3.6 | 54.0 | 50.6 |
| tt | 1.5 | -2.9 | +67.7 | 47.5 | 37.6 |
| ss 85 C | 0.3 | -58.1 | -129.5 | 22.5 | 22.4 |
| ss | 0.9 | -36.8 | -38.0 | 31.8 | 32.1 |
| ss | 1.5 | -11.9 | +67.2 | 27.8 | 23.8 |
| ff -40 C | 0.3 | -16.9 | -33.6 | 57.7 | 36.8 |
| ff | 0.9 | -8.2 | +18.8 | 82.1 | 73.8 |
| ff | 1.5 | +0.3 | +64.4 | 66.4 | 54.7 |

(The schematic column's slopes come from the earlier search, whose last pair was 6.25 ps wide;
the extracted ones from the present search. One pair's slope carries the simulator's noise: the
two searches on the same extracted netlist gave slopes up to 17 % apart.)

The extraction spreads the zeros apart with VCTRL: in the reset overlap both transfer switches
are on, the plates float between them and their common mode moves (up where the nfet S4 is the
stronger switch, at high VCTRL), and every femtofarad on a plate is charged from VCTRL on the
way. Which plate faces the substrate, and the aU inverter's nfet length that balances the two
ends, were chosen on this (the schematic's header; design note: the first drawings of pll_pfdcp).

Charge against offset on the extraction of the keeper's drawing, FB a 1.0 ns pulse (one period at
1 GHz, as pll_div's output is high for one oscillator period), -160..+160 ps in 5 ps steps
(`make pumpsweep`: runs of `signoff sim signoff/metxpll.toml pumpsweep --corner tt`, ss and ff
of 0df8565 with the whole-period tables, plots `docs/plots/pump_charge_{tt,ss,ff}.png`):
monotonic, rising through one zero, at tt, ss and ff at 0.3, 0.9 and 1.5 V; least slope between
neighbouring offsets 13.6 uA (ss, 1.5 V). Over the whole period, steady offsets from -18 to
+18 ns (the same runs, plots `docs/plots/pump_charge_period_{tt,ss,ff}.png`): the charge a cycle
has the sign of the offset everywhere at the three corners and control voltages, -26 to -99 fC at
-10 ns and +23 to +96 fC at +10 ns, falling in size near +-T as Cp has less time to recharge
(at 0.9 V, tt: -57.4 fC at -18 ns, +59.7 fC at +18 ns); the first drawing lost a pending state
and gave the wrong sign from 2 to 4 ns of FB lead on (design notes on the detector's memory and
on the model's detector over the whole period).

## Static phase error of the drawn block (three corners, an earlier run)

From the sign-off runs of `.ci/run` on clean clones of b2b41da and 5346ab2 (the same figures):
- Samples (`signoff run signoff/pll_pfdcp.toml`, and the same row in signoff/metxpll.toml: 30
  fixed-seed mismatch samples at tt): worst 109.7 ps (1.5 V, sample 5) against 150 ps, a margin of
  27 %; signed -99.7..-23.4 ps at 0.3 V (mean -64.7, sigma 18.4), -28.5..+43.8 at 0.9 V (+4.1,
  16.1), +31.9..+109.7 at 1.5 V (+69.0, 17.8).
- Both ends of temperature at each corner (static_phase_error_corners of signoff/metxpll.toml,
  nominal devices), signed, at 0.3 / 0.9 / 1.5 V:

| corner | -40 C | 85 C |
|---|---|---|
| tt | -11.9 / +33.9 / +89.7 | -105.6 / -17.9 / +57.5 |
| ss | +6.9 / +51.3 / +129.3 | -129.5 / -38.0 / +67.2 |
| ff | -33.6 / +18.8 / +64.4 | -105.4 / -16.5 / +44.7 |

  Worst 129.5 ps (ss, 85 C, 0.3 V), with 129.3 ps at the other end (ss, -40 C, 1.5 V): a margin
  of 13.7 %, the least of any row. The slow corner is the hardest: its pump gain is the lowest
  (21 to 34 uA, against 30 to 52 at tt), so a given residue of charge costs the most time; cold
  makes the high-VCTRL zero worse (S4 the stronger switch), hot the low-VCTRL one.

## The loop with the drawn block (loop bench, sign-off run, each corner's hardest N; an earlier design, three corners)

| corner, N | locked | lock spread (ps) | settling (us) | spur (dBc) | duty (%) | model error (% of the step) |
|---|---|---|---|---|---|---|
| tt, 19 | 1 | 2.16 | 0.54 | -59.9 | 49.70 | 4.81 |
| ss, 22 | 1 | 1.32 | 0.28 | -58.7 | 49.48 | 8.81 |
| ff, 16 | 1 | 2.71 | 0.78 | -59.7 | 49.79 | 3.62 |

(Before the layout, with the two schematic cells and their estimated wire loads: spread 1.9 / 1.1
/ 1.3 ps, settling 0.64 / 0.18 / 0.74 us, spur at worst -60.2 dBc.)

## At the five corners, the first drawing (sign-off run of `.ci/run` on a clean clone of 624186f)

- Samples (30 fixed-seed mismatch samples at tt, the same in both configurations): worst 109.9 ps
  (1.5 V, sample 5), a margin of 26.8 %; signed -100.5..-23.3 ps at 0.3 V (mean -65.3, sigma 18.8),
  -28.5..+43.6 at 0.9 V (+4.1, 16.4), +31.9..+109.9 at 1.5 V (+69.0, 18.0).
- Both ends of temperature at each corner (nominal devices), signed, at 0.3 / 0.9 / 1.5 V. The row
  runs each corner at -40 and at 85 C, so ss and ss_cold (the same devices, supply and passives)
  give the same runs, as do ff and ff_hot:

| corner | -40 C | 85 C |
|---|---|---|
| tt | -12.2 / +33.9 / +89.3 | -106.8 / -18.0 / +57.4 |
| ss | +6.9 / +51.2 / +129.7 | -130.7 / -37.9 / +67.1 |
| ff | -34.0 / +18.8 / +64.5 | -106.8 / -16.5 / +44.4 |
| ss_cold | +6.9 / +51.2 / +129.7 | -130.7 / -37.9 / +67.1 |
| ff_hot | -34.0 / +18.8 / +64.5 | -106.8 / -16.5 / +44.4 |

  Worst 130.7 ps (ss and ss_cold, 85 C, 0.3 V): a margin of 12.9 %.
- The loop with the drawn block (loop bench, each corner's hardest N; the fixed-zero filter at the
  trim the logic's rule picks, the present oscillator):

| corner, N | locked | lock spread (ps) | settling (us) | spur (dBc) | duty (%) | model error (% of the step) |
|---|---|---|---|---|---|---|
| tt, 20 | 1 | 1.24 | 0.72 | -57.8 | 49.54 | 1.42 |
| ss, 19 | 1 | 7.99 | 0.98 | -60.5 | 49.39 | 0.74 |
| ff, 22 | 1 | 0.08 | 0.56 | -56.1 | 49.38 | 2.15 |
| ss_cold, 21 | 1 | 4.63 | 0.84 | -61.6 | 50.15 | 0.87 |
| ff_hot, 16 | 1 | 1.83 | 0.64 | -59.6 | 49.51 | 1.88 |

  Every N at every corner: docs/loop-sweep.md (35 runs, all locked).

## CPU

The drawn block's configuration (`signoff run signoff/pll_pfdcp.toml`: DRC, LVS, extraction, the
30 samples at three control voltages and the planted layout fault) took about 14 CPU-minutes with
the first search of the pfdcp bench (822 CPU-seconds of user time, /usr/bin/time), 2 minutes of
wall time on 8 cores in CI; the pfdcp bench's runs then cost 6.6 CPU-seconds each, 9 before, and
about a quarter less since the pump deck's reltol went from 1e-4 to 3e-4 (its zeros moved by 0.5
ps at most; benches/pumpdeck.py). The whole of `.ci/run` printed 178.6 CPU-minutes on a quiet
machine (clean clone of 5346ab2), and 110.7 after the cuts of docs/notes/signoff-cpu.md (clean
clone of d017f0a; this configuration passed there too, 109.9 ps worst over the samples, 26.8 %
margin).

## At the five corners, the keeper's drawing (sign-off run of `.ci/run` on a clean clone of 4d9080e)

- Samples (30 fixed-seed mismatch samples at tt, the same in both configurations): worst 124.2 ps
  (1.5 V, sample 4), a margin of 17.2 %; signed -98.0..-14.1 ps at 0.3 V (mean -62.1, sigma 23.1),
  -38.7..+46.8 at 0.9 V (-2.8, 21.5), +16.8..+124.2 at 1.5 V (+61.0, 25.7).
- Both ends of temperature at each corner (nominal devices), signed, at 0.3 / 0.9 / 1.5 V:

| corner | -40 C | 85 C |
|---|---|---|
| tt | -7.1 / +31.2 / +88.5 | -89.6 / -14.2 / +59.3 |
| ss | -0.7 / +36.4 / +119.3 | -119.3 / -38.6 / +58.8 |
| ff | -21.0 / +23.2 / +69.6 | -86.1 / -9.2 / +50.1 |
| ss_cold | -0.7 / +36.4 / +119.3 | -119.3 / -38.6 / +58.8 |
| ff_hot | -21.0 / +23.2 / +69.6 | -86.1 / -9.2 / +50.1 |

  Worst 119.3 ps (ss and ss_cold, 85 C at 0.3 V and -40 C at 1.5 V): a margin of 20.5 %.
- The charge a cycle over the whole period (the pfdsign bench, the project's own row
  detector_sign_span): the sign of the phase error from +-0.5 to +-18 ns at every corner and at
  0.3, 0.9 and 1.5 V; least charge with that sign 3.96 fC (ss_cold, +0.5 ns, 1.5 V).
- The loop with the drawn block (loop bench, each corner's hardest N, the trim the logic's rule
  picks):

| corner, N | trim | locked | lock spread (ps) | settling (us) | spur (dBc) | duty (%) | model error (% of the step) |
|---|---|---|---|---|---|---|---|
| tt, 20 | 6 | 1 | 0.24 | 0.68 | -59.5 | 49.63 | 1.83 |
| ss, 19 | 6 | 1 | 4.83 | 0.94 | -61.8 | 49.39 | 0.85 |
| ff, 22 | 4 | 1 | 0.07 | 0.56 | -60.6 | 49.38 | 2.61 |
| ss_cold, 21 | 6 | 1 | 3.78 | 0.82 | -58.7 | 50.15 | 1.11 |
| ff_hot, 16 | 4 | 1 | 3.66 | 0.86 | -59.8 | 49.52 | 0.83 |

