# Lock detector: lock declared during a slow loop's overshoot, then a cycle slipped

Block: pll_ctrl_lockdet (logic/pll_ctrl_lockdet.sv), with the lock count's reset value in
pll_ctrl_regs. Runs: the model bench, `signoff sim signoff/metxpll.toml model --corner C --out DIR`
at the five corners (model around the real logic, on blocks measured at the corner: pll_pfdcp
extracted, the rest schematic), and, from each run's model_params.txt, the cold-start runs of
model/tb_coldstart.sv at N = 16..22 as benches/blocks.py run_model calls them (`vvp -n
tb_coldstart.vvp +params=model_params.txt +n=N +cycles=1500 +soft_assert`). The waveforms below
come from a scratch bench (not kept) that wraps pll_top_model and pll_lockmon as tb_coldstart does
and prints, at every reference edge, the nearest FB edge, VCTRL, the oscillator's frequency and
the detector's state: the same model, the same start, the same parameter files.

## Symptom
`signoff sim signoff/metxpll.toml model --corner ss_cold` gave cold_start_assertions = 1: at
N = 21 the model reported "0 FB edges in one reference cycle while locked" at 12.321 us. locked
had risen at 11.59 us, 96 cycles after the preset's release at 9.67 us, while the phase error
(FB - REF) was 4.36 ns and still rising; it reached 10 ns at 12.32 us, where the FB edge passed
the middle of the reference cycle. The start's lock time, 16.75 us, was still met: the lock
point is the later of the rise of locked and the phase error's settling into a 20 ps band.

The start (ss_cold: ss devices, 1.71 V, -40 C; band 2, which locks at 0.596 V, 0.24 V below
VPRE = 0.834 V, where band 2's Kvco / f is 10 %/V against 41 to 55 %/V above 0.8 V):

| t (us) | FB - REF (ns) | VCTRL (V) | f (MHz) | acc | locked |
|---|---|---|---|---|---|
| 9.71 | 2.38 | 0.870 | 1102.9 | 0 | 0 |
| 10.31 | -9.77 | 0.758 | 1066.3 | 1 | 0 |
| 10.51 | 7.81 | 0.732 | 1063.6 | 1 | 0 |
| 11.31 | 3.90 | 0.629 | 1053.4 | 1 | 0 |
| 11.71 | 4.85 | 0.581 | 1048.3 | 0 (from lock) | 1 |
| 12.11 | 7.78 | 0.536 | 1043.5 | 0 | 1 |
| 12.31 | none within T/2 | 0.514 | 1041.1 | 0 | 1 |
| 12.71 | -3.08 | 0.474 | 1033.0 | 0 | 1 |
| 13.51 | 3.50 | 0.570 | 1047.3 | -1 | 1 |
| 14.71 | -0.51 | 0.618 | 1052.2 | 0 | 1 |
| 16.71 | 0.06 | 0.597 | 1050.0 | -1 | 1 |

(f: the oscillator's frequency against the target 1050 MHz; acc: the detector's count of
feedback cycles gained, from zero at the run's start and again at lock.)

## Cause: the detector, not the loop
The loop did not lose a cycle. At the preset's release the band search had left the oscillator
5 % fast (1102.9 MHz), and this slow loop (its crossover at that lock point 0.83 MHz, the
lowest of the corner) pulled in with one overshoot of the phase: the FB phase ran from 0.12 of a
cycle behind the reference to 0.8 ahead in the first 85 cycles (the phase error from +2.4 ns
through 0 to -10 ns, then on from +10 ns down to +3.9 ns) and came back to 0 over the next 75;
the edge that "went missing" at 12.32 us is the cycle it had gained, returned. The net count over the start is zero
cycles, and the phase then settled (20 ps band from 16.75 us). A slow, damped pull-in is the
loop working as designed with the present oscillator's flat spot, which the oscillator's
redesign is to remove.

The defect is that the detector called this overshoot lock. It counts feedback edges at the
reference's rising edge, where a locked loop's feedback edge lies, so acc says only on which
side of that edge the FB edge falls. A phase that rings by many ns inside +-T/2, or crosses T/2
and comes back, leaves acc on the two values that a locked loop's sampling dither also gives, and
three windows of 32 cycles (1.92 us) are shorter than this loop's overshoot (the phase error last
leaves +-T/2 2.64 us after the release, and +-1 ns 4.56 us after it).

No test of the phase inside a cycle can be built from the detector's inputs (delta, the
feedback edges of each reference cycle). At tt, N = 21 and at ss_cold, N = 21 the detector sees
the same kind of sequence after the release: one step of acc in the first 30 cycles (at cycle 27
and at cycle 8), then none before cycle 163. At tt the phase error 96 cycles after the release is 0.006 ns
and never passes it again; at ss_cold it is 4.36 ns and slips 36 cycles later. A detector that
locks the first at 96 cycles locks the second there too. Even a check at half a cycle (the
count sampled at the reference's falling edge as well, which needs the feedback counter and the
top to change) would not do: emulated on the same starts with a run of 96 cycles in which every
window between falling reference edges holds one FB edge, it locks ss_cold, N = 21 127 cycles
after the release and the phase passes T/2 five cycles later (runs of 128 cycles or more pass).

## Fix
The run to lock covers the slowest start's settling. lock_cnt's reset value is 8 windows of 32
cycles, 256 cycles = 5.12 us (pll_ctrl_regs; was 3): the smallest whole number of windows above
the 4.56 us after which the slowest start (ss_cold, N = 21) stays within +-1 ns. And the run keeps
acc's largest and least values within lock_tol of each other (1: the two values of a locked
loop's sampling dither), where it had kept |acc| within lock_tol of the run's start, which let a
run drift over three values (two cycles; a test of the detector alone, tests/test_lockdet.py,
drives +1, 0, -1 and sees the run restart, where the former detector locked). A run of 256
cycles refuses every frequency error of 2 / 256 = 0.8 % or more. Loss of lock is unchanged: in
lock, |acc| > unlock_tol (4) since lock drops locked and sets lock_lost. The model now also
asserts that a declared lock is held: a fall of locked with no restarting register write, fall of
en or disturbance since it rose is an assertion failure.

The run's length, chosen on the 35 cold starts (N = 16..22 at the five corners, each from its
corner's model bench parameters), by replaying each start's feedback counts through the detector
(the loop does not depend on the detector's decision until the lock timeout, 512 cycles), then
confirmed with the real logic for the chosen one:

| run (cycles) | starts that slip after lock | largest phase error after lock (ns) | lock time, worst N: tt, ss, ff, ss_cold, ff_hot (us) |
|---|---|---|---|
| 96 (3 windows, the former) | 1 (ss_cold, N = 21) | 9.87 | 11.47, 11.65, 13.97, 16.75, 11.91 |
| 128 | 1 | 9.87 | 12.11, 12.11, 13.97, 16.75, 12.55 |
| 160 | 0 | 7.24 (ss_cold, N = 18) | 12.75, 12.75, 14.55, 16.75, 13.19 |
| 192 | 0 | 6.56 | 13.39, 13.39, 15.19, 16.75, 13.83 |
| 224 | 0 | 1.59 | 14.03, 14.03, 15.83, 16.75, 14.47 |
| **256 (8 windows)** | **0** | **0.68** | **14.67, 14.67, 16.47, 16.75, 15.11** |
| 288 | 0 | 0.23 | 15.31, 15.31, 17.11, 16.75, 15.75 |

The model bench (`signoff sim signoff/metxpll.toml model --corner C --out DIR`, one run a
corner, one at a time), before with the logic of 660d9c1 and after with that of 64a3a32 (the
mended detector and reset value); every other figure of the bench equal to the last digit, but
cpu_s. (The before runs but ss_cold's had the model's one-function exponential of 80a5d03 in,
which leaves the cold starts' output byte-equal.)

| corner | cold_start_assertions before | after | lock_time_us before | after (worst N) | settle_us after | cpu_s after |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 11.47 | 14.67 (16) | 5.12 | 401.4 |
| ss | 0 | 0 | 11.65 | 14.67 (16) | 5.12 | 386.6 |
| ff | 0 | 0 | 13.97 | 16.47 (16) | 6.92 | 464.5 |
| ss_cold | **1** | **0** | 16.75 | 16.75 (21) | 7.20 | 326.9 |
| ff_hot | 0 | 0 | 11.91 | 15.11 (16) | 5.56 | 387.7 |

At ss_cold, N = 21 locked now rises at 14.79 us (256 cycles after the release), at a phase error
of -0.58 ns, and the error stays within 0.61 ns after it. The logic bench (`signoff sim
signoff/metxpll.toml logic`) gives failures = 0 over its 11 cases, reset_unknown_outputs = 0; its
cold starts lock 14.67 us after the release (tests/cases/model_params_tt.txt), the loss and track
cases still see lock_lost and the fall of locked, and the planted fault of the band search still
gives 31 failures.

## What it costs, and what is left
The lock time rises by the run's extra 3.2 us at every corner where the loop settles within the
old run, as the table shows: the detector can't tell a settled fast loop from a ringing slow one
before the slow one's overshoot is over (the sequences above). The row's 20 us holds with 3.25 us
left at its worst (ss_cold, 16.75 us, where the settling and not the run sets the lock point).
lock_cnt remains a register: a loop known to settle faster may shorten the run. When the
oscillator's flat spot is gone, the slowest start's settling should be measured again (the last
time the phase error leaves +-1 ns after the preset's release, over the 35 starts); the reset
value may then come down, never below that time.
