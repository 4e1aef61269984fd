# The drawn detector and pump: what the first drawings got wrong

Block: pll_pfdcp (layout/pll_pfdcp.py). Checks: `signoff run signoff/pll_pfdcp.toml --only drc,lvs`
and `signoff extract signoff/pll_pfdcp.toml pll_pfdcp` (capacitance only).

## A via2 under the MIM's top plate
- Seen: the first drawing landed B's via2 on the bottom plate 0.6 um inside its edge, under capm.
  Magic reported capm.8 (MiM cap spacing to via2) and via2.4a, KLayout via2.4, at the landing.
- Cause: the kit allows no via2 under capm or within 0.1 um of it; the bottom plate is reached only
  where it extends beyond capm, and the plate's own margin (0.14 um) is too narrow for a via2
  with its enclosure.
- Fix: a met3 tab on the plate's left edge, 0.6 x 0.6 um, with the via2 0.34 um from capm. (The
  plates are now reached by via stacks at the pump's lanes, and no via2 lies near capm.)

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
- Fix: the planted fault is a slip in one of the script's rule constants (the bottom plate's gap
  to other met3 taken as 0.5 um, the capm-to-met3 spacing, in place of 1.2 um), which the script
  draws and the kit's decks refuse (tests/faults/layout_plate_gap.patch).

## The extracted block's static phase error past the limit at ss, -40 C
- Seen: with B on the bottom plate and B's and A's plates reached over met1 tracks, the extracted
  block's zero at ss, -40 C, 1.5 V was +169 ps (static_phase_error_corners asks 150; the
  schematic with its estimated wire loads had given 116 ps there). `signoff sim
  signoff/metxpll.toml pfdcp --corner tt,ss,ff --at vc=0.3,0.9,1.5 --at temp=-40,85`.
- Cause: in the reset overlap both transfer switches are on and both plates float between them;
  at high VCTRL the nfet S4 conducts more than the pfet S3 and the plates' common mode rises,
  charging every femtofarad on either plate from VCTRL (net down charge: a positive zero). The
  extraction put 2.1 fF on B (its bottom plate to the substrate) and 1.7 fF on A. Adding 1 fF to
  B in the extracted netlist moved that zero by +29 ps, 1 fF on A by +18 ps; all wiring halved,
  by -68 ps; 3 fF more on rst by +8 ps.
- Fix: A on the bottom plate, B on the top (B's wiring 1.6 fF, A's 2.9 fF), each plate reached by
  a via stack at its own lane instead of a track; lanes 0.46 to 0.40 um; and the aU inverter's
  nfet from 0.33 to 0.42 um long, which trades the high zero against the low one: +129 ps at
  ss -40 C 1.5 V and -130 ps at ss 85 C 0.3 V, the two ends of the extracted block's range.

## The pfdcp bench's second round, for CPU
- Seen: with the drawn block in both configurations the pfdcp bench runs some 200 times in CI
  (the 30 samples at three control voltages in each, and the corners), at 9 CPU-seconds a run.
- Change: the second round of the zero search takes five offsets over the bracketing 50 ps pair
  (three new, 12.5 ps apart) instead of nine (seven new, 6.25 ps apart): 12 offset cycles a run
  instead of 16, 6.6 CPU-seconds.
- Check: `signoff sim signoff/pll_pfdcp.toml pfdcp --corner tt,ss,ff --at vc=0.3,0.9,1.5
  --samples 0` before and after, extracted block: spe_ps moved by at most 0.36 ps (ss 0.9 V,
  37.62 to 37.98 ps; tt 0.3 V 64.90 to 65.17; the others under 0.1 ps); the gains and slope_50
  are read from the first round and did not move; slope_lock (one pair's slope, a diagnostic)
  moved by up to 17 % (ss 0.9 V, 27.3 to 32.1 uA).
