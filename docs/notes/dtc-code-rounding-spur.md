# DTC code by rounding: a -28 dBc spur at the near-integer word

Symptom: in the fractional-N architecture script's corner table (`python3 budget/frac_arch.py
--markdown`, run of commit ad99b60), the DTC on REF after MASH 1-1 with its code
round(g (e + 1)) leaves a largest spur of -27.7 dBc at 28.6 kHz at every corner (word 20 + 2^-16,
DTC step 40 ps, 1 GHz) against the -40 dBc row; with no INL at all, -27.8 dBc; at a 20.5 ps step,
-34.4 dBc. The jitter stays within 15 ps (12.45..13.16 ps RSS).

Cause: at a near-integer word the first residue r1 ramps slowly and the phase error e_k takes only
the two values -r1 and 1 - r1. Rounding g (e + 1) to whole codes leaves an error that is a sawtooth
in r1 of one step peak to peak, repeating g times over r1's ramp (25 at 40 ps and 1 GHz: 25 x
1.14 kHz = 28.6 kHz, inside the loop's band). Its fundamental, step / pi, is a spur of
20 log10(f0 x step) dBc: -28 dBc at 40 ps and 1 GHz. The modulator's LSB dither does not reach it
(it moves r1, not the rounding).

Fix (in the script, for pll_ctrl to adopt): the code from floor(g (e + 1) + u), u a uniform random
fraction of one code each cycle (an LFSR), or from a first-order error-feedback requantizer of
g (e + 1) with the same dither. Same run: largest spur -54.2..-54.6 dBc (dithered) and
-56.8..-57.3 dBc (requantized) at the five corners, RSS 8.20..9.63 ps and 6.69..7.80 ps. The
requantized code moves up to 1.5 codes either way, so the DTC must hold 2 g + 4 codes.

## In pll_ctrl_frac
The code stage is now a dithered first-order requantizer: code_k = floor(v_k + rq_{k-1} + u_k),
v_k = g (e_k + 1) in 2^-10 of a code, rq_k = v_k + rq_{k-1} - code_k the fraction carried, u_k =
1/2 + (-60..+60)/1024 from four bits of the modulator's LFSR, saturated to 0..127 with rq cleared
there (the block's header). The code's mean over any W edges is v's within 1.12 / W and each code
is within 1 + 120/1024 of its v (2 g + 3 codes of range: 95 at g = 46). Logic bench, case
frac_pair (`signoff sim signoff/metxpll.toml logic --corner tt`, ideal oscillator and DTC at 25 ps,
g held): the code's mean against v's over 32 windows of 256 edges within 0.0027 / 0.0041 / 0.0029
code at 20.25 / 21.9 / 20 + 2^-16 (check 1/64); |code - v| up to 0.77 / 1.04 / 1.02; FB - DREF
spread 37.3 / 50.3 / 50.0 ps against the requantizer's 2 + 240/1024 steps (55.9 ps; with rounding
the check was one step, 25 ps). The spur itself is the model bench's to measure (not rerun here).
