# Phase detector: a pending state cleared when its clock fell, and a loop that ran away from the preset

Block: pll_pfdcp (analog/pll_pfdcp.spice, layout/pll_pfdcp.py), in the loop from the preset.

## Symptom
Every transistor loop run of the sign-off started at the lock voltage with the reference leading
by 2 ns. Released from its preset (VCTRL = VPRE) in the band the logic's search finds, as the
product starts, the loop did not lock at tt: at N = 20 in band 11 and N = 22 in band 10, VCTRL
first fell, then rose well past the lock point (to 1.1 to 1.2 V), the feedback ran fast and the
phase error still swept +-8 ns 3 us after the release (a review's own decks, extracted pll_pfdcp
of the sign-off run of 740174f, the kit's plain sections). The model, on the same start, locked.

## Cause
The loop's FB is not a square wave: pll_div's output is high for one oscillator period (0.9 to
1.25 ns over N = 16..22), REF for 10 ns. Each flip-flop of the detector had a weak pull-up on its
output qb, gated by its own clock (PK, 0.42/0.15, gate REF or FB, in series with PK2, 0.42/0.5),
added so that qb would not float at DC. That pull-up also cleared a set flop when its clock fell:
a down state set by FB lasted about 1 ns. With FB leading by more than 2 to 3 ns, the reference
edge then found no down state, set up, and held it until REF fell (10 ns later, when REF's own
pull-up cleared it): a short down pulse and a long up pulse, the wrong sign. Since the search
keeps the slowest band that still reaches N x 50 MHz at the preset, the oscillator at the release
mostly runs at or above its target, FB leads, its lead grows past the reversal, and the loop
pushes the frequency further up.

Scratch decks (this note's runs: the detector and pump alone, VCTRL held by a source at 0.7 V
through an ammeter, REF a 50 % clock and FB a 0.95 ns pulse, each through 1 kohm with 150 ps
edges, 20 ns period, a steady offset d = t_FB - t_REF every cycle, the charge of the fourth
cycle; schematic, the kit's plain sections; tt is 1.8 V at 25 C unless 27 C is said):
- The first drawing's schematic, tt at 27 C: the charge a cycle is +4.6 fC at d = -2 ns, +25 fC at -3 ns,
  +41 fC at -5 ns, +88 fC at -10 ns (FB leading: it should be negative); right only for
  -1.5 ns < d < +19 ns.
- The same schematic at ss and -40 C (1.71 V), 0.7 V: negative only for -3.5 ns < d < 0; +6.6 fC at
  -4 ns, +15 at -5 ns, +63 at -10 ns, +24 at -19 ns.
- The pump tables, the pfdcp bench and the earlier reviews drove FB as a 50 % square wave, whose
  own pull-up is off for 10 ns, and read offsets out to +-3 ns only: both hid the reversal. The
  model's detector, an ideal tri-state one, holds its state for ever, which is why the model's
  cold starts locked where the transistors did not.

## Fix
A keeper that holds either state of qb until the other edge (analog/pll_pfdcp.spice, header):
- NK (0.42/0.15, gate aU or aD, the flop's own output) beside the clock nfet NC, into NC's
  source node, so that it pulls qb low only through NY, whose gate Y is high while the clock is
  low and rst low: a set flop stays set after its clock falls, and rst, pulling Y low, cuts that
  path before PQ pulls qb up (no fight at the reset).
- PK3 (0.42/0.15, gate aU or aD) in series in the pull-up: it pulls qb up only while the flop is
  reset and its clock is low (qb static at DC in both states; no fight at the set edge, as
  before).
- aU's pfet 0.64 -> 0.82 um: the keeper's two gates on aU slowed its rise and moved the zeros by
  +11 / +12 / +19 ps (tt at 27 C, 0.3 / 0.9 / 1.5 V; the keeper on the down side alone moved them by under
  1 ps). A keeper gated at a node with more drive was not at hand on the up side (UP is the slow
  S1 line, UPB has the wrong sense). With 0.82 the zeros lie within 3 ps of the first drawing's
  (-37.4 / -20.2 / -2.6 ps against -34.4 / -18.6 / -4.2 ps, tt at 25 C, FB a 0.95 ns pulse); 0.9
  overshot (-6 / -6 / -3 ps, at 27 C, as the variants below).
- Variants tried on the way (same decks, tt): the pull-down half as a long nfet (0.42/1.0) from qb
  to VSS, or a minimum nfet gated by aU in series with a 0.42/1.0 nfet gated by VDD: both hold the
  state, but fight the reset and load aU; the zeros moved by +11..+19 ps whatever the length (1 or
  3 um), so the load on aU, not the fight, moved them.

With the keeper, the charge a cycle has the sign of the phase error over the whole period (same
decks, 1 ns steps from -19 to +19 ns):
- tt, 0.7 V: -28 fC at -19 ns, -71 fC at -10 ns, -36 fC at -1 ns, -0.4 fC at 0, +37 fC at +1 ns,
  +88 fC at +10 ns, +37 fC at +19 ns;
- ss at -40 C (1.71 V), 0.7 V: -20 fC at -19 ns, -69 at -12 ns, +0.4 at 0, +65 at +13 ns, +20 at
  +19 ns; at 1.5 V: -24 at -19 ns, -77 at -13 ns, +21 at +9 ns, +4.2 at +19 ns;
- ff at 85 C (1.89 V), 0.7 V: -35 fC at -19 ns, -70 at -10 ns, +2.2 at 0, +115 at +14 ns, +58 at
  +19 ns; at 0.3 V (the down side weakest): -13 at -19 ns, -30 at -10 ns, +2.6 at 0, +121 at
  +14 ns, +62 at +19 ns.
The magnitude falls towards +-T because Cp has less and less time to recharge between pulse
pairs (the idle time is T - |d|), never through zero.

## The row that guards it
The sign over the whole period is now a row of the project's own beside the specification's,
detector_sign_span (signoff/metxpll.toml: at least 18 ns at every corner), printed by the pfdsign
bench (benches/pfdsign.py): the extracted pll_pfdcp into pll_lpf preset at 0.3, 0.9 and 1.5 V,
REF a 50 % clock and FB a 1.0 ns pulse, both periodic at steady offsets of +-0.5..+-2.5 ns in
0.5 ns steps and +-3..+-18 ns in 1 ns steps, the charge of the second cycle at each. Runs of
`signoff sim signoff/metxpll.toml pfdsign --corner C` on the keeper's drawing, extracted: 18 ns at
all five corners; the least charge with the phase error's sign, up side and down side, was 7.97
and 8.98 fC (tt), 5.02 and 6.52 (ss), 11.80 and 10.61 (ff), 3.96 and 9.50 (ss_cold), 12.25 and
8.40 fC (ff_hot): the up side's least at 1.5 V and +0.5 ns (Cp's packet is bounded by
Cp x (VDD - VCTRL)), the down side's at 0.3 V and -0.5 ns. 54 to 74 CPU-s a corner. FB's width
hardly matters: at ss_cold with FB a 0.909 ns and a 1.25 ns pulse (one period at 1.1 and at
0.8 GHz, the ends of the output range; scratch copies of the bench with only that changed) the
span stays 18 ns and the least charges are 3.95 and 9.40 fC, 3.98 and 9.53 fC (1.0 ns: 3.96
and 9.50). The planted
fault fault_circuit_c (tests/faults/pfdcp_keeper_pullup.patch: the first drawing's clearing
pull-up in place of the keeper, schematic and drawing) gives 2.5 ns at tt (vc 0.3 V: the first
wrong sign at -3 ns; 4 ns at 0.9 V, 8 ns at 1.5 V; least charges -113.7 fC up side and -141.1 fC
down side), the same bench on a patched copy. The fault was aimed at the model bench's lock_time
before (21 us at every corner in the sign-off run of 95fe337: the model's detector, built from the
whole-period tables, carries the reversal into the cold starts); this row catches it at about a sixth of
that run's cost.
