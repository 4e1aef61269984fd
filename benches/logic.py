"""logic bench: the self-checking bench of pll_ctrl around the block models, and the reset test.

Runs in Icarus (iverilog -g2012, vvp), one vvp run a case, one after another:

  logic_tb (benches/logic_tb.sv), the real pll_ctrl inside pll_top_model with the block models and
  a committed parameter file (tests/cases/model_params_tt.txt, and for the trim's two corner cases
  model_params_ss.txt and model_params_ff.txt: each a model bench run's file, copied unchanged
  but for its restart_setup record, added later from the divhold bench at that corner, its
  vpre_lo record, typed in later from the model bench at that corner, and its eight lpf_rc
  records, copied later from a model bench run at that corner on the filter with its series
  segments (`signoff sim signoff/metxpll.toml model --corner C`: tt; ss, 85 C and ff, -40 C on a
  configuration that adds those corners, build/trim/partners.toml); none measured here),
  the model's assertions counted (+soft_assert):
    cold_n16, cold_n19, cold_n22   cold start: the gain step (pstep high 24 + 128 cycles, VCTRL
                                   at vpre_lo), the release through the divider hold, lock within
                                   20 us, usable band, no flags
    calfail_fast, calfail_slow     tuning scaled by 2 and by 0.45: cal_fail, the safe state held,
                                   no gain step and no release
    timeout                        the tuning drops after the search: no lock, cal_fail on time-out
    loss                           a disturbance after lock: lock_lost, search again, relock
    track                          track mode keeps the loop (no hold, no restart); a loss is only
                                   flagged
    hold                           hold band: the override band, no binary step, the gain step
                                   in that band, the release through the hold, lock
    off                            off after reset and after a lock: en and pre low, no FB edge
    regs                           every register written and read back; the status read only
    trim_slow, trim_fast           cold start at N = 19 with the ss and the ff parameter files: the
                                   trim is the rule's for the band found, read back, held to lock;
                                   and (a check of the bench) the slow corner's trim is above the
                                   fast corner's, else one more failure
    trim_override                  the override register's trim, live; the rule's once it is off
    trim_table                     the rule alone on a table of (band, p, dcnt, ecnt) and the code
                                   and flag its constants give (trim_table below, written into
                                   the run folder): both ends of every input, each threshold's
                                   two sides, p above P_MAX
    trim_bad                       the same on counts that can't occur (dcnt 0, -1, -128: the
                                   table trim_bad_table): each flagged bad and SAFE
    gain_step                      cold start at N = 22: the gain step's pstep, VCTRL and counts,
                                   its two windows, the release, lock within 20 us
    gain_bad_search, gain_bad_hold the tuning x 0.6 while pstep is high (dcnt <= 0): in search the
                                   calibration fails (cal_fail, no release); in hold band the
                                   release on SAFE with cal_fail
    near_slow, near_fast           the band nearest the target, on the slower side (N = 20: c + 1)
                                   and on the faster (N = 17: c), both bands' frequencies at VPRE
                                   from the parameter file; the release through the hold, lock
    near_c31                       tuning x 1.55, N = 16: the search ends on band 31, the gain
                                   step on 31 itself
    near_tie                       the rule on exact counts (a second pll_ctrl on a synthetic
                                   FB): a tie keeps c, one count over takes c + 1, one under keeps
                                   c, from a binary search and from the code-0 step
    release_track                  track mode from off: the bias wait, the gain step, the release
                                   through the hold in the present band, no binary step, lock
    hold_restart                   mode writes that land in the hold: div_hold falls at once, and
                                   search goes to the bias wait, off to off, track to track
    frac_mean                      the modulator (a pll_ctrl on an ideal divider) at N.F = 20 + 2^-16,
                                   20.25, 20.5, 21.9, 16.0 and 22 + 65535/65536, dither on, and
                                   20 + 2^-16 and 20.25 with it off: every modulus within N-1..N+2,
                                   the first differences within -3..+3, every prefix's sum within 2
                                   periods of L x N.F, and with the dither off the sum over the
                                   run's whole periods exactly N.F a cycle
    frac_pair                      the DTC code's pipeline with an ideal oscillator at exactly N.F
                                   (20.25, 21.9, 20 + 2^-16), an ideal divider with pll_div's one
                                   cycle of latency and an ideal DTC of 25 ps a code, g held at
                                   Tvco / 25 ps: FB - DREF within the requantizer's 2 + 240/1024
                                   code steps over the run (the reference edge that meets FB edge k
                                   carries code_k), the requantizer's mean (within 1/64 of v over
                                   256 edges) and range, and
                                   the codes of the edges before or after spread it by ten steps
                                   or more
    frac_cold                      fractional cold start at 20.25: locked within 20 us and held,
                                   the band the search ends on usable at N.F x fref, the moduli
                                   from lock on within N-1..N+2, FB - DREF within two code steps
                                   plus 10 ps, g within 2 % of Tvco / step at locked's rise (from
                                   the reset value 28.0) and within 3 % within 40 us of lock
    frac_cal_lsb                   the same at the near-integer word 20 + 2^-16
    frac_cal_low, frac_cal_high    the same from a start 30 % under (the slow corner's DTC table)
                                   and 30 % over (the fast corner's) Tvco /
                                   step: g within 3 % within 40 us of lock (the tt blocks with that
                                   corner's dtc_delay records: a file written into the run folder)
    frac_override                  the gain override: g held at the written value in lock, then
                                   the calibration from it once the override is off
    spread_n16, spread_n22         spread spectrum at N.F = 16.0 and 22.0: locked within 20 us,
                                   held over 100 us (three triangle periods), the output's 1 us
                                   averages from -5000..-4000 to -250..+100 ppm of N.F x fref, the
                                   triangle's rate 30..33 kHz, the moduli within N-2..N+2
    regs_frac                      the fractional registers (addresses 8..15): reset values, every
                                   field written and read back, the staged bytes, the amplitude's
                                   limits, the read-only DTC code
  logic_reset_tb (benches/logic_reset_tb.sv), pll_ctrl alone: outputs with every input unknown in
  reset, and with each input unknown in turn.

Prints (register level, Icarus; no transistor corner bears on it):
  failures = K                 failed checks over all cases (a case whose run ends without its
                               summary lines fails the bench instead)
  cases = M                    cases run
  reset_unknown_outputs = K    output bits x or z at the reset test's checks
Exits non-zero when a compile or a run fails or an output line is missing or garbled.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")
PARAMS_SLOW = os.path.join(ROOT, "tests", "cases", "model_params_ss.txt")
PARAMS_FAST = os.path.join(ROOT, "tests", "cases", "model_params_ff.txt")
FILES_F = os.path.join(ROOT, "model", "files.f")
LOGIC = ["pll_ctrl_regs.sv", "pll_ctrl_fbcount.sv", "pll_ctrl_trim.sv", "pll_ctrl_seq.sv",
         "pll_ctrl_lockdet.sv", "pll_ctrl_frac.sv", "pll_ctrl.sv"]

CASES = [
    ("cold_n16", ["+case=cold", "+n=16"]),
    ("cold_n19", ["+case=cold", "+n=19"]),
    ("cold_n22", ["+case=cold", "+n=22"]),
    ("calfail_fast", ["+case=calfail_fast", "+lockcheck=0"]),
    ("calfail_slow", ["+case=calfail_slow", "+lockcheck=0"]),
    ("timeout", ["+case=timeout", "+lockcheck=0"]),
    ("loss", ["+case=loss"]),
    ("track", ["+case=track"]),
    ("hold", ["+case=hold"]),
    ("off", ["+case=off"]),
    ("regs", ["+case=regs", "+lockcheck=0"]),
    ("trim_slow", ["+case=trim", "+n=19"]),
    ("trim_fast", ["+case=trim", "+n=19"]),
    ("trim_override", ["+case=trim_override"]),
    ("trim_table", ["+case=trim_table", "+lockcheck=0"]),
    ("trim_bad", ["+case=trim_table", "+lockcheck=0"]),
    ("gain_step", ["+case=gain_step", "+n=22"]),
    ("gain_bad_search", ["+case=gain_bad_search", "+lockcheck=0"]),
    ("gain_bad_hold", ["+case=gain_bad_hold", "+lockcheck=0"]),
    ("near_slow", ["+case=near_slow"]),
    ("near_fast", ["+case=near_fast"]),
    ("near_c31", ["+case=near_c31"]),
    ("near_tie", ["+case=near_tie", "+lockcheck=0"]),
    ("release_track", ["+case=release_track"]),
    ("hold_restart", ["+case=hold_restart", "+lockcheck=0"]),
    ("frac_mean", ["+case=frac_mean", "+lockcheck=0"]),
    ("frac_pair", ["+case=frac_pair", "+lockcheck=0"]),
    ("frac_cold", ["+case=frac_cold"]),
    ("frac_cal_low", ["+case=frac_cal_low"]),
    ("frac_cal_high", ["+case=frac_cal_high"]),
    ("frac_cal_lsb", ["+case=frac_cal_lsb"]),
    ("frac_override", ["+case=frac_override"]),
    ("spread_n16", ["+case=spread_n16"]),
    ("spread_n22", ["+case=spread_n22"]),
    ("regs_frac", ["+case=regs_frac", "+lockcheck=0"]),
]
# the cases that run on another parameter file than PARAMS
CASE_PARAMS = {"trim_slow": PARAMS_SLOW, "trim_fast": PARAMS_FAST}
# the cases that run on PARAMS with another corner's DTC records (dtc_delay, dtc_early_offset)
CASE_DTC = {"frac_cal_low": PARAMS_SLOW, "frac_cal_high": PARAMS_FAST}
DTC_KEYS = ("dtc_delay", "dtc_early_offset")


def dtc_swap(base_text, dtc_text, dtc_name):
    """The text of base_text with its DTC records (dtc_delay, dtc_early_offset) replaced by those of
    dtc_text, and a comment that says so. ValueError when either text has no dtc_delay record or
    no dtc_early_offset."""
    def dtc_lines(text):
        return [ln for ln in text.splitlines() if ln.split()[:1] and ln.split()[0] in DTC_KEYS]
    for t in (base_text, dtc_text):
        keys = {ln.split()[0] for ln in dtc_lines(t)}
        if keys != set(DTC_KEYS):
            raise ValueError(f"a parameter file without its DTC records ({sorted(keys)})")
    keep = [ln for ln in base_text.splitlines() if ln not in dtc_lines(base_text)]
    return "\n".join(keep + [f"# the DTC records below are {dtc_name}'s (benches/logic.py, dtc_swap)"]
                     + dtc_lines(dtc_text)) + "\n"


def case_params(name, work):
    """The parameter file of a case: PARAMS, its CASE_PARAMS file, or for a CASE_DTC case PARAMS
    with that file's DTC records, written into work."""
    if name in CASE_DTC:
        src = CASE_DTC[name]
        with open(PARAMS) as f, open(src) as g:
            text = dtc_swap(f.read(), g.read(), os.path.basename(src))
        path = os.path.join(work, f"params_{name}.txt")
        with open(path, "w") as f:
            f.write(text)
        return path
    return CASE_PARAMS.get(name, PARAMS)

TRIM_TABLE = "trim_table.txt"
TRIM_BAD = "trim_bad.txt"
RULE = os.path.join(ROOT, "logic", "pll_ctrl_trim.sv")

# the markers of the rule module's constants block (scripts/trim_rule.py writes what lies between)
BEGIN = "  // ---- constants: printed by scripts/trim_rule.py (begin)"
END = "  // ---- constants (end)"
S_MIN, S_MAX = -(1 << 23), (1 << 23) - 1     # the score's range, 24 bits signed
K0_MAX = 60                                  # the module's X is 12 bits: 31 x (K0 + 31) < 4096


def rule_constants(text):
    """{"K0", "WX", "WD", "WE", "WA", "TH" [TH1..TH7], "P_MAX", "SAFE"} as the rule module's text
    holds them between its markers (the constants block of the measured calibration's
    interface). ValueError when the markers are not there once each, or a constant is missing,
    given twice, garbled or out of its range (K0 0..60, TH1 <= .. <= TH7 within the 24-bit
    score's range, P_MAX 0..15, SAFE 0..7)."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the rule's constants markers are not there once each")
    block = text[text.index(BEGIN):text.index(END)]
    code = "\n".join(ln for ln in block.splitlines() if not ln.strip().startswith("//"))
    c = {}
    k0 = re.findall(r"localparam int K0 = (\d+);", code)
    w = re.findall(r"\bW([XDEA]) = (-?\d+)\b", code)
    th = re.findall(r"\bTH(\d) = (-?\d+)\b", code)
    p_max = re.findall(r"localparam logic \[3:0\] P_MAX = 4'd(\d+);", code)
    safe = re.findall(r"localparam logic \[2:0\] SAFE = 3'd(\d+);", code)
    if len(k0) != 1 or len(p_max) != 1 or len(safe) != 1:
        raise ValueError("K0, P_MAX or SAFE not found once between the markers")
    if sorted(n for n, _ in w) != ["A", "D", "E", "X"]:
        raise ValueError("WX, WD, WE and WA not found once each between the markers")
    if sorted(n for n, _ in th) != [str(j) for j in range(1, 8)]:
        raise ValueError("TH1..TH7 not found once each between the markers")
    c["K0"] = int(k0[0])
    c.update({"W" + n: int(v) for n, v in w})
    thd = dict(th)
    c["TH"] = [int(thd[str(j)]) for j in range(1, 8)]
    c["P_MAX"] = int(p_max[0])
    c["SAFE"] = int(safe[0])
    if not (0 <= c["K0"] <= K0_MAX and c["P_MAX"] <= 15 and c["SAFE"] <= 7
            and all(S_MIN <= x <= S_MAX for x in c["TH"])
            and all(a <= b for a, b in zip(c["TH"], c["TH"][1:]))):
        raise ValueError(f"a constant out of its range: {c}")
    return c


def rule_score(band, p, dcnt, ecnt, c):
    """The rule's score S = WX x X + WD x D + WE x E + WA x |E|, X = (16 + p) (K0 + band), as
    the module's header states it (dcnt and ecnt signed integers -128..127)."""
    x = (16 + p) * (c["K0"] + band)
    return c["WX"] * x + c["WD"] * dcnt + c["WE"] * ecnt + c["WA"] * abs(ecnt)


def rule_eval(band, p, dcnt, ecnt, c):
    """(code, bad) of the rule as its header states it: bad = D <= 0; SAFE when p > P_MAX or bad,
    else the number of thresholds that S lies below."""
    for v, lo, hi in ((band, 0, 31), (p, 0, 15), (dcnt, -128, 127), (ecnt, -128, 127)):
        if not lo <= v <= hi:
            raise ValueError(f"rule input {v} outside {lo}..{hi}")
    bad = dcnt <= 0
    if p > c["P_MAX"] or bad:
        return c["SAFE"], int(bad)
    s = rule_score(band, p, dcnt, ecnt, c)
    return sum(1 for t in c["TH"] if s < t), 0


def trim_table(text):
    """[(band, p, dcnt, ecnt, code, bad)] for the trim_table case, from the rule module's text
    (its constants, rule_constants, and the rule as the module's header states it, rule_eval;
    never a code typed here): both ends of every input (band 0 and 31, p 0, P_MAX, the p above it
    and 15, dcnt 1 and 127, ecnt -128 and 127); then, for each threshold inside the scores of the
    grid band 0..31 x p 0..P_MAX x dcnt 1..127 x ecnt (-128, 0, 127), the input with the largest
    score under it and the one with the least score at or over it (ties: the first in the grid's
    order); in that order, each input once. Every dcnt is in the grid: with a large WD the
    thresholds lie between the scores of neighbouring counts, and only there are their two sides
    the nearest inputs. ValueError if the constants cannot be read."""
    c = rule_constants(text)
    top = c["P_MAX"]
    ends = [(b, p, d, e) for p in (0, top, min(top + 1, 15), 15) for b in (0, 31)
            for d in (1, 127) for e in (-128, 127)]
    grid = [(b, p, d, e) for p in range(top + 1) for b in range(32) for d in range(1, 128)
            for e in (-128, 0, 127)]
    score = {q: rule_score(*q, c) for q in grid}
    picks = []
    for t in sorted(set(c["TH"])):
        below = [q for q in grid if score[q] < t]
        over = [q for q in grid if score[q] >= t]
        if below and over:
            picks.append(max(below, key=lambda q: score[q]))   # max keeps the first of equals
            picks.append(min(over, key=lambda q: score[q]))
    seen, out = set(), []
    for q in ends + picks:
        if q not in seen:
            seen.add(q)
            out.append(q + rule_eval(*q, c))
    return out


def trim_bad_table(text):
    """[(band, p, dcnt, ecnt, code, bad)] for the trim_bad case: counts that can't occur (dcnt 0,
    -1 and -128, with ecnt -128, 0 and 127) at band 0 and 31, p 0 and P_MAX, each expected
    flagged (bad 1) and SAFE by the rule as its header states it; ValueError if the constants
    cannot be read or the rule as stated would not flag one of them."""
    c = rule_constants(text)
    out = []
    for p in (0, c["P_MAX"]):
        for b in (0, 31):
            for d in (0, -1, -128):
                for e in (-128, 0, 127):
                    code, bad = rule_eval(b, p, d, e, c)
                    if not bad or code != c["SAFE"]:
                        raise ValueError(f"the rule does not flag dcnt {d}")
                    out.append((b, p, d, e, code, bad))
    return out


def write_trim_table(work, rule_path=None, name=TRIM_TABLE, maker=trim_table):
    """Writes a table's lines (maker: trim_table or trim_bad_table) into work/name; returns
    (path, number of lines)."""
    with open(rule_path or RULE) as f:
        rows = maker(f.read())
    path = os.path.join(work, name)
    with open(path, "w") as f:
        f.write("# band p dcnt ecnt code bad: the trim rule's constants in logic/pll_ctrl_trim.sv "
                "(benches/logic.py)\n")
        f.writelines(" ".join(str(v) for v in row) + "\n" for row in rows)
    return path, len(rows)


TABLES = {"trim_table": (TRIM_TABLE, trim_table), "trim_bad": (TRIM_BAD, trim_bad_table)}


def case_args(name, args, work):
    """The plusargs of a case: args, and for trim_table and trim_bad the table written into
    work."""
    if name in TABLES:
        fname, maker = TABLES[name]
        path, _ = write_trim_table(work, name=fname, maker=maker)
        return args + ["+trim_table=" + path]
    return args


def parse_table_lines(text):
    """K of the trim_table case's 'INFO trim_table_lines K' line (once), else ValueError."""
    found = re.findall(r"^INFO trim_table_lines (\d+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"expected one 'INFO trim_table_lines' line, found {len(found)}")
    return int(found[0])


_INT_LINE = r"^{}\s+(\S+)\s*$"


def _int_field(text, name):
    """The integer after `name` on its own line; exactly one such line, else ValueError."""
    found = re.findall(_INT_LINE.format(re.escape(name)), text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} K' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise ValueError(f"garbled '{name}' value: {found[0]!r}")
    return int(found[0])


def parse_case(text):
    """(checks, failures) of one logic_tb run's output.

    Needs exactly one 'case_checks K', one 'case_failures K' and a 'CASE_DONE' line; the CHECK
    lines must agree with them (K checks in all, as many 'CHECK FAIL' as failures). Raises
    ValueError on anything missing, garbled or inconsistent, and when there is no check at all.
    """
    if not re.search(r"^CASE_DONE\s*$", text, flags=re.M):
        raise ValueError("no CASE_DONE line: the run did not finish")
    checks = _int_field(text, "case_checks")
    failures = _int_field(text, "case_failures")
    lines = re.findall(r"^CHECK (PASS|FAIL) ", text, flags=re.M)
    if checks == 0:
        raise ValueError("the case ran no check")
    if len(lines) != checks:
        raise ValueError(f"case_checks {checks} but {len(lines)} CHECK lines")
    if lines.count("FAIL") != failures:
        raise ValueError(f"case_failures {failures} but {lines.count('FAIL')} CHECK FAIL lines")
    return checks, failures


def parse_trim(text):
    """The trim a trim case reports ('INFO trim_result T band B n N', once), else ValueError."""
    found = re.findall(r"^INFO trim_result (\d+) band (\d+) n (\d+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"expected one 'INFO trim_result' line, found {len(found)}")
    return int(found[0][0])


def parse_reset(text):
    """Output bits unknown at the reset test's checks; needs 'reset_unknown_outputs K' and
    'RESET_DONE', else ValueError."""
    if not re.search(r"^RESET_DONE\s*$", text, flags=re.M):
        raise ValueError("no RESET_DONE line: the reset test did not finish")
    return _int_field(text, "reset_unknown_outputs")


def _run(cmd, cwd):
    r = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return r.returncode, r.stdout


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    for path in (PARAMS, PARAMS_SLOW, PARAMS_FAST, FILES_F):
        if not os.path.isfile(path):
            print(f"logic bench: missing {path}", file=sys.stderr)
            return 1
    sim = os.path.join(work, "logic_tb.vvp")
    rsim = os.path.join(work, "logic_reset_tb.vvp")
    rc, out = _run(["iverilog", "-g2012", "-s", "logic_tb", "-o", sim, "-f", FILES_F,
                    os.path.join(ROOT, "benches", "logic_tb.sv")], ROOT)
    if rc != 0:
        print(out)
        print("logic bench: compiling logic_tb failed", file=sys.stderr)
        return 1
    rc, out = _run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", rsim]
                   + [os.path.join(ROOT, "logic", f) for f in LOGIC]
                   + [os.path.join(ROOT, "benches", "logic_reset_tb.sv")], ROOT)
    if rc != 0:
        print(out)
        print("logic bench: compiling logic_reset_tb failed", file=sys.stderr)
        return 1

    failures = 0
    cases = 0
    trims = {}
    for name, args in CASES:
        try:
            pfile = case_params(name, work)
            args = case_args(name, args, work)
        except (ValueError, OSError) as e:
            print(f"logic bench: case {name}: {e}", file=sys.stderr)
            return 1
        rc, out = _run(["vvp", "-n", sim, "+params=" + pfile, "+soft_assert"] + args, work)
        with open(os.path.join(work, name + ".log"), "w") as f:
            f.write(out)
        for line in out.splitlines():
            if line.startswith(("CHECK FAIL", "INFO", "MODEL_ERROR")):
                print(f"{name}: {line}")
        if rc != 0:
            print(f"logic bench: case {name} ended with exit code {rc}", file=sys.stderr)
            return 1
        try:
            checks, failed = parse_case(out)
        except ValueError as e:
            print(f"logic bench: case {name}: {e}", file=sys.stderr)
            return 1
        print(f"case {name}: {checks} checks, {failed} failed")
        failures += failed
        cases += 1
        if name in TABLES:
            try:
                lines = parse_table_lines(out)
                want = len(TABLES[name][1](open(RULE).read()))
            except (ValueError, OSError) as e:
                print(f"logic bench: case {name}: {e}", file=sys.stderr)
                return 1
            if lines != want:
                print(f"logic bench: case {name}: the bench read {lines} of the table's {want} "
                      "lines", file=sys.stderr)
                return 1
        if name in ("trim_slow", "trim_fast"):
            try:
                trims[name] = parse_trim(out)
            except ValueError as e:
                print(f"logic bench: case {name}: {e}", file=sys.stderr)
                return 1
    ok = trims["trim_slow"] > trims["trim_fast"]
    print(f"CHECK {'PASS' if ok else 'FAIL'} trim_slow_above_fast: trim {trims['trim_slow']} at ss, "
          f"{trims['trim_fast']} at ff (N = 19)")
    failures += 0 if ok else 1

    rc, out = _run(["vvp", "-n", rsim], work)
    with open(os.path.join(work, "reset.log"), "w") as f:
        f.write(out)
    for line in out.splitlines():
        if line.startswith("reset_case"):
            print(line)
    if rc != 0:
        print(f"logic bench: reset test ended with exit code {rc}", file=sys.stderr)
        return 1
    try:
        unknown = parse_reset(out)
    except ValueError as e:
        print(f"logic bench: reset test: {e}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
