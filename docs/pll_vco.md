# pll_vco: the drawn oscillator

The second drawn leaf of metxpll: the three-stage ring whose pull-downs VCTRL sets (a resistor, a
native nfet and a standard nfet in each stage), its 5-bit MIM band bank with tied off plates, and
its output stage, as one cell: `analog/pll_vco.spice` (schematic; its header gives each size and
its reason, and the measured tables) and `layout/pll_vco.py` (the layout, drawn with klayout.db:
every device on the kit's layers at the schematic's sizes, every track, jumper and riser placed by
the script's tables; the layers, rule dimensions, drawing object and drawing primitives are those of
layout/strips.py, which layout/pll_pfdcp.py imports too). `make layout` writes build/gds/pll_vco.gds (never committed); `make
layout-plot` draws `docs/plots/pll_vco_layout.png`.

![layout](plots/pll_vco_layout.png)

## Floorplan

From the bottom: the three pull-down resistors (res_high_po 0.35 x 1.26 um, standing along y) under
the starvers; the bottom channel (met1 tracks of the N row's nets); the N row (the enable MEN1, the
starvers MSV and MNV, A's bank switches, MIN1..3, the output stage's nfets, C's and B's switches);
the VSS and VDD tap rails; the P row in its nwell (MAUP and A's tie pfets, MIP1..3, the output
stage's pfets, C's and B's ties), each tie pfet MBT right above its switch MBS; the top channel; and
the band bank, one column of capacitors for each ring node above that node's switches, 2.3 um
apart (A: B4's part, three 2.57 um MIMs; B3's, 3.28 um; B0, 2.095 um. C: B4's part; B3's; B2, two
2.87 um MIMs. B: B4's part; B3's; B1, 2.92 um). The MIMs of one capacitor stand 0.84 um apart on
one bottom plate; each capacitor's plate lies left of its own riser, so that the risers of the
capacitors above it pass beside it, not under it, and the column's met4 strap is carried sideways
to the plates it misses. A p-tap guard ring on VSS around it all. The native 3.3 V nfets (MNV) sit
in their own thick-oxide islands (hvi, hvntm, lvtn and the native marker, as the kit's own native
device draws them), 1.4 um of lane from their thin neighbours.

The ring's core is the three stages side by side, so that each ring node's wire runs only from its
stage to the next stage's gates and to its own switches; in each channel the three nodes' tracks
are made as long as the longest. Each bottom plate's net is one met2 riser from its switch's drain
through its tie's to the plate's tab, with a short piece of track where it lands. The band bits'
met2 jumpers (bottom track to top track) stand at MEN1's lanes at the cell's left end, away from
every riser, and C's switches are ordered so that no riser has another bit's jumper beside it
(design note "Oscillator: the band bank's uneven steps"). The design note on the drawn
oscillator's drawings gives the floorplans before these and what they cost.

## Checks

`signoff run signoff/pll_vco.toml` (kind analog): DRC in the kit's KLayout deck and in Magic's full
rules, LVS (Magic's extraction of the flattened layout against the schematic, netgen; fingered
devices merged), capacitance-only extraction, which every bench that lists pll_vco simulates, in
this configuration and in signoff/metxpll.toml, and the locked rows band_coverage and band_overlap
on the extraction (the ring bench at the five corners). The planted layout fault
(tests/faults/vco_native_marker.patch: the native nfets drawn without the native marker) fails LVS:
Magic reads them as the 5 V native nfet_05v0_nvt.

Area: 38.72 um x 51.22 um = 1983 um^2 with its guard ring (`python3 layout/pll_vco.py`; 1601 um^2
before the bank of the design note on the uneven steps).

## Wiring capacitance (extracted, `signoff run signoff/pll_vco.toml --only lock,drc,lvs,pex`, every other net counted)

| net | A | B | C | cb0..cb8 | sn1..sn3 | se1 | o1 | OUT | VCTRL |
|---|---|---|---|---|---|---|---|---|---|
| fF | 14.6 | 17.0 | 17.7 | 5.2..7.9 | 5.8..6.7 | 4.6 | 3.3 | 3.3 | 4.1 |

B, the middle track in both channels, couples to both other nodes (2.1 fF to A, 3.1 fF to C). A
bottom plate's wiring loads its node whenever its bit is low (the tie shorts the plate to the
node), so in the fastest band all nine load the ring; the wiring from the plates to the bit lines
is 6.7 fF in all (11.4 fF with the jumpers beside the risers). Two plates of one node's column
couple through their risers, which run side by side 1.14 um apart (B3's plate to B0's, B1's and
B2's 1.06..1.08 fF, to B4's 0.80 fF on each node): that coupling loads an off plate only while the
other bit is in, and it is what is left of the steps' unevenness (design note).

## The extraction factor

The extracted ring's frequency over its schematic's (no wire loads) at the same band, control
voltage and corner: 0.514..0.539 in the fastest band (code 0) and 0.805..0.866 in the slowest
(code 31); every band and corner in docs/vco-extraction.md (`make vco-factor`). The drawing slows
the fastest band most, where the ring's own devices and wiring, and every off plate's wiring, are
all its load; the starvers and the bank were sized on the extraction for it, so that the logic's
search at the preset finds a band within a few % of every N at every corner (the cell's header,
and the design note on the drawn oscillator's drawings, six of them). These figures are of the
drawing before the bank of the design note on the uneven steps; `make vco-factor` has not been
rerun on this one.

## The band bank

Five bits, code 0 the fastest: B0 on A (2.095 um MIM), B1 on B (2.92 um), B2 on C (two 2.87 um
MIMs), B3 in three equal parts on A, B and C (3.28 um each) and B4 likewise (three 2.57 um MIMs a
node), each capacitor on its own switch MBS to VSS and tie MBT to its node. The large bits stand
on all three nodes because a node's share of the period falls with its own load and rises with
the others' (measured on the drawing before, 10 fF added to one node: equal shares within 9 %
while the three are loaded alike, C's share 0.70 of A's with 4 units on C alone and 1.39 of A's
with 4 units on A and on B; the cell's header has the table): a bit on one or two nodes weighs
more or less as the other bits come and go, which made step 11 -> 12 3 to 4 times its
neighbours. B4's and B2's capacitors are several small MIMs so that their edge, which the kit's
MIM corners move, keeps pace with the small bits'. Ring bench on this drawing, at 0.3 V / at the
preset VPRE: every step between -1.75 and -6.73 %; the largest ratio of two adjacent steps 1.80 /
1.75 (tt), 1.87 / 1.79 (ss), 1.87 / 1.81 (ff), 1.85 / 1.75 (ss_cold), 1.92 / 1.88 (ff_hot),
against 2.73 to 4.82 before; the goal of 1.5 is not met (what is left, and why: design note
"Oscillator: the band bank's uneven steps", with every step and release). The band nearest
N x 50 MHz at VPRE is within 2.62 / 2.08 / 1.11 / 2.83 / 1.21 % of every N from 16 to 22 (tt / ss
/ ff / ss_cold / ff_hot; 4.74 / 2.92 / 1.33 / 2.60 / 1.92 % before). The fastest band at VPRE
runs at 1139 MHz at ss and 1103 MHz at ss_cold (N = 22 needs 1100), the slowest at 772 and
774 MHz at ff and ff_hot.

## The rows on the extraction

Ring bench, `signoff sim signoff/pll_vco.toml ring --corner tt,ss,ff,ss_cold,ff_hot -j 4` on the
working tree of 2026-12-22 with this drawing (not yet a sign-off run):

| corner | coverage margin | least overlap | f(code 0, 1.5 V) | f(code 31, 0.3 V) |
|---|---|---|---|---|
| tt | 12.6 % | 83.1 % | 1696 MHz | 459 MHz |
| ss | 10.8 % | 78.2 % | 1300 MHz | 331 MHz |
| ff | 15.9 % | 85.8 % | 2235 MHz | 639 MHz |
| ss_cold | 16.9 % | 84.9 % | 1343 MHz | 291 MHz |
| ff_hot | 9.6 % | 76.6 % | 2062 MHz | 685 MHz |

band_coverage asks 0 % and band_overlap 10 %: both met at every corner; both are hardest at ff_hot,
where each band's range is narrowest (f(1.5 V) / f(0.3 V) = 1.23..1.26 over the bands, against
1.47..1.49 at ss_cold).
