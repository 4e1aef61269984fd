# drawn_runs: typed run folders of the two drawn blocks

A test input for tests/test_datasheet.py and tests/test_docs_corners.py, typed by the project in
the layout of a build folder: signoff/NAME as build/signoff/NAME (report.json, spec/values.csv,
spec/table.md); no figure here comes from a run.

- pll_pfdcp: the layout's area 500.25 um^2 and three static_phase_error samples at tt.
- pll_vco: the layout's area 1588.4 um^2 and the rows band_coverage and band_overlap at the
  five corners, the least coverage at ss (9.8 %), the least overlap at ff_hot (52.6 %).
