"""The constants of the loop-gain trim rule (logic/pll_ctrl_trim.sv), derived from model bench runs.

    python3 scripts/trim_rule.py RUN [RUN ...]            print the constants and what they give
    python3 scripts/trim_rule.py --write RUN [RUN ...]    also put them into logic/pll_ctrl_trim.sv
    python3 scripts/trim_rule.py --check RUN [RUN ...]    exit 1 unless the file holds them, and
                                                          run the file's rule in Icarus on every
                                                          lock point to confirm it picks the codes

RUN is a model bench run folder (`signoff sim signoff/metxpll.toml model --corner C --out DIR`:
DIR/spec/model/C, or that folder itself) holding lockpoints.csv (band, n, icp_a, kvco_hz_per_v of
every lock point; its trim and bw columns are not used) and model_params.txt (the tuning points
and the filter's R, C1 and C2 at every trim code, as that run measured them). The rule (the
module's header): X = N x (K0 + band), trim = the number of thresholds TH1..TH7 that X lies below.

K0, the ring's own capacitance in band steps: in each run, at each control voltage of K0_VCS, the
bands whose tuning points span it give f(b); 1 / f = s (K0 + b) fitted by least squares over b
(at least three bands) gives K0 = intercept / slope. The median over every run and voltage,
rounded to an integer, is K0 (each value is printed).

Thresholds: every lock point of the runs, at every trim code k, gives the crossover fc_k and phase
margin of the linear loop (benches/loopmath.py) with its Icp and Kvco and its run's R, C1, C2 at
code k. A lock point's error at code k is |ln(fc / FC_TARGET)| + W_PM x (PM_GOAL - pm) where the
phase margin pm is under PM_GOAL (one degree under it counts as much as a factor e in crossover,
so that no code is taken that leaves a lock point under the goal where another code does not),
plus W_ROW x (how far fc lies outside ROW_FC, in ln, and how many degrees pm lies under ROW_PM):
the specification's rows (loop bandwidth 1..4 MHz, phase margin 45 deg) with a guard of 5 % and
1 deg for what moves between the runs that derive the rule and later runs. With a filter zero that
does not move with the code, the phase-margin term alone pushed the fast corner's strongest lock
points to a code with a crossover over 4 MHz (4.10 MHz at ff, scratch on the model bench's blocks),
where the code below holds the row; the row term takes that code first.
The lock points are sorted by X (equal X form one group, which gets one code); the codes must not
rise with X. Of those assignments, the first pass (dynamic programming over the groups) finds the
least possible largest error E; the second the one with the least sum of squared errors among
those whose largest error is E (ties: the higher code first
group by group, for the more phase margin of a larger zero-to-crossover ratio). The code is j or
more where X < TH(8-j); that threshold lies halfway between the last X whose code is j or more
and the first X whose code is below j, rounded up; 0 when even the lowest X has a code below j,
MAX_TH when none does.

FC_TARGET = 2 MHz: the geometric centre of the specification's 1..4 MHz loop bandwidth, and of
the 1.4..2.9 MHz the design aims at (so that a Kvco / f spread of 1.5x and the trim's steps fit).
PM_GOAL = 55 deg: the design's goal for the phase margin (the specification's row is 45 deg).
ROW_FC = 1.05..3.8 MHz, ROW_PM = 46 deg, W_ROW = 100: the rows' guard band above.

Prints the block of the module between its markers (the constants with a comment naming the
runs' corners and, with --source, what made them), then each run's crossover range, least phase
margin and codes used with these constants.
Exits non-zero on a missing or garbled run folder or file, too few bands for K0, a K0 outside
0..60, a run without a trim code's filter, or (--check) a module that does not hold the
constants or whose rule picks another code at some lock point.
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
FC_TARGET = 2e6
PM_GOAL = 55.0         # deg: the design's goal (the specification's row is 45)
W_PM = 1.0             # error per degree of phase margin under PM_GOAL
ROW_FC = (1.05e6, 3.8e6)   # Hz: the specification's 1..4 MHz row, 5 % inside
ROW_PM = 46.0          # deg: the specification's 45 deg row, 1 deg above
W_ROW = 100.0          # error per unit of ln(fc) outside ROW_FC and per degree under ROW_PM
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


def load_run(path):
    """dict: name, corner, lock points, vco tuning, lpf {code: (R, C1, C2)}, fref."""
    folder = run_folder(path)
    text = (folder / "model_params.txt").read_text()
    scalars, vco, _, lpf = blocks.read_params(text)
    return {"name": str(path), "corner": corner_of(text), "fref": scalars["fref"], "vco": vco,
            "lpf": lpf, "points": read_lockpoints((folder / "lockpoints.csv").read_text())}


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
    """Every lock point with fc and pm at every code: list of dicts (run, band, n, fc[8], pm[8])."""
    pts = []
    for r in runs:
        for b, n, icp, kv in r["points"]:
            fc, pm = [], []
            for code in blocks.TRIMS:
                rr, c1, c2 = r["lpf"][code]
                f, p = loopmath.crossover_pm(icp, kv, n, rr, c1, c2, r["fref"])
                fc.append(f)
                pm.append(p)
            pts.append({"run": r["name"], "band": b, "n": n, "fc": fc, "pm": pm})
    return pts


def assign_codes(groups, err):
    """Codes of groups sorted by X, non-increasing: the least largest error, then the least sum
    of squares (module header). err(point, code) >= 0. Returns (codes, largest error)."""
    K = len(blocks.TRIMS)
    if not groups:
        raise ValueError("assign_codes: no lock point")
    e = [[max(err(p, k) for p in g) for k in range(K)] for g in groups]
    q = [[sum(err(p, k) ** 2 for p in g) for k in range(K)] for g in groups]
    best = [e[0][:]]
    for i in range(1, len(groups)):
        best.append([max(min(best[i - 1][k:]), e[i][k]) for k in range(K)])
    worst = min(best[-1])
    tol = worst * 1e-12 + 1e-15
    inf = math.inf
    cost = [[q[0][k] if e[0][k] <= worst + tol else inf for k in range(K)]]
    back = [[None] * K]
    for i in range(1, len(groups)):
        row, arg = [], []
        for k in range(K):
            if e[i][k] > worst + tol:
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
        raise ValueError("assign_codes: no assignment reaches the least largest error")
    codes = [k]
    for i in range(len(groups) - 1, 0, -1):
        k = back[i][k]
        codes.append(k)
    return codes[::-1], worst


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
    """The module's rule: the number of thresholds that x lies below."""
    return sum(1 for t in th if x < t)


def sv_block(k0, th, runs, source=""):
    """The lines between the module's markers: the constants, and a comment that names the runs'
    corners, the command that makes such runs and what made these (source, free text)."""
    corners = ", ".join(r["corner"] for r in runs)
    words = [f"TH{j + 1} = 12'd{t}" for j, t in enumerate(th)]
    what = (f"derived by scripts/trim_rule.py from model bench runs (`signoff sim "
            f"signoff/metxpll.toml model --corner C`) at {corners}"
            f"{', ' + source if source else ''}; target crossover {FC_TARGET / 1e6:g} MHz")
    lines = [BEGIN,
             *wrap_comment(what),
             f"  localparam int K0 = {k0};",
             "  localparam logic [11:0] " + ", ".join(words[:4]) + ",",
             "                          " + ", ".join(words[4:]) + ";",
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
    """(K0, [TH1..TH7]) as the module's text holds them."""
    block = file_block(text)
    k0 = re.search(r"localparam int K0 = (\d+);", block)
    th = dict(re.findall(r"TH(\d) = 12'd(\d+)", block))
    if not k0 or sorted(th) != [str(j) for j in range(1, N_TH + 1)]:
        raise ValueError(f"{RULE.name}: K0 or TH1..TH7 not found between the markers")
    return int(k0.group(1)), [int(th[str(j)]) for j in range(1, N_TH + 1)]


def error(p, k):
    """A lock point's error at code k: |ln(fc / FC_TARGET)| + W_PM x the phase margin under
    PM_GOAL (deg) + W_ROW x (ln of how far fc lies outside ROW_FC + degrees under ROW_PM)."""
    fc, pm = p["fc"][k], p["pm"][k]
    rows = (max(0.0, math.log(fc / ROW_FC[1])) + max(0.0, math.log(ROW_FC[0] / fc))
            + max(0.0, ROW_PM - pm))
    return abs(math.log(fc / FC_TARGET)) + W_PM * max(0.0, PM_GOAL - pm) + W_ROW * rows


def derive(runs):
    """(K0, thresholds, k0 values, worst error, points with their X and code)."""
    k0, k0s = derive_k0(runs)
    pts = loop_table(runs)
    for p in pts:
        p["x"] = p["n"] * (k0 + p["band"])
    xs = sorted({p["x"] for p in pts})
    groups = [[p for p in pts if p["x"] == x] for x in xs]
    codes, worst = assign_codes(groups, lambda p, k: error(p, k))
    th = thresholds(xs, codes)
    for x, c in zip(xs, codes):
        if rule(x, th) != c:
            raise ValueError(f"thresholds: X = {x} gets {rule(x, th)}, assigned {c}")
    for p in pts:
        p["trim"] = rule(p["x"], th)
    return k0, th, k0s, worst, pts


def report(runs, k0, th, k0s, worst, pts, out=sys.stdout):
    for name, vc, k in k0s:
        print(f"# K0 at {vc:g} V in {name}: {k:.2f}", file=out)
    print(f"# K0 = {k0}; least largest error (|ln(fc / {FC_TARGET / 1e6:g} MHz)| + phase margin under "
          f"{PM_GOAL:g} deg + {W_ROW:g} x the rows' guard band) = {worst:.4f} "
          f"(a factor {math.exp(worst):.3f})", file=out)
    for r in runs:
        mine = [p for p in pts if p["run"] == r["name"]]
        fc = [p["fc"][p["trim"]] for p in mine]
        pm = [p["pm"][p["trim"]] for p in mine]
        used = sorted({p["trim"] for p in mine})
        print(f"# {r['corner']} ({r['name']}): {len(mine)} lock points, crossover "
              f"{min(fc) / 1e6:.3f}..{max(fc) / 1e6:.3f} MHz, phase margin at least {min(pm):.2f} "
              f"deg, codes {used}", file=out)


def check_in_icarus(pts):
    """Run the module's rule (blocks.rule_trims) on every lock point; the mismatches."""
    pairs = sorted({(p["band"], p["n"]) for p in pts})
    with tempfile.TemporaryDirectory() as d:
        got = blocks.rule_trims({"dir": pathlib.Path(d)}, pairs, "trim_check")
    want = {(p["band"], p["n"]): p["trim"] for p in pts}
    return [(b, n, want[(b, n)], got[(b, n)]) for b, n in pairs if got[(b, n)] != want[(b, n)]]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs", nargs="+", help="model bench run folders")
    ap.add_argument("--source", default="", help="what made the runs, for the module's comment "
                    "(e.g. 'schematic, the cells of commit abc1234')")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--write", action="store_true", help="put the constants into the module")
    mode.add_argument("--check", action="store_true", help="fail unless the module holds them")
    args = ap.parse_args(argv)
    runs = [load_run(p) for p in args.runs]
    k0, th, k0s, worst, pts = derive(runs)
    block = sv_block(k0, th, runs, args.source)
    print(block)
    report(runs, k0, th, k0s, worst, pts)
    text = RULE.read_text()
    if args.write:
        RULE.write_text(text.replace(file_block(text), block))
        print(f"# written into {RULE.relative_to(ROOT)}")
    elif args.check:
        have = file_constants(text)
        if have != (k0, th):
            print(f"trim_rule: {RULE.name} holds K0 = {have[0]}, TH = {have[1]}; the runs give "
                  f"K0 = {k0}, TH = {th}", file=sys.stderr)
            return 1
        bad = check_in_icarus(pts)
        if bad:
            for b, n, w, g in bad[:10]:
                print(f"trim_rule: band {b} N {n}: the module picks {g}, the derivation {w}",
                      file=sys.stderr)
            return 1
        print(f"# {RULE.name} holds these constants, and its rule (Icarus) picks the derived code "
              f"at all {len({(p['band'], p['n']) for p in pts})} band and N pairs")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, blocks.BenchError) as error:
        print(f"trim_rule: {error}", file=sys.stderr)
        sys.exit(1)
