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
The sign-off configuration's [spice] options add rshunt=1e9: a 1 Gohm resistor from every node to
ground, which gives each dynamic node a DC path of at most 1.8 nA. With it the scratch deck's operating
point converged at CKIN = 0 and 1.8 V at once (tt, schematic). Over a half-period of 1 ns the shunt moves a 2 fF
dynamic node by under 1 mV, and it moves the pump's charge per reference cycle (tens of fC) by
under 0.05 fC, so no figure is changed by it. The circuit itself is unchanged.
