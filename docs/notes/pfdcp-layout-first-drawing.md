# The drawn detector and pump: what the first drawings got wrong

Block: pll_pfdcp (layout/pll_pfdcp.py). Checks: `signoff run signoff/pll_pfdcp.toml --only drc,lvs`
and `signoff extract signoff/pll_pfdcp.toml pll_pfdcp` (capacitance only).

## A via2 under the MIM's top plate
- Seen: the first drawing landed B's via2 on the bottom plate 0.6 um inside its edge, under capm.
  Magic reported capm.8 (MiM cap spacing to via2) and via2.4a, KLayout via2.4, at the landing.
- Cause: the kit allows no via2 under capm or within 0.1 um of it; the bottom plate is reached only
  where it extends beyond capm, and the plate's own margin (0.14 um) is too narrow for a via2
  with its enclosure.
- Fix: a met3 tab on the plate's left edge, 0.6 x 0.6 um, with the via2 0.34 um from capm. The
  planted layout fault (tests/faults/layout_via2_under_capm.patch) puts the via back where it was.

## Unequal gate lines in the first order
- Seen: with the strips in the schematic's order (up flop, down flop, reset with the down side's
  NOR, down drivers, up drivers, pump), the extracted wiring of the pump's gate lines was UP 1.8,
  UPB 3.2, DN 6.8 and DNB 5.2 fF: the down side's drivers sat 8 to 12 um from S2 and S4, and DN
  crossed the rows twice.
- Cause: the down-side drivers (PTD and NTD for DN, PHDb and the NOR's nfets for DNB) were placed
  with the reset gate, far from the pump.
- Fix: the last drivers of each pump gate beside the pump, the up side's in the P row and the
  down side's in the N row, each gate line one jumper across the rows, the jumpers at the pump's
  end of the line: UP 3.3, UPB 4.5, DN 5.4, DNB 3.9 fF, and the top channel from 8 tracks to 5.

## A planted fault that the script caught itself
- Seen: the first candidate for the planted layout fault, S2 and S4 taking their gates in the
  wrong order in the strip table, never reached LVS: the moved DNB pin made two nets overlap on
  one bottom-channel track, and the script's own check stopped the build.
- Cause: the script refuses to write a layout whose hand-placed tracks overlap, so that slip can't
  reach the GDS; a fault that only crashes the build is no catch.
- Fix: the planted fault is the via2 slip above, which the script draws and the kit's decks refuse.
