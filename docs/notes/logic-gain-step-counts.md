# The gain step's counts: a binary step that keeps a slow neighbour, and VCTRL read on a packet

Block: pll_ctrl_seq (logic/pll_ctrl_seq.sv), the band search with the gain step (two counts in
one band, W_GAIN = 128 cycles at the preset's step level with pstep high, then W_NEAR = 128 at
VPRE), the binary steps' window halved to W = 32. Benches: the sequencer's own test on typed
counts (tests/cases/seq_near_tb.sv, `python3 -m pytest -q tests/test_seq_near.py`) and the logic
bench (`signoff sim signoff/metxpll.toml logic --corner tt`, register level around the model, the
typed tt parameters). Sections 1 to 3 ran with the first, upward preset step (VPRE_HI, a stand-in
0.300 V above VPRE in the typed parameters); the step is now downward, to VPRE_LO (design note on
the preset step for the gain count), and sections 4 and 5 ran with it.

## 1. The binary step on c + 1 read the target (typed counts)

Symptom: in the sequencer's test, the sub-case wide_count (c = 12 at 33/32, band 13 at 125/128
through the binary steps) ended on band 13 with the gain step's two windows on band 14
(windows 32@16, 32@8, 32@12, 32@14, 32@13, 128@14^, 128@14): the binary step had kept 13 as c.
The other sub-cases with the same table passed, by the phase of their counts.

Cause: a count over 32 cycles of a ring 2.3 % slow (125/128 of the target) is 31 or 32 by the
phase of the window; at 32 the step keeps the bit. With W = 64 the same ring counted 62 or 63,
always under 64. The sequencer does what it should: a step misjudged within 1/32 of the target
(3.1 %) leaves a band within about 3 % of it, and the gain step then measures the next band.
The test's premise (c + 1 slower than the target in every binary step) no longer held.

Fix (the test): the typed counts put c + 1 at 4/5 through the five binary steps (25 or 26 of 32)
and switch it to its sub-case's ratio from the gain step on, so every sub-case tests the
decision it names (tie, one over, one under, the count past 12 bits). All ten sub-cases pass.

## 2. VCTRL at the step level read at the reference edge (logic bench)

Symptom: the first logic bench run with the gain step failed its VCTRL check at the step level
in every cold start: VCTRL 0.9364 V at pstep's fall against the step level 1.1917 V (then
VPRE_HI).

Cause: the check read VCTRL on pstep's fall, a reference edge: the pump's packets land at the
reference and feedback edges (the ring ran some 9 % fast at the upward step's level, so each
packet pulled the ripple capacitor down), and VPRE's course changes on the same edge. A trace of the same run at
1 ns steps showed VCTRL at 1.1908 V between packets, dipping to 1.166 V at each for about 2 ns.

Fix (the bench): VCTRL is read at the last falling reference edge with pstep high (mid-cycle,
1.1908 V, within 1 mV of the step level) and at the last falling edge of the hold (0.8923 V
against vpre 0.8917 V). The cold, hold, gain_step and release_track cases passed the check.
(Section 5: with the downward step one mid-cycle sample still caught a packet.)

## 3. Gate level: the first pairing and the synthetic FB's exact counts

Symptom: the logic bench's cases on the routed netlist of this logic (`python3 scripts/gatesim.py
NETLIST OUT`, the flow bench's 6_final.v, unit delay) failed 6 checks where RTL passed: the first
pairing in cold_n19, cold_n22, hold and gain_step (phase error 1.65 to 1.99 ns against a bound of
1.37 to 1.57 ns), and near_tie's tie and one-under sub-cases (band 13 for 12).

Causes: (a) at gate level div_hold falls a register's delay (1 ns) after its reference edge and
the divider restarts from that fall, so the first FB edge, and the phase error of its pairing,
come that much later; the bound counted from the reference edge. The cold start at N = 19 also
ended on band 13 at gate level (12 in RTL): c = 12 at +0.95 % and c + 1 at -2.54 % sum to -1.59 %
of the target, inside the decision's quantisation of +-2 % (+-5 of 256 with W = 32), so the
count's phase, which the register's delay moves, decides it; both bands are legal outcomes.
(b) The synthetic FB ran as a train at a ratio of the reference, restarted 0.3183 of its period
after each change: with the windows of 32 and the gain step's timing some edges fell within a
register's delay of a reference edge, and at gate level a count moved by one. Its first form here
(whole edges a cycle from the next reference edge) left the change's own cycle without edges and
counted 32 for 33.

Fixes (the bench): (a) the first pairing is taken from the release's lag after its reference
edge (check_release measures that lag already: 0 in RTL, a register's delay at gate level). (b)
The synthetic FB puts floor((k + 1) num / den) - floor(k num / den) edges in the k-th cycle from
each change, cycle 0 the change's own, 6 ns after the reference edge and 5 ns apart, so any den
consecutive cycles count num exactly, and c + 1 runs at 4/5 through the binary steps and at q/128
from the gain step on.

## 4. ecnt told the rule the band counted, not the band the loop runs (the rule's derivation)

Symptom: the logic bench's trim_fast case (a cold start at N = 19 on the typed ff parameters)
released on code 4, where the rule's table on the same tuning gives 0 or 1: the case
trim_slow_above_fast failed (code 4 at ss and at ff).

Cause: the binary step on band 23 (0.4 % slow at VPRE) counted 32 of 32 and kept it, so c = 23
and the gain step counted band 24, 4.7 % slow: ecnt = -6. The nearest-band decision then ended on
23, but ecnt, the lock point's offset from VPRE that the rule reads, was band 24's. The benches'
replay (ideal frequencies) had c = 22 and counted 23: ecnt -1 or 0. A search may end on c or on
c + 1, and a misjudged binary step moves which band is counted.

Fix (the logic and the replay): ecnt is the band the loop runs: cnt_pre - 128 where it is the band
counted, 4 count(c) - 128 (count(c) over the binary step's 32 cycles) where the search ends on c.
The replay (blocks.gain_readings with f_end) forms it so. The same start now reads dcnt 10, ecnt 0
on band 23 (4 x 32 - 128), and the rule gives code 2 at ff against 4 at ss.

## 5. VCTRL at VPRE_LO: one sample on a packet (logic bench)

Symptom: release_track_vctrl_vpre_lo failed: VCTRL 0.6287 V at the last mid-cycle sample with
pstep high, against vpre_lo 0.5989 V (tt); the cold starts read 0.5996 V.

Cause: in release_track the gain step counts band 16, the reset band, 8 % slow at VPRE_LO; the
feedback edge drifts through the reference period, and the last sample came just after a packet
on the ripple capacitor. A scratch probe of VCTRL every 0.5 ns over the count gave a mean of
0.6051 V in release_track and 0.6049 V in the cold start at N = 19: the same, 6 mV above vpre_lo
(the pump's pull through the preset's resistance, r_pre in the model), peaks to 0.84 V.

Fix (the bench): the check takes VCTRL's mean over the count at VPRE_LO (every 0.5 ns from 24
cycles after pstep rises to its fall), which is what the count follows, within the same 10 mV.
All 25 cases pass. The 6 mV of pull at VPRE_LO shifts dcnt by about 0.2 of a count in the model; on
transistors the preset's source there is pll_bias's divider (5.3 to 7.3 kohm against the
follower's 1.9 to 3.6 kohm), so the pull is larger: not measured on transistors.

## 6. The trim rule's path missed the flow's setup at the slow corner (flow bench)

Symptom: in the sign-off run of 960da94 (`.ci/run` on a clean clone) the flow's worst setup slack
was -0.8419 ns at the kit's slow Liberty corner, with a 5 % derate: row flow_setup_slack missed.
It was +1.36 ns with the rule on band and N. The worst path ran from the mode register, through
the rule's band multiplexer, X = (16 + p)(K0 + band), the score's sum and its comparators, to the
trim registers: some 21 ns of ripple adders in one 20 ns reference period.

Attempts:
1. The rule reads the held counts only. Before, in the gain step's last DECIDE it read the new
   counts, so the window count's subtraction and saturation stood in front of it. The count that
   can't occur is then seen on the new difference itself. Result: -0.8457 ns (`signoff sim
   signoff/metxpll.toml flow --corner tt` on 4166f50). The path did not start there.
2. ABC's delay-oriented mapping (ABC_AREA = 0 in flow/config.mk, a scratch copy of 4166f50).
   The timing repair after global routing still reported a worst slack of -1.088 ns, with its
   0.2 ns margin, on the same path (trim_auto). Not kept.
3. The score as tables of constants (a scratch copy): the rule's code equal on 25088 inputs. The
   global router stopped on congestion. Not kept.
4. The rule pipelined (parameter PIPE of pll_ctrl_trim, set in pll_ctrl_seq): the score's two terms
   (WX x X, and the counts' terms) and its flags are registered, and the sum and the comparators
   come after them. The code follows its inputs one reference cycle late. The sequencer holds
   band, N and the counts two cycles or more before a release (HOLD), and in hold band a live band
   change reaches the trim one cycle later. The benches' instances keep PIPE = 0. Result (`signoff
   sim signoff/metxpll.toml flow --corner tt` on 1dfcfea): setup slack +1.3519 ns, hold slack
   +0.1852 ns, no route or antenna violation; the logic bench 0 failures in 25 cases on the same
   tree. Kept. Not yet confirmed by a whole sign-off run.
