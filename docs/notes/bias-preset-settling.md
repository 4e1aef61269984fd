# Bias and filter: the control-voltage preset settled slowly

Cells: pll_bias (analog/pll_bias.spice) and pll_lpf (analog/pll_lpf.spice). Figures are from the
schematic, in a scratch transient of pll_bias + pll_lpf + pll_vco (running at code 16, so VCTRL
carries the oscillator's real gate load), OUT into 10 fF. The deck includes the sign-off tool's
header from a `signoff sim signoff/metxpll.toml ring --corner tt` run folder, with its temperature,
supply and corner library lines edited for ss (1.71 V, 85 C), ff (1.89 V, -40 C) and ss at -40 C;
20 ps maximum step. Every node starts at the EN-low operating point (VCTRL = NZ = 0 V); EN rises at
1 ns with PRE high from the start; PRE falls at 5 us through 1 kohm with a 150 ps edge.

## Symptom
After a cold start the loop could not reach N = 22 within 4 us at ss and -40 C: VCTRL was still
far below the preset. With the same deck at tt, VCTRL was still 339 mV and 168 mV below VPRE 1 us
and 2 us after EN rose, and was still moving 15 mV/us after 5 us.

## Cause
VPRE came from a resistive divider (2 x 150 kohm: 75 kohm source resistance, 5.9 uA) and reached
VCTRL through a minimum standard nfet switch (0.42/0.15), whose source sits near VDD/2: its gate
drive VDD - VPRE is about 0.86 V at ss against a threshold of about 0.8 V with body effect. DC
operating points gave the switch 15 kohm on at tt, 32 kohm at ss and 65 kohm at ss -40 C. With
the filter's 12.8 pF the time constant was about 1.4 us at tt (measured from the 1 and 2 us
errors), and 5 mV from a start at 0 V takes about five of them.
A divider stiff enough by itself (about 5 kohm) would draw about 90 uA.

## Fix
- pll_bias: VPRE is now the source of an nfet follower (nfet_01v8_lvt 4 x 8/0.5) biased at 13 uA by
  a mirror, its gate set by a replica chain (VDD - R1 - diode - R2 - diode - VSS, 3.4 uA) that
  puts VPRE at VDD/2: 0.892 / 0.845 / 0.938 / 0.834 V at tt / ss / ff / ss -40 C (the divider
  gave 0.889 / 0.844 / 0.934 / 0.843 V). Output resistance 2.6 / 3.5 / 1.9 / 3.2 kohm (op runs).
  EN low: VPRE held at VSS, cell current 3.8 nA at tt (3.6 nA before).
- pll_lpf: the preset switch is nfet_01v8_lvt 6/0.15: 0.49 / 0.93 / 0.26 / 0.86 kohm on.
  R, C1, C2 and the ports are unchanged.

With the fix, time from EN rising until VCTRL stays within 5 mV (1 mV) of its final value, and
the supply current of pll_bias (EN high):

| corner        | 5 mV    | 1 mV    | pll_bias current | before |
|---------------|---------|---------|------------------|--------|
| tt 1.8V 25C   | 1.01 us | 1.60 us | 42.2 uA          | 30.4 uA |
| ss 1.71V 85C  | 1.42 us | 2.21 us | 34.0 uA          | 24.4 uA |
| ff 1.89V -40C | 0.70 us | 1.14 us | 52.9 uA          | 38.2 uA |
| ss 1.71V -40C | 1.31 us | 2.07 us | 31.8 uA          | 25.3 uA |

The extra current is 11.8 uA at tt (21 uW, 1.5 % of the loop's 1.45 mW), 9.5 uA at ss, 14.7 uA
at ff. The tail that remains is the filter itself: NZ follows VCTRL through R with R C1 = 0.31 us
at tt (about 0.45 us at ss), and VCTRL's error is that current times VPRE's and the switch's
resistance; a stiffer VPRE would buy little (a follower at 4/3 of the current, 3.8 kohm with the
switch at ss, gave 1.32 us at ss; at 3/4 of it, 6.8 kohm, 1.56 us at ss -40 C).

When PRE falls, the switch's charge lands on C2 first and then spreads over C1 + C2: VCTRL moves
by -3.9 / -3.1 / -4.9 / -2.8 mV within the first 20 ns and, 200 ns later, by -0.32 / -0.28 / -0.41 /
-0.24 mV at tt / ss / ff / ss -40 C. That later figure agrees within 0.01 mV with the charge
left after C2 and C1 share it (VCTRL and NZ were settled), so it is the switch's own charge. (The
divider and minimum switch gave -0.01 mV of such charge at tt, but its VCTRL was not settled
when PRE fell: NZ lagged VCTRL and the step read -4.7 mV.)

PRE raised with VCTRL = NZ = 1.5 V and EN high (tt): VCTRL within 5 mV of VPRE 0.99 us later (the
mirror sinks 13 uA until the follower takes over).
