# Oscillator: the band bank's off capacitors float, and the frequency remembers the start

Cell: pll_vco (analog/pll_vco.spice), seen in the loop bench (benches/loop.py), schematic.

## Symptom
The loop bench puts VCTRL at the lock voltage read from the band's tuning points and applies a
2 ns reference phase step. Started from pll_core's EN-high operating point, the oscillator in the
loop ran slower than its tuning points at the same VCTRL: vco_scale 0.993 at tt (band 12,
0.827 V: 935.0 MHz rising to 936.4 MHz over 150 ns, against 940.8 MHz in the tuning run, which
starts from zero node voltages with EN rising) and 0.983 at ss (band 2, N = 22). At ss the loop
then began 1.7 % off frequency, slewed VCTRL by 20 mV for about 1 us, and was still 29.7 ps wide
over its last 50 reference cycles after 100 (not locked); the model, started at the right
frequency, differed from it by 59.5 % of the step (5.1 % with its tuning scaled by vco_scale).

## Cause
A band bit that is off leaves its capacitor's bottom plate on the off switch's drain junction
alone: no DC path sets its voltage but the simulator's 10 Gohm shunt (and, on silicon, junction
leakage), so the plate keeps the voltage it started with for tens of microseconds, and the
junction's capacitance, in series with the MIM, depends on it. The two starts leave the plates at
different voltages, so the same band and VCTRL give frequencies some 1 % apart.

## Fix (in the bench) and what remains (in the cell)
The loop bench now starts the way the tuning runs do: zero node voltages (uic) but VCTRL and NZ,
which .ic puts at the lock voltage, and EN rising at 0.5 ns. The model and the transistors then
start from one frequency. On silicon the plates drift with leakage after a band change, which the
loop tracks as a slow frequency drift of about 1 %, inside one band step (2 to 9 %); tying each
off plate to a rail (a pull-up on the bottom plate while its bit is low) would define it, at the
cost of a switch a unit and a new tuning table. That change is not made yet.
