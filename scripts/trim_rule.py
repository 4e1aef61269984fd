"""The constants of the loop-gain trim rule (logic/pll_ctrl_trim.sv), derived from model bench runs.

    make trim-rule                                        the model bench at the five corners, then
                                                          --write on those runs (the Makefile)
    python3 scripts/trim_rule.py RUN [RUN ...]            print the constants and what they give
    python3 scripts/trim_rule.py --write RUN [RUN ...]    also put them into logic/pll_ctrl_trim.sv
    python3 scripts/trim_rule.py --check RUN [RUN ...]    exit 1 unless the file holds them, and
                                                          run the file's rule in Icarus on every
                                                          lock point to confirm it picks the codes

RUN is a model bench run folder (`signoff sim signoff/metxpll.toml model --corner C --out DIR`:
DIR/spec/model/C, or that folder itself) holding lockpoints.csv (band, n, icp_a, kvco_hz_per_v of
every lock point; its trim and bw columns are not used) and model_params.txt (the tuning points
and the filter's R, C1 and C2 at every trim code, as that run measured them). The rule (the
module's header): X = N x (K0 + band), trim = the number of thresholds TH1..TH7 that X lies below
(SAFE where p = N - 16 is above P_MAX).

K0, the ring's own capacitance in band steps: in each run, at each control voltage of K0_VCS, the
bands whose tuning points span it give f(b); 1 / f = s (K0 + b) fitted by least squares over b
(at least three bands) gives K0 = intercept / slope. The median over every run and voltage,
rounded to an integer, is K0 (each value is printed).

The search's lock points: at each run's VPRE (model_params.txt's vpre), the band that the logic's
search ends on for each N of 16..22 (blocks.search_band, the benches' replay of pll_ctrl_seq's
search with the sequencer's own W and PULL_MAX, on the run's tuning points interpolated at VPRE;
never a copy of the search here). A search that fails, or whose band is not a lock point of the
run, is an error.

Thresholds: every lock point of the runs, at every trim code k, gives the crossover fc_k and phase
margin of the linear loop (benches/loopmath.py) with its Icp and Kvco and its run's R, C1, C2 at
code k. The lock points are sorted by X (equal X form one group, which gets one code); the codes
must not rise with X. Among those assignments, lexicographically (assign_staged):
  1. row_error: the least largest miss of the rows' guard, ln of how far fc lies outside ROW_FC
     plus the degrees under ROW_PM (the specification's 1..4 MHz and 45 deg with a guard of 5 %
     and 1 deg for what moves between the runs that derive the rule and later runs);
  2. search_error: keeping 1, the least largest miss of the design's aim at the search's lock
     points, ln of how far fc lies outside AIM_SEARCH_FC (1.6..2.5 MHz);
  3. aim_error: keeping 1 and 2, the least largest miss of the aim at every lock point, ln of how
     far fc lies outside AIM_FC (1.4..2.9 MHz) plus W_PM a degree under PM_GOAL (55 deg). W_PM =
     ln(1.4 / 1.0) / 10: the aim lies ln 1.4 (crossover) and 10 deg (phase margin) inside the rows,
     so one degree counts as a tenth of that distance;
  4. keeping 1 to 3, the least sum of squares of W_ROW x (1) + W_AIM x ((2) + (3)) +
     |ln(fc / FC_TARGET)| (ties: the higher code first group by group, for the more phase margin
     of a larger zero-to-crossover ratio).
A stage whose miss cannot be 0 keeps its least largest value as a bound on every lock point;
the report names the lock point that sets it. The code is j or more where X < TH(8-j); that
threshold lies halfway between the last X whose code is j or more and the first X whose code is
below j, rounded up; 0 when even the lowest X has a code below j, MAX_TH when none does.
P_MAX: the runs' largest N less 16 (above it the module gives SAFE); SAFE: the same stages with
every lock point in one group (the best single code).

FC_TARGET = 2 MHz: the specification's nominal crossover, the geometric centre of its 1..4 MHz.

Prints the block of the module between its markers (the constants with a comment naming the
runs' corners and, with --source, what made them), each stage's least largest error and the lock
point that sets it, then for each run Icp and Kvco / f at the search's lock points and, with the
module's present constants and with the derived ones: the crossover range, its spread (largest over least) and the least phase margin at the
search's lock points and at every lock point, the codes used, and each N's search band, code,
crossover and phase margin. --table FILE writes the derived rule at every band 0..31 and N
16..31 as lines "band N code". --hold adds hold_report's figures: in hold band the band and N,
and so the rule's code, stay while the lock point moves with temperature.
Exits non-zero on a missing or garbled run folder or file, too few bands for K0, a K0 outside
0..60, a run without a trim code's filter, a search that fails, or (--check) a module that does
not hold the constants or whose rule picks another code at some lock point or above P_MAX.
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
AIM_SEARCH_FC = (1.6e6, 2.5e6)   # Hz: the design's aim at the search's lock points
AIM_FC = (1.4e6, 2.9e6)          # Hz: the design's aim at every lock point
PM_GOAL = 55.0         # deg: the design's aim for the phase margin at every lock point
W_PM = math.log(1.4 / 1.0) / 10.0  # aim error per degree under PM_GOAL (module header)
W_ROW = 100.0          # weights of the final least squares: the rows' guard, the aims, the target
W_AIM = 10.0
K0_VCS = (0.3, 0.6, 0.9, 1.2, 1.5)
K0_MAX = 60            # X keeps 12 bits up to here (the module's header)
N_TH = 7               # thresholds of the 3-bit code
MAX_TH = 4095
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


def search_points(vco, vpre, ns=blocks.N_ALL, limits=None):
    """{n: band}: the band the logic's search ends on at VPRE for each N (blocks.search_band, the
    benches' replay of pll_ctrl_seq's search, on the run's tuning points interpolated at vpre);
    limits: the sequencer's (read from logic/pll_ctrl_seq.sv when None). ValueError where the
    search ends in a calibration failure or a band has no tuning points at vpre."""
    if limits is None:
        limits = blocks.search_limits()
    out = {}
    for n in ns:
        def f(code):
            if code not in vco:
                raise ValueError(f"search at N = {n}: band {code} has no tuning points")
            return blocks.interp_f(*vco[code], vpre)
        code, _, fails = blocks.search_band(f, n * blocks.F_REF, limits)
        if fails:
            raise ValueError(f"search at N = {n}: calibration fails (band {code})")
        out[n] = code
    return out


def load_run(path, limits=None):
    """dict: name, corner, lock points, vco tuning, lpf {code: (R, C1, C2)}, fref, vpre and the
    search's band for each N (search_points), each of which must be one of the run's lock points."""
    folder = run_folder(path)
    text = (folder / "model_params.txt").read_text()
    scalars, vco, _, lpf = blocks.read_params(text)
    points = read_lockpoints((folder / "lockpoints.csv").read_text())
    search = search_points(vco, scalars["vpre"], limits=limits)
    have = {(b, n) for b, n, _, _ in points}
    for n, b in search.items():
        if (b, n) not in have:
            raise ValueError(f"{path}: the search's band {b} at N = {n} is not a lock point of the run")
    return {"name": str(path), "corner": corner_of(text), "fref": scalars["fref"], "vco": vco,
            "lpf": lpf, "points": points, "vpre": scalars["vpre"], "search": search}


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
    fc[8], pm[8]); search is True at the band the run's search ends on for that N."""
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
    """TH1..TH7, ascending, of codes (non-increasing) at the sorted group values xs: the code is
    j or more exactly where X lies below TH(8-j) (module header)."""
    if any(b > a for a, b in zip(codes, codes[1:])):
        raise ValueError("thresholds: the codes rise with X")
    th = []
    for j in range(N_TH, 0, -1):
        below = [i for i, c in enumerate(codes) if c < j]
        if not below:
            th.append(MAX_TH)
        elif below[0] == 0:
            th.append(0)
        else:
            i = below[0]
            th.append((xs[i - 1] + xs[i] + 1) // 2)
    return th


def rule(x, th):
    """The module's count: the number of thresholds that x lies below."""
    return sum(1 for t in th if x < t)


def rule_code(band, n, c):
    """The module's whole rule on constants c (file_constants' dict): SAFE where p = N - 16 is
    above P_MAX, else rule(N x (K0 + band), TH)."""
    if n - 16 > c["P_MAX"]:
        return c["SAFE"]
    return rule(n * (c["K0"] + band), c["TH"])


def sv_block(k0, th, runs, source="", safe=0, p_max=6):
    """The lines between the module's markers: the constants, and a comment that names the runs'
    corners, the command that makes such runs and what made these (source, free text)."""
    corners = ", ".join(r["corner"] for r in runs)
    words = [f"TH{j + 1} = 12'd{t}" for j, t in enumerate(th)]
    what = (f"derived by scripts/trim_rule.py (`make trim-rule`) from model bench runs (`signoff "
            f"sim signoff/metxpll.toml model --corner C`) at {corners}"
            f"{', ' + source if source else ''}: target crossover {FC_TARGET / 1e6:g} MHz, aims "
            f"{AIM_SEARCH_FC[0] / 1e6:g}..{AIM_SEARCH_FC[1] / 1e6:g} MHz at the search's lock "
            f"points and {AIM_FC[0] / 1e6:g}..{AIM_FC[1] / 1e6:g} MHz, {PM_GOAL:g} deg at every "
            f"lock point; P_MAX the runs' largest p, SAFE the best single code over every lock point")
    lines = [BEGIN,
             *wrap_comment(what),
             f"  localparam int K0 = {k0};",
             "  localparam logic [11:0] " + ", ".join(words[:4]) + ",",
             "                          " + ", ".join(words[4:]) + ";",
             f"  localparam logic [3:0] P_MAX = 4'd{p_max};",
             f"  localparam logic [2:0] SAFE = 3'd{safe};",
             END]
    return "\n".join(lines)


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
    """{"K0", "TH" [TH1..TH7], "P_MAX", "SAFE"} as the module's text holds them (ValueError where
    one is missing or out of its range)."""
    block = file_block(text)
    k0 = re.search(r"localparam int K0 = (\d+);", block)
    th = dict(re.findall(r"TH(\d) = 12'd(\d+)", block))
    p_max = re.search(r"localparam logic \[3:0\] P_MAX = 4'd(\d+);", block)
    safe = re.search(r"localparam logic \[2:0\] SAFE = 3'd(\d+);", block)
    if not k0 or sorted(th) != [str(j) for j in range(1, N_TH + 1)] or not p_max or not safe:
        raise ValueError(f"{RULE.name}: K0, TH1..TH7, P_MAX or SAFE not found between the markers")
    c = {"K0": int(k0.group(1)), "TH": [int(th[str(j)]) for j in range(1, N_TH + 1)],
         "P_MAX": int(p_max.group(1)), "SAFE": int(safe.group(1))}
    if not (c["K0"] <= K0_MAX and c["P_MAX"] <= 15 and c["SAFE"] <= 7
            and all(t <= MAX_TH for t in c["TH"])):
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
    """The rows' guard at code k: ln of how far fc lies outside ROW_FC + degrees under ROW_PM."""
    return ln_outside(p["fc"][k], ROW_FC) + pm_under(p["pm"][k], ROW_PM)


def search_error(p, k):
    """The search's aim at code k: ln of how far fc lies outside AIM_SEARCH_FC at a search's lock
    point; 0 at every other lock point."""
    if not isinstance(p["search"], bool):
        raise ValueError(f"search flag {p['search']!r} is not True or False")
    return ln_outside(p["fc"][k], AIM_SEARCH_FC) if p["search"] else 0.0


def aim_error(p, k):
    """The every-point aim at code k: ln of how far fc lies outside AIM_FC + W_PM x degrees of
    phase margin under PM_GOAL."""
    return ln_outside(p["fc"][k], AIM_FC) + W_PM * pm_under(p["pm"][k], PM_GOAL)


def error(p, k):
    """The final least squares' error at code k: W_ROW x row_error + W_AIM x (search_error +
    aim_error) + |ln(fc / FC_TARGET)|."""
    return (W_ROW * row_error(p, k) + W_AIM * (search_error(p, k) + aim_error(p, k))
            + abs(math.log(p["fc"][k] / FC_TARGET)))


STAGES = (row_error, search_error, aim_error)
STAGE_NAMES = ("rows' guard", "search's aim", "every point's aim")


def derive(runs):
    """dict: K0, TH, P_MAX, SAFE, the K0 values, each stage's largest error (worst) and the
    lock points with their X and code (pts)."""
    k0, k0s = derive_k0(runs)
    pts = loop_table(runs)
    for p in pts:
        p["x"] = p["n"] * (k0 + p["band"])
    xs = sorted({p["x"] for p in pts})
    groups = [[p for p in pts if p["x"] == x] for x in xs]
    codes, worst = assign_staged(groups, STAGES, error)
    th = thresholds(xs, codes)
    for x, c in zip(xs, codes):
        if rule(x, th) != c:
            raise ValueError(f"thresholds: X = {x} gets {rule(x, th)}, assigned {c}")
    (safe,), _ = assign_staged([pts], STAGES, error)
    p_max = max(p["n"] for p in pts) - 16
    c = {"K0": k0, "TH": th, "P_MAX": p_max, "SAFE": safe}
    for p in pts:
        p["trim"] = rule_code(p["band"], p["n"], c)
    return dict(c, k0s=k0s, worst=worst, pts=pts)


def summary(pts, codes):
    """Figures of lock points pts at codes {id(point): code}: (fc min, fc max, pm min)."""
    fc = [p["fc"][codes[id(p)]] for p in pts]
    pm = [p["pm"][codes[id(p)]] for p in pts]
    return min(fc), max(fc), min(pm)


def report(runs, d, before=None, out=sys.stdout):
    """Prints the K0 values, each stage's largest error, and per run the pump gain and Kvco / f at
    the search's lock points and, with the derived constants
    (and with the module's present ones, before, if given): the crossover range, its spread as a
    ratio and the least phase margin at the search's lock points and at every lock point, and the
    code and band each N's search gives."""
    for name, vc, k in d["k0s"]:
        print(f"# K0 at {vc:g} V in {name}: {k:.2f}", file=out)
    print(f"# K0 = {d['K0']}, P_MAX = {d['P_MAX']}, SAFE = {d['SAFE']}; least largest error of "
          + ", ".join(f"the {n} {w:.4f}" for n, w in zip(STAGE_NAMES, d["worst"]))
          + " (in ln of crossover; the aims' phase margin at "
          f"{W_PM:.4f} a degree)", file=out)
    for name, st, w in zip(STAGE_NAMES, STAGES, d["worst"]):
        p = max(d["pts"], key=lambda q: st(q, q["trim"]))
        k = p["trim"]
        print(f"#   the {name}'s largest error {w:.4f} at {p['corner']} band {p['band']} N "
              f"{p['n']} (X = {p['x']}, code {k}): {p['fc'][k] / 1e6:.3f} MHz, {p['pm'][k]:.2f} "
              f"deg", file=out)
    sets = [("derived", {id(p): p["trim"] for p in d["pts"]})]
    if before is not None:
        sets.insert(0, ("module now", {id(p): rule_code(p["band"], p["n"], before)
                                        for p in d["pts"]}))
    for r in runs:
        mine = [p for p in d["pts"] if p["run"] == r["name"]]
        srch = sorted((p for p in mine if p["search"]), key=lambda p: p["n"])
        icp = [p["icp"] for p in srch]
        kf = [p["kvco_f"] for p in srch]
        print(f"# {r['corner']}: at the search's lock points Icp {min(icp) * 1e6:.1f}.."
              f"{max(icp) * 1e6:.1f} uA, Kvco / f {min(kf):.3f}..{max(kf):.3f} /V (VPRE "
              f"{r['vpre']:.3f} V)", file=out)
        for label, codes in sets:
            a, b = summary(srch, codes), summary(mine, codes)
            print(f"# {r['corner']} ({label}): search's {len(srch)} lock points {a[0] / 1e6:.3f}.."
                  f"{a[1] / 1e6:.3f} MHz (spread {a[1] / a[0]:.2f}x), phase margin at least "
                  f"{a[2]:.2f} deg; every one of {len(mine)} lock points {b[0] / 1e6:.3f}.."
                  f"{b[1] / 1e6:.3f} MHz (spread {b[1] / b[0]:.2f}x), phase margin at least "
                  f"{b[2]:.2f} deg; codes {sorted({codes[id(p)] for p in mine})}", file=out)
            print(f"#   {r['corner']} ({label}) search's N: band, code, crossover MHz, pm deg: "
                  + "; ".join(f"{p['n']}: {p['band']}, {codes[id(p)]}, "
                              f"{p['fc'][codes[id(p)]] / 1e6:.2f}, {p['pm'][codes[id(p)]]:.1f}"
                              for p in srch), file=out)


HOLD_PAIRS = (("ss_cold", "ss"), ("ff", "ff_hot"))   # the same process and supply at -40 and 85 C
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
    """Hold band (the band and N fixed, so the rule's code too, while the lock point moves with
    temperature): each run's Kvco / f inside its bands (kvco_f_spread); each run's crossover
    spread over the lock points of one band at the rule's code; and for each pair of HOLD_PAIRS
    the same (band, N) at -40 and 85 C at its one code: the largest and median ratio of the two
    crossovers, the pairs where the rule's code, and where the best one code, holds the rows'
    guard and the every-point aim at both.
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
              f"points at the rule's code up to {sw[0]:.2f}x (band {sw[1]}: {sw[2] / 1e6:.2f}.."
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
        rule_rows = sum(row_error(p, p["trim"]) == 0 and row_error(q, q["trim"]) == 0
                        for _, _, p, q in pairs)
        rule_aims = sum(aim_error(p, p["trim"]) == 0 and aim_error(q, q["trim"]) == 0
                        for _, _, p, q in pairs)
        print(f"# hold {cold} -> {hot}: {len(pairs)} (band, N) lock points at both; crossover at "
              f"the one code up to {r0:.2f}x apart (band {b}, N {n}, code {p['trim']}: "
              f"{p['fc'][p['trim']] / 1e6:.2f} MHz {p['pm'][p['trim']]:.1f} deg at {cold}, "
              f"{q['fc'][q['trim']] / 1e6:.2f} MHz {q['pm'][q['trim']]:.1f} deg at {hot}), median "
              f"{float(np.median([x[0] for x in ratios])):.2f}x; the rule's code holds the rows' "
              f"guard at both for {rule_rows} of {len(pairs)}, the every-point aim for {rule_aims}; "
              f"the best one code the guard for {rows}, the aim for {aims}", file=out)


def table(d):
    """Lines 'band N code' of the derived rule at every band 0..31 and N 16..31 (the table a
    logic bench may read)."""
    return [f"{b} {n} {rule_code(b, n, d)}" for n in range(16, 32) for b in range(32)]


def check_in_icarus(pts, c):
    """Run the module's rule (blocks.rule_trims) on every lock point and on every band at each N
    above the runs' (16 + P_MAX + 1..31); the mismatches against rule_code on constants c."""
    pairs = sorted({(p["band"], p["n"]) for p in pts}
                   | {(b, n) for b in range(32) for n in range(17 + c["P_MAX"], 32)})
    with tempfile.TemporaryDirectory() as td:
        got = blocks.rule_trims({"dir": pathlib.Path(td)}, pairs, "trim_check")
    want = {(b, n): rule_code(b, n, c) for b, n in pairs}
    return [(b, n, want[(b, n)], got[(b, n)]) for b, n in pairs if got[(b, n)] != want[(b, n)]]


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
    block = sv_block(d["K0"], d["TH"], runs, args.source, d["SAFE"], d["P_MAX"])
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
    want = {k: d[k] for k in ("K0", "TH", "P_MAX", "SAFE")}
    if args.write:
        RULE.write_text(text.replace(file_block(text), block))
        print(f"# written into {RULE.relative_to(ROOT)}")
    elif args.check:
        if before != want:
            print(f"trim_rule: {RULE.name} holds {before}; the runs give {want}", file=sys.stderr)
            return 1
        bad = check_in_icarus(d["pts"], want)
        if bad:
            for b, n, w, g in bad[:10]:
                print(f"trim_rule: band {b} N {n}: the module picks {g}, the derivation {w}",
                      file=sys.stderr)
            return 1
        print(f"# {RULE.name} holds these constants, and its rule (Icarus) picks the derived code "
              f"at all {len({(p['band'], p['n']) for p in d['pts']})} band and N pairs of the lock "
              f"points and at every band for N above {16 + d['P_MAX']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, blocks.BenchError) as error:
        print(f"trim_rule: {error}", file=sys.stderr)
        sys.exit(1)
