# DTC bench: a flip-flop at its balanced point in an operating point

Cell: pll_dtc (analog/pll_dtc.spice), its sampler the kit flip-flop sky130_fd_sc_hd__dfxtp_1.
Bench: benches/dtc.py, the static check. Schematic, tt (1.8 V, 25 C).

## Symptom
The first static check ran three operating points (`op`, then `alter` of REF and EN) and read the
cell's supply current. With EN high it read 37 nA (REF low) and 44 nA (REF high); with EN low it
read 16.9 uA, although every node of the DTC's own stages sat at a rail and no DTC device carried
more than 0.1 uA.

## Cause
The operating point put the flip-flop's latch at its balanced point (both of its inverters near
mid-supply, drawing through-current): a solution of the DC equations that no real latch keeps.
Which solution the search finds depends on where it starts, so the third point found it and the
first two did not.

## Fix
The check is a transient: REF pulses once (DREF clocks the sampler) and then stays low, then high,
then EN falls; each current is the mean over the last 10 ns of its window. The latch sits in a
state, and the three readings are 37, 46 and 38 nA (the simulator's 10 Gohm shunts and the
devices' leakage).
