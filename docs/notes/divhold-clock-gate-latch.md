# The hold cell's clock gate: a latch too slow for the oscillator's short low phase

Block: pll_divhold (analog/pll_divhold.spice), the release-in-phase hold in pll_div's clock path.
Bench: divhold (benches/divhold.py; its docstring has the run), `signoff sim
signoff/metxpll.toml divhold --corner C`, schematic with junction areas and estimated wire loads,
pll_pfdcp extracted. The cell gates the divider's clock as an integrated clock gate does: CKOUT =
CKIN AND g, g from a latch that may change only while CKIN is low. Three drafts of that latch
failed before the one in the cell; each ran as the cell's draft in the working tree (not
committed).

## 1. A transmission-gate latch behind D (tt)

Symptom: in the sweep at tt (band 11, N = 16, 1.07 GHz), every release whose HOLD fell 0.25 of an
oscillator period before a CKIN rise restarted the clock one CKIN edge later than planned
(restart 1.27 ns after HOLD's fall against 0.33 ns), so the sweep's later phases landed one period
off their targets. A deck of the same sweep with the latch's nodes saved showed why: after HOLD
fell, D rose in about 150 ps and the latch node m, behind a 0.42 um transmission gate, reached only
0.97 V when CKIN rose; the latch's feedback then took m back to 0 V, and nb (the gate's NAND
output) dipped to 1.53 V, a partial pulse that did not reach CKOUT.

Cause: D drove m's load (the NAND's input, the latch's inverter and feedback) through the gate's
resistance; the release had to pass two slow stages in a quarter period.

## 2. A clocked-inverter latch behind D (ss, fastest band)

Symptom: at ss, band 0 at VPRE (1477 MHz, OUT high 443 ps and low only 233 ps of its 677 ps
period), the stop landed one oscillator edge late: held_edges_fast = 1, FB low while held,
edges_to_fb_fast = 21 for N = 22 (count_error_fast = 1), every other case right. Timeline of the
stop edge (a deck of that case with the nodes saved): CKIN rose at 14.486 ns, FB at 14.876, D fell at
14.970, the latch's mb rose at 15.111 and m fell at 15.219, 55 ps after the next CKIN rise
(15.164), which therefore reached X1.

Cause: FB rises while CKIN is still high (0.58 of the period after CKIN's rise there), so the latch
can take D only in the short low phase; D, mb and m were three stages after FB, each some 100 ps at
ss with D's slow fall behind FB's 130 ps edge.

## 3. One clocked gate from FB, pull-up too weak (ss, fastest band)

The gate's latch became one clocked and-or-invert gate of FB, arm, HOLD and stop (g, the same
function as D), evaluated while CKIN is low, with a keeper while CKIN is high: FB reaches g in one
gate. The stop then landed right at ss (g fell 115 ps before the next CKIN rise).

Symptom: the same case never restarted: after HOLD fell, no CKOUT edge to the end of the run, the
bench stopped with "restart: no CKOUT or FB rising edge after HOLD's fall". g rose to 0.93 V in
each 233 ps low phase (1.26 um pfets, three in series) and the keeper pulled it back to 0 V each
time CKIN rose; arm, which the release waits for, fell only 170 ps after HOLD.

Fix (the cell): the pull-up's three series pfets 1.68 um (CKIN, arm, HOLD) with the two that only
hold g weak (FB, stop: 0.42), g's load smaller (the NAND's g input 0.84 / 0.42, the hold term's
nfets 0.42), and arm's inverter and HOLD's pfet in the arm latch 1.26 um, so arm falls 100 ps after
HOLD. At ss, band 0 at VPRE: g rises in the first low phase after the release, 88 ps before
CKIN's rise (the first CKOUT edge 660 ps after HOLD's fall), and the stop's g falls 115 ps before
the next CKIN rise. The five corners' figures with this cell are in its header (every count N, no
edge while held).

## 4. The cell redrawn smaller: a stop flip-flop, and the latch's pull-down too weak (ss, fastest band)

Why: the whole transistor loop's CPU goes with its device count, and the 50-device cell of
section 3 was some 15 % of pll_core's devices. The arm and stop latches became one edge-triggered
stop flip-flop clocked by FB (a precharged node fy, run = NOT(FB AND fy AND HOLD), 11 devices),
and the clocked gate of section 3 a transmission gate from run to g, open while CKIN is low, with
the same keeper (33 devices in all).

Symptom: at ss, band 0 at VPRE (the 233 ps low phase of section 2), with run's series pull-down
1.26 um the stop's g crossed 10 % of VDD only 67 ps before the next CKIN rise (scratch decks of
the divhold bench's fast case with the cell's nodes saved, drafts in the working tree, not
committed): a margin of less than one gate delay at the slow corner.

Cause: run, falling some 50 ps after FB's mid-swing, must also sink g's charge through the
transmission gate inside the short low phase.

Fix: run's pull-down (FB, fy, HOLD in series) 1.68 um each: g crossed 10 % of VDD 107 ps before
the next CKIN rise in the same deck.

## 5. The transmission-gate latch without its keeper (a release at a CKIN rise)

A draft without the keeper (g dynamic while CKIN is high, refreshed every low phase, 27 devices)
failed where a release's run rose just as CKIN rose: the transmission gate closed with g partway,
and g stood there for the whole high phase; the NAND passed part of the pulse, the divider's clock
had a partial pulse and the count from the restart to FB was wrong (the same scratch decks). The
keeper (gb = NOT g and a clocked inverter of gb, on while CKIN is high) decides such a g at once,
and stays in the cell. The cell's figures at the five corners are in its header.
