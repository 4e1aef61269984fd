"""loop bench: the whole metxpll loop on transistors reaches and holds lock after a phase step.

Every analog block is its transistor cell (pll_core, from the leaf cells that the sign-off tool
supplies); no logic acts during the run: EN is high, the divider setting P and the band code are
tied to their preset values, and PRE is released once. The run, at one corner:

1. Band preset. The band that the logic's binary search would choose: a five-step successive
   approximation over B4..B0, each step a short transient of pll_core with PRE high (VCTRL held at
   the preset voltage VPRE) and the reference silent, keeping a bit while the oscillator is still
   faster than N x 50 MHz; then of that band and the next slower one, the one whose frequency at
   VPRE lies nearer the target is the preset band.
2. Preset run. pll_core with that code, PRE high and REF silent, until the divider gives settled
   feedback edges; it tells when the feedback edges fall.
3. Main run. Identical up to the release, so the feedback edges fall where the preset run saw
   them. One extra reference edge 2 ns after a feedback edge t_f0 clears the detector's pending
   down state; PRE falls 8 ns later; the periodic 50 MHz reference then starts 0.5 ns (STEP) before
   the next feedback edge t_f1: the loop starts from the preset band and control voltage with
   the reference leading by the phase step, and runs a fixed count of reference cycles.
   REF comes from a source with 150 ps edges through 1 kohm; OUTP and OUTN each drive 40 fF.

Prints (loop run, transistors):
  locked          1 when over the last 50 reference cycles the reference-to-feedback phase error
                  stays within a 20 ps band (max - min), else 0
  lock_spread_ps  that max - min
  phase_error_ps  mean phase error over those cycles (positive: feedback lags)
  settle_us       time from the start of the periodic reference to the last cycle whose error
                  lies outside final +- 10 ps
  spur_dbc        reference spur of the differential output, from its edge times (last 50 cycles)
  duty_pct        duty cycle of OUTP - OUTN (last 50 cycles)
  power_mw        mean supply power over the last 50 cycles, everything included
  band            the preset band code;  f_out_mhz  output frequency in lock;  vctrl_v  control
                  voltage at the end
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pllmeas  # noqa: E402
import spicerun  # noqa: E402

F_REF = 50e6
PERIOD = 1 / F_REF
EDGE = 150e-12
N = 20                   # divider N = 16 + P: P = 4
STEP = 0.5e-9            # reference phase step at the release: the reference leads by this much
CYCLES = 200             # reference cycles of the main run after the release: settling took up to
                         # 2.4 us (tt, ss) and lock is judged over the last 50 cycles (1 us)
HOLD = 50                # cycles over which lock, spur, duty and power are judged
BAND = 20e-12            # lock band (max - min of the phase error)
SEARCH_NS = 40           # length of one band-search transient
PRESET_NS = 160          # length of the preset run
MAXSTEP = "10p"          # 100 time steps a 1 GHz cycle (with 20 ps, trap stalled at a reference edge: design note)


def p_bits(n):
    p = n - 16
    if not 0 <= p <= 15:
        raise spicerun.BenchError(f"N = {n} is outside 16..31")
    return [(p >> bit) & 1 for bit in (3, 2, 1, 0)]


def core_deck(env, title, code, ref_pwl, pre_pwl, stop, save):
    vdd = env["vdd"]
    bits = [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    band = "\n".join(f"VB{4 - i} b{4 - i} 0 {vdd * b}" for i, b in enumerate(bits))
    pset = "\n".join(f"VP{3 - i} p{3 - i} 0 {vdd * b}" for i, b in enumerate(p_bits(N)))
    return f"""{title}
{spicerun.includes(env, parents=("pll_div", "pll_core"))}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VPRE pre 0 pwl({pre_pwl})
VREF refs 0 pwl({ref_pwl})
RREF refs ref 1k
{band}
{pset}
Xcore ref en pre b4 b3 b2 b1 b0 p3 p2 p1 p0 fb outp outn vdd 0 pll_core
* the serializer's load
CLP outp 0 40f
CLN outn 0 40f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits: with 8, two time points a few fs apart print as one
set numdgt=15
tran 5p {stop:.6e} 0 {MAXSTEP}
wrdata {save} {' '.join(SAVED)}
quit
.endc
.end
"""


SAVED = ["v(ref)", "v(fb)", "v(outp)", "v(outn)", "i(vdd)", "v(xcore.vctrl)", "v(xcore.vco)"]


def clock_pwl(edges, vdd):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def simulate(env, name, code, ref_edges, pre_fall, stop):
    vdd = env["vdd"]
    ref = clock_pwl(ref_edges, vdd) if ref_edges else "0 0"
    pre = f"0 {vdd} {pre_fall:.6e} {vdd} {pre_fall + EDGE:.6e} 0" if pre_fall else f"0 {vdd}"
    save = env["dir"] / f"{name}.txt"
    spicerun.run(env, name, core_deck(env, f"loop: {name}", code, ref, pre, stop, save))
    return pllmeas.read_wrdata(save, SAVED)


def vco_frequency(env, name, code, stop_ns):
    wave = simulate(env, name, code, [], None, stop_ns * 1e-9)
    t, v = wave["time"], wave["v(xcore.vco)"]
    keep = t > stop_ns * 1e-9 / 2          # the second half: the ring has started and settled
    return pllmeas.frequency(t[keep], v[keep], env["vdd"] / 2, skip=1), wave


def band_search(env):
    """Five-step successive approximation, as the logic's search: keep a bit while still fast.

    It ends on the slowest band still at or above the target at VPRE; the band one code slower
    (below the target) is then run too, and the one nearer the target is the preset band.
    """
    target = N * F_REF
    code = 0
    seen = {}
    for bit in (4, 3, 2, 1, 0):
        trial = code | (1 << bit)
        seen[trial], _ = vco_frequency(env, f"search_b{trial}", trial, SEARCH_NS)
        print(f"search: band {trial} runs at {seen[trial] / 1e6:.1f} MHz at VPRE", file=sys.stderr)
        if seen[trial] >= target:
            code = trial
    for candidate in (code, code + 1):
        if candidate not in seen and candidate <= 31:
            seen[candidate], _ = vco_frequency(env, f"search_b{candidate}", candidate, SEARCH_NS)
            print(f"search: band {candidate} runs at {seen[candidate] / 1e6:.1f} MHz at VPRE",
                  file=sys.stderr)
    candidates = [c for c in (code, code + 1) if c in seen]
    return min(candidates, key=lambda c: abs(seen[c] - target))


def main():
    env = spicerun.environment()
    vdd = env["vdd"]
    code = band_search(env)
    f_pre, wave = vco_frequency(env, "preset", code, PRESET_NS)
    fb = pllmeas.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > PRESET_NS * 1e-9 / 3]
    if len(fb) < 2:
        raise spicerun.BenchError("the preset run gave fewer than two settled feedback edges")
    t_f0, t_f1 = fb[-2], fb[-1]
    # The source's ramp starts EDGE/2 before its mid-swing: place the mid-swing points.
    start = t_f1 - STEP - EDGE / 2
    ref_edges = [t_f0 + 2e-9 - EDGE / 2] + [start + k * PERIOD for k in range(CYCLES + 1)]
    stop = start + CYCLES * PERIOD + 2e-9
    wave = simulate(env, "main", code, ref_edges, t_f0 + 10e-9, stop)
    t = wave["time"]
    refx = pllmeas.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fbx = pllmeas.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    refx = refx[refx > start]              # the periodic reference only
    fbx = fbx[fbx > start - PERIOD / 2]
    times, errors = pllmeas.phase_errors(refx, fbx, PERIOD)
    spread = pllmeas.lock_spread(errors, HOLD)
    settle = pllmeas.settle_time(times, errors, BAND, start + EDGE / 2, HOLD)
    t_hold = times[-HOLD]
    hold = t >= t_hold
    diff = wave["v(outp)"] - wave["v(outn)"]
    out_edges = pllmeas.crossings(t[hold], diff[hold], 0.0, "rise")
    spur = pllmeas.spur_dbc(out_edges, F_REF)
    duty = pllmeas.duty_pct(t[hold], diff[hold], 0.0)
    t_end = t[-1]
    energy = pllmeas.integrate(t, -wave["i(vdd)"] * vdd, t_hold, t_end)
    power = energy / (t_end - t_hold)
    f_out = (len(out_edges) - 1) / (out_edges[-1] - out_edges[0])
    print(f"band = {code}")
    print(f"f_preset_mhz = {f_pre / 1e6:.2f}")
    print(f"locked = {1 if spread <= BAND else 0}")
    print(f"lock_spread_ps = {spread * 1e12:.2f}")
    print(f"phase_error_ps = {float(np.mean(errors[-HOLD:])) * 1e12:.2f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"duty_pct = {duty:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"f_out_mhz = {f_out / 1e6:.2f}")
    print(f"vctrl_v = {float(wave['v(xcore.vctrl)'][-1]):.4f}")
    np.savetxt(env["dir"] / "phase_error.csv", np.column_stack([times - start, errors]),
               delimiter=",", header="t_s,phase_error_s", comments="")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
