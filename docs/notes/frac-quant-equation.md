# The fractional-N quantization jitter: the equation against the model's run

The budget's equation (budget/fracquant.py: the DTC's rounding, D / sqrt(12) white, and the gain
error's residue of the MASH 1-1 error, both through the closed loop at the word's lock point) and
the model's noiseless run (the phase error of the oscillator against the ideal clock of the
commanded words, 10 kHz..25 MHz), at tt in `signoff sim signoff/metxpll.toml model --corner tt` on
6b3da89 (the DTC's step 35.4 to 35.5 ps, measured on its schematic; g the calibrated gain over
the record):

| word | model ps | equation ps | gain error (eq.'s eps) | the model's largest line |
|---|---|---|---|---|
| 20 + 2^-16 | 35.82 | 32.89 | +41.9 % (g not calibrated) | 30.5 kHz |
| 20.25 | 0.55 | 5.15 | +1.4 % | 6.25 MHz |
| 20.5 | 1.52 | 5.53 | +2.7 % | 12.5 MHz |
| 21.9 | 5.07 | 5.28 | +2.3 % | 4.97 MHz |
| 16.0, spread | 6.89 | 5.06 | +0.7 % | 30.5 kHz |
| 22.0, spread | 6.69 | 5.06 | +0.9 % | 30.5 kHz |

Where they agree: at 21.9 (4 % apart) and at the near-integer word (9 % apart), where the
modulator's error moves over its range and the DTC's rounding is close to uniform and white, and
where a large gain error makes the residue of the MASH error the whole figure.

Why not at 1/4 and 1/2: the equation takes the DTC's rounding as white noise, uniform over one step
(35.5 / sqrt(12) = 10.2 ps at the detector). At 20.25 and 20.5 the modulator's error (with the LSB
dither) repeats every 4 and 2 cycles within a few LSB, so each DTC code's rounding error is one of a
few fixed values: lines at 6.25 and 12.5 MHz (the model's largest, there), where the closed loop
passes little, in place of noise spread down to 10 kHz. The model's 0.55 and 1.52 ps are those
lines and the pump's response to them.

Why not with the spread spectrum: the model's figure holds the loop's tracking of the triangle
(a square wave of the triangle's period in the phase error, against the ideal clock of the
commanded words), which is no quantization; the equation has none of it.

Not in the equation either: the DTC's unequal steps (the model reads the measured table) and the
calibration's own steps of g, which move the mean DTC delay by g x step for each code of g (a
slow wander of the phase at the band's low end; design note on the fractional runs' lock point).
