"""The model's parameter file and its runs in Icarus (the model, the pump alone, the trim rule).

write_params / read_params: the model parameter file (plain text, one record a line; the filter
as one lpf_rc record a trim code; the DTC of the fractional-N mode as one dtc_delay record a code,
0..127, and the scalar dtc_early_offset; a file for the integer mode alone may hold a table of
codes 0..K-1 only, declared by its record dtc_codes K, which the model's fractional mode refuses).
run_model: the real-number model's runs in Icarus (iverilog -g2012 then vvp), failing on a
non-zero exit, a MODEL_ERROR line or no MODEL_DONE. write_pump_params and model_beats: the model's
detector and pump alone at a steady frequency error (model/tb_beat.sv), from a pump-only file. rule_trims: the logic's trim rule run in Icarus
on a list of band and N.
"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import pumpdeck  # noqa: E402
from .base import *  # noqa: E402,F401,F403
from .base import _finite  # noqa: E402,F401


# ---------------------------------------------------------------------------------------- parameter file

DTC_SCALARS = ("dtc_early_offset",)  # the DTC's sampler: EARLY = 1 when FB rises more than this
                                    # before DREF (s, either sign)
SCALAR_KEYS = ("fref", "vdd", "vpre", "vpre_lo", "r_pre", "tau_vpre", "vco_start", "div_delay",
               "restart_setup") + DTC_SCALARS
DTC_CODES = 128                     # pll_dtc's codes 0..127 (D6..D0)
INTEGER_DTC_CODES = 1               # the integer mode's table: code 0 alone (dtc_codes 1)
DTC_MAX_DELAY = 20e-9               # a dtc_delay beyond this (a reference period) is no DTC's delay


def dtc_falls(delays):
    """[(code, fall in s)] of every code whose delay is not above the code before's."""
    d = np.asarray(delays, dtype=float)
    return [(k, float(d[k - 1] - d[k])) for k in range(1, d.size) if not d[k] > d[k - 1]]


def table_codes(codes):
    """codes, checked to be a table's count of DTC codes: an int in 1..DTC_CODES."""
    if isinstance(codes, bool) or not isinstance(codes, (int, np.integer)) or \
            not 1 <= codes <= DTC_CODES:
        raise ValueError(f"a DTC table of {codes!r} codes: 1..{DTC_CODES} expected")
    return int(codes)


def check_dtc(delays, why=None, name="dtc_delay", codes=DTC_CODES):
    """The DTC's delay table as a float array of `codes` values (codes 0..codes-1, code 0 first;
    the whole table, DTC_CODES, unless told), each finite, positive and under DTC_MAX_DELAY, rising
    with the code; a table that does not rise passes only with a reason (why: a non-empty string,
    which the writer puts in the file). ValueError otherwise."""
    codes = table_codes(codes)
    d = np.asarray(delays, dtype=float)
    if d.ndim != 1 or d.size != codes:
        raise ValueError(f"{name}: {codes} delays expected (codes 0..{codes - 1}), got {d.size}")
    if not np.all(np.isfinite(d)) or np.any(d <= 0) or np.any(d >= DTC_MAX_DELAY):
        raise ValueError(f"{name}: every delay must be finite, above 0 and under "
                         f"{DTC_MAX_DELAY * 1e9:g} ns")
    falls = dtc_falls(d)
    if falls and not (isinstance(why, str) and why.strip()):
        raise ValueError(f"{name}: the delay does not rise at code(s) "
                         + ", ".join(f"{k} ({x * 1e12:.2f} ps down)" for k, x in falls[:8])
                         + " and no reason is given")
    return d


def write_params(path, comments, scalars, vco, cp, lpf, dtc_delay=None, dtc_why=None,
                 dtc_codes=DTC_CODES):
    """Write the model parameter file. scalars: every key of SCALAR_KEYS (dtc_early_offset with
    the DTC's table only); vco: {band: (vc, f)} with vc rising; cp: {vc: (d, q)} with d rising;
    lpf: {trim code: (R, C1, C2)} for every code of TRIMS; dtc_delay: the DTC's delay at each code
    0..dtc_codes-1 (s, check_dtc; dtc_why the reason, written as a comment, where it does not
    rise), or None for a file without the fractional mode's DTC (then no dtc_early_offset either).
    dtc_codes: the table's codes, all 128 unless told; a shorter table (INTEGER_DTC_CODES, code 0
    alone: a file for the integer mode) is written with its record dtc_codes K, which the model's
    reader (pll_params) needs to accept it. Raises ValueError on a missing or extra key or code, a
    non-finite or non-positive filter figure, a band outside 0..31 or points that do not rise,
    vpre_lo not below vpre, or a bad DTC table (one of another size than dtc_codes among them)."""
    need = [k for k in SCALAR_KEYS if k not in DTC_SCALARS or dtc_delay is not None]
    missing = [k for k in need if k not in scalars]
    extra = [k for k in scalars if k not in need]
    if missing or extra:
        raise ValueError(f"write_params: missing {missing}, unknown {extra}")
    dtc_codes = table_codes(dtc_codes)
    dtc = None if dtc_delay is None else check_dtc(dtc_delay, dtc_why, "write_params: dtc_delay",
                                                   dtc_codes)
    if not 0 < _finite(scalars["vpre_lo"], "vpre_lo") < _finite(scalars["vpre"], "vpre"):
        raise ValueError("write_params: vpre_lo must lie between 0 and vpre")
    if not vco or not cp:
        raise ValueError("write_params: no vco_f or no cp_q records")
    if sorted(lpf) != list(TRIMS):
        raise ValueError(f"write_params: lpf_rc for codes {sorted(lpf)}, expected {list(TRIMS)}")
    lines = [f"# {c}" for c in comments]
    if dtc is not None and dtc_falls(dtc):
        lines.append(f"# dtc_delay does not rise at code(s) "
                     + ", ".join(str(k) for k, _ in dtc_falls(dtc)) + f": {dtc_why.strip()}")
    for k in need:
        lines.append(f"{k} {_finite(scalars[k], k):.9g}")
    for code in TRIMS:
        vals = [_finite(x, f"lpf_rc {code}") for x in lpf[code]]
        if len(vals) != 3 or min(vals) <= 0:
            raise ValueError(f"write_params: lpf_rc {code}: R, C1, C2 must be three positive numbers")
        lines.append(f"lpf_rc {code} " + " ".join(f"{x:.9g}" for x in vals))
    if dtc is not None:
        if dtc_codes < DTC_CODES:
            lines.append(f"dtc_codes {dtc_codes}")
        lines += [f"dtc_delay {code} {x:.9g}" for code, x in enumerate(dtc)]
    for band in sorted(vco):
        band_bits(band)
        v, f = (np.asarray(x, dtype=float) for x in vco[band])
        if v.size < 1 or v.size != f.size or np.any(np.diff(v) <= 0) or not np.all(np.isfinite(f)):
            raise ValueError(f"write_params: band {band}: bad tuning points")
        lines.append(f"vco_f {band} {v.size} " + " ".join(f"{a:.6g} {b:.9g}" for a, b in zip(v, f)))
    for vc in sorted(cp):
        d, q = (np.asarray(x, dtype=float) for x in cp[vc])
        if d.size < 2 or d.size != q.size or np.any(np.diff(d) <= 0) or not np.all(np.isfinite(q)):
            raise ValueError(f"write_params: cp_q at {vc}: bad points")
        lines.append(f"cp_q {_finite(vc, 'vc'):.6g} {d.size} " +
                     " ".join(f"{a:.6g} {b:.6g}" for a, b in zip(d, q)))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(text, require_dtc=False, dtc_codes=DTC_CODES):
    """Parse a parameter file's text (Interface 1): (scalars, vco, cp, lpf, dtc) as write_params
    takes them, dtc the DTC's delays at codes 0..dtc_codes-1 (an array) or None in a file without
    them. dtc_codes: the table's size the caller takes, all 128 unless told (the file's record
    dtc_codes K, 128 without it, must say the same). ValueError on an unknown key, a missing or
    repeated scalar or trim code, a record of the wrong length or a garbled number, or a vpre_lo
    not below vpre; and on a DTC table of missing, repeated or out-of-range codes (a code at or
    above the file's dtc_codes among them), a table of another size than dtc_codes, a bad delay
    (check_dtc: a table that does not rise needs the writer's comment that says so), a table
    without dtc_early_offset or the other way round, or (require_dtc) a file without them: the
    model bench's own file must have them, a file of a run before the fractional mode need not."""
    dtc_codes = table_codes(dtc_codes)
    scalars, vco, cp, lpf, dtc = {}, {}, {}, {}, {}
    why, file_codes = None, None
    for no, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if s.startswith("# dtc_delay does not rise"):
            why = s
        if not s or s.startswith("#"):
            continue
        w = s.split()
        key = w[0]
        try:
            if key == "dtc_delay":
                if len(w) != 3 or not re.fullmatch(r"\d{1,3}", w[1]) or int(w[1]) >= DTC_CODES:
                    raise ValueError(f"dtc_delay CODE SECONDS expected, CODE in 0..{DTC_CODES - 1}")
                if int(w[1]) in dtc:
                    raise ValueError("repeated")
                dtc[int(w[1])] = _finite(w[2], key)
            elif key == "dtc_codes":
                if len(w) != 2 or not re.fullmatch(r"\d{1,3}", w[1]) or \
                        not 1 <= int(w[1]) <= DTC_CODES:
                    raise ValueError(f"dtc_codes K expected, K in 1..{DTC_CODES}")
                if file_codes is not None:
                    raise ValueError("repeated")
                file_codes = int(w[1])
            elif key in SCALAR_KEYS:
                if len(w) != 2:
                    raise ValueError("one value expected")
                if key in scalars:
                    raise ValueError("repeated")
                scalars[key] = _finite(w[1], key)
            elif key == "lpf_rc":
                if len(w) != 5 or not re.fullmatch(r"[0-7]", w[1]):
                    raise ValueError("lpf_rc T R C1 C2 expected, T in 0..7")
                code = int(w[1])
                if code in lpf:
                    raise ValueError("repeated")
                vals = tuple(_finite(x, key) for x in w[2:])
                if min(vals) <= 0:
                    raise ValueError("R, C1 and C2 must be positive")
                lpf[code] = vals
            elif key in ("vco_f", "cp_q"):
                head = int(w[1]) if key == "vco_f" else _finite(w[1], "vc")
                k = int(w[2])
                nums = [_finite(x, key) for x in w[3:]]
                if k < 1 or len(nums) != 2 * k:
                    raise ValueError(f"{k} pairs announced, {len(nums) / 2:g} given")
                xs, ys = np.array(nums[0::2]), np.array(nums[1::2])
                if np.any(np.diff(xs) <= 0):
                    raise ValueError("abscissae do not rise")
                table = vco if key == "vco_f" else cp
                if head in table:
                    raise ValueError("repeated")
                table[head] = (xs, ys)
            else:
                raise ValueError("unknown key")
        except ValueError as exc:
            raise ValueError(f"line {no} ({key}): {exc}") from None
    has_dtc = bool(dtc) or any(k in scalars for k in DTC_SCALARS) or file_codes is not None or \
        require_dtc
    missing = [k for k in SCALAR_KEYS if k not in scalars and (has_dtc or k not in DTC_SCALARS)]
    codes = [c for c in TRIMS if c not in lpf]
    if missing or codes or not vco or not cp:
        raise ValueError(f"parameter file: missing {missing or ''}"
                         f"{f' lpf_rc {codes}' if codes else ''}{' vco_f' if not vco else ''}"
                         f"{' cp_q' if not cp else ''}")
    if not 0 < scalars["vpre_lo"] < scalars["vpre"]:
        raise ValueError("parameter file: vpre_lo must lie between 0 and vpre")
    table = None
    if has_dtc:
        size = DTC_CODES if file_codes is None else file_codes
        if size != dtc_codes:
            raise ValueError(f"parameter file: a DTC table of {size} code(s) (dtc_codes), "
                             f"{dtc_codes} expected")
        outside = sorted(c for c in dtc if c >= size)
        if outside:
            raise ValueError(f"parameter file: dtc_delay code(s) {outside[:8]} outside the table "
                             f"(dtc_codes {size}: codes 0..{size - 1})")
        absent = [c for c in range(size) if c not in dtc]
        if absent:
            raise ValueError(f"parameter file: dtc_delay lacks code(s) {absent[:8]}"
                             f"{' ...' if len(absent) > 8 else ''}")
        table = check_dtc([dtc[c] for c in range(size)], why, "parameter file: dtc_delay", size)
    return scalars, vco, cp, lpf, table


# ---------------------------------------------------------------------------------------- model runs

MODEL = ROOT / "model"


def model_sources():
    """The model's source files in compile order (model/files.f), checked to exist."""
    listing = MODEL / "files.f"
    if not listing.is_file():
        raise BenchError(f"the real-number model is missing: no {listing}")
    files = []
    for line in listing.read_text().splitlines():
        s = line.split("//")[0].strip()
        if not s or s.startswith("#"):
            continue
        p = pathlib.Path(s) if os.path.isabs(s) else ROOT / s
        if not p.is_file():
            raise BenchError(f"model/files.f names a missing file: {s}")
        files.append(p)
    if not files:
        raise BenchError("model/files.f lists no file")
    return files


def build_model(env, tb):
    """Compile the model with its bench tb (model/tb_step.sv or model/tb_coldstart.sv): the
    executable's path."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on this machine")
    bench = MODEL / f"{tb}.sv"
    if not bench.is_file():
        raise BenchError(f"the model's bench is missing: {bench}")
    files = [f for f in model_sources() if f.resolve() != bench.resolve()]
    sim = env["dir"] / f"{tb}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(sim)] + [str(f) for f in files] + [str(bench)],
                          cwd=ROOT, capture_output=True, text=True)
    (env["dir"] / f"{tb}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {tb}: {(done.stdout + done.stderr).strip()[-400:]}")
    return sim


BEAT_SOURCES = ("pll_params.sv", "pll_pfd_model.sv", "tb_beat.sv")


def write_pump_params(path, comments, fref, vdd, tables):
    """A pump-only parameter file (pll_params::load_pump: fref, vdd and one cp_q record a table,
    {vc: (d, q)} with d rising) for model/tb_beat.sv. ValueError on bad points."""
    if not tables:
        raise ValueError("write_pump_params: no table")
    lines = [f"# {c}" for c in comments]
    lines += [f"fref {_finite(fref, 'fref'):.9g}", f"vdd {_finite(vdd, 'vdd'):.9g}"]
    for vc in sorted(tables):
        d, q = (np.asarray(x, dtype=float) for x in tables[vc])
        if d.size < 2 or d.size != q.size or np.any(np.diff(d) <= 0) or not np.all(np.isfinite(q)):
            raise ValueError(f"write_pump_params: cp_q at {vc}: bad points")
        lines.append(f"cp_q {_finite(vc, 'vc'):.6g} {d.size} " +
                     " ".join(f"{a:.6g} {b:.6g}" for a, b in zip(d, q)))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def model_beats(env, params, vc, errors, beats, name="beat"):
    """{e: [charge of each beat]} (C): the model's detector and pump (model/tb_beat.sv, in Icarus)
    at each frequency error e with VCTRL held at vc, from a pump-only parameter file, over `beats`
    beats of the same edges as pumpdeck.beat_deck. BenchError on a failed compile or run, or an
    output that does not give every beat in order."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on this machine")
    files = [MODEL / f for f in BEAT_SOURCES]
    for f in files:
        if not f.is_file():
            raise BenchError(f"the beat bench needs {f}")
    d = pathlib.Path(env["dir"])
    sim = d / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_beat", "-o", str(sim)] + [str(f) for f in files],
                          cwd=ROOT, capture_output=True, text=True)
    (d / f"{name}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on tb_beat: {(done.stdout + done.stderr).strip()[-400:]}")
    out = {}
    for k, e in enumerate(errors):
        text = run_model(env, sim, f"{name}_{k}", params,
                         {"vc": f"{float(vc):.6g}", "error": f"{float(e):.6g}", "beats": int(beats)})
        rows = [ln.split() for ln in text.splitlines() if ln.strip()]
        if len(rows) != beats or any(len(r) != 4 or r[0] != "QBEAT" or r[1] != str(b)
                                     for b, r in enumerate(rows)):
            raise BenchError(f"tb_beat at e = {e:g}: expected {beats} QBEAT lines in order")
        out[e] = [_finite(r[2], "QBEAT") for r in rows]
    return out


RULE = ROOT / "logic" / "pll_ctrl_trim.sv"


def rule_trims(env, cases, name="trim_rule"):
    """{case: (trim, bad)}: the loop-gain trim that the logic's own rule (logic/pll_ctrl_trim.sv)
    gives, and its flag of a count that can't occur, for each case (band 0..31, n 16..31, dcnt,
    ecnt: the gain step's counts, -128..127), run in Icarus by model/tb_trim.sv (never a copy of
    the rule here). BenchError on a failed compile or run, a missing or garbled output or one
    that does not answer every case in order; ValueError on no case or one out of range."""
    cases = [(int(b), int(n), int(d), int(e)) for b, n, d, e in cases]
    if not cases:
        raise ValueError("rule_trims: no case")
    for b, n, d, e in cases:
        band_bits(b)
        p_bits(n)
        if not (-128 <= d <= 127 and -128 <= e <= 127):
            raise ValueError(f"rule_trims: dcnt {d} or ecnt {e} is outside -128..127")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on this machine")
    bench = MODEL / "tb_trim.sv"
    for f in (RULE, bench):
        if not f.is_file():
            raise BenchError(f"the trim rule's bench needs {f}")
    d = pathlib.Path(env["dir"])
    sim, inp, out = d / f"{name}.vvp", d / f"{name}_in.txt", d / f"{name}_out.txt"
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_trim", "-o", str(sim), str(RULE),
                           str(bench)], cwd=ROOT, capture_output=True, text=True)
    (d / f"{name}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on the trim rule: {(done.stdout + done.stderr).strip()[-400:]}")
    uniq = list(dict.fromkeys(cases))
    inp.write_text("".join(f"{b} {n - 16} {dc} {ec}\n" for b, n, dc, ec in uniq))
    if out.exists():
        out.unlink()
    done = subprocess.run(["vvp", "-n", str(sim), f"+in={inp}", f"+out={out}"], cwd=d,
                          capture_output=True, text=True)
    (d / f"{name}.log").write_text(done.stdout + done.stderr)
    check_model_output(done.stdout + done.stderr, done.returncode, name)
    if not out.is_file():
        raise BenchError(f"the trim rule's run wrote no {out.name}")
    rows = [ln.split() for ln in out.read_text().splitlines() if ln.strip()]
    if len(rows) != len(uniq):
        raise BenchError(f"the trim rule answered {len(rows)} of {len(uniq)} cases")
    trims = {}
    for (b, n, dc, ec), row in zip(uniq, rows):
        if len(row) != 6 or not all(re.fullmatch(r"-?\d+", x) for x in row) or \
                tuple(int(x) for x in row[:4]) != (b, n - 16, dc, ec) or \
                not 0 <= int(row[4]) <= 7 or row[5] not in ("0", "1"):
            raise BenchError(f"the trim rule's output {' '.join(row)!r} for band {b}, N {n}, "
                             f"dcnt {dc}, ecnt {ec}")
        trims[(b, n, dc, ec)] = (int(row[4]), row[5] == "1")
    return trims


def run_model(env, sim, name, params, plusargs, soft=False):
    """Run a compiled model: vvp -n SIM +params=FILE +out=FILE +k=v...; returns the +out file's
    text. Fails on a non-zero exit, a MODEL_ERROR line, no MODEL_DONE or no out file. With soft,
    the model's assertions only print (+soft_assert) and the run returns (text, the MODEL_ERROR
    lines): for a run whose failure to lock is a figure, not a broken run."""
    out = env["dir"] / f"{name}.out"
    if out.exists():
        out.unlink()
    args = ["vvp", "-n", str(sim), f"+params={params}", f"+out={out}"]
    args += [f"+{k}={v}" for k, v in plusargs.items()]
    if soft:
        args.append("+soft_assert")
    done = subprocess.run(args, cwd=env["dir"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (env["dir"] / f"{name}.log").write_text(" ".join(args) + "\n" + text)
    asserts = check_model_output(text, done.returncode, name, soft)
    if not out.is_file():
        raise BenchError(f"model run {name} wrote no {out.name}")
    return (out.read_text(), asserts) if soft else out.read_text()


def check_model_output(text, returncode, name="model", soft=False):
    """Raise BenchError unless a model run exited 0, printed MODEL_DONE and (unless soft) no
    MODEL_ERROR; returns the MODEL_ERROR lines (soft runs)."""
    errs = re.findall(r"(?m)^.*MODEL_ERROR.*$", text)
    if errs and not soft:
        raise BenchError(f"model run {name}: {errs[0].strip()}")
    if returncode != 0:
        raise BenchError(f"model run {name} exited {returncode}: {text.strip()[-300:]}")
    if not re.search(r"(?m)^\s*MODEL_DONE\b", text):
        raise BenchError(f"model run {name} ended without MODEL_DONE")
    return [e.strip() for e in errs]


def parse_step(text):
    """The phase-step run's lines 'k t_ref t_fb err' as arrays (k, t_ref, t_fb, err); k must count
    up from 0 and err equal t_fb - t_ref (to 1 fs). ValueError on a garbled or empty output."""
    rows = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        w = s.split()
        if len(w) != 4:
            raise ValueError(f"phase-step output: {s!r}")
        try:
            rows.append([float(x) for x in w])
        except ValueError:
            raise ValueError(f"phase-step output: {s!r}") from None
    if not rows:
        raise ValueError("phase-step output: no lines")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise ValueError("phase-step output: non-finite values")
    if not np.array_equal(a[:, 0], np.arange(len(rows))):
        raise ValueError("phase-step output: k does not count up from 0")
    if np.max(np.abs(a[:, 2] - a[:, 1] - a[:, 3])) > 1e-15:
        raise ValueError("phase-step output: err is not t_fb - t_ref")
    return a[:, 0].astype(int), a[:, 1], a[:, 2], a[:, 3]


COLD_KEYS = ("lock_time_s", "band", "trim", "dcnt", "ecnt", "bias_wait_s", "search_s", "settle_s",
             "locked", "vctrl_v")


def parse_coldstart(text):
    """The cold-start run's 'key value' lines: a dict of floats with every key of COLD_KEYS.
    ValueError on a missing, repeated, unknown or garbled line."""
    out = {}
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        w = s.split()
        if len(w) != 2 or w[0] not in COLD_KEYS or w[0] in out:
            raise ValueError(f"cold-start output: {s!r}")
        if w[1] == "inf" and w[0] in ("lock_time_s", "settle_s"):
            out[w[0]] = math.inf             # no lock point in the run (tb_coldstart)
            continue
        out[w[0]] = _finite(w[1], w[0])
    missing = [k for k in COLD_KEYS if k not in out]
    if missing:
        raise ValueError(f"cold-start output: missing {missing}")
    return out


def model_error_pct(err_model, err_tr, step):
    """Largest |model - transistors| over the common edges, % of |step|; ValueError on empty or
    unequal records shorter than 10 edges or a zero step."""
    a = np.asarray(err_model, dtype=float)
    b = np.asarray(err_tr, dtype=float)
    n = min(a.size, b.size)
    if n < 10:
        raise ValueError(f"model_error_pct: {n} common edges, at least 10 needed")
    step = _finite(step, "step")
    if step == 0:
        raise ValueError("model_error_pct: zero step")
    return float(np.max(np.abs(a[:n] - b[:n])) / abs(step) * 100)
