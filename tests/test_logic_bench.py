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

def rule_text(k0=17, th=(0, 478, 691, 4095, 4095, 4095, 4095), p_max=6, safe=5):
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                    "scripts"))
    import trim_rule
    runs = [{"corner": "tt", "name": "x"}]
    return "module m;\n" + trim_rule.sv_block(k0, list(th), runs, "", safe, p_max) + "\nendmodule\n"


def test_trim_table_known_answers():
    rows = logic.trim_table(rule_text())
    # the ends: band 0 and 31 at N 16, 22, 23, 31 (p 0, 6, 7, 15); above P_MAX the safe code
    assert rows[:8] == [(0, 0, 6), (31, 0, 4), (0, 6, 6), (31, 6, 4),
                        (0, 7, 5), (31, 7, 5), (0, 15, 5), (31, 15, 5)]
    # the two sides of TH2 = 478 (X = 476 at band 11, N 17; 480 at band 7, N 20, the lower band
    # of the two with X = 480) and of TH3 = 691 (688 at band 26, N 16; 693 at band 16, N 21)
    assert rows[8:] == [(11, 1, 6), (7, 4, 5), (26, 0, 5), (16, 5, 4)]
    for b, p, c in rows[8:]:
        x = (16 + p) * (17 + b)
        assert (x < 478) == (c == 6) and (x >= 691) == (c == 4)
    # another safe code and another P_MAX move the table with them
    rows = logic.trim_table(rule_text(safe=2, p_max=4))
    assert (0, 5, 2) in rows and (31, 15, 2) in rows and (0, 4, 6) in rows


def test_trim_table_refuses_a_module_without_constants():
    with pytest.raises(ValueError):
        logic.trim_table("module m; endmodule\n")
    with pytest.raises(ValueError):
        logic.trim_table(rule_text().replace("SAFE = 3'd5", "SAFE = 5"))


def test_trim_table_lines():
    assert logic.parse_table_lines("CHECK PASS x: y\nINFO trim_table_lines 12\n") == 12
    for bad in ("", "INFO trim_table_lines x\n", "INFO trim_table_lines 3\nINFO trim_table_lines 3\n"):
        with pytest.raises(ValueError):
            logic.parse_table_lines(bad)


def test_case_args_writes_the_table(tmp_path):
    args = logic.case_args("trim_table", ["+case=trim_table"], str(tmp_path))
    assert args[0] == "+case=trim_table" and args[1].startswith("+trim_table=")
    lines = [ln for ln in open(args[1].split("=", 1)[1]) if not ln.startswith("#")]
    assert len(lines) >= 8 and all(len(ln.split()) == 3 for ln in lines)
    assert logic.case_args("cold_n16", ["+case=cold"], str(tmp_path)) == ["+case=cold"]
