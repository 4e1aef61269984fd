# Ring bench: a guess lost between transients of one .control loop

Bench: ring (benches/ring.py), reordered to run each control voltage over all 32 codes;
`signoff sim signoff/metxpll.toml ring` at tt, ss and ff, schematic; first run of the new order.

## Symptom
Every corner stopped at the first point of the second control voltage (code 31 at 0.9 V): the
measure of the 10th rising crossing failed ("meas tran tb ... failed!"), the 5th having come at
8.2 ns. The 32 points at 0.3 V were all measured.

## Cause
The deck kept code 31's frequency at 0.3 V in a vector (`let fvc = fprev` right after that
transient) to size the next voltage's first run. In ngspice a vector made by `let` belongs to the
plot of the transient before it; after the next `tran` it is not found, and `let fprev = fvc`
left fprev at the last code's 1.40 GHz instead of 494 MHz. The run was then sized for 1.40 GHz:
12 periods of it (9.8 ns) held only 6 of the ring's 610 MHz periods at 0.9 V. (A small deck with
a sine source showed the same: the vector printed empty after a later `tran`.) The running guess
fprev itself survives, since it is set again after every transient.

## Fix
The guess is kept in a .control variable (`set fvc = "$&fprev"`, read back as `$fvc`), which no
transient replaces. All 96 points then ran at the three corners, and agreed with the old order
within 0.055 % (the bench's header).
