# Jitter budget: the native nfet's channel noise reads nan in the linear region

Bench: the model bench's jitter budget (budget/jitter.py), on the oscillator with the native nfet
MNV in each stage's pull-down (analog/pll_vco.spice); schematic.

## Symptom
`signoff sim signoff/metxpll.toml model --corner tt,ss,ff,ss_cold,ff_hot -j 5` on the new
oscillator: four corners ran; at ff the bench exited 1, "garbled noise data" in the budget's
first frozen-ring .noise run (band 29, N = 16, VCTRL 0.934 V, the ring frozen at phase 0): the
vectors of XMNV1 and its thermal part `.id` were `-nan`.

## Cause
The kit's model of sky130_fd_pr__nfet_03v3_nvt uses BSIM4's thermal-noise model tnoimod = 1.
Read on one device (dc, W/L 0.58/0.5, `.noise` of its drain current, scratch decks), its `.id`
density falls as VGS rises in the linear region and goes negative, which ngspice prints as nan:

| corner, temperature | VGS 0.3 V | 0.9 V | 1.2 V | 1.5 V (VDS 0.1 mV; A^2/Hz) |
|---|---|---|---|---|
| ff, -40 C | 1.22e-12 | nan | nan | nan |
| ss, -40 C | 1.05e-12 | 5.90e-13 | nan | nan |
| tt, 27 C | - | 1.15e-12 | 6.79e-13 | nan |
| tt, 85 C | - | 1.34e-12 | 1.17e-12 | 8.06e-13 |

A conducting channel at VDS = 0 has the Nyquist noise 4kT gds, which rises with VGS; the model's
figure is wrong there, first low and then negative. In the frozen ring, stage 1's MNV sat at
VDS = 1.5 uV with VCTRL 0.934 V at -40 C (its stage's input low, no current): inside the bad
region. In saturation the model is sound (ff, -40 C, VGS 0.9 V, VDS 0.9 V: 1.98e-12).

## Fix
The budget's frozen-ring decks give each native nfet BSIM4's charge-based channel noise,
tnoimod = 0, by `altermod <instance> tnoimod = 0` (ngspice alters the model copy that the
instance uses; a `showmod` run before and after checks the change, and a device that keeps
tnoimod = 1 fails the run). That model is finite in every region: 2.01e-12 / 2.24e-12 A^2/Hz at
VGS 0.9 / 1.5 V, VDS 0.1 mV, ff, -40 C, and within about 25 % of the kit's model where that one
holds (1.77e-12 against 1.98e-12 at VGS = VDS = 0.9 V). Every other device keeps the kit's
model. The change is in the estimate only; the cell and every transient are as they were.
Tests: tests/test_budget.py (the native devices of the tapped cell; showmod's output, pairs in
order, missing and garbled values).

The same flaw of the kit's model for the thick-oxide 5 V nfet (a fully-on nfet_g5v0d10v5 reads
negative thermal noise) is known on this machine; the oscillator's other devices (nfet_01v8,
pfet_01v8, res_high_po) read finite figures at every frozen phase of the runs so far.
