# Divider: the extended range, X4's phase at the return to four cells

Cell: pll_div (analog/pll_div.spice), the modular 2/3 chain with the extended range (Vaucher et
al., "A family of low-power truly modular programmable dividers in standard 0.35-um CMOS
technology", IEEE JSSC 2000): P4 = 0 forces X3's MODIN high through the extension gate, so X1..X3
divide by 8..15 and X4 is out of the chain.

## Symptom
A scratch deck at tt (the sign-off's tt header, the schematic cells, a 1 GHz bench clock through
two inverters of kit devices, FB into pll_pfdcp's input load), three copies of the divider at 15
(P4..P0 = 01111), each stepped to 18 (10010) 0.3 ns after a different FB rising edge: two copies
counted 18, 18, 18 after the step, the third 10, then 18.

## Cause
Out of the chain X4 kept running on ck3 with MODIN high and P3 = 1: it divided by 3, one step a
three-cell cycle, so at the return its state was one of three. The four-cell chain needs X4, at
each cycle's boundary, in the state that it enters at its last ck3 edge before the FB edge (mod4
high). In one phase of three the first four-cell cycle ended one ck3 period early.

## Fix
X4's clock is gated by P4 (ck3g = ck3 AND P4, a NAND and an inverter, XPg/XNg): while P4 = 0 X4
stands, clock low, in the state that it had at the boundary where it left the chain, and resumes
from it at the first ck3 edge of the next four-cell cycle. P4 changes only while ck3 is low (from
about 2.7 periods before an FB rising edge to 1.2 after it, at M = 8, 14, 15, 16, 24 and 31 in the
scratch runs), so the gate passes no partial pulse; ck3 now drives the NAND's 1.68 um of gate
instead of X4's 7.36 um. The same scratch step with the gate, started at 15 from power-up, counted
10 for the first 18 in all three copies: X4's state from the operating point was arbitrary; the
divtiming bench starts every copy at 18 (four cells) and counts every step right. What remains:
X4 standing keeps its state on dynamic TSPC nodes (verified for the 40 ns that the divhold bench
holds the whole chain at 85 C, not for longer runs of three-cell cycles), and after power-up in
the three-cell range the first four-cell cycle may count wrong.
