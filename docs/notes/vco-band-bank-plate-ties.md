# Oscillator: the band bank's off plates tied

Cell: pll_vco (analog/pll_vco.spice), schematic. Follows the design note "Oscillator: the band
bank's off capacitors float, and the frequency remembers the start".

## Symptom
An off band capacitor's bottom plate had no DC path but the simulator's 10 Gohm shunt (on silicon,
junction leakage), so it kept the voltage it started with, and the oscillator's frequency at a
given band and VCTRL depended on the run's start (0.7 % at tt, 1.7 % at ss between the loop
bench's operating-point start and the tuning runs' start; that note). The loop bench therefore
started from zero node voltages with EN rising, as the tuning runs do.

## Cause
The off plate is a node held by capacitors only: the MIM to the ring node and the off switch's
junction to VSS. Its DC level is free within the range where neither junction conducts.

## What was tried (scratch runs of the tuning staircase, benches/blocks.py (a), the earlier cell at
tt, bands 31, 16 and 0 at VCTRL 0.3 and 1.5 V; the floating plates: code 0 1398..2157 MHz, code 16
719..1142 MHz)
1. A minimum pfet (0.42/0.15) from each plate to VDD, gate the band bit (on while the bit is low):
   the plate is then held at an AC ground, so the capacitor loads its node as if it were in: band
   16 ran no faster than band 31 (below its window's guess, so the staircase stopped). Not usable.
2. A weak pfet (0.42/8) to VDD, so that its resistance isolates the plate at the ring's frequency:
   its own gate area (3.4 um^2 over the bit line) loads the plate, and the plate settles from the
   start over tens of ns: code 0 1093..1427 MHz (22 % slower), Kvco / f 4 %/V on its first step
   while the plate drifted. Not usable.
3. A minimum pfet (0.42/0.15) from each plate to its own ring node, gate the band bit: while the bit
   is low it shorts the capacitor (the plate follows the node through the pfet while the node is
   above the pfet's threshold, through the capacitor below it), so the capacitor holds no charge
   and the plate has one voltage whatever the start. Cost: the pfets' junctions on the ring nodes,
   code 0 1270..1984 MHz (8 to 9 % slower), code 16 691..1101 MHz, code 31 unchanged (489..779,
   every bit in).

## Fix
The third: MBT0..MBT7 in pll_vco, one a plate. The cell's sizes take the 8 % into account (the
fastest band still reaches 1704 MHz at ss and 1735 MHz at ss_cold; ring bench, cell header). With
the plates tied the loop bench starts again from its EN-high operating point; its vco_scale (the
oscillator in the loop over its tuning points at the same VCTRL) is given in the design note on
the tuning shape.
