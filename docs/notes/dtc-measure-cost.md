# DTC: the model's measurement of the delay table costs too much CPU

Code: benches/blocks/dtc.py, measure_dtc (the model bench runs it at every corner, and now the loop
bench at its corner). Cell: pll_dtc of commit d264427 (N1 of 2.5 um).

## Symptom
measure_dtc took about 574 CPU-s at ff (the delay transient 340 s, the sampler's two rounds the
rest) on this machine, 8 cores under load; the model bench's budget for it is some 60 to 120 s.

## Cause
The deck's tolerances (reltol 1e-4, abstol 1e-14, chgtol 1e-17) give some 900 time points a
reference cycle over 128 cycles (113740 rows at tt); the charge tolerance sets most of them.

## What was tried (scratch runs, the DTC bench's tables of build/dtc2 as the reference)
- reltol 1e-3, abstol 1e-12, chgtol 1e-15, FB held low: 118 points a cycle, but delays off by up
  to 106 ps at tt (the 200 ps step limit across the ramp): useless.
- reltol 1e-4, abstol 1e-12 or 1e-14, chgtol 1e-15, FB held low: codes 2..5 1.8 to 3.7 ps early at
  tt, every other code within about 0.5 ps (the first cycles after the operating point); 135 to
  173 CPU-s with the sampler's rounds.
- reltol 1e-4, abstol 1e-14, chgtol 1e-15, FB's pulses as the bench's: every code within 0.86 ps
  at tt, but 1.89 ps at ss (19 codes beyond 1 ps, mean -0.52 ps); the delay transient 197 and
  193 CPU-s.
- chgtol 1e-17 with abstol 1e-12: no faster than the bench's (stopped).

## Fix (partial)
The sampler's rounds of measure_dtc are narrower (-200..+150 ps in 25 ps steps, then 5 ps steps:
about 22 cycles, not 41). The cheaper deck options stay an option (MODEL_OPTIONS), not the default,
since they miss the 1 ps agreement at ss. Left: a deck that meets 1 ps at every corner for under
about 100 CPU-s (e.g. chgtol 1e-16, or run-in cycles before code 0 with FB held low, checked at
tt and ss).
