# Loop bench: "timestep too small" at a reference edge

Bench: loop (benches/loop.py), tt, schematic, every block transistors; first transistor run.

## Symptom
The main transient stopped at 167.764 ns, the start of the second periodic reference edge, with
ngspice's "Timestep too small ... timestep = 2.5e-23". The phase detector was in its down state
(DN high), and the reference node showed trap's step-to-step ringing of +-0.3 uV. The same deck
with rshunt raised from 1e9 to 1e12, with gmin 1e-15 and abstol 1e-13, or with a 1 ps print step
stopped at the same time point.

## Cause
Trap integration with a 20 ps step limit met the reference source's ramp corner (a breakpoint)
as the detector reset, and the step control could not find a step it accepted. The circuit is
not at fault: the same deck with a 10 ps step limit went through (scratch rerun to 175 ns).

## Fix
The loop bench's step limit is 10 ps (MAXSTEP in benches/loop.py): 100 steps a 1 GHz cycle,
inside the kit notes' 50 steps a cycle for frequency. The whole tt run then took 10 minutes
(`signoff sim signoff/metxpll.toml loop --corner tt`) and locked.

## The same in the pfdcp bench
The first whole sign-off run lost one of 108 pfdcp runs (tt, vc = 1.5 V, mismatch sample 7) to
the same stall, with the bench's 40 ps step limit; that deck went through with 20 ps and with
10 ps, with equal charges (-44.26 fC in its first cycle). A lower limit for every pfdcp run would
double the bench's time, so the bench reruns a transient that stalls with 20 ps, then 10 ps, and
prints step_retries; any other failure, or a stall at 10 ps, is still an error. Rerun through the
bench with the sign-off tool's start-up file: one retry, spe_ps = 30.8.
