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

## Missed at ss (the .ci/run of c79ec3b, and the CI of 39ae184)

Symptom: the divhold bench at ss counted the release cycle 8 oscillator periods short at N = 16, 20
and 22 (count_error 8; 0 at tt, ff, ss_cold and ff_hot), the same sign and size as the first
version's at tt above. Before the merge the fix had been checked with the divhold bench at tt only.

Cause (a scratch copy of the bench's case deck at ss, N = 16, the register's and X4's nodes
written): the register's slave is a latch, and with HOLD low and mod2 low at the operating point
(EN low, the ring stopped) it holds whatever the operating point gives it. At ss that was q4 = 0
(q3..q0 as P: 0). With q4 = 0 the clock gate stopped X4 and the extension gate forced X3's MODIN
high, so from EN's rise at 0.5 ns the chain ran as three cells. HOLD rose at 5.15 ns and opened the
register (q4 = 1 at 5.5 ns), but X4 had never been clocked: the first FB edge after HOLD's rise, at
6.51 ns, ended a three-cell cycle and stopped the chain with X4 in its power-up state, and the
release cycle counted 8 ck0 edges (16 asked). At tt the operating point gave q4 = 1. The bench
raises HOLD 4.6 ns after EN, before the chain has run one whole cycle, which is where a
power-up state shows; in the product the band search runs the divider for microseconds first, but
a register that starts from a latch's arbitrary state is not what the cell should do.

Fix: the register is open while EN is low as well as while HOLD is high (ho = HOLD OR NOT EN in
place of HOLD in the register's clock gates: an inverter on EN, a NOR and an inverter in place of
hb's inverter, six devices more), so the chain starts from the word at the pins. The divhold bench
at the five corners (`signoff sim signoff/metxpll.toml divhold --corner tt,ss,ff,ss_cold,ff_hot -j
3`, schematic) then counted every release right: count_error_edges 0, held_edges 0, ckout_runts 0 at
each corner (ss: edges_to_fb 16 / 20 / 22 / 22 for N = 16 / 20 / 22 and band 0, and every step of
its sweep).

The loop bench's deck, which starts from an operating point with EN already high, bypassed this
opening and met the same short count at ss_rc_low: div-restart-short-ss-rc-low.md.
