# Divider: the P inputs' window and the logic's change point

Cell: pll_div (analog/pll_div.spice). The logic changes P on fb_clk's rising edge plus its
register's clock-to-output, 0.3 to 1 ns after FB's rise, once a cycle in the fractional mode.

## Symptom
With the cells' P taken straight from the pins, a scratch run at tt (1 GHz bench clock, the
chain at 31 and 15, the cells' nodes written) showed the cells reading their P at these points
after FB's rising edge: X1 P0 at the first ck0 rising edge, 0.80 ns; X2 P1 at 1.94 ns; X3 P2 at
4.09 ns; X4 P3 at 8.24 ns; P4 (through the extension gate) at X3's end of cycle, 2.9 ns before the
next FB rising edge. A word for the cycle that has just begun had to arrive between 2.9 ns before
FB's rise and 0.8 ns after it, less the setup: the logic's change at 0.3 to 1 ns lies across the
end of that window at 1 GHz, and past it at 1.1 GHz (the first ck0 edge 0.71 ns after FB).

## Cause
In the modular chain the first cell reads its P at the first clock edge after the chain's output
pulse starts: the output (mod1) and the read are one oscillator period apart, and FB is mod1
through two inverters, so no point after FB's rise plus a register's delay is safe for P0 while
P1..P4 are read later in the cycle.

## Fix
A register in pll_div between the P pins and the cells: a static master-slave flip-flop a bit,
clocked by X2's mod2, which rises once a cycle about one oscillator period before the FB rising
edge (at 0.94 ns before it at tt, 1 GHz). The word present at mod2's rise sets the next cycle
(the one that FB edge begins); every cell's read lies between two of the register's edges. The
logic's word launched after FB edge j then sets the cycle from FB edge j + 1: one cycle of
latency, and a window from the register's edge before FB edge j to the next one, nearly a whole
cycle wide (the divtiming bench's figures in pll_div's header). A first version with the clock
mod2 alone left the release count wrong when the hold's stop came before the register's first
edge after power-up (the held state keeps mod2 high, so the word of the operating point stood
through the hold): in a scratch run at tt (two copies, the bench clock at 1 GHz) the first FB
edge after the release came 8.0 periods early, a release cycle of 10 in place of 18. So the
register is open while HOLD is high (rcm = mod2 AND NOT HOLD for the master, rcs = mod2 OR HOLD
for the slave), and the release cycle takes the word at HOLD's fall: the same scratch deck then
counted 18, 15, 18, 15, 15, 18 and 16, 20, 22, 15, 24 for words changed 0.5 and 0.8 periods
after each FB rising edge, each word in the cycle after its change.

## Missed at ss (the .ci/run of c79ec3b)

Symptom: the divhold bench at ss counted the release cycle 8 oscillator periods short at N = 16, 20
and 22 (count_error 8; 0 at tt, ff, ss_cold and ff_hot): the same sign and size as the first
version's at tt above. Cause: not yet found. The register is open while HOLD is high, and the
release cycle should take the word present at HOLD's fall. At ss (1.71 V, 85 C) the register's
timing may let the word of the operating point stand, or the hold may stop the chain before the
register's first edge. Before the merge, the fix was checked with the divhold bench at tt only.
Fix: not made.
