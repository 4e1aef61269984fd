# pll_pfdcp: the drawn phase detector and charge-transfer pump

One of metxpll's two drawn leaves (pll_vco is the other): the dual-reset phase-frequency detector and the
charge-transfer pump (four minimum switches, one MIM capacitor) as one cell,
`analog/pll_pfdcp.spice` (schematic; its header gives the topology, the edge order, the reason
for each size and the figures below) and `layout/pll_pfdcp.py` (the layout, drawn with
klayout.db: every device on the kit's layers at the schematic's sizes, every track and jumper
placed by the script's tables). `make layout` writes build/gds/pll_pfdcp.gds (never committed);
`make layout-plot` draws `docs/plots/pll_pfdcp_layout.png`.

![layout](plots/pll_pfdcp_layout.png)

## Checks

`signoff run signoff/pll_pfdcp.toml` (kind analog): DRC in the kit's KLayout deck and in Magic's
full rules, zero errors; LVS (Magic's extraction of the flattened layout against the schematic,
netgen) 48 devices and 6 ports match; capacitance-only extraction, which every bench that lists pll_pfdcp simulates,
in this configuration and in signoff/metxpll.toml. The planted layout fault
(tests/faults/layout_plate_gap.patch: the bottom plate's gap to other met3 taken as 0.5 um) fails
DRC (KLayout capm.2b_a, Magic capm.11).

Area: 40.02 um x 14.64 um = 586.0 um^2 with its p-tap guard ring (the script's print). Cp sits
beside the rows rather than over them (its plates would pick up the switching wires under them);
the rows' lane pitch, 0.40 um, is the least that a licon and a 0.5 um gate allow with li1 and the
jumpers at their spacing, so longer gates are drawn as series stacks (DN's pull-down: two 0.4 um
gates) and wide devices as fingers (PQ, the OAI's pull-up), which keep the rows low enough for
the plates' via stacks to reach Cp.

## Wiring capacitance

Extracted (`signoff extract signoff/pll_pfdcp.toml pll_pfdcp`, all the nets each touches):

| net | UP | UPB | DN | DNB | A | B | VCTRL | aU | aD | tD | qbU | qbD | rst | REF | FB |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fF | 3.16 | 3.85 | 5.22 | 4.60 | 2.93 | 1.56 | 1.53 | 4.69 | 6.22 | 6.43 | 12.15 | 8.85 | 9.48 | 8.12 | 3.69 |

A and B are counted without the 4.50 fF of fringe between them, which adds to Cp (102 fF). A's
2.93 fF holds 2.27 fF to VSS, most of it the bottom plate over the substrate; B's 1.56 fF holds
1.22 fF to VSS. 86.0 fF over all nets.

## Extracted against schematic (pfdcp bench, nominal devices)

`signoff sim signoff/pll_pfdcp.toml pfdcp --corner tt,ss,ff --samples 0 --at vc=0.3,0.9,1.5`,
with and without `--schematic` (the schematic of pll_pfdcp has no wire loads; this
configuration's ss is 85 C with high passives, its ff -40 C with low passives). Static phase error
signed (positive: the loop settles with FB lagging), and the pump's slope at the zero
(slope_lock, over the search's last 12.5 ps pair):

| corner | vc (V) | zero, schematic (ps) | zero, extracted (ps) | slope, schematic (uA) | slope, extracted (uA) |
|---|---|---|---|---|---|
| tt 25 C | 0.3 | -17.2 | -23.7 | 38.7 | 43.4 |
| tt | 0.9 | -10.9 | -1.2 | 47.0 | 56.5 |
| tt | 1.5 | -2.2 | +30.5 | 39.3 | 39.2 |
| ss 85 C | 0.3 | -21.4 | -29.9 | 28.4 | 27.3 |
| ss | 0.9 | -13.6 | -1.5 | 35.7 | 39.3 |
| ss | 1.5 | -0.0 | +48.7 | 26.0 | 25.8 |
| ff -40 C | 0.3 | -19.1 | -33.1 | 53.9 | 53.0 |
| ff | 0.9 | -13.5 | -12.8 | 72.3 | 75.8 |
| ff | 1.5 | -6.4 | +10.7 | 45.5 | 60.7 |

(One pair's slope carries the simulator's noise.) The extraction moves the 1.5 V zeros out: in
the reset overlap both transfer switches are on, the plates float between them and their common
mode rises where the nfet S4 is the stronger switch, at high VCTRL, and every femtofarad on a
plate is charged from VCTRL on the way; the slow turn-off returns part of it (the schematic's
header).

## Charge against offset

The pumpsweep bench (`make pumpsweep`: `signoff sim signoff/metxpll.toml pumpsweep --corner
tt,ss_rc_low,ff_rc_high,ss_cold,ff_hot`), -160..+160 ps in 5 ps steps, FB a 1.0 ns pulse (one
period at 1 GHz, as pll_div's output is high for one oscillator period): monotonic and rising
through one zero at every corner and control voltage (the table in the schematic's header);
least slope between neighbouring offsets 11.4 uA (ss_rc_low, 1.5 V: the up side, whose switch S3
has VDD - VCTRL = 0.21 V across it). Plots `docs/plots/pump_charge_{tt,ss_rc_low,ss_cold}.png`.

Over the whole period (the pfdsign bench, steady offsets of +-0.5 to +-18 ns; the same tables in
the pumpsweep runs, plots `docs/plots/pump_charge_period_{tt,ss_rc_low,ss_cold}.png`): the charge
a cycle has the sign of the offset everywhere, at every corner and at 0.3, 0.9 and 1.5 V, the
project's row detector_sign_span (18 ns). It is least near a whole period, where the next edge
comes about 2 ns after the last and Cp, recharged through a minimum switch (tau about 2 ns at ss),
has not refilled: +0.87 fC at ss_cold (+18 ns, 1.5 V), +1.89 fC at ss_rc_low, against +8.4 to
+13.7 fC at tt and the fast corners.

![charge against offset, ss_cold](plots/pump_charge_ss_cold.png)

## Static phase error

`signoff sim signoff/metxpll.toml pfdcp --corner ss_rc_low,ss_cold,tt,ff_rc_high,ff_hot`, the
extraction; the 30 fixed-seed mismatch samples at every corner named (the specification's row
static_phase_error runs them at tt, the project's row static_phase_error_slow at ss_rc_low and
ss_cold), and nominal devices at -40 and 85 C (static_phase_error_corners):

| corner | worst of 30 samples, 0.3 / 0.9 / 1.5 V (ps) | nominal at -40 C, 0.3 / 0.9 / 1.5 V (ps) | nominal at 85 C (ps) |
|---|---|---|---|
| ss_rc_low | 78.1 / 37.5 / 80.7 | -11.2 / +11.9 / +59.4 | -31.1 / -2.0 / +50.9 |
| ss_cold | 55.8 / 32.6 / 86.5 | -11.3 / +11.3 / +56.4 | -29.9 / -1.5 / +48.7 |
| tt (25 C) | 55.4 / 26.1 / 47.9 | -18.7 / +1.8 / +31.5 | -27.1 / -2.1 / +32.3 |
| ff_rc_high | 57.5 / 31.9 / 22.7 | -33.1 / -13.0 / +9.8 | -36.3 / -11.2 / +16.0 |
| ff_hot | 61.2 / 29.2 / 31.9 | -33.1 / -12.8 / +10.7 | -36.7 / -11.5 / +16.3 |

Worst 86.5 ps against the specification's 150 ps (ss_cold, 1.5 V, a sample). The slow corners
are the hardest: at the ends of the control range one side of the pump has little drive (up at
1.5 V, down at 0.3 V), and the residue of the reset overlap is divided by that side's gain; S4,
which must stay at the minimum size, sets most of the spread that is left (12 to 18 ps a standard
deviation of its threshold). How the drawing came to this, and what the earlier ones gave: design
note on the static phase error at the slow corners.

## The loop with the drawn block

`signoff sim signoff/metxpll.toml loop --corner tt,ss_rc_low,ff_rc_high,ss_cold,ff_hot`: the whole
loop on transistors, this block as its extraction, started from the preset in the band the logic's
search finds at each corner's N of the largest release error, with the trim the logic's rule
picks; lock over cycles 75 to 125 after the release (a 20 ps window), then a 2 ns reference phase
step and the model's comparison on its response:

| corner, N | trim | locked | lock spread (ps) | settling (us) | spur (dBc) | duty (%) | model error (% of the step) |
|---|---|---|---|---|---|---|---|
| tt, 21 | 3 | 1 | 4.02 | 0.98 | -62.5 | 49.47 | 2.29 |
| ss_rc_low, 21 | 6 | 1 | 0.16 | 0.76 | -64.6 | 49.49 | 3.19 |
| ff_rc_high, 21 | 0 | 1 | 4.71 | 0.88 | -60.6 | 49.66 | 1.81 |
| ss_cold, 19 | 2 | 0 | 24.68 | 0.98 | -57.0 | 50.19 | 2.15 |
| ff_hot, 22 | 3 | 1 | 0.29 | 0.92 | -64.7 | 49.38 | 2.31 |

At ss_cold the loop settles into the 20 ps window only from cycle 81 (1.62 us after the release):
the lower zero of the filter's code 2 there leaves a slow tail after the 2.7 % pull-in; the model
from the same release gives the same miss (signoff/pending, lock_corners). No cycle slipped at
any corner. Every N at the five corners: `make loop-sweep` (docs/loop-sweep.md, of an earlier
drawing).
