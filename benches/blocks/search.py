"""(b) The band search at VPRE, as the logic runs it.

(b) The band search, as pll_ctrl_seq runs it on the oscillator at VPRE: a binary search of five
steps from B4 down, keeping a bit while the oscillator still runs at or above N x 50 MHz; if no
bit was kept, a sixth step measures code 0. Calibration fails (the sequencer's safe state, no
release) when code 0 is still slower than the target, or when the code found, c, runs faster
than the target by more than PULL_MAX counts of the window W (f(c) > target x (1 + PULL_MAX /
W)). Otherwise, if c < 31, one more step measures c + 1, and the search ends on c + 1 when
f(c) + f(c + 1) > 2 x target (c + 1 is the nearer of the two; the logic counts c over W and c + 1
over W_NEAR = 2 W: 2 count(c) + count(c + 1) > 4 W), else on c (a tie keeps c). The failures are
decided before that step, on c. search_band runs these steps on measured or given frequencies;
search_deck_run runs them in one ngspice process with the decisions in its .control block. The
sequencer's constants W, PULL_MAX (and W_NEAR where the logic names one) are read from
logic/pll_ctrl_seq.sv (search_limits), never copied here.
"""

import math
import os
import pathlib
import re
import sys


sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import spicerun  # noqa: E402
from .base import *  # noqa: E402,F401,F403
from .base import _finite  # noqa: E402,F401
from .tuning import _collect, _level_lines, _measure_lines, tuning_deck  # noqa: E402,F401


SEQ = ROOT / "logic" / "pll_ctrl_seq.sv"
SEARCH_TRIALS = 6           # the search deck's trial transients: five binary steps, then code 0's
                            # step or c + 1's (search_deck_run)


# ---------------------------------------------------------------------------------------- (b) search

def sequencer_constants(names, path=SEQ, optional=()):
    """{name: int} of the sequencer's localparams (logic/pll_ctrl_seq.sv: `localparam int NAME =
    VALUE;`, VALUE a whole number or `K * W`); a name of `optional` the file lacks is None.
    BenchError on an unreadable file, a missing name or a value this reader does not take."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as exc:
        raise BenchError(f"sequencer: cannot read {path} ({exc})") from None
    vals = {}
    for name in list(names) + [n for n in optional if n not in names]:
        m = re.search(rf"localparam\s+int\s+{name}\s*=\s*([^;]+);", text)
        if not m:
            if name in optional:
                vals[name] = None
                continue
            raise BenchError(f"{os.path.basename(str(path))}: no localparam {name}")
        expr = m.group(1).strip()
        times_w = re.fullmatch(r"(\d+)\s*\*\s*W", expr)
        if re.fullmatch(r"\d+", expr):
            vals[name] = int(expr)
        elif times_w and vals.get("W"):
            vals[name] = int(times_w.group(1)) * vals["W"]
        else:
            raise BenchError(f"{os.path.basename(str(path))}: localparam {name} = {expr!r} is not "
                             "a number this bench reads")
    return vals


def search_limits(path=SEQ):
    """{"W", "PULL_MAX", "W_NEAR"} of the sequencer (logic/pll_ctrl_seq.sv's localparams): the
    search's window, the counts by which the band found may run fast before calibration fails,
    and the nearest-band step's window (None where the file names no W_NEAR). BenchError on a
    missing W or PULL_MAX, a W_NEAR that is not a positive whole multiple of W."""
    vals = sequencer_constants(("W", "PULL_MAX"), path, optional=("W_NEAR",))
    if vals["W"] <= 0 or vals["PULL_MAX"] < 0:
        raise BenchError(f"search_limits: W = {vals['W']}, PULL_MAX = {vals['PULL_MAX']}")
    if vals["W_NEAR"] is not None and (vals["W_NEAR"] <= 0 or vals["W_NEAR"] % vals["W"]):
        raise BenchError(f"search_limits: W_NEAR = {vals['W_NEAR']} is not a multiple of W")
    return vals


def _limits(limits):
    """(W, PULL_MAX) of search_limits' dict (read from the sequencer when limits is None)."""
    if limits is None:
        limits = search_limits()
    try:
        w, pull = int(limits["W"]), int(limits["PULL_MAX"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"search limits {limits!r}: need W and PULL_MAX") from None
    if w <= 0 or pull < 0:
        raise ValueError(f"search limits: W = {w}, PULL_MAX = {pull}")
    return w, pull


def search_band(freq_at_vpre, target, limits=None):
    """The logic's band search on the oscillator at VPRE (the module's docstring has the steps).
    freq_at_vpre(code) -> Hz, called once for each step the logic makes, in order; target the
    N x 50 MHz sought; limits search_limits' dict (read from logic/pll_ctrl_seq.sv when None).
    Returns (code, trials, fails): the code the search ends on (the binary search's code when it
    fails), trials the list of (trial code, f, kept) of every step (the binary steps' kept: the
    bit kept; code 0's step: it reaches the target; the nearest-band step's: the search moved to
    that code), fails True where calibration fails instead of releasing."""
    target = _finite(target, "target")
    w, pull = _limits(limits)
    code, trials, f_code = 0, [], None
    for bit in (4, 3, 2, 1, 0):
        trial = code | (1 << bit)
        f = _finite(freq_at_vpre(trial), f"f(band {trial})")
        kept = f >= target
        trials.append((trial, f, kept))
        if kept:
            code, f_code = trial, f
    if f_code is None:                          # no bit kept: code 0 is measured
        f_code = _finite(freq_at_vpre(0), "f(band 0)")
        trials.append((0, f_code, f_code >= target))
        if f_code < target:
            return 0, trials, True
    if f_code > target * (1 + pull / w):
        return code, trials, True
    if code < 31:
        f_next = _finite(freq_at_vpre(code + 1), f"f(band {code + 1})")
        nearer = f_code + f_next > 2 * target
        trials.append((code + 1, f_next, nearer))
        if nearer:
            code += 1
    return code, trials, False


def binary_code(trials):
    """c, the binary search's code, from search_band's trials: the last of the five binary steps
    whose bit was kept, or 0 when none was (code 0's step follows). ValueError on fewer than five
    steps or a trial that is not (code, f, kept)."""
    if len(trials) < 5:
        raise ValueError(f"binary_code: {len(trials)} steps, the binary search has five")
    code = 0
    for t in trials[:5]:
        if len(t) != 3 or not 0 <= int(t[0]) <= 31:
            raise ValueError(f"binary_code: garbled step {t!r}")
        if t[2]:
            code = int(t[0])
    return code


def gain_band(trials):
    """The band the sequencer's gain step counts in after a search (pll_ctrl_seq): m = c + 1, c the
    binary search's code (binary_code), or 31 where c = 31."""
    return min(binary_code(trials) + 1, 31)


def gain_limits(path=SEQ):
    """{"W", "W_GAIN", "W_NEAR"} of the sequencer: the binary steps' window and the gain step's
    windows at VPRE_LO and at VPRE. BenchError on a missing or non-positive one, or a W_NEAR that is
    not a whole multiple of W."""
    vals = sequencer_constants(("W", "W_GAIN", "W_NEAR"), path)
    if min(vals.values()) <= 0 or vals["W_NEAR"] % vals["W"]:
        raise BenchError(f"gain_limits: {vals}")
    return vals


F_TOL = 0.005               # the relative error allowed in the oscillator's frequency, the same at
                            # both levels the gain step counts at: a bench's tuning against the ring
                            # the chip makes (its real loads, the supply, the preset's level), against
                            # which a count of some 100 sits within 0.2 to 0.3 % of a whole number at
                            # some lock points (ss_cold, band 10, N = 16: the windows count 105.54 at
                            # VPRE and 96.19 at VPRE_LO; 0.3 % slower they read 106 and 95, dcnt 11)


def _breakpoints(xs, tol):
    """The relative errors e within +-tol at which some x (1 + e) of xs is a whole number, the
    ends +-tol, and the midpoints between them, sorted: every e at which the floors and ceilings
    of the counts can change, and one inside each interval where they stay."""
    es = {-tol, tol, 0.0}
    for x in xs:
        for k in range(math.floor(x * (1 - tol)), math.ceil(x * (1 + tol)) + 1):
            e = k / x - 1
            if -tol <= e <= tol:
                es.add(e)
    es = sorted(es)
    return sorted(set(es) | {(a + b) / 2 for a, b in zip(es, es[1:])})


def _counts(window, f, n):
    """The floor and the ceiling of window x f / (N x 50 MHz): the counts a window can read (where
    it starts against the FB phase)."""
    x = window * f / (int(n) * F_REF)
    return sorted({math.floor(x), math.ceil(x)})


def gain_readings(f_pre, f_step, n, limits=None, f_end=None, tol=F_TOL):
    """Every (dcnt, ecnt) the sequencer's gain step can read in a band whose oscillator runs at
    f_pre at VPRE and f_step at VPRE_LO (the preset stepped down), at divider N, where the
    oscillator may run up to tol faster or slower than given, by the same factor at both levels
    (F_TOL): at each such factor each window's count of FB edges is the floor or the ceiling of
    its window x f / (N x 50 MHz) (where the window starts against the FB phase); dcnt = cnt_pre -
    cnt_step; ecnt = cnt_pre - W_NEAR or, where a search ends on c rather than on the band
    counted (f_end, c's frequency at VPRE, given, taken with the same factor),
    (W_NEAR / W) count(c) - W_NEAR with count(c) over W; each saturated to -128..127, as
    pll_ctrl_seq forms them. Sorted, without repeats. limits: gain_limits' dict (read from the
    sequencer when None). ValueError on a frequency that is not a positive finite number or an N
    outside 16..31, or a tolerance outside 0..10 %."""
    f_pre, f_step = _finite(f_pre, "f at VPRE"), _finite(f_step, "f at VPRE_LO")
    if f_end is not None:
        f_end = _finite(f_end, "f of the band the search ends on")
    if not (f_pre > 0 and f_step > 0 and (f_end is None or f_end > 0)):
        raise ValueError(f"gain_readings: f {f_pre!r}, {f_step!r}, {f_end!r} must be positive")
    if not 16 <= int(n) <= 31:
        raise ValueError(f"gain_readings: N = {n} is outside 16..31")
    if not 0 <= tol < 0.1:
        raise ValueError(f"gain_readings: a frequency tolerance of {tol!r} is not within 0..10 %")
    if limits is None:
        limits = gain_limits()
    wg, wn, w = int(limits["W_GAIN"]), int(limits["W_NEAR"]), int(limits["W"])
    sat = lambda v: max(-128, min(127, v))
    t = int(n) * F_REF
    xs = [wg * f_step / t, wn * f_pre / t] + ([] if f_end is None else [w * f_end / t])
    out = set()
    for e in (_breakpoints(xs, tol) if tol else [0.0]):
        k = 1 + e
        ends = None if f_end is None else [(wn // w) * c - wn for c in _counts(w, f_end * k, n)]
        for cs in _counts(wg, f_step * k, n):
            for cp in _counts(wn, f_pre * k, n):
                for ec in (ends if ends is not None else [cp - wn]):
                    out.add((sat(cp - cs), sat(ec)))
    return sorted(out)


def gain_nominal(f_pre, f_step, n, limits=None, f_end=None):
    """(dcnt, ecnt) of gain_readings at the counts' expected values rounded: the reading of windows
    that start half an FB period from an edge."""
    if limits is None:
        limits = gain_limits()
    t = int(n) * F_REF
    wn, w = limits["W_NEAR"], limits["W"]
    cp = round(wn * _finite(f_pre, "f at VPRE") / t)
    cs = round(limits["W_GAIN"] * _finite(f_step, "f at VPRE_LO") / t)
    e = cp - wn if f_end is None else (wn // w) * round(w * _finite(f_end, "f_end") / t) - wn
    return max(-128, min(127, cp - cs)), max(-128, min(127, e))


def search_deck_run(env, name, vpre, n, grid=None, limits=None):
    """The search at VPRE in one ngspice process: SEARCH_TRIALS transients, each one level (trial
    band at vpre), with every decision of the logic's search (search_band) in the .control block:
    five binary steps; then one step on code 0 if no bit was kept, else on c + 1 (c itself again
    when c = 31, whose figure no decision reads); the calibration check on c; and, if it passes,
    the nearest-band decision (for c = 0 on code 1's figure from the fifth step, the code the
    logic measures again). Then, if grid is given (rising VCTRL values), one transient a value on
    the band the search ends on, each guessed from the one before. limits: search_limits' dict
    (read from the sequencer when None). Returns (code, trials, fails, levels, waves): trials as
    search_band gives them, levels the grid's measured levels, waves every transient's (t, out,
    fb), the trials' first. The deck's BAND and FAIL lines must agree with search_band replayed
    on the deck's own figures (BenchError otherwise)."""
    target = n * F_REF
    w, pull = _limits(limits)
    f_fail = target * (1 + pull / w)
    # The first trial (band 16) is guessed within 0.55..1.8 of the target. A later trial is
    # slower than the one before if that was kept, faster if not (a higher code is slower): its
    # window from 0.6 or 0.98 of the one before, its step limit from 1.02 or 1.7 of it (eight codes
    # apart, the bands differ by 0.80 and 1.37 at VPRE: ring bench's tuning table, tt).
    trials_runs = [[{"code": "scode + 16", "vc": vpre, "n": n,
                     "lo": f"{0.55 * target:.6e}", "hi": f"{1.8 * target:.6e}"}]]
    for r, bit in enumerate((3, 2, 1, 0), 1):
        kept = f"(fm{r - 1} >= {target:.6e})"
        trials_runs.append([{"code": f"scode + {1 << bit}", "vc": vpre, "n": n,
                             "lo": f"fm{r - 1}*(0.6*{kept} + 0.98*(1 - {kept}))",
                             "hi": f"fm{r - 1}*(1.02*{kept} + 1.7*(1 - {kept}))"}])
    # (ngspice's .control reads < and > as redirections: lt and gt compare.)
    # The sixth: code 0 (faster than code 1, the fifth trial) when no bit was kept; else c + 1,
    # one code slower than c (adjacent codes differ by 2 to 6 %: ring bench's tuning table), or c
    # again at c = 31.
    zero = "(scode lt 0.5)"
    trials_runs.append([{"code": "scode + 1 - (scode lt 0.5) - (scode gt 30.5)", "vc": vpre, "n": n,
                         "lo": f"({zero}*0.98*fm4 + (1 - {zero})*0.8*skeep)",
                         "hi": f"({zero}*1.7*fm4 + (1 - {zero})*1.02*skeep)"}])
    grid = list(grid or [])
    if grid != sorted(grid):
        raise ValueError("search_deck_run: grid must rise")
    grid_runs = []
    for k, v in enumerate(grid):
        if k == 0:
            lo, hi = f"{0.5 * target:.6e}", f"{1.3 * target:.6e}"
        else:
            lo, hi = f"0.97*fm{SEARCH_TRIALS + k - 1}", f"1.15*fm{SEARCH_TRIALS + k - 1}"
        grid_runs.append([{"code": "scode", "vc": v, "n": n, "lo": lo, "hi": hi}])
    runs = trials_runs + grid_runs
    last = SEARCH_TRIALS - 1

    def body(runs):
        lines, first = ["let scode = 0", "let skeep = 0"], 0
        for r, levels in enumerate(runs):
            lines += _level_lines(levels, first, env["vdd"])
            lines += _measure_lines(first, 1, f"{name}_r{r}.txt")
            if r < 5:
                bit = 4 - r
                lines += [f"if fm{first} >= {target:.6e}", f"let scode = scode + {1 << bit}",
                          f"let skeep = fm{first}", "end"]
            elif r == last:
                lines += ["let sfail = 0", "let sfc = skeep", f"let sfn = fm{last}",
                          "if scode lt 0.5", f"let sfc = fm{last}", "let sfn = fm4",
                          f"if fm{last} lt {target:.6e}", "let sfail = 1", "end", "end",
                          f"if sfc gt {f_fail:.9e}", "let sfail = 1", "end",
                          "if sfail lt 0.5", "if scode lt 30.5",
                          f"if sfc + sfn gt {2 * target:.9e}", "let scode = scode + 1", "end",
                          "end", "end"]
            first += 1
        lines += ['echo "BAND $&scode"', 'echo "FAIL $&sfail"']
        return lines

    text = spicerun.run(env, name, tuning_deck(env, f"{name}: band search at VPRE", runs, body))
    band, fail = spicerun.values(text, "BAND"), spicerun.values(text, "FAIL")
    if len(band) != 1 or len(fail) != 1:
        raise BenchError("search: no BAND or no FAIL line")
    levels, waves = _collect(env, text, runs, [f"{name}_r{r}.txt" for r in range(len(runs))])
    measured = [(lev["code"], lev["f"]) for lev in levels[:SEARCH_TRIALS]]
    code, trials, fails = search_band(replay(measured), target, {"W": w, "PULL_MAX": pull})
    if (code, fails) != (int(round(band[0][0])), bool(round(fail[0][0]))):
        raise BenchError(f"search: the deck chose band {band[0][0]:g} (fail {fail[0][0]:g}), its "
                         f"waveforms say {code} (fail {int(fails)})")
    return code, trials, fails, levels[SEARCH_TRIALS:], waves


def replay(measured):
    """freq_at_vpre for search_band from a deck's measured trials [(code, f)] in their order: each
    call takes the next trial, which must be of the code asked for; the one exception is code 1
    asked for right after code 0's step (the logic's nearest-band step after code 0, which the
    deck reads from its fifth trial, code 1). ValueError on any other call."""
    queue = list(measured)
    seen = {}
    last = []

    def f(code):
        if queue and queue[0][0] == code:
            c, v = queue.pop(0)
            seen[c] = v
            last[:] = [c]
            return v
        if code == 1 and last == [0] and 1 in seen:
            last[:] = [1]
            return seen[1]
        raise ValueError(f"search: band {code} was not measured in the search deck's order")
    return f
