# The filter's switched-out units leak when their inner nodes go below ground

Block: pll_lpf (analog/pll_lpf.spice). Bench: lpfleak (benches/lpfleak.py, a design sweep with no
row; `make lpf-leak`, that is `signoff sim signoff/metxpll.toml lpfleak --corner
tt,ss,ff,ss_cold,ff_hot`), schematic of pll_lpf with the kit's devices at each corner of the
sign-off.

## Symptom

At ss (1.71 V, 85 C, N = 19, band 6, the loop released from the preset in the band the search
found then, the slowest one still at or above the target) the phase error crept from -103 to
-78 ps over reference cycles 110 to 150 after the release, slower than the filter's zero (R C1
0.27 us at ss) explains (design note on acquisition from the preset). Under the release the
trim switches units out that keep the preset's charge, so their inner nodes NZk sit at Vlock -
Vpre (-0.26 V in that run) below the drain of an off nfet, whose gate and source are at 0 V;
pll_lpf's header had measured such a node at tt and -0.3 V only.

## Measurement

The lpfleak bench holds VCTRL at 0.6 V with a bench source and starts the off units' inner nodes
(code 6: units 1 and 2 out, 10.7 of the 11.9 pF any code switches out) at 0 to 0.5 V below
ground, one copy of the filter an offset in one transient, and reads the mean current the held
source takes out of VCTRL over 50..200 ns: the current the off units push into VCTRL. On commit
6069092 (`signoff sim signoff/metxpll.toml lpfleak --corner tt,ss,ff,ss_cold,ff_hot -j 5`), nA:

| inner nodes at | -0.10 V | -0.15 V | -0.20 V | -0.25 V | -0.30 V | -0.35 V | -0.40 V | -0.45 V | -0.50 V |
|---|---|---|---|---|---|---|---|---|---|
| tt (25 C) | 0.03 | 0.11 | 0.36 | 1.59 | 7.98 | 39.4 | 171 | 561 | 1304 |
| ss (85 C) | 0.01 | 0.37 | 1.76 | 7.46 | 30.1 | 113 | 357 | 884 | 1707 |
| ff (-40 C) | -0.05 | -0.01 | 0.04 | 0.19 | 1.12 | 7.78 | 52.0 | 271 | 885 |
| ss_cold (-40 C) | -0.06 | -0.02 | 0.02 | 0.07 | 0.21 | 1.19 | 9.46 | 71.4 | 377 |
| ff_hot (85 C) | 0.33 | 1.67 | 6.95 | 27.0 | 96.6 | 300 | 752 | 1490 | 2457 |

(At 0 V the figure is -0.06 to -0.16 nA: the 10 Gohm that the configuration's rshunt puts on every
node, VCTRL's 0.6 V through it.) It does leak, and steeply: the off switch's drain below its
grounded gate makes that terminal its source (a gate-source voltage equal to the offset: subthreshold
conduction, some 100 mV a decade at 85 C) and forward-biases its drain junction. A single nfet_01v8
1 um wide with its drain at -0.3 V (operating point, scratch deck beside the bench) leaks 2.6 nA at
ss, 13.2 at ff_hot and 1.0 at tt at the minimum length, and more at 0.25 to 1 um (4.5 to 5.8 nA at
ss): the kit's longer channels have the lower threshold, so a longer switch does not help.

## What it does to the loop

The current flows from VSS into NZk and, through C1k, raises VCTRL; in lock the pump takes it
away, which shifts the locked phase by I x T_ref / Icp, and it falls slowly as NZk charges up.
At -0.26 V and 85 C (ss), 9 nA: 6 ps of shift at an Icp of 30 uA, changing by under 1 ps a
microsecond (NZ1 moved 4.3 mV and NZ2 6.3 mV from 1 to 10 us with VCTRL held: scratch transient on the
bench's deck). That is not the creep above (25 ps in 0.8 us would need the leak to fall by some
40 nA in that time). During a deep undershoot it matters more: VCTRL's 0.384 V in that run put the
nodes at -0.47 V, where the units pushed about 1.2 uA into VCTRL at 85 C, a good part of the
saturated pump's few uA, so the old start's pull-in at the hot corners ran against it.

## What changed

No change to the filter: the start changed instead. With the band nearest the target at VPRE the
lock voltage lies on either side of the preset, within about half a band step of it, so an off
unit's node is either above ground (no leak) or a little below it, and the in-phase release keeps
the undershoot small. At the loop bench's runs (`signoff sim signoff/metxpll.toml loop --corner C`,
the real cells, pll_pfdcp extracted): tt N = 20 band 12 locks at 1.035 V above the 0.892 V preset
(the nodes above ground), ff N = 22 band 18 above it too, ss N = 22 band 4 at 0.689 V under 0.845 V
(-0.156 V: about 0.4 nA at ss), and VCTRL's least over the run at ss, 0.567 V, put the nodes at
-0.28 V for a few hundred ns (some 20 nA at ss, against the pump's few uA). A fix inside the filter
would need an off switch that does not conduct with its drain below its gate: the kit's thick-oxide
nfet (a higher threshold) breaks the jitter budget's .noise (the kit's notes: a fully-on
nfet_g5v0d10v5 reads negative thermal noise), a longer 1.8 V nfet leaks more, and a stack of two
off nfets of the same on-resistance (each twice as wide) leaks more too, 4.0 against 2.6 nA at ss
and 14.7 against 13.2 nA at ff_hot with the drain at -0.3 V (scratch operating points: the device
next to NZk keeps the offset as its gate-source voltage, and the middle node settles near it); the switch at the resistor's ground end is what gives the units their low, rail-driven
on-resistance (pll_lpf's header).

Over the whole loop sweep (`make loop-sweep JOBS=7` on a clean copy of d543087, every N at the
five corners: docs/loop-sweep.md, its columns vpre_v, vlock_v and vctrl_min_v) the lock voltage
lies under the preset by 0.156 V at most at ss (N = 22), 0.114 V at ss_cold, 0.084 V at tt and
0.031 and 0.026 V at ff_hot and ff, so in lock an off unit's node sits where the table gives
under 1 nA at every corner (some 0.5 nA at ss, 85 C: under 0.4 ps of locked phase at an Icp of
30 uA; ff_hot, the leakiest, at -0.03 V: less than its 0.33 nA at -0.10 V); 13 of the 35 lock points lie above the
preset (the nodes above ground). VCTRL's least over a run lies 0.277 V
under the preset at most (ss N = 22, for a few hundred ns of the pull-in: some 10 nA at ss, against
the pump's few uA), against 0.47 V in the acquire bench's ss run that the symptom came from.
