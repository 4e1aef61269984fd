# Band search: the pump pulls VCTRL off the preset (logic and model, not fixed in the logic)

**Symptom.** In the model's cold start (typed tt parameters, tests/cases/model_params_tt.txt) the
band search ends on a slower code than a preset held at VPRE would give, and the loop locks with
VCTRL well above VPRE: N = 16 / 19 / 22 give codes 21 / 13 / 11 and lock at 1.08 / 0.93 / 1.00 V,
where the highest code whose tuning at VPRE = 0.889 V still reaches N x 50 MHz is 18 / 12 / 9.
Before the oscillator model was corrected (see below) the same runs gave codes 22 / 16 / 11 with
VCTRL up to 1.18 V. Run: `iverilog -g2012 -s tb_coldstart -o SIM -f model/files.f
model/tb_coldstart.sv`, `vvp -n SIM +params=tests/cases/model_params_tt.txt +out=FILE +n=N`
(model, typed schematic figures, tt).

**Cause.** pll_core gives the detector the same EN as the oscillator, so the detector and the
charge-transfer pump run during the bias wait and the search, while PRE ties VCTRL to VPRE only
through r_pre (80 kohm: the bias block's 75 kohm source impedance and the preset switch). A
saturated packet every reference cycle is some 90 fC, 4.5 uA on average, about 0.36 V across
80 kohm: the pump pulls VCTRL toward lock by up to about 0.3 V during a search step. A trial code
that the pull brings to N x f_ref phase-locks and counts exactly W, so the search keeps its bit
(count >= W) and goes on to a slower code. The search therefore ends on the slowest code the pump
can still pull to the target. A scratch run with r_pre = 10 kohm gave codes 18 / 13 / 10 at
0.89 / 0.93 / 0.91 V.

**What was done.** Nothing in the logic can hold the pump during the search (it has no separate
enable). Every code the search ends on locks inside the specification's 0.3 to 1.5 V, so the
logic bench checks a usable band (the band reaches N x 50 MHz inside 0.3 to 1.5 V and VCTRL sits
there at the end) and prints the band a stiff preset would give beside the one found. A stiffer
preset (lower r_pre) brings the search back to within a code of the preset-ideal one.

**Fixed on the way (model).** The oscillator model kept the exponential coefficients of VCTRL's
course relative to an old anchor after each edge, so its phase was wrong whenever VCTRL moved
between events (249 ps off after 40 cycles in a phase-step run). It now takes them to the new
anchor at every edge, and the phase-step run agrees with an independent numerical integration
(scipy solve_ivp) to about 1 fs (tests/test_logic_model.py).
