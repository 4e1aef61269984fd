"""(a) Tuning: the oscillator's frequency against band and VCTRL, with its real loads.

(a) Tuning, f(band, VCTRL). pll_vco drives its real loads: the front of pll_div (its hold cell
pll_divhold, the cell OUT drives, with HOLD tied low, EN the deck's and DEN left open, then the
first 2/3 cell X1 that the hold cell clocks and the FB inverters; X2..X4 stand as their load: 12 fF
of X2's clock input on ck1 and X1's MODIN held high, as in the jitter budget's ring runs;
front_divider), pll_outbuf with its tail bias from pll_bias, 5 fF of wire
on OUT and 40 fF on each of OUTP and OUTN. The whole divider costs 63 % of the model bench's
block measurement (233 against 634 CPU-s at tt) for a load that moves the frequency by 0.078 %
rms: the 238 tuning points both decks measured (the model bench at tt) agreed within 0.17 %
but for three near 960 MHz at N = 19 (0.40 to 0.51 %), the lock points' Kvco within 2.0 % rms
(14.6 % at one, band 10 at N = 19, 0.35 V, where the curve bends), bandwidths within 1.7 % rms
and phase margins within 0.2 % rms. The ring bench (coverage and overlap) and the loop's own
run keep the whole divider. One ngspice process runs many transients from a .control block; each transient
starts from zero node voltages (uic) with EN low, raises EN at 0.5 ns (150 ps edge) and then
runs a staircase of levels: each level holds a band code, a VCTRL and a divider setting, and
changes to the next with 150 ps edges. The frequency of a level is PERIODS / (t_b - t_a) from
the first to the (PERIODS+1)-th rising crossing of VDD/2 at OUT after the level's settling
time (SETTLE_EN periods after EN rises, SETTLE periods after a change), all inside the level's
window (checked on the waveform; a level whose window holds too few crossings raises). The
time step limit is 1/(STEPS f) of the fastest level's guessed frequency. Guesses are either
numbers or measured frequencies of earlier levels of the same deck (so a sweep from slow to
fast guesses safely, as in the ring bench). Staircase against separate transients (scratch
runs, tt, code 15, 0.3..1.5 V in 0.1 V steps): within 0.1 % with SETTLE = 2, PERIODS = 4;
with three periods a level the divider's pattern leaves about 0.1 % of scatter, which the
lock point's local quadratic (four points) smooths. A level's window holds PERIODS + 1
crossings after its settling time plus MARGIN periods of its lower guess.
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import pllmeas  # noqa: E402
import spicerun  # noqa: E402
from .base import *  # noqa: E402,F401,F403
from .base import _finite  # noqa: E402,F401


# tuning staircase
STEPS = 50                  # time steps a period of the fastest level, at most
EN_RISE = 0.5e-9            # EN rises at 0.5 ns with a 150 ps edge
SETTLE_EN = 4               # periods from EN rising to the first measured crossing (bias settling)
SETTLE = 1.5                # periods after a level change
PERIODS = 3                 # measured periods a level
MARGIN = 0.3                # spare periods at the end of each level's window (after PERIODS + 1)


# ---------------------------------------------------------------------------------------- (a) tuning

def level_frequency(t, v, vth, t_settled, t_end, periods=PERIODS):
    """PERIODS / (t_b - t_a): t_a the first rising crossing of vth after t_settled, t_b the
    (periods+1)-th; both must lie before t_end, else ValueError."""
    r = pllmeas.crossings(t, v, vth, "rise")
    r = r[r >= t_settled]
    if r.size < periods + 1 or r[periods] > t_end:
        raise ValueError(f"level from {t_settled:.4e} to {t_end:.4e} s: fewer than {periods + 1} "
                         "rising crossings in its window")
    return float(periods / (r[periods] - r[0]))



def _level_lines(levels, first, vdd, steps=STEPS):
    """.control lines that set up one staircase transient of `levels` (global indices from
    `first`): guesses, codes, windows and the PWL sources; time steps limited to 1/(steps f) of the
    fastest level's upper guess."""
    lines = []
    idx = list(range(first, first + len(levels)))
    for i, lev in zip(idx, levels):
        lines += [f"let gl{i} = {lev['lo']}", f"let gh{i} = {lev['hi']}", f"let cd{i} = {lev['code']}"]
    lines.append(f"let ghm = gh{idx[0]}")
    for i in idx[1:]:
        lines.append(f"let ghm = (ghm + gh{i} + abs(ghm - gh{i}))/2")
    lines.append(f"let tmax = 1/({steps}*ghm)")
    prev = None
    for k, i in enumerate(idx):
        if k == 0:
            lines.append(f"let ts{i} = {EN_RISE + EDGE:.6e}")
            lines.append(f"let tq{i} = ts{i} + {SETTLE_EN}/gl{i}")
        else:
            lines.append(f"let ts{i} = te{prev} + {EDGE:.6e}")
            lines.append(f"let tq{i} = ts{i} + {SETTLE}/gl{i}")
        lines.append(f"let te{i} = tq{i} + {PERIODS + 1 + MARGIN}/gl{i}")
        for bit in range(5):
            lines.append(f"let cb{bit}_{i} = vsup*(floor(cd{i}/{2 ** bit}) - 2*floor(cd{i}/{2 ** (bit + 1)}))")
        prev = i
    lines.append(f"let tstop = te{idx[-1]}")

    def pwl(values):
        pts = [f"0 {values[0]}"]
        for k in range(1, len(idx)):
            pts.append(f"$&te{idx[k - 1]} {values[k - 1]}")
            pts.append(f"$&ts{idx[k]} {values[k]}")
        return "[ " + " ".join(pts) + " ]"

    vcs = ["%.6g" % lev["vc"] for lev in levels]
    lines.append(f"alter @vvc[pwl] = {pwl(vcs)}")
    for bit in range(5):
        lines.append(f"alter @vb{bit}[pwl] = {pwl([f'$&cb{bit}_{i}' for i in idx])}")
    pb = [p_bits(lev["n"]) for lev in levels]
    for j, bit in enumerate((4, 3, 2, 1, 0)):
        lines.append(f"alter @vp{bit}[pwl] = {pwl([f'{vdd * b[j]:.4g}' for b in pb])}")
    return lines


def _measure_lines(first, count, wrfile):
    lines = ["tran $&tmax $&tstop 0 $&tmax uic"]
    for i in range(first, first + count):
        lines += [f"meas tran ta{i} when v(out)=$&vthr rise=1 td=$&tq{i}",
                  f"meas tran tb{i} when v(out)=$&vthr rise={PERIODS + 1} td=$&tq{i}",
                  f"let fm{i} = {PERIODS}/(tb{i} - ta{i})",
                  f'echo "WIN {i} $&cd{i} $&tq{i} $&te{i} $&fm{i}"']
    lines.append(f"wrdata {wrfile} v(out) v(fb) v(en)")
    return lines


def front_divider(env):
    """The tuning decks' divider: analog/pll_div.spice with X2..X4 replaced by their load on X1
    (C_CK1 on ck1, X1's MODIN tied to VDD), as subckt pll_div_front with pll_div's ports (HOLD, EN
    and DEN among them), written into the run folder; returns its path. The hold cell pll_divhold
    stays between CKIN and X1 (OUT's load is its input); X1 then divides by 2 + P0 every cycle; the
    FB inverters are pll_div's own. The extension gate, X4's clock gate and P's register (clocked
    by X2's mod2) go with X2..X4 (XPe, XNe, XPg, XNg and XR devices, and their nets' wire loads):
    X1 takes the port P0 itself."""
    text = (ROOT / "analog" / "pll_div.spice").read_text()
    holds = len(re.findall(r"^X\S+\s+CKIN\s.*\spll_divhold\s*$", text, flags=re.M))
    text, cells = re.subn(r"^X[234]\s.*\n", "", text, flags=re.M)
    # and the extension gate and X4's clock gate, which only X3 and X4 use, and P's register
    # (clocked by X2's mod2): X1 takes P0 itself
    text, gates = re.subn(r"^(X[PN][eg]\d|XR)\w*\s.*\n", "", text, flags=re.M)
    text, p0 = re.subn(r"^(X1\s+\S+\s+\S+\s+)q0(\s)", r"\1P0\2", text, flags=re.M)
    text, first = re.subn(r"^(X1\s+\S+\s+)mod2(\s.*)$", rf"\1VDD\2\nCl_ck1 ck1 VSS {C_CK1}", text,
                          flags=re.M)
    # the wire loads of the cut-off nets (a capacitor alone on a node of its own) go with them
    cut = r"ck[234]|ck3[ng]|mod[234]|m4b|min3|q[0-4]|m2b|enb|hb|ho|rcs|rcsb|rcm|rcmb"
    text, wires = re.subn(rf"^Cw_({cut})\s.*\n", "", text, flags=re.M)
    text, heads = re.subn(r"^\.subckt\s+pll_div\s", ".subckt pll_div_front ", text, flags=re.M)
    text, ends = re.subn(r"^\.ends\s+pll_div\s*$", ".ends pll_div_front", text, flags=re.M)
    if (holds, cells, gates, p0, first, wires, heads, ends) != (1, 3, 114, 1, 1, 23, 1, 1):
        raise BenchError(f"front_divider: pll_div.spice is not as expected (pll_divhold on CKIN "
                         f"{holds} of 1, X2..X4 {cells} of 3, gate and register devices {gates} of "
                         f"114, X1 on q0 {p0} of 1, X1 {first}, cut wires {wires} of 23, "
                         f".subckt {heads}, .ends {ends})")
    path = env["dir"] / "pll_div_front.spice"
    path.write_text("* generated by benches/blocks/tuning.py from analog/pll_div.spice: the hold cell, "
                    "X1 (on P0) and the FB inverters, X2..X4 as their load\n" + text)
    return path


def tuning_deck(env, title, runs, body=None, stem="tune", steps=STEPS):
    """The tuning deck. runs: list of runs, each a list of levels {code, vc, n, lo, hi}: code an
    int or a .control expression, lo / hi the guessed frequency's lower bound (sets the window) and
    upper bound (sets the step limit), numbers or expressions of earlier fm{i}. body, if given, is
    a function (runs -> .control lines) that replaces the plain sequence (the search uses it)."""
    vdd = env["vdd"]
    nlev = sum(len(r) for r in runs)
    # every vector of the .control block is made before the first transient: one made after a
    # transient lives in that transient's plot and is gone after the next (scode .. sfn: the
    # search's, search_deck_run)
    names = ["ghm", "tmax", "tstop", "scode", "skeep", "sfail", "sfc", "sfn"] + [
        f"{p}{i}" for i in range(nlev) for p in ("gl", "gh", "cd", "ts", "tq", "te", "fm")] + [
        f"cb{b}_{i}" for i in range(nlev) for b in range(5)]
    declare = [f"let {n} = 0" for n in names]
    if body is None:
        lines, first = [], 0
        for r, levels in enumerate(runs):
            lines += _level_lines(levels, first, vdd, steps)
            lines += _measure_lines(first, len(levels), f"{stem}_r{r}.txt")
            first += len(levels)
    else:
        lines = body(runs)
    zero = "pwl(0 0)"
    return f"""{title}
{spicerun.includes(env)}
.include "{front_divider(env)}"
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 {EN_RISE:.6e} 0 {EN_RISE + EDGE:.6e} {vdd})
VVC vc 0 {zero}
VB4 b4 0 {zero}
VB3 b3 0 {zero}
VB2 b2 0 {zero}
VB1 b1 0 {zero}
VB0 b0 0 {zero}
VP4 p4 0 {zero}
VP3 p3 0 {zero}
VP2 p2 0 {zero}
VP1 p1 0 {zero}
VP0 p0 0 {zero}
Xvco vc b4 b3 b2 b1 b0 en out vdd 0 pll_vco
Xdiv out p4 p3 p2 p1 p0 fb 0 en den vdd 0 pll_div_front
Xbias en vpre vbn 0 vdd 0 pll_bias
Xbuf out en vbn outp outn vdd 0 pll_outbuf
Cw_out out 0 {C_OUT_WIRE}
Cser_p outp 0 {C_SER}
Cser_n outn 0 {C_SER}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* only what the measures and wrdata read is kept (less to store a time point; the same solution)
save v(out) v(fb) v(en)
let vsup = {vdd}
let vthr = {vdd / 2}
{chr(10).join(declare)}
{chr(10).join(lines)}
quit
.endc
.end
"""


def _collect(env, text, runs, files):
    """Levels measured by a tuning deck: the WIN lines and each run's waveform.
    Returns (levels, waves): levels a list of dicts (code, vc, n, f), waves a list of
    (t, out, fb) arrays per run."""
    vdd = env["vdd"]
    wins = spicerun.values(text, "WIN")
    nlev = sum(len(r) for r in runs)
    if [int(w[0]) for w in wins] != list(range(nlev)):
        raise BenchError(f"tuning: expected {nlev} WIN lines in order, got {len(wins)}")
    out, waves, i = [], [], 0
    for r, levels in enumerate(runs):
        w = pllmeas.read_wrdata(env["dir"] / files[r], ["v(out)", "v(fb)", "v(en)"])
        waves.append((w["time"], w["v(out)"], w["v(fb)"]))
        for lev in levels:
            _, code, t_q, t_e, _ = wins[i]
            f = level_frequency(w["time"], w["v(out)"], vdd / 2, t_q, t_e)
            out.append({"code": int(round(code)), "vc": float(lev["vc"]), "n": lev["n"], "f": f})
            i += 1
    return out, waves


def run_tuning(env, name, runs, steps=STEPS):
    """Run a plain tuning deck (time steps a period: steps): (levels, waves) as _collect gives them."""
    text = spicerun.run(env, name, tuning_deck(env, f"{name}: pll_vco tuning with its real loads", runs,
                                               stem=name, steps=steps))
    return _collect(env, text, runs, [f"{name}_r{r}.txt" for r in range(len(runs))])


def all_bands_runs(vcs, n, group=4, f_guess=300e6, spread=1.25):
    """Runs for every band at each of vcs, one control voltage after another and, at each, the
    bands from the slowest (31) to the fastest (0) in runs of `group` codes. First a probe: band 31
    at vcs[0] from f_guess (slower than any band), whose figure is dropped. Each later run's
    levels are all guessed from the level measured just before the run (a slower band, or at the
    first run of a new control voltage band 31 at the previous one, slower still): the window from
    that frequency, the step limit from `spread` times it (four adjacent codes span up to 20 %
    at tt: the ring bench's tuning table). vcs must rise."""
    if list(vcs) != sorted(vcs):
        raise ValueError("all_bands_runs: vcs must rise")
    runs = [[{"code": 31, "vc": vcs[0], "n": n, "lo": f"{f_guess:.6e}", "hi": f"{f_guess * 3:.6e}"}]]
    nxt, fastest, b31_prev = 1, 0, 0
    for vi, vc in enumerate(vcs):
        for gi, top in enumerate(range(31, -1, -group)):
            codes = list(range(top, max(top - group, -1), -1))
            ref, hi = (b31_prev, 2 * spread) if (gi == 0 and vi > 0) else (fastest, spread)
            runs.append([{"code": c, "vc": vc, "n": n, "lo": f"fm{ref}", "hi": f"{hi:g}*fm{ref}"}
                         for c in codes])
            if gi == 0:
                b31_this = nxt
            nxt += len(codes)
            fastest = nxt - 1
        b31_prev = b31_this
    return runs


def staircase_runs(points, max_levels=40, spread=1.15, lo=0.85, hi=1.1):
    """Runs for a list of points {code, vc, n, guess} whose frequencies are guessed: sorted by
    the guess and cut into runs of at most max_levels levels whose guesses lie within a factor
    `spread`, each level's window sized from lo x guess and the step limit from hi x guess."""
    pts = sorted(points, key=lambda p: p["guess"])
    runs, cur = [], []
    for p in pts:
        if cur and (len(cur) >= max_levels or p["guess"] > spread * cur[0]["guess"]):
            runs.append(cur)
            cur = []
        cur.append(p)
    if cur:
        runs.append(cur)
    return [[{"code": int(p["code"]), "vc": p["vc"], "n": p["n"], "lo": f"{lo * p['guess']:.6e}",
              "hi": f"{hi * p['guess']:.6e}"} for p in run] for run in runs]


def vco_start(env, waves):
    """Latest time from EN's mid-swing to the first rising crossing of VDD/2 at OUT, over runs."""
    vdd, latest = env["vdd"], None
    for t, out, _ in waves:
        r = pllmeas.crossings(t, out, vdd / 2, "rise")
        r = r[r > EN_RISE]
        if r.size == 0:
            raise ValueError("a tuning run's oscillator never started")
        d = float(r[0] - (EN_RISE + EDGE / 2))
        latest = d if latest is None else max(latest, d)
    if latest is None:
        raise ValueError("vco_start: no runs")
    return latest



def curves(levels):
    """{code: (vc array, f array)} from measured levels, sorted by vc; a repeated (code, vc) is
    averaged only if both agree within 0.2 %, else ValueError."""
    by = {}
    for lev in levels:
        by.setdefault(lev["code"], {}).setdefault(round(lev["vc"], 6), []).append(lev["f"])
    out = {}
    for code, pts in by.items():
        vs = sorted(pts)
        fs = []
        for v in vs:
            f = pts[v]
            if max(f) > 1.002 * min(f):
                raise ValueError(f"band {code} at {v} V measured twice: {f}")
            fs.append(float(np.mean(f)))
        out[code] = (np.array(vs), np.array(fs))
    return out


def lock_point(vc, f, target):
    """(vlock, kvco) of a band's tuning points (vc rising) for a target frequency: the lock
    voltage where a local least-squares quadratic through the (up to) four points nearest the
    crossing equals the target, and its slope there (Hz/V). ValueError if the target lies
    outside the points, or the band does not rise there."""
    v = np.asarray(vc, dtype=float)
    fr = np.asarray(f, dtype=float)
    if v.size < 2 or v.size != fr.size or not np.all(np.isfinite(v)) or not np.all(np.isfinite(fr)):
        raise ValueError("lock_point: need at least two finite (vc, f) points")
    if np.any(np.diff(v) <= 0):
        raise ValueError("lock_point: vc must rise")
    target = _finite(target, "target")
    if not fr[0] <= target <= fr[-1]:
        raise ValueError(f"lock_point: {target:.6g} Hz outside {fr[0]:.6g}..{fr[-1]:.6g} Hz")
    k = int(np.searchsorted(fr, target))
    k = min(max(k, 1), v.size - 1)                  # crossing between k-1 and k
    if fr[k] <= fr[k - 1]:
        raise ValueError(f"lock_point: the band does not rise between {v[k - 1]} and {v[k]} V")
    lo, hi = max(0, k - 2), min(v.size, k + 2)
    vv, ff = v[lo:hi], fr[lo:hi]
    v_lin = v[k - 1] + (target - fr[k - 1]) * (v[k] - v[k - 1]) / (fr[k] - fr[k - 1])
    if vv.size < 3:
        return float(v_lin), float((fr[k] - fr[k - 1]) / (v[k] - v[k - 1]))
    c2, c1, c0 = np.polyfit(vv - v_lin, ff, 2)
    # root of c2 x^2 + c1 x + (c0 - target) nearest x = 0
    if abs(c2) < 1e-30:
        x = (target - c0) / c1
    else:
        disc = c1 * c1 - 4 * c2 * (c0 - target)
        if disc < 0:
            raise ValueError("lock_point: the local fit does not reach the target")
        roots = [(-c1 + s * math.sqrt(disc)) / (2 * c2) for s in (1, -1)]
        x = min(roots, key=abs)
    if abs(x) > (v[k] - v[k - 1]):
        raise ValueError("lock_point: the local fit strays from the bracketing points")
    slope = 2 * c2 * x + c1
    if slope <= 0:
        raise ValueError("lock_point: the band's slope at the lock point is not positive")
    return float(v_lin + x), float(slope)


def covers(f, target, tol=0.0):
    """Whether a band whose tuning points run f (rising, lo to hi V) holds target between lo and
    hi V with the ring up to tol (a relative part) faster or slower than these points:
    f[0] (1 - tol) <= target <= f[-1] (1 + tol)."""
    if not 0.0 <= tol < 1.0:
        raise ValueError(f"covers: the tolerance {tol!r} is not in 0..1")
    return f[0] * (1.0 - tol) <= target <= f[-1] * (1.0 + tol)


def lock_points(tuning, targets, lo=V_LO, hi=V_HI, tol=0.0):
    """[(code, n, vlock, kvco)] for every band and every N whose target the band holds between
    lo and hi V (its measured points at lo and hi bracket the target). With tol, also every N
    whose target lies beyond the band's end points by up to that relative part (covers): a ring
    that much faster (slower) than these points holds it at hi (lo) V, so its lock point is that
    end, with the band's slope there; the range's ends are lock points a chip can have."""
    out = []
    for code in sorted(tuning):
        v, f = tuning[code]
        if not (np.isclose(v[0], lo) and np.isclose(v[-1], hi)):
            raise ValueError(f"band {code}: tuning points do not span {lo}..{hi} V")
        for n, target in targets:
            if not covers(f, target, tol):
                continue
            vl, kv = lock_point(v, f, min(max(target, f[0]), f[-1]))
            out.append((code, n, vl, kv))
    return out


def interp_f(vc, f, v):
    """The band's frequency at v by linear interpolation (v inside the points, else ValueError)."""
    vc = np.asarray(vc, dtype=float)
    if not vc[0] - 1e-9 <= v <= vc[-1] + 1e-9:
        raise ValueError(f"interp_f: {v} V outside {vc[0]}..{vc[-1]} V")
    return float(np.interp(v, vc, f))


