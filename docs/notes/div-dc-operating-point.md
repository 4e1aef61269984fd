# Divider: no DC operating point

Cell: pll_div (analog/pll_div.spice, four pll_div23). Seen in the stand-in loop (scripts/standin_loop.sh)
and then in a scratch deck of pll_div alone at tt, with CKIN held at 0, 0.9 or 1.8 V.

## Symptom
ngspice's operating point failed for the divider alone (dynamic gmin stepping, true gmin stepping
and source stepping all failed) at every CKIN level; in the loop bench it fell back to a
"transient op" that ran for minutes before a 40 ns transient could start.

## Cause
The cells are TSPC flip-flops: with the clock steady, one stage of each flip-flop is cut off from
both rails (with CKIN low the third stage holds its output; with CKIN high the first stage's output
is isolated), so those nodes have no DC path at all. In silicon junction leakage sets them; in the
simulator the matrix is singular without gmin, and gmin stepping does not converge.

## Fix
The sign-off configuration's [spice] options add rshunt: a resistor from every node to ground,
which gives each dynamic node a DC path. With rshunt=1e9 the scratch deck's operating point
converged at CKIN = 0 and 1.8 V at once (tt, schematic); the circuit itself is unchanged.

## Then: 1 Gohm was too low
With rshunt=1e9 the loop bench locked at tt but crept for microseconds at ss (not locked after
200 reference cycles, 46.7 ps wide over the last 50). Two things came from the shunt, not the
circuit: the control line and the filter's C1 node each leaked about 0.8 nA, some 30 aC a
reference cycle, while the pump's net charge inside its dead zone is only about 60 aC (pfdcp deck,
offsets -20..+20 ps, tt and ss); and the oscillator's frequency rose by about 2e-4 over the run while
the control voltage fell, which fits the off band-bank plates (floating in the circuit) being
pulled to ground through the shunt with a time constant of a few microseconds. With rshunt=1e10 (at most 0.18 nA a node; about 50 us for a 5 fF plate)
the divider's operating point still converged without a failed step (scratch deck at CKIN = 0 and
1.8 V; 1e11 and 1e12 gave "dynamic gmin stepping failed" warnings), and the loop locked at ss
(4.5 ps wide) and at tt (2.2 ps), with the tt lock point moved from +46.6 to -7.3 ps: 1 Gohm had
been shifting it. (`signoff sim signoff/metxpll.toml loop --corner ss` and `--corner tt`,
schematic.)
