"""Writes docs/datasheet.md from the last sign-off runs (make datasheet).

    python3 scripts/datasheet.py [--build DIR] [--run TEXT]

Reads, under DIR (default build/ of the project):
  signoff/metxpll/report.json, spec/values.csv    the IP's sign-off run (every row, every point)
  signoff/metxpll/spec/BENCH/POINT/command.log     each bench run's printed figures (loop, model,
                                                   ring, flow: output levels, power by block, lock
                                                   time split, loop dynamics, the flow's figures)
  signoff/metxpll/spec/model/CORNER/phase_noise.csv   the jitter budget by source (an estimate)
  signoff/pll_pfdcp/report.json, spec/values.csv  the drawn blocks' own runs (each its layout's
  signoff/pll_vco/report.json, spec/values.csv    area, NAME.area_um2, and its rows)
and the locked limits (signoff/metxpll.limits.toml, signoff/pll_pfdcp.limits.toml and
signoff/pll_vco.limits.toml), the configurations' [[fault]] entries, signoff/pending and
docs/vco-extraction.md (the extracted ring's frequency against its schematic's, written by
scripts/vco_factor.py). The corners are the locked limits' [[corner]] list, in its order (tt,
ss_rc_low, ff_rc_high, ss_cold, ff_hot today): a column each, and every table of figures by corner
has them all; a value at a corner the list does not name is an error, as is a corner of the list
with no value where its row or table needs one. The hand-written parts (what the IP is, pins,
conditions, registers, modes) are in scripts/datasheet_template.md, whose {{NAME}} fields this
script fills. --run names the run in the text (e.g. "`.ci/run` on a clean clone of 1234abc"). A
missing file, run folder, row, corner or figure (a drawn block's area among them) is an error
(exit 1): the datasheet is never written with a hole in it.
"""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "scripts" / "datasheet_template.md"
F_REF = 50e6          # the reference frequency of the specification, Hz
OUT = ROOT / "docs" / "datasheet.md"
VCO_FACTOR = ROOT / "docs" / "vco-extraction.md"

# The drawn blocks: each has its own sign-off configuration, signoff/NAME.toml (including the
# locked signoff/NAME.limits.toml), whose run folder is build/signoff/NAME, and every bench of the
# IP's configuration that lists it simulates its extraction (capacitance only).
DRAWN = ("pll_pfdcp", "pll_vco")

# Where each bench's figures come from (the review's question: model, schematic or extracted).
SOURCE = {
    "ring": "extracted layout (pll_vco, capacitance only) with its loads' schematics (pll_outbuf, "
            "pll_bias, pll_div's front)",
    "pfdcp": "extracted layout (pll_pfdcp, capacitance only) into pll_lpf's schematic",
    "model": "model (real-number model and linear loop on blocks measured at the corner: "
             "pll_pfdcp and pll_vco extracted, the rest schematic)",
    "loop": "transistors: pll_core released from the preset, pll_pfdcp and pll_vco extracted, the "
            "rest schematic",
    "pfdsign": "extracted layout (pll_pfdcp, capacitance only) into pll_lpf's schematic",
    "divhold": "schematic (pll_div with pll_divhold, pll_outbuf, pll_lpf, pll_bias), pll_pfdcp and "
               "pll_vco extracted",
    "logic": "register level (Icarus, around the model)",
    "flow": "the logic's routed layout (OpenROAD flow, OpenSTA)",
}

NO_CORNERS = {
    "logic": "no corner: register level",
    "flow": "at the kit's slow and fast Liberty (the tt column)",
}


# ------------------------------------------------------------------------------ pure helpers

def worst(values, lo=None, hi=None):
    """The value of `values` with the least margin to the bounds (lo and/or hi): the largest for a
    max-only row, the smallest for a min-only row, the nearer to either bound for a two-sided
    one. ValueError on no values, a non-finite value or no bound."""
    vals = [float(v) for v in values]
    if not vals:
        raise ValueError("worst: no values")
    if not all(math.isfinite(v) for v in vals):
        raise ValueError("worst: a value is not finite")
    if lo is None and hi is None:
        raise ValueError("worst: the row has no bound")
    return min(vals, key=lambda v: margin(v, lo, hi))


def margin(value, lo=None, hi=None):
    """Distance of value inside its bounds, in the row's unit (negative: outside): hi - value for
    a max, value - lo for a min, the smaller of the two for both."""
    m = []
    if hi is not None:
        m.append(float(hi) - float(value))
    if lo is not None:
        m.append(float(value) - float(lo))
    if not m:
        raise ValueError("margin: the row has no bound")
    return min(m)


def margin_text(value, lo=None, hi=None, unit=""):
    """The margin in the row's unit and, where the bound it is taken to is not zero, in % of it."""
    m = margin(value, lo, hi)
    bound = None
    if hi is not None and (lo is None or float(hi) - float(value) <= float(value) - float(lo)):
        bound = float(hi)
    elif lo is not None:
        bound = float(lo)
    text = f"{m:+.4g}{(' ' + unit) if unit else ''}"
    if bound and unit not in ("", "%"):          # a share of a bound in % or of a count: not shown
        text += f" ({100 * m / abs(bound):+.1f} %)"
    return text


def limit_text(lo, hi, unit):
    u = f" {unit}" if unit else ""
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}{u}"
    if hi is not None:
        return f"at most {hi:g}{u}"
    return f"at least {lo:g}{u}"


def read_values(path):
    """values.csv of a sign-off run: [(row, where, value)]; a garbled line is an error."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    out = []
    with path.open() as fh:
        rows = list(csv.DictReader(fh))
    if not rows:
        raise ValueError(f"{path} holds no values")
    for r in rows:
        try:
            out.append((r["row"], r["where"], float(r["value"])))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: unparsed line {r}") from None
    return out


def corner_list(limits):
    """The names of the limits' [[corner]] entries, in their order; ValueError on none, a nameless
    or a repeated one."""
    names = [c.get("name") for c in limits.get("corner", [])]
    if not names:
        raise ValueError("the limits hold no [[corner]] entries")
    if not all(isinstance(n, str) and n for n in names):
        raise ValueError("a [[corner]] entry has no name")
    if len(set(names)) != len(names):
        raise ValueError(f"a corner is named twice: {names}")
    return names


def corner_text(limits):
    """One sentence part a corner of the limits: 'ss_cold (ss devices, high resistance and
    capacitance, 1.71 V, -40 C)'."""
    parts = []
    for c in limits.get("corner", []):
        what = [f"{c['process']} devices"]
        res, cap = c.get("res"), c.get("cap")
        if res and res == cap:
            what.append(f"{res} resistance and capacitance")
        else:
            what += [f"{k} {v}" for k, v in (("resistance", res), ("capacitance", cap)) if v]
        what += [f"{float(c['vdd']):g} V", f"{float(c['temp']):g} C"]
        parts.append(f"{c['name']} ({', '.join(what)})")
    if not parts:
        raise ValueError("the limits hold no [[corner]] entries")
    return "; ".join(parts)


def split_where(where, corners):
    """'ss_cold temp=-40 vc=1.5 sample 5' -> ('ss_cold', 'temp=-40 vc=1.5', 5); sample None if
    none. The first word must be one of corners."""
    words = where.split()
    if not words or words[0] not in corners:
        raise ValueError(f"unparsed point {where!r}")
    sample = None
    if "sample" in words:
        k = words.index("sample")
        try:
            sample = int(words[k + 1])
        except (IndexError, ValueError):
            raise ValueError(f"unparsed point {where!r}") from None
        words = words[:k] + words[k + 2:]
    return words[0], " ".join(words[1:]), sample


def figures(log):
    """The 'name = number' lines of a bench run's command.log: {name: [values]} (a name printed
    several times keeps every value, in order)."""
    if not log.is_file():
        raise FileNotFoundError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        m = re.match(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", line.strip())
        if m:
            try:
                found.setdefault(m.group(1), []).append(float(m.group(2)))
            except ValueError:
                raise ValueError(f"{log}: unparsed figure line {line!r}") from None
    if not found:
        raise ValueError(f"{log} holds no figures")
    return found


def one(figs, name, where):
    if name not in figs:
        raise KeyError(f"{where}: no figure {name}")
    if len(figs[name]) != 1:
        raise ValueError(f"{where}: {name} printed {len(figs[name])} times")
    return figs[name][0]


def device_area(path):
    """(MIM plate area, resistor body area, MOS gate area) in um^2 of a hand-written SPICE cell:
    w x l x m of each sky130_fd_pr__cap_mim_*, res_* and nfet/pfet line. Not a layout."""
    mim = res = mos = 0.0
    for line in pathlib.Path(path).read_text().splitlines():
        s = line.strip()
        if not s or s[0] in "*." or s[0] not in "xX":
            continue
        model = next((w for w in s.split() if w.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        p = dict(re.findall(r"\b(w|l|m|mult)=([0-9.eE+-]+)", s))
        try:
            area = float(p["w"]) * float(p["l"]) * float(p.get("m", p.get("mult", 1)))
        except KeyError:
            raise ValueError(f"{path}: a device without w and l: {s}") from None
        if "cap_mim" in model:
            mim += area
        elif "__res_" in model:
            res += area
        elif "fet" in model:
            mos += area
        else:
            raise ValueError(f"{path}: a device of unknown kind: {model}")
    return mim, res, mos


class Run:
    """A sign-off run's folder: values, report and the bench runs' figures."""

    def __init__(self, folder, corners):
        self.folder = folder
        self.corners = tuple(corners)
        self.report = json.loads(self._need(folder / "report.json").read_text())
        self.values = read_values(folder / "spec" / "values.csv")

    @staticmethod
    def _need(path):
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing")
        return path

    def bench(self, bench, point):
        """Figures of spec/BENCH/POINT/command.log."""
        return figures(self._need(self.folder / "spec" / bench / point) / "command.log")

    def single(self, bench):
        """The one run folder of a bench without corners."""
        runs = sorted(p for p in self._need(self.folder / "spec" / bench).iterdir() if p.is_dir())
        if len(runs) != 1:
            raise ValueError(f"{self.folder}/spec/{bench}: {len(runs)} run folders, one expected")
        return runs[0]

    def drawn_area(self, name):
        """The layout's area of the drawn block NAME, the report's figure NAME.area_um2 (um^2);
        ValueError when the report holds none or one that is not a positive finite number."""
        value = self.report.get("figures", {}).get(f"{name}.area_um2")
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{self.folder}/report.json holds no {name}.area_um2")
        return float(value)

    def row_points(self, row, missing_ok=False):
        pts = [(split_where(w, self.corners), v) for r, w, v in self.values if r == row]
        if not pts:
            if missing_ok:
                return []
            raise ValueError(f"{self.folder}: no values of row {row}")
        return pts


def drawn_run(build, name):
    """The drawn block NAME's own sign-off run, build/signoff/NAME, read at the corners of its
    locked limits (signoff/NAME.limits.toml): (Run, limits). FileNotFoundError on a missing run
    folder, report or values; ValueError on a report without the layout's area NAME.area_um2."""
    folder = pathlib.Path(build) / "signoff" / name
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing: the drawn block's run "
                                f"(`signoff run signoff/{name}.toml`)")
    limits = tomllib.loads((ROOT / "signoff" / f"{name}.limits.toml").read_text())
    run = Run(folder, corner_list(limits))
    run.drawn_area(name)
    return run, limits


def extraction_factor(path):
    """The body of docs/vco-extraction.md (scripts/vco_factor.py's output) after its title line:
    its paragraph and tables. FileNotFoundError on no file; ValueError when the first line is not
    a '# ' title or the rest holds no table."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: make vco-factor")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise ValueError(f"{path}: the first line is not a '# ' title")
    body = "\n".join(lines[1:]).strip()
    if not any(l.startswith("|") for l in body.splitlines()):
        raise ValueError(f"{path} holds no table")
    return body


# ------------------------------------------------------------------------------ sections

def spec_rows(limits):
    rows = limits.get("spec")
    if not rows:
        raise ValueError("the limits hold no [[spec]] rows")
    return rows


def own_rows(config, limits):
    """The project's own [[spec]] rows of a configuration (beside the locked limits' rows), as a
    limits table of its own: the limits' corners and those rows. ValueError when there is none or
    one has a locked row's name."""
    rows = config.get("spec") or []
    if not rows:
        raise ValueError("the configuration holds no row of its own")
    locked = {s["name"] for s in spec_rows(limits)}
    clash = sorted(r["name"] for r in rows if r["name"] in locked)
    if clash:
        raise ValueError(f"own rows with a locked row's name: {', '.join(clash)}")
    return {"corner": limits.get("corner", []), "spec": rows}


def row_table(run, limits, pending, config="metxpll"):
    """Every row of the specification: its limit, its worst figure at each corner of the limits
    (and of the mismatch samples), the least margin and the corner (or samples) where it lies, the
    status, and where the figure comes from. A row's key in signoff/pending is
    CONFIG:spec:ROW, CONFIG the configuration's name (metxpll, pll_pfdcp, pll_vco)."""
    corners = corner_list(limits)
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Mismatch (30 samples) | Least margin | "
             "Hardest | Status | From |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|---|---|"]
    for s in spec_rows(limits):
        name, bench = s["name"], s["figure"].split(".")[0]
        lo, hi, unit = s.get("min"), s.get("max"), s.get("unit", "")
        key = f"{config}:spec:{name}"
        # a row whose bench is not built, or whose bench prints no figure for it yet (a mode not
        # built, the model bench's fractional rows): only a pending row may stand so, and says why
        pts = run.row_points(name, missing_ok=True) if bench in SOURCE else []
        if not pts:
            if key not in pending:
                what = f"no bench {bench}" if bench not in SOURCE else f"no values of row {name}"
                raise ValueError(f"row {name}: {what} and no pending row")
            lines.append(f"| **{name}**: {s.get('about', name)} | {limit_text(lo, hi, unit)} | "
                         + " | ".join("-" for _ in corners)
                         + f" | - | - | - | not built (signoff/pending: {pending[key]}) | - |")
            continue
        cells, judged = {}, []
        for corner in corners:
            vals = [v for (c, _, smp), v in pts if c == corner and smp is None]
            if vals:
                w = worst(vals, lo, hi)
                judged.append((w, corner))
                cells[corner] = f"{w:.4g}"
            elif s.get("samples"):
                cells[corner] = "-" if corner != "tt" else "(the samples: next column)"
            elif corner in (s.get("corners") or corners):
                raise ValueError(f"row {name}: no value at {corner}")
            elif bench in NO_CORNERS:
                cells[corner] = NO_CORNERS[bench]
            else:
                # judged at tt only; the bench ran at this corner too (for another row): its figure
                figs = run.bench(bench, corner)
                cells[corner] = f"{one(figs, s['figure'].split('.', 1)[1], f'{bench} {corner}'):.4g} (not judged)"
        samples = [(c, v) for (c, _, smp), v in pts if smp is not None]
        if samples:
            w = worst([v for _, v in samples], lo, hi)
            where = sorted({c for c, _ in samples})
            judged.append((w, f"the samples at {', '.join(where)}"))
            mism = f"{w:.4g} ({len(samples)} points: {s['samples']} samples at {', '.join(where)})"
        else:
            mism = "no mismatch run"
        least, hardest = hardest_of(judged, lo, hi)
        ok = margin(least, lo, hi) >= 0
        status = "met" if ok else ("missed (signoff/pending)" if key in pending else "MISSED")
        if s.get("stretch"):
            status += " (stretch)"
        about = s.get("about", name)
        lines.append(f"| **{name}**: {about} | {limit_text(lo, hi, unit)} | "
                     + " | ".join(cells[c] for c in corners)
                     + f" | {mism} | {margin_text(least, lo, hi, unit)} | {hardest} | {status} | "
                     f"{SOURCE[bench]} |")
    return "\n".join(lines)


def hardest_of(judged, lo=None, hi=None):
    """(value, where) of [(value, where)] with the least margin; where of every point at that
    margin, joined (a tie names each). ValueError on none."""
    if not judged:
        raise ValueError("hardest_of: no values")
    least = worst([v for v, _ in judged], lo, hi)
    m = margin(least, lo, hi)
    names = [w for v, w in judged if margin(v, lo, hi) == m]
    return least, ", ".join(dict.fromkeys(names))


def per_corner(run, bench, names, fmt):
    """A table of a bench's figures at every corner of the run: one line a figure."""
    lines = ["| Figure | " + " | ".join(run.corners) + " |", "|---|" + "---|" * len(run.corners)]
    figs = {c: run.bench(bench, c) for c in run.corners}
    for name, label in names:
        lines.append(f"| {label} | " + " | ".join(fmt.format(one(figs[c], name, f"{bench} {c}"))
                                                 for c in run.corners) + " |")
    return "\n".join(lines)


def hardest_line(run, bench, name, label, larger_is_worse=True, unit=""):
    """'label: CORNER (value unit)' for the corner whose one figure `name` of `bench` is the
    largest (or smallest); a tie names each corner."""
    vals = {c: one(run.bench(bench, c), name, f"{bench} {c}") for c in run.corners}
    w = max(vals.values()) if larger_is_worse else min(vals.values())
    where = ", ".join(c for c in run.corners if vals[c] == w)
    return f"{label}: {where} ({w:.4g}{(' ' + unit) if unit else ''})"


def hardest_list(run):
    """The hardest corner of each kind of the model bench's figures, a bullet each: the lock
    time (with its worst N and its split), the crossover's two ends, the least phase margin, the
    jitter and the least oscillator gain at a lock point."""
    lines = []
    lt = {c: run.bench("model", c) for c in run.corners}
    t = {c: one(lt[c], "lock_time_us", f"model {c}") for c in run.corners}
    w = max(t.values())
    for c in (c for c in run.corners if t[c] == w):
        f = lt[c]
        settle = f"{one(f, 'settle_us', f'model {c}'):.3g} us" if "settle_us" in f else "no settling figure"
        lines.append(f"- cold start to lock: {c}, at N = {one(f, 'lock_worst_n', f'model {c}'):.0f} "
                     f"({w:.4g} us; {settle} from the preset's release to lock)")
    lines.append("- " + hardest_line(run, "model", "bw_min_mhz", "loop crossover, lowest", False, "MHz"))
    lines.append("- " + hardest_line(run, "model", "bw_max_mhz", "loop crossover, highest", True, "MHz"))
    lines.append("- " + hardest_line(run, "model", "pm_min_deg", "phase margin, least", False, "deg"))
    lines.append("- " + hardest_line(run, "model", "jitter_ps", "jitter (an estimate), largest", True, "ps"))
    kv = {}
    for c in run.corners:
        path = run.folder / "spec" / "model" / c / "lockpoints.csv"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
        rows = list(csv.DictReader(path.open()))
        if not rows:
            raise ValueError(f"{path} has no lock points")
        kv[c] = min(float(r["kvco_hz_per_v"]) / (float(r["n"]) * F_REF) for r in rows) * 100
    low = min(kv.values())
    lines.append(f"- oscillator gain Kvco / f at a lock point, least: "
                 f"{', '.join(c for c in run.corners if kv[c] == low)} ({low:.3g} %/V)")
    return "\n".join(lines)


def output_table(run):
    return per_corner(run, "loop", [
        ("n", "N (the one whose preset leaves the largest frequency error)"),
        ("band", "band (the search's)"),
        ("f_out_mhz", "output frequency (MHz)"),
        ("out_swing_diff_pp_v", "differential swing OUTP - OUTN, peak to peak (V)"),
        ("out_cm_v", "common mode (OUTP + OUTN) / 2 (V)"),
        ("out_rise_ps", "rise time, 20-80 % of the differential (ps)"),
        ("out_fall_ps", "fall time, 80-20 % (ps)"),
        ("duty_pct", "duty cycle (%)"), ("spur_dbc", "reference spur (dBc)")], "{:.4g}")


def power_table(run):
    return per_corner(run, "loop", [
        ("power_dtc_mw", "pll_dtc: the reference's DTC and its sampler, code 0 (mW)"),
        ("power_pfdcp_mw", "pll_pfdcp: detector and pump (mW)"),
        ("power_vco_mw", "pll_vco: ring and band bank (mW)"),
        ("power_div_mw", "pll_div: pll_divhold and four pll_div23 (mW)"),
        ("power_bias_mw", "pll_bias: preset and tail bias (mW)"),
        ("power_buf_mw", "pll_outbuf: into the serializer load (mW)"),
        ("power_blocks_sum_mw", "sum of the blocks (mW)"),
        ("power_mw", "the supply's total (mW)")], "{:.4g}")


def lock_table(run):
    return per_corner(run, "model", [
        ("lock_time_us", "cold start to lock, worst N (us)"), ("lock_worst_n", "worst N"),
        ("bias_wait_us", "reset release to the search: register writes, bias wait (us)"),
        ("search_us", "band search (five steps of 32 cycles), the gain step (128 cycles at "
                      "VPRE_LO and 128 at VPRE, each after 24 of settling) and the divider hold, "
                      "to the preset's release (us)"),
        ("settle_us", "preset release to lock: the loop's settling to a 20 ps band, or the lock "
                      "detector's run if that ends later (us)")],
        "{:.4g}")


def acquire_table(run):
    return per_corner(run, "loop", [
        ("n", "N (the one whose preset leaves the largest frequency error)"), ("band", "band found"),
        ("trim", "trim code loaded at the release"), ("vpre_v", "VPRE (V)"),
        ("freq_error_pct", "frequency error at the release (%)"),
        ("first_pairing_ps", "first pairing after the release, FB - REF (ps)"),
        ("vctrl_min_v", "least VCTRL over the run (V)"),
        ("locked", "locked (cycles 75 to 125 within 20 ps)"),
        ("lock_spread_ps", "spread over cycles 75 to 125 (ps)"),
        ("lock_time_us", "release to lock (us)"),
        ("cycle_slips", "cycles slipped after the release"),
        ("model_lock_time_us", "the model from the release: release to lock (us)"),
        ("model_max_diff_ps", "largest phase-error difference, model against transistors (ps)"),
        ("model_error_pct", "the model's phase-step response against the transistors' (% of the "
                            "step)"),
        ("cpu_s", "the bench's CPU (s)")],
        "{:.4g}")


def loop_table(run):
    lines = ["| Figure | " + " | ".join(run.corners) + " |", "|---|" + "---|" * len(run.corners)]
    data = {}
    for c in run.corners:
        folder = run.folder / "spec" / "model" / c
        lp = list(csv.DictReader((folder / "lockpoints.csv").open()))
        if not lp:
            raise ValueError(f"{folder}/lockpoints.csv has no lock points")
        f = run.bench("model", c)
        data[c] = (lp, f)

    def rng(key, scale, c):
        xs = [float(r[key]) * scale for r in data[c][0]]
        return f"{min(xs):.3g} to {max(xs):.3g}"
    def codes(c):
        """The trim codes of the corner's lock points (lockpoints.csv's trim column), ascending."""
        try:
            return sorted({int(r["trim"]) for r in data[c][0]})
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"model bench at {c}: lockpoints.csv has no trim code on every row")

    def zero_mhz(c, k):
        """The filter's zero at trim code k, from the bench's lpf_tK_r_kohm and lpf_tK_c1_pf."""
        f = data[c][1]
        return 1e-6 / (2 * math.pi * one(f, f"lpf_t{k}_r_kohm", c) * 1e3 * one(f, f"lpf_t{k}_c1_pf", c) * 1e-12)

    def at_codes(c, what, fmt):
        return ", ".join(fmt.format(one(data[c][1], f"lpf_t{k}_{what}", c)) for k in codes(c))
    def search_rng(key, scale, c):
        xs = [float(r[key]) * scale for r in data[c][0] if r.get("mode") == "search"]
        if not xs:
            raise ValueError(f"model bench at {c}: lockpoints.csv has no reading in search mode")
        return f"{min(xs):.3g} to {max(xs):.3g}"
    rows = [("lock points (bands x N held at 0.3-1.5 V)",
             lambda c: f"{len({(r['band'], r['n']) for r in data[c][0]})}"),
            ("readings of the gain step at them (hold band, and search at the search's band)",
             lambda c: f"{len(data[c][0])}"),
            ("crossover (MHz), every reading", lambda c: rng("bw_hz", 1e-6, c)),
            ("crossover (MHz), the search's readings", lambda c: search_rng("bw_hz", 1e-6, c)),
            ("phase margin (deg), every reading", lambda c: rng("pm_deg", 1, c)),
            ("phase margin (deg), the search's readings", lambda c: search_rng("pm_deg", 1, c)),
            ("gain step's dcnt, the search's readings", lambda c: search_rng("dcnt", 1, c)),
            ("Kvco at the lock points (MHz/V)", lambda c: rng("kvco_hz_per_v", 1e-6, c)),
            ("pump gain Icp at the lock points (uA)", lambda c: rng("icp_a", 1e6, c)),
            ("trim codes at the lock points (pll_ctrl's rule)",
             lambda c: ", ".join(str(k) for k in codes(c))),
            ("filter R (kohm) at those codes", lambda c: at_codes(c, "r_kohm", "{:.4g}")),
            ("filter C1 (pF) at those codes", lambda c: at_codes(c, "c1_pf", "{:.4g}")),
            ("filter C2 (pF) at those codes", lambda c: at_codes(c, "c2_pf", "{:.3g}")),
            ("filter zero 1 / (2 pi R C1) (MHz) at those codes",
             lambda c: ", ".join(f"{zero_mhz(c, k):.3g}" for k in codes(c))),
            ("preset VPRE (V)", lambda c: f"{one(data[c][1], 'vpre_v', c):.4g}"),
            ("preset step VPRE_LO (V)", lambda c: f"{one(data[c][1], 'vpre_lo_v', c):.4g}")]
    for label, f in rows:
        lines.append(f"| {label} | " + " | ".join(f(c) for c in run.corners) + " |")
    return "\n".join(lines)


def jitter_table(run, shown=6):
    lines = []
    for c in run.corners:
        path = run.folder / "spec" / "model" / c / "phase_noise.csv"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
        text = path.read_text().splitlines()
        title = text[0].lstrip("# ")
        head = next(csv.reader([l for l in text if l.startswith("f_hz")]))
        last = next(csv.reader([l for l in text if l.startswith("jitter_ps")]))
        ps = {k: float(v) for k, v in zip(head[1:], last[1:])}
        srcs = sorted((k for k in ps if k != "total"), key=lambda k: -ps[k])
        rest = math.sqrt(sum(ps[k] ** 2 for k in srcs[shown:]))
        lines.append(f"- {c}: {title}; largest sources (ps rms, each alone): " +
                     ", ".join(f"{k} {ps[k]:.2f}" for k in srcs[:shown]) +
                     f"; the other {len(srcs) - shown} together {rest:.2f}.")
    return "\n".join(lines)


def area_table(drawn_runs, flow_figs):
    """Area by block: each drawn block's layout (its run's NAME.area_um2; drawn_runs: {NAME: Run}
    for every NAME of DRAWN), the rest as device areas of their schematics."""
    lines = ["| Block | Area (um^2) | Of which MIM / resistor / MOS gate (um^2) | From |",
             "|---|---|---|---|"]
    missing = [n for n in DRAWN if n not in drawn_runs]
    if missing:
        raise ValueError(f"no run of the drawn block {', '.join(missing)}")
    drawn = {n: drawn_runs[n].drawn_area(n) for n in DRAWN}
    total = 0.0
    cells = tomllib.loads((ROOT / "signoff" / "metxpll.toml").read_text())["library"]["cells"]
    absent = [n for n in DRAWN if n not in cells]
    if absent:
        raise ValueError(f"signoff/metxpll.toml's cells lack the drawn block {', '.join(absent)}")
    div23 = len(re.findall(r"^X\S*\s.*\spll_div23\s*$", (ROOT / "analog" / "pll_div.spice").read_text(),
                           flags=re.M))
    if not div23:
        raise ValueError("analog/pll_div.spice instantiates no pll_div23")
    for cell in cells:
        mim, res, mos = device_area(ROOT / "analog" / f"{cell}.spice")
        count = div23 if cell == "pll_div23" else 1
        dev = count * (mim + res + mos)
        split = f"{count * mim:.0f} / {count * res:.1f} / {count * mos:.1f}"
        if cell in drawn:
            lines.append(f"| {cell} (drawn) | {drawn[cell]:.0f} | {split} | the layout, with its "
                         f"guard ring (`signoff run signoff/{cell}.toml`) |")
            total += drawn[cell]
        else:
            name = f"pll_div ({count} x pll_div23)" if cell == "pll_div23" else cell
            lines.append(f"| {name} | {dev:.0f} (devices only) | {split} | the schematic's device "
                         "areas, not a layout |")
            total += dev
    cell_area = one(flow_figs, "cell_area_um2", "flow")
    lines.append(f"| pll_ctrl (logic) | {cell_area:.0f} (standard cells) | - | the routed flow's cell "
                 "area |")
    lines.append(f"| **total** | **{total + cell_area:.0f}** | | a lower bound for the analog blocks "
                 "not yet drawn |")
    return "\n".join(lines)


def fault_list():
    lines = []
    for cfg in ("signoff/metxpll.toml", *(f"signoff/{n}.toml" for n in DRAWN)):
        data = tomllib.loads((ROOT / cfg).read_text())
        for f in data.get("fault", []):
            patch = ROOT / f["patch"]
            head = []
            for line in patch.read_text().splitlines():
                if not line.strip() or line.startswith(("--- ", "diff ", "Index: ")):
                    break
                head.append(line.strip())
            head = " ".join(head)
            lines.append(f"- **{f['name']}** (`{cfg}`, fails `{f['fails']}`): {head}")
    if not lines:
        raise ValueError("no [[fault]] entries")
    return "\n".join(lines)


def pending_rows():
    """{key: reason} of signoff/pending."""
    out = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            out[key] = reason.strip()
    return out


def flow_table(flow_figs):
    rows = [("setup_slack_ns", "worst setup slack, worse corner (ns)"),
            ("hold_slack_ns", "worst hold slack, worse corner (ns)"),
            ("setup_slack_slow_ns", "setup slack, slow corner (ns)"),
            ("setup_slack_fast_ns", "setup slack, fast corner (ns)"),
            ("hold_slack_slow_ns", "hold slack, slow corner (ns)"),
            ("hold_slack_fast_ns", "hold slack, fast corner (ns)"),
            ("route_violations", "detailed-route DRC violations"),
            ("antenna_violations", "antenna violations"),
            ("cells", "standard cells"), ("cell_area_um2", "cell area (um^2)")]
    lines = ["| Figure | Value |", "|---|---|"]
    for name, label in rows:
        lines.append(f"| {label} | {one(flow_figs, name, 'flow'):.4g} |")
    return "\n".join(lines)


def fill(template, fields):
    used = set(re.findall(r"\{\{([A-Z_]+)\}\}", template))
    missing = used - set(fields)
    if missing:
        raise ValueError(f"the template asks for {sorted(missing)}, which the script does not fill")
    unused = set(fields) - used
    if unused:
        raise ValueError(f"the template lacks {sorted(unused)}")
    return re.sub(r"\{\{([A-Z_]+)\}\}", lambda m: fields[m.group(1)], template)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--run", default="`make signoff` in this checkout")
    args = ap.parse_args()
    build = pathlib.Path(args.build)
    limits = tomllib.loads((ROOT / "signoff" / "metxpll.limits.toml").read_text())
    ip = Run(build / "signoff" / "metxpll", corner_list(limits))
    drawn, drawn_limits = drawn_run(build, "pll_pfdcp")
    vco, vco_limits = drawn_run(build, "pll_vco")
    pending = pending_rows()
    flow_figs = figures(ip.single("flow") / "command.log")
    own = own_rows(tomllib.loads((ROOT / "signoff" / "metxpll.toml").read_text()), limits)
    fields = {
        "RUN": args.run,
        "VERDICT_IP": str(ip.report.get("verdict")),
        "VERDICT_DRAWN": str(drawn.report.get("verdict")),
        "VERDICT_VCO": str(vco.report.get("verdict")),
        "ROWS": row_table(ip, limits, pending),
        "DRAWN_ROW": row_table(drawn, drawn_limits, pending, "pll_pfdcp"),
        "VCO_ROWS": row_table(vco, vco_limits, pending, "pll_vco"),
        "VCO_FACTOR": extraction_factor(VCO_FACTOR),
        "OWN_ROWS": row_table(ip, own, pending),
        "CORNERS": corner_text(limits),
        "HARDEST": hardest_list(ip),
        "TUNING_PLOTS": ", ".join(f"`docs/plots/tuning_{c}.png`" for c in ip.corners),
        "OUTPUT": output_table(ip),
        "POWER": power_table(ip),
        "AREA": area_table({"pll_pfdcp": drawn, "pll_vco": vco}, flow_figs),
        "LOCK": lock_table(ip),
        "ACQUIRE": acquire_table(ip),
        "LOOP": loop_table(ip),
        "JITTER": jitter_table(ip),
        "FLOW": flow_table(flow_figs),
        "FAULTS": fault_list(),
        "PENDING": "\n".join(f"- `{k}`: {v}" for k, v in pending.items()) or "- none",
    }
    OUT.write_text(fill(TEMPLATE.read_text(), fields))
    print(f"datasheet: {OUT.relative_to(ROOT)} from {build}/signoff/metxpll, pll_pfdcp and pll_vco")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
