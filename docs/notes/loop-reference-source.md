# Loop bench: trap stalls at the reference source's PWL corners with a 20 ps step limit

Bench: loop (benches/loop.py), tt, schematic, every block transistors, N = 19, band 12, started at
the lock voltage with a 2 ns reference step (runs of `python3 benches/loop.py` with the sign-off
tool's tt model header and the leaf cells as the tool supplies them).

## Symptom
With the reference as a PWL source (straight 150 ps ramps) and a 20 ps step limit, the main
transient stopped at 132.988 ns, the start of the fourth periodic reference edge: "Timestep too
small ... timestep = 2.5e-23: trouble with node vp0#branch". spicerun.run_stepped then reran the
whole transient with 10 ps, which went through (locked, 9.6 ps spread), but the run took
1068 s of CPU instead of about half of that. The same deck cut at 145 ns stopped at the same
instant with the PWL times rounded to 1 ps, with `.option xmu=0.45`, and with 20 fF on REF (the
same count of time points, 6697, each time).

## Cause
Trap's step control at a breakpoint of the reference source; the circuit is not at fault (10 ps
goes through, as the note on the loop bench's time step found for the earlier bench). A PWL
whose edges were raised cosines in four segments passed 133 ns but stopped the same way at
1.023 us, again at the start of a reference edge.

## Fix
The reference is a formula of time (benches/loop.py, ref_expression): the clearing pulse and the
periodic clock, each edge a raised cosine from rail to rail in 150 ps with flat ends, through the
same 1 kohm. A formula gives the simulator no breakpoints. The cut deck went through 145 ns with
it (7260 time points); the whole run's outcome is in the loop bench's docstring and the sweep.
The edges are tested in tests/test_blocks_benches.py (mid-swing times, 150 ps rail to rail, no
jump, silent before the clearing edge).
