# Divider: the loop bench's release counted short at ss_rc_low (the P register at the deck's start)

Cell: pll_div (analog/pll_div.spice), its P register and X4's clock gate. Bench: loop
(benches/loop.py), the whole transistor loop from the preset, released in phase.

## Symptom
`make loop-sweep SWEEP_CORNERS="ss_rc_low ss_cold" JOBS=7` on a clean clone of b577dfe
(schematic, pll_pfdcp extracted): at ss_rc_low first_fb_vco_edges (oscillator rising edges from
HOLD's fall to the first FB rising edge) was 8, 9, 10, 12, 13 for N = 16..20 (21 and 23 for N = 21
and 22), where N or N + 1 is right; first_fb_ns 9.85 to 13.0 ns against about 20 ns, and locked 0 at
N = 16..20. The divhold bench at the same corner (`signoff sim signoff/metxpll.toml divhold
--corner ss_rc_low` on 84b51c1, schematic) counted edges_to_fb 16, 20 and 22 for N = 16, 20, 22.

## Cause
A scratch copy of the loop bench's N = 16 deck at ss_rc_low (its header and cells, pll_div's nodes
written, stopped at 130 ns: 80 ns after the release). The loop deck starts from an operating point
with EN already high and HOLD low, where the register is closed (mod2 low, ho low) and its slave
latches hold what that solution gives: q4..q0 = 00000 (rs4..rs0 high) at ss_rc_low, in all seven
N's decks, for the word 10000 at N = 16. With q4 = 0 the clock gate held X4 (ck3g low) and the
extension gate forced min3 high, so the chain ran as three cells from its operating-point state:
the first FB rising edge came at 11.60 ns, five ck0 edges after the ring started (6.38 ns). HOLD
rose at 10.16 ns and opened the register (q4 = 1 at 10.58 ns), but ck3 had not risen since the
start: the FB edge at 11.60 ns stopped the chain with X4 in its operating-point state, and the
release (HOLD's fall at 50.15 ns) gave its first FB edge at 59.99 ns, 8 oscillator edges after it;
then 16 a cycle. The same mechanism as the ss miss in div-p-window.md, which the register's
opening under EN low fixed: but the loop deck never has EN low.

The product never starts so: pll_ctrl_seq leaves reset in OFF with en low, and every start goes
through BIAS (en rising) with the register open while EN is low (ho = HOLD OR NOT EN), so the
chain starts from the word at the pins, and the bias wait and the search run the divider for
microseconds before HOLD. The divhold bench starts as the product does (EN rising at 0.5 ns from
the operating point with EN low), which is why it counted right; it needs no new case, since the
product's sequence cannot put the register away from the word at HOLD's rise.

## Fix (the bench)
The loop deck's .ic puts the register's slave latches at the word of N (q{i} at VDD x P{i},
rs{i} at its complement: register_ic in benches/loop.py), as EN low before the start leaves them
in the product; register_ic refuses a pll_div whose netlist has no device from rs{i} to q{i}, so
a renamed register is never left to the operating point by a stale name (tests/test_loop.py). Where
the operating point already gave the word, the .ic changes nothing.

The same scratch deck with that .ic: q4 = 1 from the start, X4 clocked from 13.10 ns, the first FB
edge at 31.44 ns (a whole four-cell cycle from the operating point), the release's first FB edge at
69.91 ns, 16 oscillator edges after HOLD's fall, then 16 a cycle.

## Figures (schematic; pll_pfdcp extracted)
`signoff sim signoff/metxpll.toml loop --corner ss_rc_low --at n=16` on de06ebc, against the
sweep's N = 16 run on b577dfe: first_fb_vco_edges 8 -> 16, first_fb_ns 9.85 -> 19.77,
first_pairing_k 0 -> 1, first_pairing_ps 9849.5 -> -227.6, lock_spread_ps 1416.3 -> 57.6,
cycle_slips 0 -> 0, spur_dbc -44.8 -> -74.1, power_mw 1.507 -> 1.505. locked stays 0: the spread
over cycles 75 to 125 is still over the 20 ps band, the slow pull-in at this corner that
signoff/pending's lock_corners row records (lowest crossover and margin), not the divider.
`signoff sim signoff/metxpll.toml divhold --corner tt,ss_rc_low,ff_rc_high,ss_cold,ff_hot -j 3`
(the bench unchanged): edges_to_fb 16 / 20 / 22 / 22 (N = 16 / 20 / 22 and band 0) and
count_error_edges 0 at all five corners; divhold_count, divhold_held_edges and divhold_runts met.
