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
the band bank, one column of MIMs for each ring node above that node's switches (A: 4.395, 3.93,
1.965 um squares; C: 4.815, 3.93; B: 4.395, 3.93, 2.78), 2.3 um apart. A p-tap guard ring on VSS
around it all. The native 3.3 V nfets (MNV) sit in their own thick-oxide islands (hvi, hvntm,
lvtn and the native marker, as the kit's own native device draws them), 1.4 um of lane from their
thin neighbours.

The ring's core is the three stages side by side, so that each ring node's wire runs only from its
stage to the next stage's gates and to its own switches; in each channel the three nodes' tracks
are made as long as the longest. Each bottom plate's net is one met2 riser from its switch's drain
through its tie's to the plate's tab, with a short piece of track where it lands. The design note
on the drawn oscillator's drawings gives the two floorplans before this one and what they cost.

## Checks

`signoff run signoff/pll_vco.toml` (kind analog): DRC in the kit's KLayout deck and in Magic's full
rules, LVS (Magic's extraction of the flattened layout against the schematic, netgen; fingered
devices merged), capacitance-only extraction, which every bench that lists pll_vco simulates, in
this configuration and in signoff/metxpll.toml, and the locked rows band_coverage and band_overlap
on the extraction (the ring bench at the five corners). The planted layout fault
(tests/faults/vco_native_marker.patch: the native nfets drawn without the native marker) fails LVS:
Magic reads them as the 5 V native nfet_05v0_nvt.

Area: 37.32 um x 42.89 um = 1601 um^2 with its guard ring (`python3 layout/pll_vco.py`).

## Wiring capacitance (extracted, `signoff extract signoff/pll_vco.toml pll_vco`, every other net counted)

| net | A | B | C | cb0..cb7 | sn1..sn3 | se1 | o1 | OUT | VCTRL |
|---|---|---|---|---|---|---|---|---|---|
| fF | 13.9 | 16.1 | 14.2 | 6.3..7.6 | 5.9..6.6 | 4.3 | 3.3 | 3.2 | 4.1 |

B, the middle track in both channels, couples to both other nodes (2.0 fF to A, 2.9 fF to C). A
bottom plate's wiring loads its node whenever its bit is low (the tie shorts the plate to the
node), so in the fastest band all eight load the ring.

## The extraction factor

The extracted ring's frequency over its schematic's (no wire loads) at the same band, control
voltage and corner: 0.514..0.539 in the fastest band (code 0) and 0.805..0.866 in the slowest
(code 31); every band and corner in docs/vco-extraction.md (`make vco-factor`). The drawing slows
the fastest band most, where the ring's own devices and wiring, and every off plate's wiring, are
all its load; the starvers and the bank were sized on the extraction for it, so that the logic's
search at the preset finds a band within a few % of every N at every corner (the cell's header,
and the design note on the drawn oscillator's drawings, six of them).

## The rows on the extraction

Ring bench, `signoff sim signoff/pll_vco.toml ring --corner tt,ss,ff,ss_cold,ff_hot` on the
working tree of 2026-12-21 with this drawing; the sign-off run of `.ci/run` on a clean clone of
b30d1ac gave the same rows' figures in both configurations (its table is in the datasheet):

| corner | coverage margin | least overlap | f(code 0, 1.5 V) | f(code 31, 0.3 V) |
|---|---|---|---|---|
| tt | 10.711 % | 70.796 % | 1755 MHz | 475 MHz |
| ss | 11.589 % | 63.489 % | 1345 MHz | 347 MHz |
| ff | 15.989 % | 76.348 % | 2313 MHz | 653 MHz |
| ss_cold | 18.075 % | 81.139 % | 1388 MHz | 305 MHz |
| ff_hot | 9.785 % | 58.138 % | 2137 MHz | 700 MHz |

band_coverage asks 0 % and band_overlap 10 %: both met at every corner; both are hardest at ff_hot,
where each band's range is narrowest (f(1.5 V) / f(0.3 V) = 1.23..1.26 over the bands, against
1.47..1.49 at ss_cold).
