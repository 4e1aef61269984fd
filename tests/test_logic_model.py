"""Tests of the real-number model (model/): the parameter reader and the phase-step run.

The phase-step run (model/tb_step.sv) is checked against an independent re-simulation written
here: the filter's differential equations and the oscillator's phase integrated numerically
(scipy solve_ivp, DOP853, rtol 1e-12), the detector and pump as events, from the same parameter
file. The model claims its phase error right to about 1 ps; the two agree to about 1 fs.
"""

import os
import subprocess

import numpy as np
import pytest
from scipy.integrate import solve_ivp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")


def _compile(tmp_path, top, extra):
    sim = str(tmp_path / (top + ".vvp"))
    r = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", sim, "-f", "model/files.f"] + extra,
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return sim


def _read_params(path):
    p, vco, cpq = {}, {}, []
    for line in open(path):
        t = line.split()
        if not t or t[0].startswith("#"):
            continue
        if t[0] == "lpf_rc":
            p[f"lpf_rc{t[1]}"] = tuple(map(float, t[2:]))
        elif t[0] == "vco_f":
            a = list(map(float, t[3:]))
            vco[int(t[1])] = (np.array(a[0::2]), np.array(a[1::2]))
        elif t[0] == "cp_q":
            a = list(map(float, t[3:]))
            cpq.append((float(t[1]), np.array(a[0::2]), np.array(a[1::2])))
        else:
            p[t[0]] = float(t[1])
    cpq.sort(key=lambda c: c[0])
    return p, vco, cpq


def _reference_fb_edges(band, n, trim, v2, v1, tref0, tfb0, cycles, trel=None, params=PARAMS,
                        thold=None, dref=0.0, enable_at_release=False):
    """FB edge times of the loop, integrated here. With trel: PRE high (VCTRL tied to vpre through
    r_pre) and the filter at trim code 0 until trel, then PRE low and the filter at trim. With
    thold too (thold < trel): the divider hold, HOLD high from thold to trel: the divider stops
    at its first FB edge after thold, and at trel it restarts with the oscillator's first rising
    edge restart_setup or more after trel (the whole cycle of phase after trel + restart_setup),
    its N-th edge giving the next FB edge div_delay later. The detector (pll_pden's enable) is
    held reset from thold, its pending state dropped, and runs again from the first fall of its
    reference after trel (or at trel itself with enable_at_release: a detector released by HOLD's
    fall alone). dref: the detector's reference is REF delayed by this much (the DTC at code 0)."""
    p, vco, cpq = _read_params(params)
    vdd = p["vdd"]
    r_run, c1_run, c2_run = p[f"lpf_rc{trim}"]
    r0, c10, c20 = p["lpf_rc0"]
    t_sw = trel if trel is not None else -1.0

    def filt(t):
        """(R, C1, C2, preset on) of the filter at time t."""
        return (r0, c10, c20, True) if t < t_sw else (r_run, c1_run, c2_run, False)
    cs_up = max(max(q) / (vdd - vc) for vc, d, q in cpq)      # the largest packets (pll_params)
    cs_dn = max(max(-q) / vc for vc, d, q in cpq)

    def charge(d, vc):
        q = np.interp(vc, [c[0] for c in cpq], [np.interp(d, c[1], c[2]) for c in cpq])
        return min(q, cs_up * (vdd - vc)) if q > 0 else max(q, -cs_dn * vc)

    def rhs_of(preset):
        r, c1, c2, pre = filt(0.0) if preset else filt(t_sw + 1.0)

        def rhs(t, y):
            i = (y[0] - y[1]) / r
            ipre = (y[0] - p["vpre"]) / p["r_pre"] if pre else 0.0
            return [(-i - ipre) / c2, i / c1, np.interp(y[0], *vco[band])]
        return rhs

    def pieces(t0, t1):
        """[(a, b, rhs)] of t0..t1, cut at the release."""
        if t0 < t_sw < t1:
            return [(t0, t_sw, rhs_of(True)), (t_sw, t1, rhs_of(False))]
        return [(t0, t1, rhs_of(t0 < t_sw))]

    def advance(t0, t1, s):
        if t1 <= t0:
            return s
        for a, b, rhs in pieces(t0, t1):
            s = solve_ivp(rhs, [a, b], s, rtol=1e-12, atol=1e-16, method="DOP853").y[:, -1]
        return s

    def crossing(t0, s, target):
        def ev(tt, yy):
            return yy[2] - target
        ev.terminal = True
        for a, b, rhs in pieces(t0, t0 + 1e-6):
            sol = solve_ivp(rhs, [a, b], s, rtol=1e-12, atol=1e-16, method="DOP853", events=ev)
            if sol.t_events[0].size:
                return sol.t_events[0][0]
            s = sol.y[:, -1]
        raise AssertionError("no oscillator edge within 1 us")

    period = 1 / p["fref"]
    # the detector is held from thold to t_on: the first fall of its reference after trel
    t_on = None
    if thold is not None:
        t_on = trel if enable_at_release else \
            tref0 + dref + period / 2 + period * np.ceil((trel - tref0 - dref - period / 2) / period)

    def detector_on(t):
        return t_on is None or not thold <= t < t_on
    s = advance(0.0, tfb0 - p["div_delay"], np.array([v2, v1, 0.0]))
    state, t = np.array([v2, v1, n - s[2]]), 0.0
    target, fb_due, ref_k = n, None, 0
    up = dn = False
    t_up = t_dn = 0.0
    stopped, held = False, thold is not None
    edges = []
    t_end = tref0 + (cycles - 0.5) * period
    while True:
        cand = [(tref0 + ref_k * period + dref, "ref")]
        if thold is not None and t < thold:
            cand.append((thold, "hold"))
        if stopped:
            cand.append((t_sw, "restart"))
        else:
            cand.append((crossing(t, state, target), "cross"))
        if fb_due is not None:
            cand.append((fb_due, "fb"))
        tn, kind = min(cand)
        if tn > t_end:
            return np.array(edges)
        state, t = advance(t, tn, state), tn
        if kind == "hold":
            up = dn = False                    # HOLD's rise resets the detector (pll_pden)
        elif kind == "cross":
            fb_due, state[2], target = t + p["div_delay"], target, target + n
        elif kind == "restart":
            stopped, held = False, False
            # the first rising edge restart_setup or more after the release is the divider's first
            late = advance(t, t + p["restart_setup"], state.copy())
            target = np.floor(late[2]) + n
        elif kind == "fb":
            fb_due = None
            edges.append(t)
            c2 = filt(t)[2]
            if not detector_on(t):
                pass
            elif up:
                state[0] += charge(t - t_up, state[0]) / c2
                up = False
            elif not dn:
                dn, t_dn = True, t
            if held and thold < t < t_sw:
                stopped, up, dn = True, False, False
        else:
            ref_k += 1
            c2 = filt(t)[2]
            if stopped or not detector_on(t):
                pass
            elif dn:
                state[0] += charge(t_dn - t, state[0]) / c2
                dn = False
            elif not up:
                up, t_up = True, t


def test_step_run_matches_numerical_integration(tmp_path):
    sim = _compile(tmp_path, "tb_step", ["model/tb_step.sv"])
    out = tmp_path / "step.txt"
    # VCTRL starts off C1's voltage (so it moves between events) and crosses the 0.9 V tuning
    # point; the filter at trim code 6, the rule's at tt (R, C1, C2 of its lpf_rc record)
    r = subprocess.run(["vvp", "-n", sim, "+params=" + PARAMS, "+out=" + str(out), "+band=12",
                        "+n=19", "+trim=6", "+v2=0.92", "+v1=0.85", "+step=0.5e-9", "+cycles=30"],
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0 and "MODEL_DONE" in r.stdout, r.stdout
    rows = [line.split() for line in out.read_text().splitlines()]
    assert len(rows) == 30
    t_fb = np.array([float(x[2]) for x in rows])
    err = np.array([float(x[3]) for x in rows])
    assert err[0] == pytest.approx(0.5e-9, abs=1e-15)          # the step as asked, FB lagging
    ref = _reference_fb_edges(12, 19, 6, 0.92, 0.85, 1e-9, 1.5e-9, 30)
    assert len(ref) == 30
    assert np.max(np.abs(t_fb - ref)) < 1e-13                  # 0.1 ps (agrees to about 1 fs)
    assert np.max(np.abs(err[1:] - err[:-1])) > 1e-10          # the step response is not flat
    # another code's R moves the response: the model reads the trim's own record
    far = _reference_fb_edges(12, 19, 7, 0.92, 0.85, 1e-9, 1.5e-9, 30)
    assert np.max(np.abs(far - ref)) > 1e-12


def test_preset_release_run_matches_numerical_integration(tmp_path):
    """+trel: PRE high and trim code 0 until the release, then PRE low at the rule's code 6; the
    oscillator starts 7.5 % fast at VPRE (band 11 at 0.8917 V, N = 20: the tt case)."""
    sim = _compile(tmp_path, "tb_step", ["model/tb_step.sv"])
    params = tmp_path / "params.txt"
    params.write_text("".join("tau_vpre 0\n" if line.startswith("tau_vpre ") else line
                              for line in open(PARAMS).read().splitlines(keepends=True)))
    vpre = _read_params(PARAMS)[0]["vpre"]
    out, fbs = tmp_path / "acq.txt", tmp_path / "fb.txt"
    args = ["vvp", "-n", sim, "+params=" + str(params), "+out=" + str(out), "+band=11", "+n=20",
            "+trim=6", f"+v2={vpre:.6f}", f"+v1={vpre:.6f}", "+tref0=1e-9", "+tfb0=1.5e-9",
            "+cycles=30"]
    r = subprocess.run(args + ["+trel=41.15e-9", "+fbs=" + str(fbs)], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0 and "MODEL_DONE" in r.stdout, r.stdout
    t_fb = np.array([float(x) for x in fbs.read_text().split()])
    ref = _reference_fb_edges(11, 20, 6, round(vpre, 6), round(vpre, 6), 1e-9, 1.5e-9, 30,
                              trel=41.15e-9, params=str(params))
    n = min(len(ref), len(t_fb))
    assert n >= 30 and abs(len(ref) - len(t_fb)) <= 1
    assert np.max(np.abs(t_fb[:n] - ref[:n])) < 1e-13
    # under the preset the ring runs at its VPRE frequency, 7.5 % fast: 18.6 ns a FB period
    assert np.diff(t_fb[:3]) == pytest.approx([20 / 1.0754e9] * 2, rel=2e-3)
    # the +out file's FB column holds edges of the +fbs list
    col = [float(x.split()[2]) for x in out.read_text().splitlines() if x.split()[2] != "nan"]
    assert all(np.min(np.abs(t_fb - c)) < 1e-18 for c in col)
    # without the preset the same start runs another course
    plain = _reference_fb_edges(11, 20, 6, round(vpre, 6), round(vpre, 6), 1e-9, 1.5e-9, 30)
    m = min(len(plain), n)
    assert np.max(np.abs(plain[:m] - ref[:m])) > 1e-11
    # the preset needs VPRE settled (tau_vpre 0), and a positive release time
    for extra, pfile in ((["+trel=41.15e-9"], PARAMS), (["+trel=0"], str(params))):
        bad = [a if not a.startswith("+params=") else "+params=" + pfile for a in args]
        r = subprocess.run(bad + extra, cwd=tmp_path, capture_output=True, text=True)
        assert r.returncode != 0 and "MODEL_ERROR" in r.stdout


def test_preset_release_through_the_hold_matches_numerical_integration(tmp_path):
    """+thold: the release of the run above through the divider hold, HOLD high two reference
    periods before the release (as pll_ctrl_seq's HOLD): the divider stops at the first FB edge
    after thold and restarts with the oscillator's next cycle at the release, so the first FB edge
    after it comes N oscillator periods later (band 11 at VPRE, N = 20, 7.5 % fast: 18.6 ns, less
    the part of a period to the next oscillator edge, plus div_delay), where without the hold it
    comes wherever the divider's count left it."""
    sim = _compile(tmp_path, "tb_step", ["model/tb_step.sv"])
    params = tmp_path / "params.txt"
    params.write_text("".join("tau_vpre 0\n" if line.startswith("tau_vpre ") else line
                              for line in open(PARAMS).read().splitlines(keepends=True)))
    p, vco, _ = _read_params(PARAMS)
    vpre, dd = p["vpre"], p["div_delay"]
    trel, thold, period = 61.15e-9, 21.15e-9, 1 / p["fref"]
    out, fbs = tmp_path / "acq.txt", tmp_path / "fb.txt"
    args = ["vvp", "-n", sim, "+params=" + str(params), "+out=" + str(out), "+band=11", "+n=20",
            "+trim=6", f"+v2={vpre:.6f}", f"+v1={vpre:.6f}", "+tref0=1e-9", "+tfb0=1.5e-9",
            "+cycles=30", f"+trel={trel:.6e}"]
    r = subprocess.run(args + [f"+thold={thold:.6e}", "+fbs=" + str(fbs)], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0 and "MODEL_DONE" in r.stdout, r.stdout
    t_fb = np.array([float(x) for x in fbs.read_text().split()])
    ref = _reference_fb_edges(11, 20, 6, round(vpre, 6), round(vpre, 6), 1e-9, 1.5e-9, 30,
                              trel=trel, params=str(params), thold=thold)
    m = min(len(ref), len(t_fb))
    assert m >= 28 and abs(len(ref) - len(t_fb)) <= 1
    assert np.max(np.abs(t_fb[:m] - ref[:m])) < 1e-13
    # one FB edge while HOLD is high (the one that stops the divider), none after it to the release
    assert np.sum((t_fb > thold) & (t_fb < trel)) == 1
    f = np.interp(round(vpre, 6), *vco[11])
    t_osc, e, first = 1 / f, f / (20 * p["fref"]) - 1, t_fb[t_fb > trel][0] - trel
    assert 0.07 < e < 0.08
    setup = p["restart_setup"]
    assert 20 * t_osc - t_osc + dd + setup <= first < 20 * t_osc + dd + setup
    assert (1 - abs(e)) * period - t_osc <= first <= (1 + abs(e)) * period + t_osc
    # without the hold the first FB edge after the release comes elsewhere
    r = subprocess.run(args + ["+fbs=" + str(fbs)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0 and "MODEL_DONE" in r.stdout, r.stdout
    free = np.array([float(x) for x in fbs.read_text().split()])
    assert abs((free[free > trel][0] - trel) - first) > 1e-9
    # the hold needs a release after it
    no_release = [x for x in args if not x.startswith("+trel=")]
    for bad in (no_release + [f"+thold={thold:.6e}"], args + ["+thold=0"],
                args + [f"+thold={trel + 1e-9:.6e}"]):
        r = subprocess.run(bad, cwd=tmp_path, capture_output=True, text=True)
        assert r.returncode != 0 and "MODEL_ERROR" in r.stdout


def test_step_run_needs_a_trim(tmp_path):
    sim = _compile(tmp_path, "tb_step", ["model/tb_step.sv"])
    for extra in ([], ["+trim=8"]):
        r = subprocess.run(["vvp", "-n", sim, "+params=" + PARAMS, "+out=" + str(tmp_path / "o"),
                            "+band=12", "+n=19", "+v2=0.9", "+step=0.5e-9", "+cycles=3"] + extra,
                           cwd=tmp_path, capture_output=True, text=True)
        assert r.returncode != 0 and "MODEL_ERROR" in r.stdout


def _run_reader(tmp_path, text):
    src = tmp_path / "reader_tb.sv"
    src.write_text("module reader_tb; import pll_params::*;\n"
                   "initial begin load_plusarg(); $display(\"READ_OK %g\", vpre); end endmodule\n")
    sim = str(tmp_path / "reader.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-s", "reader_tb", "-o", sim,
                        os.path.join(ROOT, "model", "pll_params.sv"), str(src)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    pf = tmp_path / "p.txt"
    if text is not None:
        pf.write_text(text)
    return subprocess.run(["vvp", "-n", sim, "+params=" + str(pf)], capture_output=True, text=True)


GOOD = open(PARAMS).read()
VPRE = next(line for line in GOOD.splitlines() if line.startswith("vpre "))
VPRE_LO = next(line for line in GOOD.splitlines() if line.startswith("vpre_lo "))
LPF3 = next(line for line in GOOD.splitlines() if line.startswith("lpf_rc 3 "))
V31 = next(line for line in GOOD.splitlines() if line.startswith("vco_f 31 "))
D64 = next(line for line in GOOD.splitlines() if line.startswith("dtc_delay 64 "))
DOFF = next(line for line in GOOD.splitlines() if line.startswith("dtc_early_offset "))


def _swapped(line):
    """A vco_f record with its first two control voltages swapped (not ascending)."""
    w = line.split()
    w[3], w[5] = w[5], w[3]
    return " ".join(w)


def test_reader_reads_the_file(tmp_path):
    r = _run_reader(tmp_path, GOOD)
    assert r.returncode == 0 and f"READ_OK {float(VPRE.split()[1]):.4g}" in r.stdout


def test_reader_reads_the_dtc_records(tmp_path):
    """dtc_delay by code (not by line order) and the sampler's offset, a negative one too."""
    text = GOOD.replace(D64, "dtc_delay 64 2.5e-09").replace(DOFF, "dtc_early_offset -7e-12")
    src = tmp_path / "dtc_tb.sv"
    src.write_text("module dtc_tb; import pll_params::*;\n"
                   "initial begin load_plusarg(); $display(\"DTC %g %g %g %g\", dtc_delay[0], "
                   "dtc_delay[64], dtc_delay[127], dtc_early_offset); end endmodule\n")
    sim = str(tmp_path / "dtc.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-s", "dtc_tb", "-o", sim,
                        os.path.join(ROOT, "model", "pll_params.sv"), str(src)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    pf = tmp_path / "p.txt"
    pf.write_text(text)
    r = subprocess.run(["vvp", "-n", sim, "+params=" + str(pf)], capture_output=True, text=True)
    d0 = float(next(ln for ln in GOOD.splitlines() if ln.startswith("dtc_delay 0 ")).split()[2])
    d127 = float(next(ln for ln in GOOD.splitlines() if ln.startswith("dtc_delay 127 ")).split()[2])
    got = [float(x) for x in r.stdout.split("DTC ")[1].split()[:4]]
    assert got == pytest.approx([d0, 2.5e-9, d127, -7e-12], rel=1e-5)


@pytest.mark.parametrize("bad", [
    None,                                                   # missing file
    GOOD.replace(VPRE + "\n", ""),                          # missing key
    GOOD.replace(VPRE, VPRE + "x"),                         # garbled number
    GOOD.replace(VPRE, VPRE.replace(".", "..")),            # garbled number
    GOOD.replace(VPRE, VPRE + " 1"),                        # extra field
    GOOD + "vprex 1\n",                                     # unknown key
    GOOD + "vpre 0.9\n",                                    # key twice
    GOOD.replace("vco_f 31 2 0.3", "vco_f 31 3 0.3"),       # point count wrong
    GOOD.replace(V31, _swapped(V31)),                       # not ascending
    GOOD.replace(LPF3 + "\n", ""),                          # a trim code's filter missing
    GOOD + LPF3 + "\n",                                     # a trim code twice
    GOOD.replace(LPF3, LPF3.replace("lpf_rc 3 ", "lpf_rc 9 ")),   # a code out of 0..7
    GOOD.replace(LPF3, " ".join(LPF3.split()[:4])),         # a field missing
    GOOD + "lpf_r 18000\n",                                 # the untrimmed key: unknown now
    GOOD.replace(VPRE_LO + "\n", ""),                       # the preset step's VPRE missing
    GOOD.replace(VPRE_LO, "vpre_lo " + VPRE.split()[1]),    # VPRE_LO not below VPRE
    GOOD + VPRE_LO + "\n",                                  # given twice
    GOOD.replace(D64 + "\n", ""),                           # a DTC code's delay missing
    GOOD + D64 + "\n",                                      # a DTC code twice
    GOOD.replace(D64, D64.replace("dtc_delay 64 ", "dtc_delay 128 ")),   # a code out of 0..127
    GOOD.replace(D64, "dtc_delay 64 -1e-12"),               # a negative delay
    GOOD.replace(D64, D64 + " 1"),                          # an extra field
    GOOD.replace(DOFF + "\n", ""),                          # the sampler's offset missing
    GOOD + DOFF + "\n",                                     # given twice
])
def test_reader_rejects(tmp_path, bad):
    r = _run_reader(tmp_path, bad)
    assert r.returncode != 0
    assert "MODEL_ERROR" in r.stdout
    assert "READ_OK" not in r.stdout


def test_vco_phase_over_tuning_points(tmp_path):
    """pll_traj::vco_phase, which halves a stretch until each half lies on one tuning piece, equals
    the integral of f(VCTRL(t)) taken numerically, on courses that cross several tuning points
    (rising, falling, and one that turns back)."""
    from scipy.integrate import quad
    from scipy.optimize import brentq
    courses = [  # band, t1, c0, c1, l1, c2, l2, c3, l3
        (12, 10e-9, 1.2, -0.6, -2e8, 0.05, -1e9, 0.0, 0.0),
        (12, 8e-9, 0.5, 0.7, -1.5e8, 0.0, 0.0, 0.0, 0.0),
        (13, 12e-9, 1.0, 0.45, -3e8, -0.5, -1e8, 0.02, -2e9),
    ]
    src = tmp_path / "phase_tb.sv"
    calls = "\n".join(
        f'    $display("PHASE {k} %.17e", vco_phase(0.0, {c[1]!r}, {c[0]}, 1.0, 0.0, {c[2]!r}, '
        f'{c[3]!r}, {c[4]!r}, {c[5]!r}, {c[6]!r}, {c[7]!r}, {c[8]!r}, 0));'
        for k, c in enumerate(courses))
    src.write_text("module phase_tb; import pll_params::*; import pll_traj::*;\n"
                   f"initial begin load_plusarg();\n{calls}\n  end\nendmodule\n")
    sim = str(tmp_path / "phase.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-s", "phase_tb", "-o", sim,
                        os.path.join(ROOT, "model", "pll_params.sv"),
                        os.path.join(ROOT, "model", "pll_traj.sv"), str(src)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run(["vvp", "-n", sim, "+params=" + PARAMS], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout
    got = {int(w[1]): float(w[2]) for w in (line.split() for line in r.stdout.splitlines())
           if w and w[0] == "PHASE"}
    _, vco, _ = _read_params(PARAMS)
    for k, (band, t1, c0, c1, l1, c2, l2, c3, l3) in enumerate(courses):
        vc, f = vco[band]

        def v(t):
            return c0 + c1 * np.exp(l1 * t) + c2 * np.exp(l2 * t) + c3 * np.exp(l3 * t)

        # the integral split where VCTRL crosses a tuning point (f has a kink there)
        ts = np.linspace(0.0, t1, 20001)
        cuts = []
        for p in vc:
            for i in np.nonzero(np.diff(np.sign(v(ts) - p)))[0]:
                cuts.append(brentq(lambda t: v(t) - p, ts[i], ts[i + 1], xtol=1e-24))
        assert len(cuts) >= 2, f"course {k} crosses {len(cuts)} tuning points"
        edges = [0.0] + sorted(cuts) + [t1]
        want = sum(quad(lambda t: np.interp(v(t), vc, f), a, b, epsabs=0, epsrel=1e-13)[0]
                   for a, b in zip(edges[:-1], edges[1:]))
        assert got[k] == pytest.approx(want, rel=1e-12), k


def test_release_through_the_hold_and_the_dtc_skips_the_release_edge(tmp_path):
    """+thold with +dtc=1: HOLD falls 150 ps after the release's reference edge, whose DREF comes
    1 ns after it, after HOLD's fall. The detector's enable (pll_pden_model) is reset by HOLD's
    rise and set again on DREF's first fall after HOLD's fall, so that DREF edge is not paired and
    the first FB edge after the release pairs with the next one: the FB edges match the
    integration here with that enable, and not one whose detector runs again at HOLD's fall (which
    pairs the release edge's DREF with the first FB edge, a lag of nearly a period)."""
    sim = _compile(tmp_path, "tb_step", ["model/tb_step.sv"])
    d0 = 1.0e-9
    params = tmp_path / "params.txt"
    params.write_text("".join("tau_vpre 0\n" if line.startswith("tau_vpre ") else
                              f"dtc_delay 0 {d0:.6e}\n" if line.startswith("dtc_delay 0 ") else line
                              for line in open(PARAMS).read().splitlines(keepends=True)))
    vpre = _read_params(PARAMS)[0]["vpre"]
    trel, thold = 61.15e-9, 21.15e-9
    out, fbs = tmp_path / "acq.txt", tmp_path / "fb.txt"
    r = subprocess.run(["vvp", "-n", sim, "+params=" + str(params), "+out=" + str(out), "+band=11",
                        "+n=20", "+trim=6", f"+v2={vpre:.6f}", f"+v1={vpre:.6f}", "+tref0=1e-9",
                        "+tfb0=1.5e-9", "+cycles=12", f"+trel={trel:.6e}", f"+thold={thold:.6e}",
                        "+dtc=1", "+fbs=" + str(fbs)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0 and "MODEL_DONE" in r.stdout, r.stdout
    t_fb = np.array([float(x) for x in fbs.read_text().split()])
    kw = dict(trel=trel, params=str(params), thold=thold, dref=d0)
    ref = _reference_fb_edges(11, 20, 6, round(vpre, 6), round(vpre, 6), 1e-9, 1.5e-9, 12, **kw)
    m = min(len(ref), len(t_fb))
    assert m >= 10 and abs(len(ref) - len(t_fb)) <= 1
    assert np.max(np.abs(t_fb[:m] - ref[:m])) < 1e-13
    early = _reference_fb_edges(11, 20, 6, round(vpre, 6), round(vpre, 6), 1e-9, 1.5e-9, 12,
                                enable_at_release=True, **kw)
    k = min(m, len(early))
    assert np.max(np.abs(t_fb[:k] - early[:k])) > 1e-10


def test_hold_restart_waits_out_the_setup_window(tmp_path):
    """The hold cell's setup window (restart_setup): the release of the run above with the window
    0, half and 0.99 of an oscillator period. Each matches the integration here; with 0 the first
    FB edge comes (N - 1) T + div_delay to N T + div_delay after the release, and a window wide
    enough to cover the next rising edge (0.99 T) puts it one oscillator period later, in both
    orders of the two files. A missing, repeated or negative restart_setup stops the model."""
    sim = _compile(tmp_path, "tb_step", ["model/tb_step.sv"])
    p, vco, _ = _read_params(PARAMS)
    vpre, dd = p["vpre"], p["div_delay"]
    t_osc = 1 / np.interp(round(vpre, 6), *vco[11])
    trel, thold = 61.15e-9, 21.15e-9
    base = [line for line in open(PARAMS).read().splitlines(keepends=True)
            if not line.startswith(("tau_vpre ", "restart_setup "))] + ["tau_vpre 0\n"]

    def first_fb(setup, tag):
        params = tmp_path / f"params_{tag}.txt"
        params.write_text("".join(base) + f"restart_setup {setup:.9g}\n")
        out, fbs = tmp_path / f"acq_{tag}.txt", tmp_path / f"fb_{tag}.txt"
        args = ["vvp", "-n", sim, "+params=" + str(params), "+out=" + str(out), "+band=11",
                "+n=20", "+trim=6", f"+v2={vpre:.6f}", f"+v1={vpre:.6f}", "+tref0=1e-9",
                "+tfb0=1.5e-9", "+cycles=6", f"+trel={trel:.6e}", f"+thold={thold:.6e}",
                "+fbs=" + str(fbs)]
        r = subprocess.run(args, cwd=tmp_path, capture_output=True, text=True)
        assert r.returncode == 0 and "MODEL_DONE" in r.stdout, r.stdout
        t_fb = np.array([float(x) for x in fbs.read_text().split()])
        ref = _reference_fb_edges(11, 20, 6, round(vpre, 6), round(vpre, 6), 1e-9, 1.5e-9, 6,
                                  trel=trel, params=str(params), thold=thold)
        m = min(len(ref), len(t_fb))
        assert m >= 4 and np.max(np.abs(t_fb[:m] - ref[:m])) < 1e-13
        return t_fb[t_fb > trel][0] - trel, params

    wide, _ = first_fb(0.99 * t_osc, "wide")
    zero, params = first_fb(0.0, "zero")
    half, _ = first_fb(0.5 * t_osc, "half")
    assert 19 * t_osc + dd <= zero < 20 * t_osc + dd
    assert abs(wide - zero - t_osc) < 0.01 * t_osc
    assert min(abs(half - zero), abs(half - wide)) < 1e-12
    text = params.read_text()
    for bad in (text.replace("restart_setup 0\n", ""), text + "restart_setup 0\n",
                text.replace("restart_setup 0\n", "restart_setup -1e-10\n"),
                text.replace("restart_setup 0\n", "restart_setup 1e-10x\n")):
        params.write_text(bad)
        r = subprocess.run(["vvp", "-n", sim, "+params=" + str(params), "+out=x.txt", "+band=11",
                            "+n=20", "+trim=6", f"+v2={vpre:.6f}", "+tref0=1e-9", "+tfb0=1.5e-9",
                            "+cycles=3"], cwd=tmp_path, capture_output=True, text=True)
        assert r.returncode != 0 and "MODEL_ERROR" in r.stdout


def _run_dtc(tmp_path, offset, fb_after_dref_ps):
    """pll_dtc_model at code 40 (the file's delay, the offset given): DREF's delay after REF (ns)
    and EARLY after a DREF edge with FB rising fb_after_dref_ps after it (negative: before)."""
    text = GOOD.replace(DOFF, f"dtc_early_offset {offset:g}")
    pf = tmp_path / "p.txt"
    pf.write_text(text)
    src = tmp_path / "dtcm_tb.sv"
    src.write_text(f"""`timescale 1ns / 1fs
module dtcm_tb; import pll_params::*;
  logic ref_clk = 0, fb = 0, dref, early; real t_ref, t_dref;
  pll_dtc_model u (.ref_clk(ref_clk), .code(7'd40), .en(1'b1), .fb(fb), .dref(dref), .early(early));
  always @(posedge dref) t_dref = $realtime;
  initial begin
    load_plusarg();
    #100 ref_clk = 1; t_ref = $realtime;
    #((dtc_delay[40] * 1e9) + {fb_after_dref_ps} * 1e-3) fb = 1;
    #1 fb = 0;
    #5;
    $display("DTCM %0.6f %0d", t_dref - t_ref, early);
    #(10 - 6 - (dtc_delay[40] * 1e9)) ref_clk = 0;
    $finish;
  end
endmodule
""")
    sim = str(tmp_path / "dtcm.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-s", "dtcm_tb", "-o", sim,
                        os.path.join(ROOT, "model", "pll_params.sv"),
                        os.path.join(ROOT, "model", "pll_dtc_model.sv"), str(src)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run(["vvp", "-n", sim, "+params=" + str(pf)], capture_output=True, text=True)
    w = r.stdout.split("DTCM ")[1].split()
    return float(w[0]), int(w[1])


def test_dtc_model_delay_and_sampler(tmp_path):
    d40 = float(next(ln for ln in GOOD.splitlines() if ln.startswith("dtc_delay 40 ")).split()[2])
    delay, early = _run_dtc(tmp_path, 0.0, -30)            # FB 30 ps before DREF: early
    assert delay == pytest.approx(d40 * 1e9, abs=1e-6) and early == 1
    assert _run_dtc(tmp_path, 0.0, 30)[1] == 0              # FB 30 ps after DREF: late
    assert _run_dtc(tmp_path, 50e-12, -30)[1] == 0          # not 50 ps before: late
    assert _run_dtc(tmp_path, -50e-12, 30)[1] == 1          # a negative offset: up to 50 ps after
    assert _run_dtc(tmp_path, -50e-12, 70)[1] == 0


def test_step_run_through_the_dtc_delays_the_detectors_reference(tmp_path):
    """+dtc=1: the detector sees the reference through pll_dtc_model at code 0, dtc_delay[0] later.
    Its FB edges are those of a run without the DTC whose reference starts dtc_delay[0] later (not
    earlier), and its +out lines keep the reference's own edges."""
    sim = _compile(tmp_path, "tb_step", ["model/tb_step.sv"])
    params = tmp_path / "params.txt"
    d0 = 0.75e-9                                   # a code-0 delay unequal to the file's, so it counts
    params.write_text("".join(f"dtc_delay 0 {d0:.6e}\n" if line.startswith("dtc_delay 0 ") else line
                              for line in open(PARAMS).read().splitlines(keepends=True)))

    def run(tag, tref0, extra):
        out, fbs = tmp_path / f"{tag}.txt", tmp_path / f"{tag}_fb.txt"
        r = subprocess.run(["vvp", "-n", sim, "+params=" + str(params), "+out=" + str(out),
                            "+band=12", "+n=19", "+trim=6", "+v2=0.92", "+v1=0.85",
                            f"+tref0={tref0:.6e}", "+tfb0=2.5e-9", "+cycles=20", "+fbs=" + str(fbs)]
                           + extra, cwd=tmp_path, capture_output=True, text=True)
        assert r.returncode == 0 and "MODEL_DONE" in r.stdout, r.stdout
        refs = np.array([float(line.split()[1]) for line in out.read_text().splitlines()])
        return refs, np.array([float(x) for x in fbs.read_text().split()])

    ref_d, fb_d = run("dtc", 1.0e-9, ["+dtc=1"])
    ref_l, fb_l = run("late", 1.0e-9 + d0, [])
    ref_e, fb_e = run("early", 1.0e-9 - d0 / 2, [])
    assert ref_d[0] == pytest.approx(1.0e-9, abs=1e-15)       # the reference's own edge
    n = min(len(fb_d), len(fb_l))
    assert n >= 18
    assert np.max(np.abs(fb_d[:n] - fb_l[:n])) < 1e-14
    assert np.max(np.abs(fb_d[:n] - fb_e[:n])) > 1e-12        # a wrong sign would match this one
    ref_0, fb_0 = run("plain", 1.0e-9, [])
    assert np.max(np.abs(fb_0[:n] - fb_d[:n])) > 1e-12        # without +dtc the DTC is not there
