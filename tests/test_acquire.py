"""Tests of the acquire bench's own choices (benches/acquire.py): the band found and the frequency
error at the release for each N, the worst N in both orders and signs, the release's sources, the
model's start and the model's output reader; and of loop.step_expression, the sources' edge."""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import acquire  # noqa: E402
import loop  # noqa: E402
import spicerun  # noqa: E402

LIMITS = (64, 14)                       # W, PULL_MAX of pll_ctrl_seq


def ladder(f31=600e6, ratio=1.05):
    """Bands at VPRE: code 31 the slowest, each lower code 5 % faster."""
    return {c: f31 * ratio ** (31 - c) for c in range(32)}


def test_search_limits_are_the_sequencers(tmp_path):
    assert acquire.search_limits() == LIMITS
    bad = tmp_path / "seq.sv"
    bad.write_text("localparam int W = 64;\n")
    with pytest.raises(spicerun.BenchError, match="PULL_MAX"):
        acquire.search_limits(bad)


def test_release_points_known_answer():
    f = ladder()
    pts = acquire.release_points(f, LIMITS)
    assert sorted(pts) == list(range(16, 23))
    for n, p in pts.items():
        target = n * 50e6
        code = p["band"]
        # the slowest code that still runs at or above the target: the next one is below it
        assert f[code] >= target and f[code + 1] < target
        assert p["error"] == pytest.approx(f[code] / target - 1, rel=1e-12)
        assert 0 <= p["error"] < 0.05 and not p["fails"]
    # N = 20: 1 GHz; 600 MHz x 1.05^k passes it first at k = 11 (1.026 GHz), code 20
    assert pts[20]["band"] == 20 and pts[20]["error"] == pytest.approx(600 * 1.05 ** 11 / 1000 - 1)


def test_release_points_calibration_failures():
    slow = {c: 700e6 for c in range(32)}           # code 0 still below 800 MHz: fails at every N
    assert all(p["fails"] for p in acquire.release_points(slow, LIMITS).values())
    fast = ladder(f31=0.99e9)                       # code 31 23.75 % fast for N = 16, 16.5 % for 17
    pts = acquire.release_points(fast, LIMITS)
    assert pts[16]["band"] == 31 and pts[16]["fails"] and pts[16]["error"] > 14 / 64
    assert pts[17]["band"] == 31 and not pts[17]["fails"]
    assert pts[22]["band"] == 28 and not pts[22]["fails"]
    for bad in ({c: 1e9 for c in range(31)}, {**ladder(), 5: -1.0}, {**ladder(), 7: "x"}, [1e9] * 32):
        with pytest.raises(ValueError):
            acquire.release_points(bad, LIMITS)


def points(errors, fails=()):
    return {n: {"band": 10, "error": e, "fails": n in fails} for n, e in errors.items()}


def test_worst_n_both_orders_and_signs():
    assert acquire.worst_n(points({16: 0.013, 20: 0.075, 22: 0.017})) == 20
    assert acquire.worst_n(points({22: 0.017, 20: 0.075, 16: 0.013})) == 20
    assert acquire.worst_n(points({16: -0.06, 20: 0.05})) == 16          # the magnitude counts
    assert acquire.worst_n(points({16: 0.05, 20: -0.06})) == 20
    # a failing N is no release: the largest error among the others
    assert acquire.worst_n(points({16: 0.3, 20: 0.05, 21: 0.02}, fails=(16,))) == 20
    with pytest.raises(ValueError):
        acquire.worst_n(points({16: 0.3}, fails=(16,)))
    with pytest.raises(ValueError):
        acquire.worst_n(points({16: float("nan"), 17: 0.01}))


def evaluate(expr, t):
    fns = {"sin": np.sin, "floor": np.floor, "max": np.maximum, "min": np.minimum, "time": t}
    return eval(expr, {"__builtins__": {}}, fns)


def test_step_expression_edge():
    t = np.arange(0, 20e-9, 1e-12)
    v = evaluate(loop.step_expression(1.8, 0.0, 10.15e-9), t)
    assert v[t < 10.075e-9 - 1e-12].min() == 1.8 and v[t > 10.225e-9 + 1e-12].max() == 0.0
    falls = loop.pllmeas.crossings(t, v, 0.9, "fall")
    assert falls == pytest.approx([10.15e-9], abs=1e-13) and loop.pllmeas.crossings(t, v, 0.9).size == 0
    moving = t[(v > 1e-9) & (v < 1.8 - 1e-9)]
    assert moving[-1] - moving[0] == pytest.approx(150e-12, abs=3e-12)   # on a 1 ps grid
    up = evaluate(loop.step_expression(0.0, 1.71, 3e-9), t)
    assert up[0] == 0.0 and up[-1] == pytest.approx(1.71)
    assert loop.pllmeas.crossings(t, up, 0.855, "rise") == pytest.approx([3e-9], abs=1e-13)


def test_release_controls_switch_only_the_changed_trim_lines():
    lines = acquire.release_controls(1.8, 6, 100.15e-9).splitlines()
    # code 0 has TN = 1 1 1; code 6 has TN = 0 0 1: TN2 and TN1 fall, TN0 stays tied high
    assert lines[0].startswith("BPRE pres 0 V=(1.8+(-1.8)*") and "1.001500000000e-07" in lines[0]
    assert lines[1] == "RPRE pres pre 1k"
    assert [ln.split()[0] for ln in lines] == ["BPRE", "RPRE", "BTN2", "RTN2", "BTN1", "RTN1", "VTN0"]
    assert "VTN0 tn0 0 1.8" in lines and "RTN1 tns1 tn1 1k" in lines
    t = np.array([0.0, 99e-9, 101e-9])
    tn2 = lines[2].split("V=", 1)[1]
    assert evaluate(tn2, t) == pytest.approx([1.8, 1.8, 0.0])
    same = acquire.release_controls(1.8, 0, 1e-7).splitlines()
    assert [ln.split()[0] for ln in same] == ["BPRE", "RPRE", "VTN2", "VTN1", "VTN0"]
    assert acquire.release_controls(1.8, 7, 1e-7).count("RTN") == 3
    with pytest.raises(ValueError):
        acquire.release_controls(1.8, 8, 1e-7)


def test_model_start_at_the_latest_rest_before_the_release():
    t = 20e-9
    ref = 40e-9 + np.arange(8) * t                 # release at the fourth edge, 100 ns
    fb = 40e-9 + 3e-9 + np.arange(8) * t           # FB lags 3 ns: each FB edge resets the UP
    t0 = acquire.model_start(ref, fb, 40e-9, 100e-9, 0.2e-9)
    assert t0 == pytest.approx(83e-9 + 1e-12)      # the FB edge at 83 ns, before the release
    # FB leads 0.1 ns: each REF edge resets, the next FB edge comes 19.9 ns later
    fb = 40e-9 - 0.1e-9 + np.arange(8) * t
    assert acquire.model_start(ref, fb, 40e-9, 100e-9, 0.2e-9) == pytest.approx(80e-9 + 1e-12)
    # FB leads by 19.9 ns: the next FB edge after each REF reset is 0.1 ns away, too near for
    # div_delay; and FB resets nothing (it sets DN): no start
    fb = 40e-9 + 0.1e-9 + np.arange(-1, 8) * t
    with pytest.raises(ValueError):
        acquire.model_start(ref, fb, 40e-9, 100e-9, 0.2e-9)


def test_parse_model_edges():
    out = ("0 1.000000000000000e-09 1.5e-09 5.0e-10\n1 2.1e-08 nan nan\n"
           "2 4.1e-08 4.15e-08 5.0e-10\n")
    r, b = acquire.parse_model_edges(out, "1.5e-09\n2.2e-08\n4.15e-08\n")
    assert r == pytest.approx([1e-9, 21e-9, 41e-9]) and b == pytest.approx([1.5e-9, 22e-9, 41.5e-9])
    for o, f in ((out, ""), ("", "1e-9\n"), ("0 1e-9 x\n", "1e-9\n"), ("1 1e-9 1e-9 0\n", "1e-9\n"),
                 (out, "2e-9\n1e-9\n"), (out, "1e-9 nan\n"), ("0 1e-9 1e-9 0\n1 5e-10 nan nan\n", "1e-9\n")):
        with pytest.raises(ValueError):
            acquire.parse_model_edges(o, f)


def test_judge_lock_and_time():
    times = np.arange(151) * 20e-9
    e = np.concatenate([np.linspace(5e-9, 0, 60), np.full(91, -30e-12)])
    e[120] = -36e-12                                # 6 ps off the rest: inside both bands
    locked, spread, mean, when = acquire.judge(times, e, 0.0)
    assert locked == 1 and spread == pytest.approx(6e-12, abs=1e-18)
    assert mean == pytest.approx(-30.12e-12, abs=1e-17)
    # the last edge outside the final mean +- 10 ps is edge 59 (0 V, 30 ps from the mean)
    assert when == pytest.approx(59 * 20e-9)
    e[140] = -60e-12                                # a 30 ps excursion in the last 50: not locked
    locked, spread, _, _ = acquire.judge(times, e, 0.0)
    assert locked == 0 and spread == pytest.approx(30e-12, abs=1e-18)
    with pytest.raises(ValueError):
        acquire.judge(times[:40], e[:40], 0.0)
