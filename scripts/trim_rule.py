"""The constants of the loop-gain trim rule (logic/pll_ctrl_trim.sv), derived from model bench runs.

    make trim-rule                                        the model bench at the five corners, then
                                                          --write on those runs (the Makefile)
    python3 scripts/trim_rule.py RUN [RUN ...]            print the constants and what they give
    python3 scripts/trim_rule.py --write RUN [RUN ...]    also put them into logic/pll_ctrl_trim.sv
    python3 scripts/trim_rule.py --check RUN [RUN ...]    exit 1 unless the file holds them, and
                                                          run the file's rule in Icarus on every
                                                          reading to confirm it picks the codes

RUN is a model bench run folder (`signoff sim signoff/metxpll.toml model --corner C --out DIR`:
DIR/spec/model/C, or that folder itself) holding lockpoints.csv (band, n, icp_a, kvco_hz_per_v of
every lock point; its other columns are not used) and model_params.txt (the tuning points, VPRE and
VPRE_LO, and the filter's R, C1 and C2 at every trim code, as that run measured them).

The rule (the module's header): from the band the loop runs, N, and the sequencer's gain step (FB
counted W_GAIN reference cycles at VPRE_LO and W_NEAR at VPRE in one band: dcnt = cnt_pre - cnt_step,
ecnt = cnt_pre - W_NEAR), the score
    S = WX x X + WD x dcnt + WE x ecnt + WA x |ecnt|,   X = N x (K0 + band),
and trim = the number of thresholds TH1..TH7 that S lies below (SAFE where p = N - 16 is above
P_MAX or dcnt <= 0, a count that can't occur).

Readings. Each lock point of a run (band b, N) is read as the sequencer would read it:
  hold   the gain step in band b itself (hold band, or track, released from the preset in b);
  search at the search's lock point for N only (the band the logic's search ends on at VPRE,
         blocks.search_band on the run's tuning points interpolated at VPRE; never a copy of the
         search here): the gain step in band m = c + 1 (c the binary search's code, 31 at most,
         blocks.gain_band).
Each count is the floor or the ceiling of its window x f / (N x 50 MHz) (blocks.gain_readings, f
the run's tuning interpolated at VPRE and VPRE_LO), with the oscillator up to blocks.F_TOL (0.5 %)
faster or slower than the run's tuning, by the same factor at both levels (the chip's ring, loads
and preset against the bench's: a count near a whole number then reads the one beside it): up to
eight or so (dcnt, ecnt) a reading, and each is an item that the rule must serve.

Drift. A loop released at one end of the temperature range keeps its code while it warms or cools
(the gain step needs the preset): for each pair of HOLD_PAIRS (the same process, supply and passive
corner at -40 and 85 C) every item of a (band, N) that is a lock point at both is also an item with
the other temperature's crossover and phase margin and its own reading (drift_items). One end of
each pair is a corner of the sign-off and the other one of PARTNERS, whose run (given among the
RUNs) serves only so: its own items are not held to the rows or aims. The rows themselves (1..4
MHz, 45 deg: DRIFT_FC, DRIFT_PM) are the second stage there, after the rows' guard at the sign-off's
corners; the aims are for the loop at the temperature it was released at.

K0, the ring's own capacitance in band steps: in each run, at each control voltage of K0_VCS, the
bands whose tuning points span it give f(b); 1 / f = s (K0 + b) fitted by least squares over b
(at least three bands) gives K0 = intercept / slope. The median over every run and voltage,
rounded to an integer, is K0 (each value is printed).

The weights. The crossover goes with Icp x Kvco / f x R: the rule must rank the items by their loop
gain Icp x Kvco / f. Two kinds of start:
  the fits: for each of SEARCH_WEIGHTS w, a weighted least-squares fit of ln(Icp x Kvco / f) on
    (1, X, dcnt, ecnt, |ecnt|) over every item (the search's items weighted w, the others 1);
  the stages' linear program (lp_weights): the stages (thresholds below) held one after another
    at their least largest error that some weights and thresholds can serve, each item kept to
    the span of the codes whose errors are within those levels (lp_separable: a linear program,
    HiGHS, for weights and seven ordered thresholds that put every item inside its span with a
    margin, found by bisection over the errors' values). A fit ranks the items by their gain on
    the whole and can leave a few far from the rows: a lock point near the top of the control
    range reads far below the target (ecnt negative) and is weaker than its dcnt says, which no
    least-squares fit weighs as the rows do; the linear program holds the rows first.
Each start's weights are scaled by the largest power of two that keeps |S| under S_LIMIT for
every input the module takes (band 0..31, p 0..P_MAX, dcnt 1..127, ecnt -128..127) and rounded to
integers (scaled). From each a pattern search: each of WD, WE and WA in turn scaled by each
factor of PATTERN_STEPS (WX held; 0 drops the term, -1 turns its sign) and moved by each of
PATTERN_ADD times WD of either sign (a weight left near zero can still take a size), a change
kept where the stage errors (thresholds below) fall, compared in order, and |S| stays under
S_LIMIT, round after round until a round keeps none or PATTERN_ROUNDS have run. Of the searches'
ends the one with the least stage errors, compared in order, is kept (ties: the fits' before the
linear program's, the smaller w first). Every step is fixed: the same runs give the same
constants.

Thresholds: every item, at every trim code k, gives the crossover fc_k and phase margin of the
linear loop (benches/loopmath.py) with its lock point's Icp and Kvco and its run's R, C1, C2 at
code k. The items are sorted by S (equal S form one group, which gets one code); the codes must not
rise with S. Among those assignments, lexicographically (assign_staged):
  1. own_row_error: the least largest miss of the rows' guard at the items of a loop started
     where it runs, ln of how far fc lies outside ROW_FC plus the degrees under ROW_PM (the
     specification's 1..4 MHz and 45 deg with a guard of 5 % and 1 deg for what moves between the
     runs that derive the rule and later runs);
  2. drift_row_error: keeping 1, the least largest miss of the rows themselves at the drift items;
  3. search_error: keeping 1 and 2, the least largest miss of the design's aim at the search's
     items, ln of how far fc lies outside AIM_SEARCH_FC (1.6..2.5 MHz);
  4. aim_error: keeping 1 to 3, the least largest miss of the aim at every item, ln of how far fc
     lies outside AIM_FC (1.4..2.9 MHz) plus W_PM a degree under PM_GOAL (55 deg). W_PM =
     ln(1.4 / 1.0) / 10: the aim lies ln 1.4 (crossover) and 10 deg (phase margin) inside the rows,
     so one degree counts as a tenth of that distance;
  5. keeping 1 to 4, the least sum of squares of W_ROW x row_error + W_AIM x (search_error +
     aim_error) + |ln(fc / FC_TARGET)|, W_SEARCH times that at a search's item (ties: the higher
     code first group by group, for the more phase margin of a larger zero-to-crossover ratio).
     W_SEARCH = 16, the heaviest of SEARCH_WEIGHTS: the search's lock point is where every cold
     start releases the loop, and its lock within 75 cycles (the loop bench) wants the crossover
     near the target there (the design note on the loop-gain trim, its last section).
A stage whose miss cannot be 0 keeps its least largest value as a bound on every item; the report
names the item that sets it. The code is j or more where S < TH(8-j); that threshold lies halfway
between the last S whose code is j or more and the first S whose code is below j, rounded up;
MIN_TH when even the lowest S has a code below j, MAX_TH when none does.
P_MAX: the runs' largest N less 16 (above it the module gives SAFE); SAFE: the same stages with
every item in one group (the best single code).

FC_TARGET = 2 MHz: the specification's nominal crossover, the geometric centre of its 1..4 MHz.

Prints the block of the module between its markers (the constants with a comment naming the
runs' corners and, with --source, what made them), the fit, each stage's least largest error and
the item that sets it, then for each run Icp and Kvco / f at the search's lock points, the counts
read there, and, with the module's present constants (where they are in this form) and with the
derived ones: the crossover range, its spread (largest over least) and the least phase margin at
the search's items and at every item, the codes used, and each N's search band, codes, crossover
and phase margin. --table FILE writes the derived rule on a grid of inputs as lines "band N dcnt
ecnt code". --hold adds hold_report's figures: in hold band the band and N stay while the lock
point moves with temperature, and the gain step is read anew at each start from the preset.
Exits non-zero on a missing or garbled run folder or file, too few bands for K0, a K0 outside
0..60, a run without a trim code's filter or VPRE_LO, a search that fails, a reading that can't
occur (dcnt <= 0), or (--check) a module that does not hold the constants or whose rule picks
another code at some item or on the grid.
"""

import argparse
import csv
import math
import pathlib
import re
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import loopmath  # noqa: E402

RULE = ROOT / "logic" / "pll_ctrl_trim.sv"
BEGIN = "  // ---- constants: printed by scripts/trim_rule.py (begin)"
END = "  // ---- constants (end)"
FC_TARGET = 2e6       # Hz: the specification's nominal crossover
ROW_FC = (1.05e6, 3.8e6)   # Hz: the specification's 1..4 MHz row, 5 % inside
ROW_PM = 46.0          # deg: the specification's 45 deg row, 1 deg above
DRIFT_FC = (1.0e6, 4.0e6)  # Hz: the specification's 1..4 MHz row, held at a drift item
DRIFT_PM = 45.0        # deg: the specification's 45 deg row, held at a drift item
AIM_SEARCH_FC = (1.6e6, 2.5e6)   # Hz: the design's aim at the search's lock points
AIM_FC = (1.4e6, 2.9e6)          # Hz: the design's aim at every lock point
PM_GOAL = 55.0         # deg: the design's aim for the phase margin at every lock point
W_PM = math.log(1.4 / 1.0) / 10.0  # aim error per degree under PM_GOAL (module header)
W_ROW = 100.0          # weights of the final least squares: the rows' guard, the aims, the target
W_AIM = 10.0
W_SEARCH = 16.0        # the final least squares' weight of a search's item (module docstring, 5.)
K0_VCS = (0.3, 0.6, 0.9, 1.2, 1.5)
K0_MAX = 60            # X keeps 12 bits up to here (the module's header)
N_TH = 7               # thresholds of the 3-bit code
MIN_TH = -(1 << 23)    # a threshold no score lies below: a code never used
MAX_TH = (1 << 23) - 1  # a threshold every score lies below: a code used for every score
S_LIMIT = 1 << 22      # |S| stays under this for every input the module takes (its 24-bit score)
SEARCH_WEIGHTS = (1, 4, 16)   # weights of the search's items in the fit of the score's weights
PATTERN_STEPS = (0.5, 0.75, 0.9, 1.1, 1.25, 1.5, 2.0, 0.0, -1.0)   # the pattern search's factors
PATTERN_ADD = (1 / 64, 1 / 16, 1 / 4)   # the pattern search's steps, in |WD|, of either sign
PATTERN_ROUNDS = 4
LP_START = "lp"        # the pattern search that starts from lp_weights' weights
D_MAX, E_MIN, E_MAX = 127, -128, 127   # the counts' ranges the module takes
LP_KEYS = ("band", "n", "icp_a", "kvco_hz_per_v")


def run_folder(path):
    """The folder that holds lockpoints.csv and model_params.txt: path itself, or the one
    signoff's --out layout puts under it (spec/model/CORNER). ValueError if none or several."""
    p = pathlib.Path(path)
    if (p / "lockpoints.csv").is_file() and (p / "model_params.txt").is_file():
        return p
    found = sorted(q.parent for q in p.glob("spec/model/*/lockpoints.csv")
                   if (q.parent / "model_params.txt").is_file())
    if len(found) != 1:
        raise ValueError(f"{path}: no model bench run folder (lockpoints.csv and "
                         f"model_params.txt{', found several' if found else ''})")
    return found[0]


def corner_of(params_text):
    """The corner named in the parameter file's comment ('corner X,'), or '?'."""
    m = re.search(r"(?m)^#.*\bcorner (\S+?),", params_text)
    return m.group(1) if m else "?"


def read_lockpoints(text):
    """[(band, n, icp, kvco)] from lockpoints.csv; ValueError on a missing column, a garbled or
    non-positive value, or no row."""
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or any(k not in rows[0] for k in LP_KEYS):
        raise ValueError(f"lockpoints.csv: needs the columns {', '.join(LP_KEYS)} and a row")
    out = []
    for r in rows:
        try:
            b, n = int(r["band"]), int(r["n"])
            icp, kv = float(r["icp_a"]), float(r["kvco_hz_per_v"])
        except (TypeError, ValueError):
            raise ValueError(f"lockpoints.csv: garbled row {r}") from None
        if not (0 <= b <= 31 and 16 <= n <= 31) or not (icp > 0 and kv > 0) or \
                not (math.isfinite(icp) and math.isfinite(kv)):
            raise ValueError(f"lockpoints.csv: value out of range in {r}")
        out.append((b, n, icp, kv))
    return out


def search_points(vco, vpre, ns=blocks.N_ALL, limits=None, gain=False):
    """{n: band}: the band the logic's search ends on at VPRE for each N (blocks.search_band, the
    benches' replay of pll_ctrl_seq's search, on the run's tuning points interpolated at vpre);
    with gain, also {n: m}, the band its gain step counts in (blocks.gain_band). limits: the
    sequencer's (read from logic/pll_ctrl_seq.sv when None). ValueError where the search ends in a
    calibration failure or a band has no tuning points at vpre."""
    if limits is None:
        limits = blocks.search_limits()
    out, bands = {}, {}
    for n in ns:
        def f(code):
            if code not in vco:
                raise ValueError(f"search at N = {n}: band {code} has no tuning points")
            return blocks.interp_f(*vco[code], vpre)
        code, trials, fails = blocks.search_band(f, n * blocks.F_REF, limits)
        if fails:
            raise ValueError(f"search at N = {n}: calibration fails (band {code})")
        out[n] = code
        bands[n] = blocks.gain_band(trials)
    return (out, bands) if gain else out


def load_run(path, limits=None):
    """dict: name, corner, lock points, vco tuning, lpf {code: (R, C1, C2)}, fref, vpre, vpre_lo,
    the search's band for each N (search_points), each of which must be one of the run's lock
    points, and the band its gain step counts in (gain: {n: m})."""
    folder = run_folder(path)
    text = (folder / "model_params.txt").read_text()
    scalars, vco, _, lpf, _ = blocks.read_params(text)
    if not 0 < scalars["vpre_lo"] < scalars["vpre"]:
        raise ValueError(f"{path}: VPRE_LO {scalars['vpre_lo']} V is not between 0 and VPRE "
                         f"{scalars['vpre']} V")
    points = read_lockpoints((folder / "lockpoints.csv").read_text())
    points = list(dict.fromkeys(points))
    if len({(b, n) for b, n, _, _ in points}) != len(points):
        raise ValueError(f"{path}: a lock point (band, N) given twice with other figures")
    search, gain = search_points(vco, scalars["vpre"], limits=limits, gain=True)
    have = {(b, n) for b, n, _, _ in points}
    for n, b in search.items():
        if (b, n) not in have:
            raise ValueError(f"{path}: the search's band {b} at N = {n} is not a lock point of the run")
    return {"name": str(path), "corner": corner_of(text), "fref": scalars["fref"], "vco": vco,
            "lpf": lpf, "points": points, "vpre": scalars["vpre"], "vpre_lo": scalars["vpre_lo"],
            "search": search, "gain": gain}


def k0_values(vco, vcs=K0_VCS):
    """[(vc, K0)] of one run's tuning points: 1 / f = s (K0 + b) over the bands that span vc."""
    out = []
    for vc in vcs:
        bands, inv = [], []
        for code in sorted(vco):
            v, f = vco[code]
            if v[0] - 1e-9 <= vc <= v[-1] + 1e-9:
                bands.append(code)
                inv.append(1.0 / float(np.interp(vc, v, f)))
        if len(bands) < 3:
            continue
        slope, icpt = np.polyfit(bands, inv, 1)
        if not slope > 0:
            raise ValueError(f"K0: 1 / f does not rise with the band at {vc} V")
        out.append((vc, float(icpt / slope)))
    return out


def derive_k0(runs):
    """(K0, [(run name, vc, value)]): the rounded median (module header)."""
    vals = [(r["name"], vc, k) for r in runs for vc, k in k0_values(r["vco"])]
    if not vals:
        raise ValueError("K0: no control voltage with three bands or more in any run")
    k0 = int(round(float(np.median([v[2] for v in vals]))))
    if not 0 <= k0 <= K0_MAX:
        raise ValueError(f"K0 = {k0} is outside 0..{K0_MAX}")
    return k0, vals


def loop_table(runs):
    """Every lock point with fc and pm at every code: list of dicts (run, corner, band, n, search,
    fc[8], pm[8], icp, kvco_f); search is True at the band the run's search ends on for that N."""
    pts = []
    for r in runs:
        for b, n, icp, kv in r["points"]:
            fc, pm = [], []
            for code in blocks.TRIMS:
                rr, c1, c2 = r["lpf"][code]
                f, p = loopmath.crossover_pm(icp, kv, n, rr, c1, c2, r["fref"])
                fc.append(f)
                pm.append(p)
            pts.append({"run": r["name"], "corner": r["corner"], "band": b, "n": n,
                        "search": r["search"].get(n) == b, "fc": fc, "pm": pm,
                        "icp": icp, "kvco_f": kv / (n * r["fref"])})
    return pts


def readings(runs, pts, k0, limits=None):
    """The items: every (dcnt, ecnt) each lock point of pts can be read with (module docstring):
    in hold, the gain step in its own band; at a search's lock point also in search, in the gain
    band m of that N. Each item is a dict: the point's keys (search True only for the search's
    reading), mode, m, dcnt, ecnt, x = N x (K0 + band), point (the lock point's dict).
    ValueError on a reading that can't occur (dcnt <= 0) or a band without tuning at VPRE_LO."""
    if limits is None:
        limits = blocks.gain_limits()
    by = {r["name"]: r for r in runs}
    items = []
    for p in pts:
        r = by[p["run"]]
        modes = [("hold", p["band"])]
        if p["search"]:
            modes.append(("search", r["gain"][p["n"]]))
        for mode, m in modes:
            if m not in r["vco"]:
                raise ValueError(f"{r['corner']}: band {m} has no tuning points")
            f_pre = blocks.interp_f(*r["vco"][m], r["vpre"])
            f_step = blocks.interp_f(*r["vco"][m], r["vpre_lo"])
            # a search that ends on c, not on the band it counted: ecnt from c's binary count
            f_end = (blocks.interp_f(*r["vco"][p["band"]], r["vpre"])
                     if mode == "search" and p["band"] != m else None)
            if mode == "hold":
                p["nominal"] = blocks.gain_nominal(f_pre, f_step, p["n"], limits)
            for dc, ec in blocks.gain_readings(f_pre, f_step, p["n"], limits, f_end):
                if dc <= 0:
                    raise ValueError(f"{r['corner']}: band {m} at N = {p['n']} reads dcnt = {dc}: "
                                     "a count that can't occur")
                items.append(dict(p, search=(mode == "search"), mode=mode, m=m, dcnt=dc,
                                  ecnt=ec, x=p["n"] * (k0 + p["band"]), point=p))
    return items


def drift_items(items, pairs=None):
    """Items for the loop that drifts in temperature while locked: for each pair of HOLD_PAIRS
    whose two corners are among the items, for each (band, N) that is a lock point at both, each
    item of the one temperature again with the other's crossovers and phase margins (its reading,
    and so its score and code, kept; search False, drift True). The rows themselves hold at them
    (row_error: DRIFT_FC, DRIFT_PM, no guard: the drift over the whole temperature range is itself
    the extreme the guard stands for); the aims do not apply (aim_error, error)."""
    pairs = HOLD_PAIRS if pairs is None else pairs
    corners = {q["corner"] for q in items}
    out = []
    for a, b in pairs:
        if a not in corners or b not in corners:
            continue
        pa = {(q["band"], q["n"]): q["point"] for q in items if q["corner"] == a}
        pb = {(q["band"], q["n"]): q["point"] for q in items if q["corner"] == b}
        both = set(pa) & set(pb)
        for q in items:
            key = (q["band"], q["n"])
            if key not in both or q["corner"] not in (a, b):
                continue
            other = pb[key] if q["corner"] == a else pa[key]
            out.append(dict(q, fc=other["fc"], pm=other["pm"], search=False, drift=True,
                            drift_to=other["corner"]))
    return out


def features(x, dcnt, ecnt):
    """The score's terms: (X, dcnt, ecnt, |ecnt|)."""
    return (x, dcnt, ecnt, abs(ecnt))


def fit_weights(items, w_search, k0, p_max):
    """(WX, WD, WE, WA): the weighted least-squares fit of ln(Icp x Kvco / f) on (1, X, dcnt,
    ecnt, |ecnt|) (search items weighted w_search), scaled by the largest power of two that keeps
    |S| under S_LIMIT for every input the module takes, rounded. ValueError on a fit with no
    weight or a scale under 1."""
    a = np.array([(1.0, *features(q["x"], q["dcnt"], q["ecnt"])) for q in items])
    y = np.array([math.log(q["icp"] * q["kvco_f"]) for q in items])
    w = np.sqrt(np.array([w_search if q["search"] else 1.0 for q in items]))
    coef, *_ = np.linalg.lstsq(a * w[:, None], y * w, rcond=None)
    try:
        return scaled(coef[1:], k0, p_max)
    except ValueError as e:
        raise ValueError(f"fit_weights: {e}") from None


def lp_separable(feats, spans):
    """Weights w (one a feature) and TH1..TH7 under which every item i, feats[i], gets a code in
    spans[i] = (lo, hi): the code is j or more where S = w . feats < t_j (t_1 >= ... >= t_7), so
    S < t_lo (lo >= 1) and S >= t_(hi+1) (hi <= 6), each with a margin of 1 on the features scaled
    to their largest |value|, and the least sum of the scaled |w| (the widest margin for the
    weights' size). None where no such weights exist (HiGHS' linear program). Returns (w, t) in the
    features' own units."""
    from scipy.optimize import linprog
    f = np.asarray(feats, float)
    sc = np.abs(f).max(axis=0)
    sc[sc == 0] = 1.0
    f = f / sc
    nf, nt = f.shape[1], N_TH
    nv = 2 * nf + nt                 # w = wp - wn (both >= 0), then t_1..t_7 (free)
    rows, rhs = [], []
    for fi, (lo, hi) in zip(f, spans):
        if lo >= 1:                  # w . f - t_lo <= -1
            r = np.zeros(nv)
            r[:nf], r[nf:2 * nf], r[2 * nf + lo - 1] = fi, -fi, -1.0
            rows.append(r)
            rhs.append(-1.0)
        if hi <= nt - 1:             # t_(hi+1) - w . f <= -1
            r = np.zeros(nv)
            r[:nf], r[nf:2 * nf], r[2 * nf + hi] = -fi, fi, 1.0
            rows.append(r)
            rhs.append(-1.0)
    for j in range(nt - 1):          # t_(j+2) <= t_(j+1)
        r = np.zeros(nv)
        r[2 * nf + j + 1], r[2 * nf + j] = 1.0, -1.0
        rows.append(r)
        rhs.append(0.0)
    cost = np.concatenate([np.ones(2 * nf), np.zeros(nt)])
    bounds = [(0, None)] * (2 * nf) + [(None, None)] * nt
    res = linprog(cost, A_ub=np.array(rows), b_ub=np.array(rhs), bounds=bounds, method="highs")
    if res.status == 2:
        return None
    if res.status != 0:
        raise ValueError(f"lp_separable: the linear program ends with {res.message}")
    w = (res.x[:nf] - res.x[nf:2 * nf]) / sc
    return w, res.x[2 * nf:]


def lp_weights(items, k0, p_max, stages=None):
    """(WX, WD, WE, WA): the weights of the least largest stage errors, stage by stage (module
    docstring, the weights), by linear programming. At each stage in turn, for a level e, each
    item may take the codes whose error is e or less and that the stages before left it
    (allowed); the least e at which some weights give every item such a code (lp_separable, on
    the span from the least to the largest allowed code) is found by bisection over the errors'
    values, and the codes within it stay allowed. The last weights found, scaled as fit_weights
    scales a fit (scaled), are returned; the codes they give are then assigned as any others'
    (assign_on), which alone decides what they are worth. ValueError where no stage is given or
    even a stage's largest errors leave no weights (a span that cannot be served)."""
    stages = STAGES if stages is None else stages
    K = len(blocks.TRIMS)
    feats = [features(q["x"], q["dcnt"], q["ecnt"]) for q in items]
    allowed = np.ones((len(items), K), bool)

    def spans(mask):
        out = []
        for row in mask:
            ks = np.flatnonzero(row)
            if not len(ks):
                return None
            out.append((int(ks[0]), int(ks[-1])))
        return out

    if not stages:
        raise ValueError("lp_weights: no stage")
    for err in stages:
        e = np.array([[err(q, k) for k in range(K)] for q in items])
        floor = max(e[i][allowed[i]].min() for i in range(len(items)))
        levels = np.unique(e[allowed & (e >= floor)])
        lo, hi = 0, len(levels) - 1      # the largest level leaves every allowed code: feasible
        best = None
        while lo <= hi:
            mid = (lo + hi) // 2
            sp = spans(allowed & (e <= levels[mid]))
            got = None if sp is None else lp_separable(feats, sp)
            if got is None:
                lo = mid + 1
            else:
                best, hi = (mid, got), mid - 1
        if best is None:
            raise ValueError("lp_weights: a stage leaves no weights")
        allowed &= e <= levels[best[0]]
        weights = best[1][0]
    return scaled(weights, k0, p_max)


def scaled(c, k0, p_max):
    """Weights c (WX, WD, WE, WA) scaled by the largest power of two that keeps |S| under S_LIMIT
    for every input the module takes (score_reach), rounded. ValueError on no weight or a scale
    under 1."""
    reach = score_reach(dict(zip(("WX", "WD", "WE", "WA"), c), K0=k0), p_max)
    if not reach > 0:
        raise ValueError("scaled: no weight")
    k = math.floor(math.log2(S_LIMIT / reach))
    if k < 0:
        raise ValueError("scaled: the weights do not fit the score's width")
    return tuple(int(round(v * 2 ** k)) for v in c)


def score_reach(c, p_max):
    """The largest |S| of weights c over every input the module takes."""
    return (abs(c["WX"]) * (16 + p_max) * (c["K0"] + 31) + abs(c["WD"]) * D_MAX
            + (abs(c["WE"]) + abs(c["WA"])) * abs(E_MIN))


def score(c, x, dcnt, ecnt):
    """The module's score S on constants c."""
    return sum(w * f for w, f in zip((c["WX"], c["WD"], c["WE"], c["WA"]),
                                     features(x, dcnt, ecnt)))


def assign_staged(groups, stages, final):
    """Codes of groups sorted by X, non-increasing in X: lexicographic. Each error of stages in
    turn (err(point, code) >= 0) is held to its least possible largest value over the lock points
    (a code of a group stays allowed where its largest error is within that value, given the
    stages before); among the assignments that hold every stage, the one with the least sum of
    squares of final (ties: the higher code first group by group). Dynamic programming over the
    groups, one pass a stage and one for the sum. Returns (codes, [each stage's largest error])."""
    K = len(blocks.TRIMS)
    if not groups:
        raise ValueError("assign_codes: no lock point")
    inf = math.inf
    allowed = [[True] * K for _ in groups]
    worsts = []
    for err in stages:
        e = [[max(err(p, k) for p in g) for k in range(K)] for g in groups]
        best = [[e[0][k] if allowed[0][k] else inf for k in range(K)]]
        for i in range(1, len(groups)):
            best.append([max(min(best[i - 1][k:]), e[i][k]) if allowed[i][k] else inf
                         for k in range(K)])
        worst = min(best[-1])
        if not math.isfinite(worst):
            raise ValueError("assign_codes: no code assignment left")
        tol = worst * 1e-12 + 1e-15
        for i in range(len(groups)):
            for k in range(K):
                allowed[i][k] = allowed[i][k] and e[i][k] <= worst + tol
        worsts.append(worst)
    q = [[sum(final(p, k) ** 2 for p in g) for k in range(K)] for g in groups]
    cost = [[q[0][k] if allowed[0][k] else inf for k in range(K)]]
    back = [[None] * K]
    for i in range(1, len(groups)):
        row, arg = [], []
        for k in range(K):
            if not allowed[i][k]:
                row.append(inf)
                arg.append(None)
                continue
            kk = min(range(K - 1, k - 1, -1), key=lambda j: cost[i - 1][j])   # ties: higher code
            row.append(cost[i - 1][kk] + q[i][k])
            arg.append(kk)
        cost.append(row)
        back.append(arg)
    k = min(range(K - 1, -1, -1), key=lambda j: cost[-1][j])
    if not math.isfinite(cost[-1][k]):
        raise ValueError("assign_codes: no assignment holds every stage")
    codes = [k]
    for i in range(len(groups) - 1, 0, -1):
        k = back[i][k]
        codes.append(k)
    return codes[::-1], worsts


def assign_codes(groups, err):
    """assign_staged with one stage: the least largest err, then the least sum of its squares.
    Returns (codes, largest error)."""
    codes, worsts = assign_staged(groups, [err], err)
    return codes, worsts[0]


def thresholds(xs, codes):
    """TH1..TH7, ascending, of codes (non-increasing) at the sorted group scores xs: the code is
    j or more exactly where S lies below TH(8-j) (module header)."""
    if any(b > a for a, b in zip(codes, codes[1:])):
        raise ValueError("thresholds: the codes rise with the score")
    th = []
    for j in range(N_TH, 0, -1):
        below = [i for i, c in enumerate(codes) if c < j]
        if not below:
            th.append(MAX_TH)
        elif below[0] == 0:
            th.append(MIN_TH)
        else:
            i = below[0]
            th.append(-((-(xs[i - 1] + xs[i])) // 2))
    return th


def rule(x, th):
    """The module's count: the number of thresholds that x lies below."""
    return sum(1 for t in th if x < t)


def rule_code(band, n, c, dcnt, ecnt):
    """The module's whole rule on constants c (file_constants' dict): SAFE where p = N - 16 is
    above P_MAX or dcnt <= 0 (a count that can't occur), else rule(S, TH)."""
    if n - 16 > c["P_MAX"] or dcnt <= 0:
        return c["SAFE"]
    return rule(score(c, n * (c["K0"] + band), dcnt, ecnt), c["TH"])


def sv_block(c, runs, source=""):
    """The lines between the module's markers: the constants of c (K0, WX, WD, WE, WA, TH, P_MAX,
    SAFE), and a comment that names the runs' corners, the command that makes such runs and what
    made these (source, free text)."""
    corners = ", ".join(r["corner"] for r in runs)
    words = [f"TH{j + 1} = {t}" for j, t in enumerate(c["TH"])]
    what = (f"derived by scripts/trim_rule.py (`make trim-rule`) from model bench runs (`signoff "
            f"sim signoff/metxpll.toml model --corner C`) at {corners}"
            f"{', ' + source if source else ''}: target crossover {FC_TARGET / 1e6:g} MHz, aims "
            f"{AIM_SEARCH_FC[0] / 1e6:g}..{AIM_SEARCH_FC[1] / 1e6:g} MHz at the search's lock "
            f"points and {AIM_FC[0] / 1e6:g}..{AIM_FC[1] / 1e6:g} MHz, {PM_GOAL:g} deg at every "
            f"lock point; the weights {weights_origin(c.get('w_search'))}, then a pattern search; "
            f"P_MAX the runs' largest p, SAFE the best single code over every reading")
    lines = [BEGIN,
             *wrap_comment(what),
             f"  localparam int K0 = {c['K0']};",
             f"  localparam int WX = {c['WX']}, WD = {c['WD']}, WE = {c['WE']}, WA = {c['WA']};",
             "  localparam int " + ", ".join(words[:4]) + ",",
             "                 " + ", ".join(words[4:]) + ";",
             f"  localparam logic [3:0] P_MAX = 4'd{c['P_MAX']};",
             f"  localparam logic [2:0] SAFE = 3'd{c['SAFE']};",
             END]
    return "\n".join(lines)


def weights_origin(w_search):
    """Words for where the weights' search started: LP_START for lp_weights, a number for the fit
    with the search's items weighted so (fit_weights), None for a fit of either kind."""
    if w_search == LP_START:
        return "the linear program's of the stages (lp_weights)"
    if w_search is None:
        return "a fit of the loop gain on the score's terms or the stages' linear program"
    return f"the fit of the loop gain with the search's items weighted {w_search}"


def wrap_comment(text, width=98):
    out, cur = [], "  // "
    for w in text.split():
        if len(cur) + len(w) + 1 > width and cur.strip() != "//":
            out.append(cur.rstrip())
            cur = "  // "
        cur += w + " "
    out.append(cur.rstrip())
    return out


def file_block(text):
    """The block between the markers in the module's text (ValueError if not there once)."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError(f"{RULE.name}: the constants' markers are not there once each")
    a = text.index(BEGIN)
    b = text.index(END) + len(END)
    return text[a:b]


def file_constants(text):
    """{"K0", "WX", "WD", "WE", "WA", "TH" [TH1..TH7], "P_MAX", "SAFE"} as the module's text holds
    them (ValueError where one is missing or out of its range)."""
    block = file_block(text)
    num = r"(-?\d+)"
    k0 = re.search(r"localparam int K0 = (\d+);", block)
    ws = re.search(rf"localparam int WX = {num}, WD = {num}, WE = {num}, WA = {num};", block)
    th = dict(re.findall(rf"\bTH(\d) = {num}\b", block))
    p_max = re.search(r"localparam logic \[3:0\] P_MAX = 4'd(\d+);", block)
    safe = re.search(r"localparam logic \[2:0\] SAFE = 3'd(\d+);", block)
    if not k0 or not ws or sorted(th) != [str(j) for j in range(1, N_TH + 1)] or not p_max \
            or not safe:
        raise ValueError(f"{RULE.name}: K0, WX..WA, TH1..TH7, P_MAX or SAFE not found between "
                         "the markers")
    c = {"K0": int(k0.group(1)), "WX": int(ws.group(1)), "WD": int(ws.group(2)),
         "WE": int(ws.group(3)), "WA": int(ws.group(4)),
         "TH": [int(th[str(j)]) for j in range(1, N_TH + 1)],
         "P_MAX": int(p_max.group(1)), "SAFE": int(safe.group(1))}
    if not (c["K0"] <= K0_MAX and c["P_MAX"] <= 15 and c["SAFE"] <= 7
            and all(MIN_TH <= t <= MAX_TH for t in c["TH"]) and c["TH"] == sorted(c["TH"])):
        raise ValueError(f"{RULE.name}: a constant out of its range: {c}")
    return c


def ln_outside(fc, band):
    """How far fc lies outside band (lo, hi), in ln; 0 inside. ValueError on an fc that is not a
    positive finite number (a nan would otherwise read as inside)."""
    if not (isinstance(fc, (int, float)) and math.isfinite(fc) and fc > 0):
        raise ValueError(f"crossover {fc!r} is not a positive number")
    lo, hi = band
    return max(0.0, math.log(fc / hi)) + max(0.0, math.log(lo / fc))


def pm_under(pm, goal):
    """Degrees by which pm lies under goal; 0 above. ValueError on a pm that is not finite."""
    if not (isinstance(pm, (int, float)) and math.isfinite(pm)):
        raise ValueError(f"phase margin {pm!r} is not a number")
    return max(0.0, goal - pm)


def row_error(p, k):
    """The rows' guard at code k: ln of how far fc lies outside ROW_FC + degrees under ROW_PM; at a
    drift item (drift_items) the rows themselves, DRIFT_FC and DRIFT_PM."""
    if p.get("drift"):
        return ln_outside(p["fc"][k], DRIFT_FC) + pm_under(p["pm"][k], DRIFT_PM)
    return ln_outside(p["fc"][k], ROW_FC) + pm_under(p["pm"][k], ROW_PM)


def own_row_error(p, k):
    """The first stage: row_error at an item of a loop started where it runs; 0 at a drift item."""
    return 0.0 if p.get("drift") else row_error(p, k)


def drift_row_error(p, k):
    """The second stage: row_error at a drift item (the rows themselves); 0 at any other item."""
    return row_error(p, k) if p.get("drift") else 0.0


def search_error(p, k):
    """The search's aim at code k: ln of how far fc lies outside AIM_SEARCH_FC at a search's lock
    point; 0 at every other lock point."""
    if not isinstance(p["search"], bool):
        raise ValueError(f"search flag {p['search']!r} is not True or False")
    return ln_outside(p["fc"][k], AIM_SEARCH_FC) if p["search"] else 0.0


def aim_error(p, k):
    """The every-point aim at code k: ln of how far fc lies outside AIM_FC + W_PM x degrees of
    phase margin under PM_GOAL; 0 at a drift item (drift_items: the aims hold at a start)."""
    if p.get("drift"):
        return 0.0
    return ln_outside(p["fc"][k], AIM_FC) + W_PM * pm_under(p["pm"][k], PM_GOAL)


def error(p, k):
    """The final least squares' error at code k: W_ROW x row_error + W_AIM x (search_error +
    aim_error) + |ln(fc / FC_TARGET)|, W_SEARCH times that at a search's item."""
    if p.get("drift"):
        return W_ROW * row_error(p, k)
    e = (W_ROW * row_error(p, k) + W_AIM * (search_error(p, k) + aim_error(p, k))
         + abs(math.log(p["fc"][k] / FC_TARGET)))
    return W_SEARCH * e if p["search"] else e


STAGES = (own_row_error, drift_row_error, search_error, aim_error)
STAGE_NAMES = ("rows' guard", "drift's rows", "search's aim", "every point's aim")


def pattern_search(items, c, w, p_max):
    """(key, w, constants with TH, stage worsts) from weights c: a pattern search (module
    docstring: each of WD, WE and WA in turn scaled by each of PATTERN_STEPS and moved by each of
    PATTERN_ADD times |WD| of either sign, WX held, a change kept where the stage errors fall,
    compared in order, and |S| stays under S_LIMIT), round after round until a round keeps none or
    PATTERN_ROUNDS have run. key: the stage errors rounded, for comparing fits."""
    th, worst = assign_on(items, c)
    best = (tuple(round(v, 9) for v in worst), w, dict(c, TH=th), worst)
    for _ in range(PATTERN_ROUNDS):
        moved = False
        for name in ("WD", "WE", "WA"):
            steps = [("x", f) for f in PATTERN_STEPS] + [("+", sg * a) for a in PATTERN_ADD
                                                         for sg in (1, -1)]
            for kind, f in steps:
                c = {k: best[2][k] for k in ("K0", "WX", "WD", "WE", "WA")}
                if kind == "x":
                    c[name] = int(round(c[name] * f))
                else:
                    c[name] = int(round(c[name] + f * abs(best[2]["WD"])))
                if c == {k: best[2][k] for k in c} or score_reach(c, p_max) >= S_LIMIT:
                    continue
                th, worst = assign_on(items, c)
                key = tuple(round(v, 9) for v in worst)
                if key < best[0]:
                    best = (key, w, dict(c, TH=th), worst)
                    moved = True
        if not moved:
            break
    return best


def assign_on(items, c):
    """(codes by item, stage worsts, scores) of items grouped by their score on weights c
    (assign_staged), and the thresholds."""
    for q in items:
        q["s"] = score(c, q["x"], q["dcnt"], q["ecnt"])
    ss = sorted({q["s"] for q in items})
    index = {v: i for i, v in enumerate(ss)}
    groups = [[] for _ in ss]
    for q in items:
        groups[index[q["s"]]].append(q)
    codes, worst = assign_staged(groups, STAGES, error)
    th = thresholds(ss, codes)
    for v, k in zip(ss, codes):
        if rule(v, th) != k:
            raise ValueError(f"thresholds: S = {v} gets {rule(v, th)}, assigned {k}")
    return th, worst


def derive(runs):
    """dict: K0, WX, WD, WE, WA, TH, P_MAX, SAFE, the K0 values, the fit chosen (w_search), each
    stage's largest error (worst), the lock points (pts) and the items with their score and code
    (items)."""
    own = [r for r in runs if r["corner"] not in PARTNERS]
    if not own:
        raise ValueError("derive: every run is a drift partner's (PARTNERS); the rule needs a "
                         "corner of the sign-off")
    k0, k0s = derive_k0(own)
    pts = loop_table(runs)
    items = readings(runs, pts, k0)
    items += drift_items(items)
    partner_items = [q for q in items if not q.get("drift") and q["corner"] in PARTNERS]
    items = [q for q in items if q.get("drift") or q["corner"] not in PARTNERS]
    p_max = max(p["n"] for p in pts) - 16
    best = None
    for w in SEARCH_WEIGHTS:
        wx, wd, we, wa = fit_weights([q for q in items if not q.get("drift")], w, k0, p_max)
        cand = pattern_search(items, {"K0": k0, "WX": wx, "WD": wd, "WE": we, "WA": wa}, w, p_max)
        if best is None or cand[0] < best[0]:
            best = cand
    wx, wd, we, wa = lp_weights(items, k0, p_max)
    cand = pattern_search(items, {"K0": k0, "WX": wx, "WD": wd, "WE": we, "WA": wa}, LP_START,
                          p_max)
    if cand[0] < best[0]:
        best = cand
    _, w_search, c, worst = best
    assign_on(items, c)
    (safe,), _ = assign_staged([items], STAGES, error)
    c = dict(c, P_MAX=p_max, SAFE=safe)
    for q in items + partner_items:
        q["trim"] = rule_code(q["band"], q["n"], c, q["dcnt"], q["ecnt"])
    for p in pts:       # hold_report's code of a lock point: its hold reading at rounded counts
        p["trim"] = rule_code(p["band"], p["n"], c, *p["nominal"])
    return dict(c, k0s=k0s, worst=worst, pts=pts, items=items, w_search=w_search,
                partner_items=partner_items)


def summary(pts, codes):
    """Figures of items pts at codes {id(item): code}: (fc min, fc max, pm min)."""
    fc = [p["fc"][codes[id(p)]] for p in pts]
    pm = [p["pm"][codes[id(p)]] for p in pts]
    return min(fc), max(fc), min(pm)


def report(runs, d, before=None, out=sys.stdout):
    """Prints the K0 values, the fit, each stage's largest error, and per run the pump gain, Kvco /
    f and the counts at the search's lock points and, with the derived constants (and with the
    module's present ones, before, if given): the crossover range, its spread as a ratio and the
    least phase margin at the search's items and at every item, and the codes and band each N's
    search gives."""
    for name, vc, k in d["k0s"]:
        print(f"# K0 at {vc:g} V in {name}: {k:.2f}", file=out)
    print(f"# K0 = {d['K0']}, WX = {d['WX']}, WD = {d['WD']}, WE = {d['WE']}, WA = {d['WA']} (the "
          f"weights {weights_origin(d['w_search'])}), P_MAX = {d['P_MAX']}, SAFE = "
          f"{d['SAFE']}; {len(d['items'])} items of {len(d['pts'])} lock points; least largest "
          "error of " + ", ".join(f"the {n} {w:.4f}" for n, w in zip(STAGE_NAMES, d["worst"]))
          + f" (in ln of crossover; the aims' phase margin at {W_PM:.4f} a degree)", file=out)
    for name, st, w in zip(STAGE_NAMES, STAGES, d["worst"]):
        p = max(d["items"], key=lambda q: st(q, q["trim"]))
        k = p["trim"]
        print(f"#   the {name}'s largest error {w:.4f} at {p['corner']} band {p['band']} N "
              f"{p['n']} ({p['mode']}, dcnt {p['dcnt']}, ecnt {p['ecnt']}, code {k}): "
              f"{p['fc'][k] / 1e6:.3f} MHz, {p['pm'][k]:.2f} deg", file=out)
    every = d["items"] + d.get("partner_items", [])
    sets = [("derived", {id(q): q["trim"] for q in every})]
    if before is not None:
        sets.insert(0, ("module now", {id(q): rule_code(q["band"], q["n"], before, q["dcnt"],
                                                        q["ecnt"]) for q in every}))
    drift = [q for q in d["items"] if q.get("drift")]
    for a, b in HOLD_PAIRS:
        for x, y in ((a, b), (b, a)):
            dq = [q for q in drift if q["corner"] == x and q["drift_to"] == y]
            if dq:
                lo, hi, pm = summary(dq, {id(q): q["trim"] for q in dq})
                print(f"# drifted while locked, read at {x} and run at {y}: {len(dq)} items "
                      f"{lo / 1e6:.3f}..{hi / 1e6:.3f} MHz, phase margin at least {pm:.2f} deg "
                      f"(derived)", file=out)
    for r in runs:
        mine = [q for q in d["items"] + d.get("partner_items", [])
                if q["run"] == r["name"] and not q.get("drift")]
        srch = sorted((q for q in mine if q["search"]), key=lambda q: (q["n"], q["dcnt"], q["ecnt"]))
        icp = [q["icp"] for q in srch]
        kf = [q["kvco_f"] for q in srch]
        if r["corner"] in PARTNERS:
            print(f"# {r['corner']}: a drift partner (PARTNERS): its own items are not fitted; "
                  "the figures below are of a loop started there with the derived rule", file=out)
        print(f"# {r['corner']}: at the search's lock points Icp {min(icp) * 1e6:.1f}.."
              f"{max(icp) * 1e6:.1f} uA, Kvco / f {min(kf):.3f}..{max(kf):.3f} /V, dcnt "
              f"{min(q['dcnt'] for q in srch)}..{max(q['dcnt'] for q in srch)} (VPRE "
              f"{r['vpre']:.3f} V, VPRE_LO {r['vpre_lo']:.3f} V)", file=out)
        for label, codes in sets:
            a, b = summary(srch, codes), summary(mine, codes)
            print(f"# {r['corner']} ({label}): search's {len(srch)} items {a[0] / 1e6:.3f}.."
                  f"{a[1] / 1e6:.3f} MHz (spread {a[1] / a[0]:.2f}x), phase margin at least "
                  f"{a[2]:.2f} deg; every one of {len(mine)} items {b[0] / 1e6:.3f}.."
                  f"{b[1] / 1e6:.3f} MHz (spread {b[1] / b[0]:.2f}x), phase margin at least "
                  f"{b[2]:.2f} deg; codes {sorted({codes[id(q)] for q in mine})}", file=out)
            per_n = {}
            for q in srch:
                per_n.setdefault(q["n"], []).append(q)
            print(f"#   {r['corner']} ({label}) search's N: band, codes, crossover MHz, least pm "
                  "deg: " + "; ".join(
                      f"{n}: {qs[0]['band']}, {'/'.join(str(k) for k in sorted({codes[id(q)] for q in qs}))}, "
                      f"{min(q['fc'][codes[id(q)]] for q in qs) / 1e6:.2f}.."
                      f"{max(q['fc'][codes[id(q)]] for q in qs) / 1e6:.2f}, "
                      f"{min(q['pm'][codes[id(q)]] for q in qs):.1f}"
                      for n, qs in sorted(per_n.items())), file=out)


# The same process, supply and passives at -40 and 85 C (cold first): one chip's resistors and
# capacitors keep their corner while its temperature moves, so a loop that drifts in hold band
# keeps its passive corner. Each pair holds one corner of the sign-off and one that is not
# (PARTNERS): ss_rc_low (ss, 85 C, low passives) with ss, -40 C, low; ss_cold (ss, -40 C, high)
# with ss, 85 C, high; ff_rc_high (ff, -40 C, high) with ff, 85 C, high; ff_hot (ff, 85 C, low)
# with ff, -40 C, low. The Makefile's trim-rule target runs the model bench at the partners on a
# configuration it writes under build/trim (the sign-off's configuration and these corners).
HOLD_PAIRS = (("ss_cold_rc_low", "ss_rc_low"), ("ss_cold", "ss_hot_rc_high"),
              ("ff_rc_high", "ff_hot_rc_high"), ("ff_cold_rc_low", "ff_hot"))
# Corners whose runs serve only as the other end of a drift: their lock points give the drift
# items' crossovers and margins and their readings the codes of a loop started there, but they are
# not corners the rule is fitted or assigned on by themselves (the rows and aims hold at the
# sign-off's corners; derive).
PARTNERS = ("ss_cold_rc_low", "ss_hot_rc_high", "ff_cold_rc_low", "ff_hot_rc_high")
KF_MIN_POINTS = 5      # a band's Kvco / f is read where its tuning has this many points or more


def kvco_f_spread(vco, min_points=KF_MIN_POINTS):
    """[(band, least, largest)] of Kvco / f (1/V) inside each band with min_points tuning points or
    more: the slope between adjacent points over their mean frequency. ValueError where f does
    not rise with the control voltage."""
    out = []
    for b in sorted(vco):
        v, f = (np.asarray(x, dtype=float) for x in vco[b])
        if len(v) < min_points:
            continue
        kf = np.diff(f) / np.diff(v) / (0.5 * (f[1:] + f[:-1]))
        if not np.all(kf > 0):
            raise ValueError(f"band {b}: the tuning does not rise with the control voltage")
        out.append((b, float(kf.min()), float(kf.max())))
    return out


def temperature_pairs(pts, cold, hot):
    """[(band, n, point at cold, point at hot)] for every (band, N) that is a lock point of both
    corners, in (band, N) order: the held band's lock point moving from -40 to 85 C."""
    a = {(p["band"], p["n"]): p for p in pts if p["corner"] == cold}
    b = {(p["band"], p["n"]): p for p in pts if p["corner"] == hot}
    return [(k[0], k[1], a[k], b[k]) for k in sorted(set(a) & set(b))]


def one_code_serves(p, q, fc_band, pm_min):
    """Whether one code keeps both lock points p and q within fc_band and at pm_min or more."""
    return any(all(fc_band[0] <= z["fc"][k] <= fc_band[1] and z["pm"][k] >= pm_min
                   for z in (p, q)) for k in blocks.TRIMS)


def hold_report(runs, d, out=sys.stdout):
    """Hold band (the band and N fixed while the lock point moves with temperature): each run's
    Kvco / f inside its bands (kvco_f_spread); each run's crossover spread over the lock points of
    one band at the code each reads (p["trim"]: its hold reading at rounded counts); and for each
    pair of HOLD_PAIRS the same (band, N) at -40 and 85 C: started from the preset at each
    temperature (each its own reading's code: the gain step runs at every start from the preset),
    the largest and median ratio of the two crossovers and the pairs where those codes hold the
    rows' guard and the every-point aim at both; drifted while locked (the code read at one
    temperature kept at the other, both ways), the pairs where the rows' guard and the aim hold;
    and the pairs where the best one code holds them.
    ValueError if a corner of HOLD_PAIRS is not among the runs."""
    corners = {r["corner"] for r in runs}
    for r in runs:
        kf = kvco_f_spread(r["vco"])
        if not kf:
            raise ValueError(f"{r['corner']}: no band with {KF_MIN_POINTS} tuning points")
        wide = max(kf, key=lambda x: x[2] / x[1])
        mine = [p for p in d["pts"] if p["run"] == r["name"]]
        spread = []
        for b in sorted({p["band"] for p in mine}):
            fc = [p["fc"][p["trim"]] for p in mine if p["band"] == b]
            spread.append((max(fc) / min(fc), b, min(fc), max(fc), len(fc)))
        sw = max(spread)
        print(f"# hold {r['corner']}: Kvco / f inside {len(kf)} bands {min(x[1] for x in kf):.3f}.."
              f"{max(x[2] for x in kf):.3f} /V, within a band up to {wide[2] / wide[1]:.2f}x (band "
              f"{wide[0]}: {wide[1]:.3f}..{wide[2]:.3f}), median "
              f"{float(np.median([x[2] / x[1] for x in kf])):.2f}x; crossover over one band's lock "
              f"points at the codes they read up to {sw[0]:.2f}x (band {sw[1]}: {sw[2] / 1e6:.2f}.."
              f"{sw[3] / 1e6:.2f} MHz, {sw[4]} points), median "
              f"{float(np.median([x[0] for x in spread])):.2f}x", file=out)
    for cold, hot in HOLD_PAIRS:
        if cold not in corners or hot not in corners:
            raise ValueError(f"hold: needs runs at {cold} and {hot}")
        pairs = temperature_pairs(d["pts"], cold, hot)
        if not pairs:
            raise ValueError(f"hold: no (band, N) is a lock point at both {cold} and {hot}")
        ratios = []
        for b, n, p, q in pairs:
            fa, fb = p["fc"][p["trim"]], q["fc"][q["trim"]]
            ratios.append((max(fa, fb) / min(fa, fb), b, n, p, q))
        r0, b, n, p, q = max(ratios, key=lambda x: x[0])
        rows = sum(one_code_serves(p, q, ROW_FC, ROW_PM) for _, _, p, q in pairs)
        aims = sum(one_code_serves(p, q, AIM_FC, PM_GOAL) for _, _, p, q in pairs)
        own_rows = sum(row_error(p, p["trim"]) == 0 and row_error(q, q["trim"]) == 0
                       for _, _, p, q in pairs)
        own_aims = sum(aim_error(p, p["trim"]) == 0 and aim_error(q, q["trim"]) == 0
                       for _, _, p, q in pairs)
        drift_rows = sum(row_error(q, p["trim"]) == 0 and row_error(p, q["trim"]) == 0
                         for _, _, p, q in pairs)
        drift_aims = sum(aim_error(q, p["trim"]) == 0 and aim_error(p, q["trim"]) == 0
                         for _, _, p, q in pairs)
        print(f"# hold {cold} -> {hot}: {len(pairs)} (band, N) lock points at both; started at each "
              f"temperature, the crossovers up to {r0:.2f}x apart (band {b}, N {n}: code "
              f"{p['trim']}, {p['fc'][p['trim']] / 1e6:.2f} MHz {p['pm'][p['trim']]:.1f} deg at "
              f"{cold}; code {q['trim']}, {q['fc'][q['trim']] / 1e6:.2f} MHz "
              f"{q['pm'][q['trim']]:.1f} deg at {hot}), median "
              f"{float(np.median([x[0] for x in ratios])):.2f}x; the codes read hold the rows' "
              f"guard at both for {own_rows} of {len(pairs)}, the every-point aim for {own_aims}; "
              f"drifted while locked (each code kept at the other temperature) the guard for "
              f"{drift_rows}, the aim for {drift_aims}; the best one code the guard for {rows}, "
              f"the aim for {aims}", file=out)


TABLE_D = (1, 4, 8, 12, 16, 24, 127)     # the grid of --table and --check: dcnt
TABLE_E = (-128, -40, -8, 0, 8, 40, 127)  # and ecnt


def table(d):
    """Lines 'band N dcnt ecnt code' of the derived rule at every band 0..31 and N 16..31 on the
    grid TABLE_D x TABLE_E and at dcnt 0 and -1 (the table a logic bench may read)."""
    return [f"{b} {n} {dc} {ec} {rule_code(b, n, d, dc, ec)}"
            for n in range(16, 32) for b in range(32) for dc in (-1, 0) + TABLE_D for ec in TABLE_E]


def check_in_icarus(items, c):
    """Run the module's rule (blocks.rule_trims) on every item and on table's grid; the
    mismatches (band, n, dcnt, ecnt, wanted, got) against rule_code on constants c."""
    cases = sorted({(q["band"], q["n"], q["dcnt"], q["ecnt"]) for q in items}
                   | {(b, n, dc, ec) for n in range(16, 32) for b in range(32)
                      for dc in (-1, 0) + TABLE_D for ec in TABLE_E})
    with tempfile.TemporaryDirectory() as td:
        got = blocks.rule_trims({"dir": pathlib.Path(td)}, cases, "trim_check")
    out = []
    for k in cases:
        want = rule_code(k[0], k[1], c, k[2], k[3])
        if got[k][0] != want or got[k][1] != (k[2] <= 0):
            out.append((*k, want, got[k]))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs", nargs="+", help="model bench run folders")
    ap.add_argument("--source", default="", help="what made the runs, for the module's comment "
                    "(e.g. 'schematic, the cells of commit abc1234')")
    ap.add_argument("--table", help="also write the derived rule's table (band N code) here")
    ap.add_argument("--hold", action="store_true", help="also print the hold band figures "
                    "(hold_report: the gain inside a band, the same band and N at -40 and 85 C)")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--write", action="store_true", help="put the constants into the module")
    mode.add_argument("--check", action="store_true", help="fail unless the module holds them")
    args = ap.parse_args(argv)
    runs = [load_run(p) for p in args.runs]
    d = derive(runs)
    want = {k: d[k] for k in ("K0", "WX", "WD", "WE", "WA", "TH", "P_MAX", "SAFE")}
    block = sv_block(dict(want, w_search=d["w_search"]), runs, args.source)
    print(block)
    text = RULE.read_text()
    try:
        before = file_constants(text)
    except ValueError as exc:
        print(f"# the module's present constants are not read ({exc})")
        before = None
    report(runs, d, before)
    if args.hold:
        hold_report(runs, d)
    if args.table:
        pathlib.Path(args.table).write_text("\n".join(table(d)) + "\n")
    if args.write:
        RULE.write_text(text.replace(file_block(text), block))
        print(f"# written into {RULE.relative_to(ROOT)}")
    elif args.check:
        if before != want:
            print(f"trim_rule: {RULE.name} holds {before}; the runs give {want}", file=sys.stderr)
            return 1
        bad = check_in_icarus(d["items"], want)
        if bad:
            for b, n, dc, ec, w, g in bad[:10]:
                print(f"trim_rule: band {b} N {n} dcnt {dc} ecnt {ec}: the module gives {g}, the "
                      f"derivation {w}", file=sys.stderr)
            return 1
        print(f"# {RULE.name} holds these constants, and its rule (Icarus) picks the derived code "
              f"at all {len({(q['band'], q['n'], q['dcnt'], q['ecnt']) for q in d['items']})} "
              f"readings of the lock points and on the grid of every band and N 16..31, and flags "
              f"dcnt <= 0")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, blocks.BenchError) as error:
        print(f"trim_rule: {error}", file=sys.stderr)
        sys.exit(1)
