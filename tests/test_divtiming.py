"""Tests of the divtiming bench's measurement code (benches/divtiming.py)."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import divtiming as dt  # noqa: E402

VDD = 1.8
T = dt.T


def pulses(t, rises, width, vdd=VDD, edge=50e-12):
    """A pulse train: high from each rise (mid-swing) for width, straight edges."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - (r - edge / 2)) / edge, 0, 1)
        down = np.clip(((r + width + edge / 2) - t) / edge, 0, 1)
        v = np.maximum(v, np.minimum(up, down))
    return vdd * v


def step(t, at, start, end, vdd=VDD, edge=150e-12):
    x = np.clip((t - (at - edge / 2)) / edge, 0, 1)
    return vdd * (start + (end - start) * x)


def test_bits_and_sequences():
    assert dt.bits5(15) == (0, 1, 1, 1, 1)
    assert dt.bits5(18) == (1, 0, 0, 1, 0)
    assert dt.bits5(8) == (0, 1, 0, 0, 0)
    for bad in (7, 32, 16.0, True):
        with pytest.raises(ValueError):
            dt.bits5(bad)
    plans = dt.sequences(range(12, 27))
    assert [m for p in plans for m in p[1:]] == list(range(12, 27))
    assert all(p[0] == dt.RELEASE_M and sum(p) <= dt.SEQ_SPAN for p in plans)
    assert sum(len(p) - 1 for p in plans) == 15
    with pytest.raises(ValueError):
        dt.sequences([31], span=38)


def test_whole_periods_known_answer_and_garbled():
    edges = np.cumsum([0, 15, 18, 18]) * T + 3.3e-9
    assert dt.whole_periods(edges, T) == [15, 18, 18]
    # a factor of 2 in the period: not whole numbers (7.5, 9, 9), and half the counts otherwise
    with pytest.raises(ValueError):
        dt.whole_periods(edges, 2 * T)
    assert dt.whole_periods(np.cumsum([0, 16, 18]) * T, 2 * T) == [8, 9]
    with pytest.raises(ValueError):
        dt.whole_periods(edges + np.array([0, 0.4 * T, 0, 0]), T)
    with pytest.raises(ValueError):
        dt.whole_periods(edges[:1], T)


def test_classify_every_outcome_and_order():
    assert dt.classify([15, 18, 18], 15, 18) == "k"
    assert dt.classify([15, 15, 18], 15, 18) == "k+1"
    assert dt.classify([18, 18, 18], 15, 18) == "k-1"
    assert dt.classify([15, 15, 15], 15, 18) == "k+2"
    assert dt.classify([15, 19, 18], 15, 18) == "mixed"
    assert dt.classify([15, 15, 19], 15, 18) == "mixed"
    # the other direction: old and new swapped
    assert dt.classify([18, 18, 15], 18, 15) == "k+1"
    assert dt.classify([18, 18, 15], 15, 18) == "mixed"
    with pytest.raises(ValueError):
        dt.classify([15, 18], 15, 18)


def test_window_known_answer_in_either_order():
    rows = [(-1.4, "k"), (-0.6, "k+1"), (0.3, "k+1"), (13.6, "k+1"), (14.0, "mixed"), (14.6, "k+2")]
    assert dt.LAG == 1
    assert dt.window(rows) == (-0.6, 13.6, -1.4, 14.0)
    assert dt.window(list(reversed(rows))) == (-0.6, 13.6, -1.4, 14.0)
    # the target is a parameter: the same rows read for cycle k
    assert dt.window(rows, "k")[:2] == (-1.4, -1.4) and dt.window(rows, "k")[3] == -0.6
    lo, hi, early, late = dt.window([(0.0, "k+1"), (0.5, "k+1")])
    assert (lo, hi) == (0.0, 0.5) and math.isnan(early) and math.isnan(late)
    with pytest.raises(ValueError):                   # a hole in the window
        dt.window([(-1.0, "k+1"), (0.0, "mixed"), (0.5, "k+1")])
    with pytest.raises(ValueError):                   # no change set cycle k + 1
        dt.window([(-1.0, "k"), (1.0, "k+2")])


def _sweep_copy(tau, counts):
    """A synthetic 'down' copy (18, 18, 18 -> 15) whose FB rises follow counts after the planned
    FB1 and whose P lines step at FB2 + tau."""
    c = {"kind": "down", "moduli": [18, 18, 18, 15], "old": 18, "new": 15, "tau": tau}
    fb1 = dt.planned_fb(c["moduli"])[0] + 40e-12
    rises = fb1 + np.cumsum([0] + list(counts)) * T
    t = np.arange(0, rises[-1] + 2 * T, 5e-12)
    fb = pulses(t, rises, T)
    ts = rises[1] + tau * T
    p = [(step(t, ts, a, b), VDD) for a, b in zip(dt.bits5(18), dt.bits5(15))]
    return c, t, fb, p, rises


def test_analyse_copy_known_answer():
    c, t, fb, p, rises = _sweep_copy(0.4, [18, 18, 15])
    res, got = dt.analyse_copy(t, fb, p, VDD, c)
    assert res["counts"] == [18, 18, 15] and res["outcome"] == "k+1"
    assert res["tau"] == pytest.approx(0.4, abs=0.01)
    assert got[0] == pytest.approx(rises[0], abs=2e-12)
    c, t, fb, p, _ = _sweep_copy(17.6, [18, 18, 18])
    res, _ = dt.analyse_copy(t, fb, p, VDD, c)
    assert res["outcome"] == "k+2" and res["tau"] == pytest.approx(17.6, abs=0.01)


def test_analyse_copy_swapped_edge_fails_or_differs():
    c, t, fb, p, rises = _sweep_copy(0.4, [18, 18, 15])
    # FB inverted: its rising edges are the pulses' ends, a period after the plan's edges
    with pytest.raises(ValueError):
        dt.analyse_copy(t, VDD - fb, p, VDD, c)
    # P lines that move the other way from the plan: no change of the planned direction
    swapped = [(VDD - v, vdd) for v, vdd in p]
    with pytest.raises(ValueError):
        dt.analyse_copy(t, fb, swapped, VDD, c)
    # an FB whose first edge after the release is far from the plan (the release did not count)
    c2 = dict(c, moduli=[20, 18, 18, 15])
    with pytest.raises(ValueError):
        dt.analyse_copy(t, fb, p, VDD, c2)


def test_rise_times_known_answer():
    t = np.arange(0, 10e-9, 1e-12)
    v = VDD * np.clip((t - 2e-9) / 100e-12, 0, 1)      # 0 to VDD in 100 ps: 80 ps 10-90 %
    assert dt.rise_times(t, v, VDD, [2.05e-9]) == [pytest.approx(80e-12, abs=2e-12)]
    with pytest.raises(ValueError):
        dt.rise_times(t, v, VDD, [8e-9])


def test_missing_or_garbled_waveform_fails(tmp_path):
    plans = dt.copies("ss_rc_low")
    with pytest.raises(ValueError):
        dt.read_waves(tmp_path / "none.txt", plans)
    bad = tmp_path / "divtiming.txt"
    bad.write_text("time v(ck0)\n0 0\n1e-9 1.8\n")     # the copies' vectors are missing
    with pytest.raises(ValueError):
        dt.read_waves(bad, plans)


def test_copies_and_deck_shape(tmp_path, monkeypatch):
    plans = dt.copies("ss_rc_low")
    seq = [p for p in plans if p["kind"] == "seq"]
    assert sorted(m for p in seq for m in p["moduli"][1:]) == list(dt.MODULI)
    assert sorted(m for p in dt.copies("tt") if p["kind"] == "seq" for m in p["moduli"][1:]) == \
        list(dt.MODULI_ALL)
    ups = [p for p in plans if p["kind"] == "up"]
    assert [p["tau"] for p in ups] == list(dt.sweep_taus(15, "ss_rc_low"))
    assert dt.sweep_taus(18, "tt") == (-0.5, 0.3, 17.0)
    assert [p["tau"] for p in dt.copies("tt") if p["kind"] == "down"] == list(dt.sweep_taus(18, "tt"))
    with pytest.raises(ValueError):
        dt.sweep_taus(18, "typical")
    assert ups[0]["moduli"] == [15, 15, 15, 18]
    assert ups[0]["changes"][0][1] == 15 and ups[0]["changes"][1][1] == 18
    fb = dt.planned_fb(ups[0]["moduli"])
    assert ups[0]["changes"][1][0] == pytest.approx(fb[1] + ups[0]["tau"] * T)
    # a sequence's word for cycle j >= 2 comes LAUNCH after FB_(j-1)
    s0 = seq[0]
    fb = dt.planned_fb(s0["moduli"])
    assert s0["changes"][2] == (pytest.approx(fb[0] + dt.LAUNCH * T), s0["moduli"][2])
    monkeypatch.setattr(dt.blocks, "detector_inputs", lambda env: tmp_path / "pfd.spice")
    env = {"header": "h", "netlist": "n", "dir": tmp_path, "vdd": 1.8}
    monkeypatch.setattr(dt.spicerun, "defines", lambda path, cell: True)
    text = dt.deck(env, plans)
    assert text.count(" pll_div\n") == len(plans)
    assert "Xdiv0 ck0 p4_0 p3_0 p2_0 p1_0 p0_0 fb0 hold0 vdd den0 vdd 0 pll_div" in text
    assert "set num_threads=1" in text and text.count("\ntran ") == 1
