"""Tests of the flow bench's report parsing (benches/flow.py), on the typed reports in tests/cases."""

import os
import shutil
import sys
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


SLOW = case("flow_sta_slow.rpt")
FAST = case("flow_sta_fast.rpt")
ROUTE_LOG = case("flow_route_log.txt")


def test_sta_known_answer():
    slow = flow.parse_sta(SLOW, "slow")
    assert slow["setup_slack_ns"] == pytest.approx(1.3533, abs=1e-6)
    assert slow["hold_slack_ns"] == pytest.approx(0.5906, abs=1e-6)
    assert slow["cells"] == 1147
    assert slow["cell_area_um2"] == pytest.approx(9922.0)
    fast = flow.parse_sta(FAST, "fast")
    assert fast["setup_slack_ns"] == pytest.approx(2.1591, abs=1e-6)
    assert fast["hold_slack_ns"] == pytest.approx(-0.0432, abs=1e-6)   # the sign is kept


def test_sta_ignores_the_path_section():
    # the slow case has a 'setup_slack_ns = -9.9999' line among its paths: not a figure
    assert flow.parse_sta(SLOW, "slow")["setup_slack_ns"] > 0


def test_sta_swapped_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_sta(SLOW, "fast")
    with pytest.raises(flow.ReportError):
        flow.parse_sta(FAST, "slow")


@pytest.mark.parametrize("bad", [
    SLOW.replace("hold_slack_ns = 0.5906", "hold_slack_ns = 0.59O6"),     # garbled number
    SLOW.replace("hold_slack_ns = 0.5906", "hold slack 0.5906"),          # garbled line
    SLOW.replace("hold_slack_ns = 0.5906\n", ""),                         # missing figure
    SLOW.replace("cells = 1147", "cells = 1147\nsetup_slack_ns = 1.0"),   # given twice
    SLOW.replace("setup_slack_ns = 1.3533", "setup_slack_ns = inf"),      # no path: not a slack
    SLOW.replace("setup_slack_ns = 1.3533", "setup_slack_ns = nan"),
    SLOW.split("# ---- worst paths")[0],                                  # cut short
    "",
])
def test_sta_bad_raises(bad):
    with pytest.raises(flow.ReportError):
        flow.parse_sta(bad, "slow")


def _sta(setup, hold, corner):
    return {"corner": corner, "setup_slack_ns": setup, "hold_slack_ns": hold}


def test_worst_of_two_both_orders():
    # setup worse at slow, hold worse at fast
    assert flow.worst_slacks({"slow": _sta(0.8, 0.4, "slow"), "fast": _sta(2.0, 0.1, "fast")}) \
        == (0.8, 0.1)
    # the other way round
    assert flow.worst_slacks({"slow": _sta(2.0, 0.1, "slow"), "fast": _sta(0.8, 0.4, "fast")}) \
        == (0.8, 0.1)
    # a negative slack wins over a positive one, whichever corner has it
    assert flow.worst_slacks({"slow": _sta(-0.3, 0.2, "slow"), "fast": _sta(0.5, 0.3, "fast")}) \
        == (-0.3, 0.2)
    assert flow.worst_slacks({"slow": _sta(0.5, 0.3, "slow"), "fast": _sta(-0.3, -0.2, "fast")}) \
        == (-0.3, -0.2)
    with pytest.raises(flow.ReportError):
        flow.worst_slacks({})


@pytest.mark.parametrize("key, value", [("check_setup_findings", 2.0), ("synchroniser_bad", 1.0),
                                        ("synchroniser_bits", 0.0)])
def test_untrusted_timing_raises(key, value):
    report = flow.parse_sta(SLOW, "slow")
    flow.check_sta(report)
    report[key] = value
    with pytest.raises(flow.ReportError):
        flow.check_sta(report)


def test_route_violations_last_count():
    # the report's two entries against the log's last count (not its first, 450)
    assert flow.route_violations(case("flow_drc.rpt"), ROUTE_LOG) == 2
    # a clean run: an empty report is zero only with a zero count in the log
    assert flow.route_violations("", ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("drc, log", [
    ("", ROUTE_LOG),                                              # empty report, 2 in the log
    (case("flow_drc.rpt"), ROUTE_LOG.replace("= 2.", "= 3.")),    # disagree
    ("", "no count here\n"),                                      # no count line
])
def test_route_violations_bad_raises(drc, log):
    with pytest.raises(flow.ReportError):
        flow.route_violations(drc, log)


def test_antenna_counts():
    # two nets in the report; the log's last counts are 2 nets and 3 pins (not the earlier 5, 9)
    assert flow.antenna_violations(case("flow_antennas_log.txt"), ROUTE_LOG) == (2, 3)
    clean = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert flow.antenna_violations("", clean) == (0, 0)


@pytest.mark.parametrize("ant, log", [
    ("", ROUTE_LOG),                                                         # empty, 2 logged
    (case("flow_antennas_log.txt"), ROUTE_LOG.replace("Found 2 net", "Found 1 net")),
    ("", "[INFO ANT-0002] Found 0 net violations.\n"),                       # no pin count
    ("", "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"),
])
def test_antenna_bad_raises(ant, log):
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(ant, log)


def _work(tmp_path):
    """A flow work folder laid out as flow/run.sh leaves it, from the cases."""
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "flow_sta_slow.rpt"), reports / "7_sta_slow.rpt")
    shutil.copy(os.path.join(CASES, "flow_sta_fast.rpt"), reports / "7_sta_fast.rpt")
    shutil.copy(os.path.join(CASES, "flow_drc.rpt"), reports / "5_route_drc.rpt")
    shutil.copy(os.path.join(CASES, "flow_antennas_log.txt"), reports / "drt_antennas.log")
    shutil.copy(os.path.join(CASES, "flow_route_log.txt"), logs / "5_2_route.log")
    return tmp_path


def test_read_reports_known_answer(tmp_path):
    got = flow.read_reports(str(_work(tmp_path)))
    assert got["setup_slack_slow_ns"] == pytest.approx(1.3533)
    assert got["setup_slack_fast_ns"] == pytest.approx(2.1591)
    assert got["hold_slack_slow_ns"] == pytest.approx(0.5906)
    assert got["hold_slack_fast_ns"] == pytest.approx(-0.0432)
    assert got["setup_slack_ns"] == pytest.approx(1.3533)      # slow's
    assert got["hold_slack_ns"] == pytest.approx(-0.0432)      # fast's
    assert got["route_violations"] == 2
    assert got["antenna_violations"] == 2
    assert got["cells"] == 1147


@pytest.mark.parametrize("name", ["7_sta_slow.rpt", "7_sta_fast.rpt", "5_route_drc.rpt",
                                  "drt_antennas.log"])
def test_read_reports_missing_file_raises(tmp_path, name):
    work = _work(tmp_path)
    os.remove(work / "reports" / flow.STAGE / name)
    with pytest.raises(flow.ReportError):
        flow.read_reports(str(work))


def test_read_reports_missing_log_raises(tmp_path):
    work = _work(tmp_path)
    os.remove(work / "logs" / flow.STAGE / "5_2_route.log")
    with pytest.raises(flow.ReportError):
        flow.read_reports(str(work))


def test_read_reports_swapped_files_raise(tmp_path):
    work = _work(tmp_path)
    reports = work / "reports" / flow.STAGE
    os.replace(reports / "7_sta_slow.rpt", reports / "tmp")
    os.replace(reports / "7_sta_fast.rpt", reports / "7_sta_slow.rpt")
    os.replace(reports / "tmp", reports / "7_sta_fast.rpt")
    with pytest.raises(flow.ReportError):
        flow.read_reports(str(work))


def test_read_reports_stale_raises(tmp_path):
    work = _work(tmp_path)
    with pytest.raises(flow.ReportError):
        flow.read_reports(str(work), since=time.time() + 60)
