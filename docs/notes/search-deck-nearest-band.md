# Search deck: the nearest-band step's comparisons read as redirections, its vectors lost

Bench: the search deck of the loop bench's block measurements (benches/blocks/search.py,
search_deck_run), with the logic's nearest-band step added: a sixth trial transient (code 0 when no
bit was kept, else c + 1) and its decisions in the .control block. A scratch bench calling
search_deck_run at N = 16, 20 and 22 with VPRE = 0.9 V, `signoff sim signoff/metxpll.toml
scratchsearch --corner tt` in a scratch copy of the tree (schematic, pll_pfdcp extracted); first
runs of the new deck.

## Symptom
1. The sixth trial never ran: ngspice printed `0.5)*0.98*fm4: No such file or directory`, its
   window came out 0 (`let gl5 = 0`), and the transient stopped on `TSTOP is invalid`.
2. With that fixed, every trial ran and the deck echoed `BAND 17`, but `FAIL` came out empty
   (`Error: &sfail: no such variable.`).

## Cause
1. In a .control block `<` and `>` are the shell's redirections, also inside a `let` or an `if`:
   `let gl5 = ((scode < 0.5)*0.98*fm4 ...)` read input from a file named `0.5)*0.98*fm4`. (The
   deck's older comparisons were all `>=`, which ngspice happened to take whole.)
2. A vector made by `let` after a transient lives in that transient's plot and is gone after the
   next one (the ring bench's note on its control vectors): sfail, sfc and sfn were first made
   after the sixth trial, so the grid's transients that follow lost them.

## Fix
The comparisons are written with ngspice's `lt` and `gt`, and every vector of the search's
decisions (scode, skeep, sfail, sfc, sfn) is made before the first transient, with the others
(benches/blocks/tuning.py, tuning_deck). The deck then gave, at tt: N = 16 band 17 (813.2 MHz for
16, 788.1 for 17 against 800: 17 is the nearer), N = 20 band 12 (1077.9 and 961.3 MHz against
1000), N = 22 band 10, each equal to search_band replayed on the deck's own figures, which the
bench now checks on every run. A scratch deck of the same .control lines with the trial
frequencies given (no transient) took each branch once and agreed with search_band: code 0
released then moved to 1, code 0 kept, code 0 too slow (fail), a code too fast by more than
PULL_MAX / W (fail), every band fast (31, no step past it).
