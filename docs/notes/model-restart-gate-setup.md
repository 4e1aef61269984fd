# The model restarted one oscillator edge early: the hold cell's setup window

Blocks: pll_divhold (analog/pll_divhold.spice) and its model, pll_divhold_model
(model/pll_divhold_model.sv). Benches: loop (benches/loop.py), divhold (benches/divhold.py), model
(benches/model.py); the window's deck and its reading: benches/blocks/restart.py.

## Symptom

The loop bench, from the preset through the divider hold (`signoff sim signoff/metxpll.toml loop
--corner C`, pll_pfdcp and pll_vco extracted, the other blocks schematic): on transistors the first
FB edge after HOLD's fall came N + 1 oscillator edges after it at tt (N = 19: first_fb_vco_edges
20) and ff (N = 17: 18). The model from the same start restarted on the oscillator's next rising
edge, and its first FB edge came one oscillator period earlier:

| corner | first pairing, model / transistors | model_max_diff_ps | lock time after release, model / transistors |
|---|---|---|---|
| tt | 510.9 / 1684.5 ps | 1173.6 | 1.20 / 1.14 us |
| ff | -983.6 / 235.8 ps | 1219.5 | 0.58 / 0.44 us |

## Cause

HOLD's fall reaches the gate through the stop flip-flop (hb, then fy falls, then run rises) and
the latch's transmission gate (g follows run while CKIN is low). If CKIN rises before g is up, the
latch closes with g low and that rising edge is missed: the clock restarts one period later. The
model had no such window. In the loop bench's runs HOLD fell 239 ps before the next rising edge of
the oscillator at tt and 112 ps before it at ff (read on the run's waveform of OUT at HOLD's
mid-swing), each inside the cell's window.

## Measurement

blocks.restart_setup: pll_vco in one band with VCTRL at VPRE into pll_divhold alone (OUT with the
buffer's input load and the wire, CKOUT into X1's input load, DEN into the detector's). FB and
HOLD come from bench pulse trains through 1 kohm (150 ps linear edges). In each period of the
train FB falls and rises while HOLD is high (the stop), then HOLD falls. A first transient reads
the oscillator's period T; the trains are then set to m T + T / 32, so 32 releases sweep HOLD's
fall over one whole period. For each release, the edge the gate passed is the last rising CKIN
crossing before the first CKOUT rise, and the edges before it after the fall are the ones it
missed. The window t_miss lies between the misses' largest lead and the passes' least lead; the
two must not overlap. Tests: tests/test_blocks_restart.py (a gate of known window, 300 and 600
ps; both orders; a clock that does not stop or restart; an unbracketed or split window).

Divhold bench, `signoff sim signoff/metxpll.toml divhold --corner tt,ss,ff,ss_cold,ff_hot -j 2`
(schematic cell), the band the search ends on for N = 20 at VPRE (restart_setup_ps, with its
bracket):

| corner | band, period | t_miss (bracket) | N = 16 band | N = 22 band |
|---|---|---|---|---|
| tt | 11, 999 ps | 344 ps (328..359) | 357 | 355 |
| ss | 4, 1029 ps | 451 (434..467) | 437 | 451 |
| ff | 20, 998 ps | 281 (265..297) | 256 | 264 |
| ss_cold | 2, 976 ps | 500 (484..516) | 492 | 502 |
| ff_hot | 20, 995 ps | 256 (240..272) | 261 | 262 |

A second run of the five with the bench's final code (the same command) read 341.4 (325.8..357.1),
448.6 (432.2..465.1), 279.8 (263.7..295.9), 498.7 (482.9..514.5) and 280.2 (269.9..290.5) ps. Each
bracket overlaps the first run's. The two runs' decks and netlists are byte for byte the same, and
so is the period each measured (ff_hot 994.874 ps), but their waveforms part from the 1706th
sample on (ff_hot): ngspice took other time steps. The releases then land at phases some ps
apart. The planted fault of the hold cell's latch at tt stalled the bands deck once ("timestep too
small") and ran it clean the next time, which is why the bench reruns a stalled bands deck at 40
steps a period. Every divhold row was met in both runs: count
0, held edges 0, runts 0, restart_runts 0, bands_retries 0. CPU 145.6 / 141.7 / 192.1 / 144.2 /
162.6 s, against 108 to 137 s before the bands deck and the window (the cell's header).

The N = 16 and N = 22 columns (0.8 and 1.1 GHz) come from the same deck in those cases' bands:
the bench with all three cases at tt, and scratch runs of blocks.restart_setup at the other
corners on each divhold run's header and netlist. Two runs of one band at different train
periods give brackets that overlap (ff: 265..297 and 244..276; ff_hot: 240..272 and 266..286).
So the window is one sharp edge, known to about +-16 ps, a time rather than a part of the period.
No runt in any release.

## Fix

pll_divhold_model passes the first rising oscillator edge at least restart_setup after HOLD's
fall. restart_setup is a new key of the model's parameter file, read by pll_params, and must be
there exactly once and not negative. The model bench measures it at its corner in the band of N =
20 (restart_setup_ps). The loop bench measures it in its run's band at VPRE and writes it into its
parameter file for the release model. The committed parameter files under tests/cases got the
divhold bench's value at their corner. The divhold bench runs the window's deck in its 1 GHz band
only: 24 s of CPU against 72 s for three bands.

Loop bench after the fix, `signoff sim signoff/metxpll.toml loop --corner tt,ff -j 2` and
`--corner ss_cold,ff_hot -j 2`:

| corner | N, band | restart_setup_ps | first_fb_vco_edges | first_pairing_ps, transistors / model | model_max_diff_ps | lock_time_us / model | cycle slips / model |
|---|---|---|---|---|---|---|---|
| tt | 19, 12 | 352.7 | 20 | 1684.5 / 1614.1 | 807.3 | 1.14 / 1.20 | 0 / 0 |
| ff | 17, 27 | 284.1 | 18 | 235.8 / 175.5 | 60.3 | 0.44 / 0.54 | 0 / 0 |
| ss_cold | 20, 2 | 499.9 | 20 | -68.3 / -188.9 | 120.6 | 0.96 / 0.96 | 0 / 0 |
| ff_hot | 17, 27 | 267.4 | 17 | -502.8 / -554.2 | 109.0 | 0.98 / 1.00 | 0 / 0 |

The next rising edge after HOLD's fall came 239 ps after it at tt and 112 ps after it at ff, both
inside the window, and 799 ps after it at ss_cold and 642 ps at ff_hot, both outside. The model now
gives the transistors' count at all four corners. The first pairing agrees within 70.4 ps at tt,
60.3 at ff and 51.4 at ff_hot. Before the fix it was 1173.6 ps off at tt and 1219.5 ps at ff. At
ss_cold it is 120.6 ps off, over the 100 ps aimed at.

At tt the largest difference, 807.3 ps, comes later, at reference cycle 20. After a first pairing
within 70 ps, the model's phase error rises to 4438 ps at cycle 12, against the transistors' 4049
ps at cycle 10, and the two come back within 25 ps by cycle 32. That is the acquisition's own
dynamics, not the restart.

The rest of the first pairing's difference has nothing to do with the restart. At every corner the
model's first FB edge comes 51 to 121 ps before the transistors'. On the transistor runs'
waveforms:

- The divider's delay from OUT's rise to FB's is the same for the first FB edge after the restart
  as for the edges before the hold and later (304 / 240 / 398 / 249 ps at tt / ff / ss_cold /
  ff_hot). So neither the divider's delay nor the model's start is at fault.
- The oscillator runs slower after the release than during the hold: its period is 0.194 / 0.114
  / 0.198 / 0.066 % longer over the periods to the first FB edge. VCTRL dips 12.7 / 6.6 / 9.9 /
  5.3 mV at 5 ns after the release (0.8920 to 0.8793 V at tt) as PRE and the trim lines switch.
  That delays the first FB edge by some 15 to 40 ps.
- At ss_cold the band's tuning points, interpolated at VPRE, also run 0.11 % faster than the ring
  in the run (vco_scale 0.99891; 0.9998 or nearer 1 elsewhere). That is some 45 ps over the 45 ns
  from the model's first FB edge to the first one after the release.

Both are the release's filter transient and the tuning's interpolation, left for their own
measurement.

## Over the loop sweep, after the fix
A partial loop sweep on the final design (main after d2a24f3, the redrawn band bank and the rule
derived on it; `signoff sim signoff/metxpll.toml loop --corner tt --at n=16,18,20,22 -j 4` and the
same at ff, side by side; every run in docs/loop-sweep.md), with the sign-off run of d2a24f3 for
each corner's hardest N. Transistors / model:

| corner, N | first FB after HOLD's fall (edges) | first pairing (ps) | lock time after the release (us) | cycle slips | model_max_diff_ps |
|---|---|---|---|---|---|
| tt, 16 | 16 | 200.2 / 135.4 | 0.66 / 0.66 | 0 / 0 | 64.9 |
| tt, 18 | 18 | 386.8 / 323.7 | 0.52 / 0.54 | 0 / 0 | 63.1 |
| tt, 20 | 20 | 224.6 / 142.9 | 0.70 / 0.72 | 0 / 0 | 81.7 |
| tt, 21 (sign-off) | 21 | -457.8 / -551.1 | 0.98 / 1.02 | 0 / 0 | 152.6 |
| tt, 22 | 22 | 468.1 / 374.4 | 0.76 / 0.78 | 0 / 0 | 93.7 |
| ss, 20 (sign-off) | 20 | 845.7 / 747.7 | 0.82 / 0.82 | 0 / 0 | 97.9 |
| ff, 16 | 16 | 113.7 / 57.5 | 0.42 / 0.40 | 0 / 0 | 56.2 |
| ff, 18 | 18 | -476.2 / -538.4 | 0.38 / 0.34 | 0 / 0 | 62.2 |
| ff, 20 | 20 | -22.0 / -94.9 | 0.44 / 0.42 | 0 / 0 | 72.9 |
| ff, 22 (sweep and sign-off) | 22 | 236.3 / 150.0 | 0.40 / 0.40 | 0 / 0 | 86.3 |
| ss_cold, 19 (sign-off) | 19 | 1092.5 / 983.4 | 0.82 / 0.84 | 0 / 0 | 109.1 |
| ff_hot, 22 (sign-off) | 23 | 866.1 / 786.1 | 0.82 / 0.82 | 0 / 0 | 80.0 |

In every run the model locks where the transistors lock, with the same cycle slips (none), its
time to lock within 10.5 % of theirs (ff, N = 18: 0.34 against 0.38 us; within 5 % elsewhere),
and its first pairing 56 to 109 ps before theirs (under 100 ps in every run but ss_cold's, 109.1
ps). ff_hot's hardest N restarts on the N + 1-th edge on transistors, and the model with
it. Not run: the other N at ss, ss_cold and ff_hot (the whole sweep is 35 runs, some two hours of
the 8 cores).

## With the gain step and the rule derived on it (8a7a7e5)
The loop bench at the five corners, on the design with the gain step (the preset stepped down to
VPRE_LO, the binary steps of 32 cycles) and the trim rule derived on it. The runs were
`signoff sim signoff/metxpll.toml loop --corner C`, one a corner, five side by side, on 8a7a7e5,
each at its corner's hardest N. The codes are 4, 4, 2, 4, 2 (tt, ss, ff, ss_cold, ff_hot); they
were 5, 6, 4, 6, 4 before. Transistors / model:

| corner, N | trim | first FB after HOLD's fall (edges) | first pairing (ps) | lock time after the release (us) | cycle slips | model_max_diff_ps |
|---|---|---|---|---|---|---|
| tt, 21 | 4 | 21 | -510.2 / -594.6 | 1.10 / 1.14 | 0 / 0 | 217.0 |
| ss, 20 | 4 | 20 | 918.0 / 832.6 | 1.36 / 1.38 | 0 / 0 | 96.6 |
| ff, 22 | 2 | 22 | 167.9 / 95.7 | 0.78 / 0.78 | 0 / 0 | 72.3 |
| ss_cold, 19 | 4 | 19 | 1076.8 / 984.2 | 1.22 / 1.22 | 0 / 0 | 92.6 |
| ff_hot, 22 | 2 | 23 | 716.8 / 643.0 | 1.36 / 1.34 | 0 / 0 | 73.8 |

In every run:
- The model locks where the transistors lock, with the same cycle slips (none).
- Its time to lock is within 3.6 % of theirs.
- Its first pairing is 72 to 93 ps before theirs, so the 100 ps aim is met at every corner
  (ss_cold 92.6 ps; it was 109.1 ps before).
- The loop locks 0.78 to 1.36 us after the release, against 0.40 to 0.98 us before: the
  crossovers at these codes lie nearer 2 MHz.
- The lock spread is 0.00 to 3.27 ps.

tt's model_max_diff_ps is 217.0, 153 before. It is the largest difference of the two phase errors
over the acquisition (over the step response the agreement is 1.51 %); it was not analysed
further.

The whole sweep (every N at each corner) was not rerun on this design.
