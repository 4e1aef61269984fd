"""Tests of the logic bench's output parsing (benches/logic.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import logic  # noqa: E402

GOOD = """CHECK PASS cold_lock_time: N 19 lock 13.070 us after release
CHECK FAIL cold_band_usable: N 19 band 16 reaches 950.0 MHz at 1.180 V
CHECK PASS model_assertions: 0 assertion failures of the model
case_checks 3
case_failures 1
CASE_DONE
"""


def test_case_counts():
    assert logic.parse_case(GOOD) == (3, 1)


def test_case_all_pass():
    text = GOOD.replace("CHECK FAIL", "CHECK PASS").replace("case_failures 1", "case_failures 0")
    assert logic.parse_case(text) == (3, 0)


def test_case_two_failures():
    text = GOOD.replace("CHECK PASS cold_lock", "CHECK FAIL cold_lock").replace(
        "case_failures 1", "case_failures 2")
    assert logic.parse_case(text) == (3, 2)


@pytest.mark.parametrize("bad", [
    GOOD.replace("CASE_DONE\n", ""),                            # run did not finish
    GOOD.replace("case_failures 1\n", ""),                      # line missing
    GOOD.replace("case_failures 1", "case_failures x1"),        # garbled
    GOOD.replace("case_failures 1", "case_failures 0"),         # disagrees with the CHECK lines
    GOOD.replace("case_checks 3", "case_checks 4"),             # disagrees with the CHECK lines
    GOOD + "case_checks 3\n",                                   # given twice
    "case_checks 0\ncase_failures 0\nCASE_DONE\n",              # no check ran
    "",
])
def test_case_bad_raises(bad):
    with pytest.raises(ValueError):
        logic.parse_case(bad)


def test_reset_count():
    assert logic.parse_reset("reset_case 0 unknown_bits 2\nreset_unknown_outputs 2\nRESET_DONE\n") == 2
    assert logic.parse_reset("reset_unknown_outputs 0\nRESET_DONE\n") == 0


@pytest.mark.parametrize("bad", [
    "reset_unknown_outputs 0\n",                     # no RESET_DONE
    "RESET_DONE\n",                                  # no count
    "reset_unknown_outputs -1\nRESET_DONE\n",        # garbled
    "reset_unknown_outputs 0.5\nRESET_DONE\n",       # garbled
])
def test_reset_bad_raises(bad):
    with pytest.raises(ValueError):
        logic.parse_reset(bad)


# ------------------------------------------------------------------ the trim_table case's table

def rule_text(k0=17, w=(1, 0, 0, 0), th=(-8388608, 478, 691, 8388607, 8388607, 8388607, 8388607),
              p_max=6, safe=5):
    """A module text with the constants block of the rule's interface (typed here, not the
    project's module)."""
    ths = ", ".join(f"TH{j + 1} = {v}" for j, v in enumerate(th))
    return ("module m;\n" + logic.BEGIN + "\n  // a comment line: WX = 99, TH1 = 5\n"
            f"  localparam int K0 = {k0};\n"
            f"  localparam int WX = {w[0]}, WD = {w[1]}, WE = {w[2]}, WA = {w[3]};\n"
            f"  localparam int {ths};\n"
            f"  localparam logic [3:0] P_MAX = 4'd{p_max};\n"
            f"  localparam logic [2:0] SAFE = 3'd{safe};\n" + logic.END + "\nendmodule\n")


def test_rule_constants_read_the_block():
    c = logic.rule_constants(rule_text(w=(2, -3, 4, -5)))
    assert c == {"K0": 17, "WX": 2, "WD": -3, "WE": 4, "WA": -5,
                 "TH": [-8388608, 478, 691, 8388607, 8388607, 8388607, 8388607], "P_MAX": 6, "SAFE": 5}


def test_rule_eval_known_answers():
    c = logic.rule_constants(rule_text())
    # X = 16 x 17 = 272 < 478: 6 (TH2..TH7); 22 x 48 = 1056 >= 691: 4; dcnt and ecnt weigh 0
    assert logic.rule_eval(0, 0, 1, -128, c) == (6, 0)
    assert logic.rule_eval(31, 6, 127, 127, c) == (4, 0)
    assert logic.rule_eval(0, 7, 5, 0, c) == (5, 0)                  # p above P_MAX: SAFE
    assert logic.rule_eval(0, 0, 0, 0, c) == (5, 1)                  # dcnt 0: bad, SAFE
    assert logic.rule_eval(0, 0, -1, 0, c) == (5, 1)
    # the counts move the score: WD = 2 takes X 272 + 2 x 127 = 526 over 478 (5, not 6); WE = -1
    # with WA = 2: E = -100 gives +100 + 200 = 572 (5); E = +100 gives -100 + 200 = 372 (6)
    c = logic.rule_constants(rule_text(w=(1, 2, 0, 0)))
    assert logic.rule_eval(0, 0, 127, 0, c) == (5, 0) and logic.rule_eval(0, 0, 1, 0, c) == (6, 0)
    c = logic.rule_constants(rule_text(w=(1, 0, -1, 2)))
    assert logic.rule_score(0, 0, 1, -100, c) == 572 and logic.rule_eval(0, 0, 1, -100, c) == (5, 0)
    assert logic.rule_score(0, 0, 1, 100, c) == 372 and logic.rule_eval(0, 0, 1, 100, c) == (6, 0)
    with pytest.raises(ValueError):
        logic.rule_eval(0, 0, 128, 0, c)                              # dcnt outside 8 bits


def test_trim_table_known_answers():
    rows = logic.trim_table(rule_text())
    # the ends: band 0 and 31 at p 0, 6, 7, 15, dcnt 1 and 127, ecnt -128 and 127
    assert rows[:4] == [(0, 0, 1, -128, 6, 0), (0, 0, 1, 127, 6, 0), (0, 0, 127, -128, 6, 0),
                        (0, 0, 127, 127, 6, 0)]
    assert rows[4] == (31, 0, 1, -128, 4, 0) and rows[8] == (0, 6, 1, -128, 6, 0)
    assert all(r[4] == 5 for r in rows[16:32])                       # p 7 and 15: SAFE
    assert len(rows[:32]) == 32 and {r[2] for r in rows[:32]} == {1, 127}
    # the two sides of TH2 = 478 (X = 476 at band 11, N 17; 480 at band 13, N 16, the first of the
    # grid at that score, which runs p before band: band 7 at N 20 is 480 too) and of TH3 = 691
    # (688 at band 26, N 16; 693 at band 16, N 21)
    assert [r[:2] for r in rows[32:]] == [(11, 1), (13, 0), (26, 0), (16, 5)]
    for b, p, d, e, code, bad in rows[32:]:
        x = (16 + p) * (17 + b)
        assert (x < 478) == (code == 6) and (x >= 691) == (code == 4) and bad == 0
    # another safe code and another P_MAX move the table with them
    rows = logic.trim_table(rule_text(safe=2, p_max=4))
    assert (0, 5, 1, -128, 2, 0) in rows and (31, 15, 127, 127, 2, 0) in rows
    assert (0, 4, 1, -128, 6, 0) in rows


def test_trim_table_follows_the_weights():
    # WD = 2: the score rises with dcnt, so TH2's two sides are found on dcnt as well
    rows = logic.trim_table(rule_text(w=(1, 2, 0, 0)))
    c = logic.rule_constants(rule_text(w=(1, 2, 0, 0)))
    for b, p, d, e, code, bad in rows:
        assert logic.rule_eval(b, p, d, e, c) == (code, bad)
    assert (0, 0, 127, -128, 5, 0) in rows and (0, 0, 1, -128, 6, 0) in rows


def test_trim_table_sides_lie_next_to_each_threshold():
    # WD = 100 puts the scores of one dcnt 100 apart at a fixed X; the thresholds 5000 and 8000 lie
    # inside them only at middle counts (dcnt 1 and 127 alone give 372..1156 and 12972..13756).
    # Each side picked lies within one X step of its threshold, on its own side.
    th = (-8388608, 5000, 8000, 8388607, 8388607, 8388607, 8388607)
    text = rule_text(w=(1, 100, 0, 0), th=th)
    c = logic.rule_constants(text)
    rows = logic.trim_table(text)
    for b, p, d, e, code, bad in rows:
        assert logic.rule_eval(b, p, d, e, c) == (code, bad)
    picks = rows[32:]
    assert len(picks) == 4
    for (lo, hi), t in zip((picks[0:2], picks[2:4]), (5000, 8000)):
        s_lo, s_hi = (logic.rule_score(*q[:4], c) for q in (lo, hi))
        assert t - 30 <= s_lo < t <= s_hi <= t + 30, (lo, hi, s_lo, s_hi)
        assert 1 < lo[2] < 127 and 1 < hi[2] < 127


def test_trim_bad_table():
    rows = logic.trim_bad_table(rule_text(safe=3))
    assert len(rows) == 36 and all(r[4] == 3 and r[5] == 1 for r in rows)
    assert {r[2] for r in rows} == {0, -1, -128} and {r[3] for r in rows} == {-128, 0, 127}


def test_trim_table_refuses_a_module_without_constants():
    with pytest.raises(ValueError):
        logic.trim_table("module m; endmodule\n")
    for bad in (rule_text().replace("SAFE = 3'd5", "SAFE = 5"),      # garbled
                rule_text().replace(", WA = 0", ""),                  # a weight missing
                rule_text().replace("TH3 = 691", "TH3 = 6x1"),        # garbled threshold
                rule_text().replace("TH2 = 478", "TH2 = 800"),        # not ascending
                rule_text(th=(-8388609, 478, 691, 8388607, 8388607, 8388607, 8388607)),  # range
                rule_text(k0=61),
                rule_text() + logic.END + "\n"):                     # a marker twice
        with pytest.raises(ValueError):
            logic.trim_table(bad)


def test_trim_table_lines():
    assert logic.parse_table_lines("CHECK PASS x: y\nINFO trim_table_lines 12\n") == 12
    for bad in ("", "INFO trim_table_lines x\n", "INFO trim_table_lines 3\nINFO trim_table_lines 3\n"):
        with pytest.raises(ValueError):
            logic.parse_table_lines(bad)


def test_case_args_writes_the_table(tmp_path):
    for name in ("trim_table", "trim_bad"):
        args = logic.case_args(name, ["+case=trim_table"], str(tmp_path))
        assert args[0] == "+case=trim_table" and args[1].startswith("+trim_table=")
        lines = [ln for ln in open(args[1].split("=", 1)[1]) if not ln.startswith("#")]
        assert len(lines) >= 32 and all(len(ln.split()) == 6 for ln in lines)
    assert logic.case_args("cold_n16", ["+case=cold"], str(tmp_path)) == ["+case=cold"]


def test_the_project_rule_reads():
    c = logic.rule_constants(open(logic.RULE).read())
    assert set(c) == {"K0", "WX", "WD", "WE", "WA", "TH", "P_MAX", "SAFE"}


# ---- the DTC cases' parameter file: one corner's blocks with another's DTC records
BASE = """# base
fref 50000000
dtc_early_offset 0
dtc_delay 0 1.5e-10
dtc_delay 1 1.75e-10
vpre 0.9
"""
OTHER = """# other
dtc_delay 0 1.6e-10
dtc_early_offset -3e-12
dtc_delay 1 1.95e-10
vpre 0.8
"""


def test_dtc_swap_takes_the_other_records_only():
    out = logic.dtc_swap(BASE, OTHER, "other.txt")
    lines = out.splitlines()
    # the base's own records but its DTC ones, in order; the other's DTC records, in its order
    assert [ln for ln in lines if ln.startswith(("fref", "vpre"))] == ["fref 50000000", "vpre 0.9"]
    dtc = [ln for ln in lines if ln.startswith("dtc_")]
    assert dtc == ["dtc_delay 0 1.6e-10", "dtc_early_offset -3e-12", "dtc_delay 1 1.95e-10"]
    assert "dtc_delay 0 1.5e-10" not in out and "vpre 0.8" not in out
    assert any("other.txt" in ln for ln in lines if ln.startswith("#"))


@pytest.mark.parametrize("drop", ["dtc_early_offset", "dtc_delay"])
def test_dtc_swap_refuses_a_file_without_dtc_records(drop):
    cut = "\n".join(ln for ln in OTHER.splitlines() if not ln.startswith(drop)) + "\n"
    with pytest.raises(ValueError):
        logic.dtc_swap(BASE, cut, "other.txt")
    with pytest.raises(ValueError):
        logic.dtc_swap(cut.replace("# other", "# base"), OTHER, "other.txt")


def test_case_params_writes_the_dtc_file(tmp_path):
    path = logic.case_params("frac_cal_low", str(tmp_path))
    text = open(path).read()
    slow = open(logic.PARAMS_SLOW).read()
    typical = open(logic.PARAMS).read()
    want = [ln for ln in slow.splitlines() if ln.startswith("dtc_delay 127 ")]
    assert want and want[0] in text.splitlines()
    # the blocks stay the typical file's
    vco = [ln for ln in typical.splitlines() if ln.startswith("vco_f ")]
    assert vco and all(ln in text.splitlines() for ln in vco)
    assert logic.case_params("trim_slow", str(tmp_path)) == logic.PARAMS_SLOW
    assert logic.case_params("cold_n16", str(tmp_path)) == logic.PARAMS
