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
