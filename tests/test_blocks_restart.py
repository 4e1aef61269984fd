"""Tests of the divider hold's restart measurement (benches/blocks/restart.py): the releases read
from a waveform whose gate has a known setup window, the window's bracket, the trains' plan and
the deck's text; garbled or missing input must raise.
"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import blocks  # noqa: E402
import spicerun  # noqa: E402

STUB = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "leaf_cells_stub.spice")
VDD = 1.8
EDGE = 40e-12
DT = 2e-12


def pwl(t, changes, start):
    """A waveform on t from level `start` (0 or 1) that toggles at each of `changes` (mid-swing
    times, rising or falling in turn), with EDGE linear edges, in volts."""
    xs, ys, level = [t[0]], [start * VDD], start
    for c in sorted(changes):
        xs += [c - EDGE / 2, c + EDGE / 2]
        ys += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    xs.append(t[-1])
    ys.append(level * VDD)
    return np.interp(t, xs, ys)


def gate_waves(setup, t_osc=1e-9, steps=32, delay=100e-12, stop_late=False, no_restart=False):
    """The restart deck's signals with a gate of a known setup window: CKIN a clock of t_osc, HOLD
    and FB the deck's trains (train_plan, P = m T + T / steps), CKOUT CKIN's rising edges delay
    later, less those from FB's rise (its stop edge) to the first CKIN rise `setup` or more after
    HOLD's fall. stop_late: the clock goes on past the stop (no stop); no_restart: the clock
    never restarts after the last fall."""
    plan = blocks.train_plan(t_osc)
    period = plan["m"] * t_osc + t_osc / steps
    t0 = 5e-9
    t_end = t0 + steps * period + 1e-9
    t = np.arange(0, t_end, DT)
    rises = np.arange(0.3e-9, t_end - t_osc, t_osc)
    ckin = pwl(t, sorted(list(rises) + list(rises + t_osc / 2)), 0)
    hr = t0 + np.arange(steps) * period
    hf = hr + plan["hold_high"]
    fb_fall = hr + plan["fb_at"]
    fb_rise = fb_fall + blocks.restart.FB_LOW
    hold = pwl(t, sorted(list(hr) + list(hf)), 0)
    fb = pwl(t, sorted(list(fb_fall) + list(fb_rise)), 1)
    passed = []
    for r in rises:
        blocked = False
        for j in range(steps):
            restart = rises[rises - hf[j] >= setup]
            first = restart[0] if restart.size else np.inf
            if no_restart and j == steps - 1:
                first = np.inf
            if fb_rise[j] + 0.05e-9 < r < first and not stop_late:
                blocked = True
        if not blocked:
            passed.append(r + delay)
    ckout = pwl(t, sorted(passed + [x + t_osc / 2 for x in passed]), 0)
    return t, ckin, ckout, hold, fb, hf, rises


def test_rows_and_window_of_a_known_setup():
    """A 300 ps window, 1 GHz, 32 releases: the bracket holds 300 ps to one step (31 ps), every
    release that fell less than 300 ps before an edge missed it, the others passed the next."""
    t, ckin, ckout, hold, fb, hf, rises = gate_waves(300e-12)
    rows = blocks.restart_rows(t, ckin, ckout, hold, fb, VDD, 1e-9)
    assert len(rows) == 32
    for row, f in zip(rows, hf):
        nxt = rises[rises > f][0]
        assert abs(row["fall"] - f) < 2e-12
        if nxt - f < 300e-12:
            assert len(row["missed"]) == 1 and abs(row["missed"][0] - (nxt - f)) < 3e-12
            assert abs(row["lead"] - (nxt - f + 1e-9)) < 3e-12
        else:
            assert row["missed"] == [] and abs(row["lead"] - (nxt - f)) < 3e-12
    t_miss, lo, hi = blocks.setup_window(rows)
    assert lo < 300e-12 <= hi + 2e-12 and hi - lo < 1e-9 / 32 + 4e-12
    assert abs(t_miss - 300e-12) < 17e-12
    # a window twice as wide reads twice as wide (not a fixed answer)
    rows2 = blocks.restart_rows(*gate_waves(600e-12)[:5], VDD, 1e-9)
    assert abs(blocks.setup_window(rows2)[0] - 600e-12) < 17e-12
    assert sum(1 for r in rows2 if r["missed"]) > sum(1 for r in rows if r["missed"])


def test_window_takes_the_largest_miss_and_least_pass_in_either_order():
    rows = [{"lead": 0.5e-9, "missed": []}, {"lead": 1.1e-9, "missed": [0.1e-9]},
            {"lead": 0.3e-9, "missed": []}, {"lead": 1.2e-9, "missed": [0.2e-9]}]
    for order in (rows, rows[::-1]):
        t_miss, lo, hi = blocks.setup_window(order)
        assert (lo, hi) == (0.2e-9, 0.3e-9) and abs(t_miss - 0.25e-9) < 1e-18


def test_window_refuses_an_unbracketed_or_split_window():
    with pytest.raises(ValueError, match="not bracketed"):
        blocks.setup_window([{"lead": 0.4e-9, "missed": []}, {"lead": 0.6e-9, "missed": []}])
    with pytest.raises(ValueError, match="not one window"):
        blocks.setup_window([{"lead": 0.3e-9, "missed": []}, {"lead": 1.4e-9, "missed": [0.4e-9]}])
    with pytest.raises(ValueError):
        blocks.setup_window([])


def test_rows_refuse_a_clock_that_did_not_stop_or_restart():
    t, ckin, ckout, hold, fb, _, _ = gate_waves(300e-12, stop_late=True)
    with pytest.raises(ValueError, match="did not stop"):
        blocks.restart_rows(t, ckin, ckout, hold, fb, VDD, 1e-9)
    t, ckin, ckout, hold, fb, _, _ = gate_waves(300e-12, no_restart=True)
    with pytest.raises(ValueError, match="within two periods"):
        blocks.restart_rows(t, ckin, ckout, hold, fb, VDD, 1e-9)
    t, ckin, ckout, hold, fb, _, _ = gate_waves(300e-12)
    with pytest.raises(ValueError, match="no release"):
        blocks.restart_rows(t, ckin, ckout, np.zeros_like(t), fb, VDD, 1e-9)
    with pytest.raises(ValueError, match="no FB rise"):
        blocks.restart_rows(t, ckin, ckout, hold, np.full_like(t, VDD), VDD, 1e-9)
    with pytest.raises(ValueError):
        blocks.restart_rows(t, ckin, ckout, hold, fb, VDD, float("nan"))


def test_train_plan_sweeps_one_period():
    for t_osc in (0.4e-9, 1e-9, 1.3e-9):
        plan = blocks.train_plan(t_osc)
        assert plan["hold_high"] > blocks.restart.HOLD_BEFORE_FB + t_osc
        assert plan["period"] >= plan["hold_high"] + blocks.restart.LOW_PERIODS * t_osc
        assert abs(blocks.restart.STEPS * (plan["period"] - plan["m"] * t_osc) - t_osc) < 1e-18
    for bad in (0.0, 1e-8, float("inf"), "1n"):
        with pytest.raises(ValueError):
            blocks.train_plan(bad)


def test_deck_sets_the_trains_from_the_measured_period(tmp_path):
    env = {"header": STUB, "netlist": STUB, "dir": tmp_path, "vdd": 1.8}
    net = tmp_path / "net.spice"
    net.write_text(".subckt pll_pfdcp REF FB EN VCTRL VDD VSS\nXa x FB VSS VSS nf w=1\nXb y EN VSS VSS nf w=1\n"
                   ".ends\n.subckt pll_outbuf IN EN VBN OUTP OUTN VDD VSS\nXc z IN VSS VSS nf w=1\n.ends\n"
                   ".subckt pll_div23 CKIN MODIN P CKOUT MODOUT VDD VSS\nXd q CKIN VSS VSS nf w=2\n.ends\n")
    env["netlist"] = str(net)
    text = blocks.restart_deck(env, 0.9, [("a", 11, 1e-9), ("b", 3, 1.25e-9)], "rs")
    assert text.count("alter @vhold[pulse]") == 2 and text.count("alter @vfb[pulse]") == 2
    assert "alter vb4 dc = 0" in text and "alter vb3 dc = 1.8" in text and "alter vb0 dc = 1.8" in text
    assert "let p_a = 7 * t_a + t_a / 32" in text
    assert "wrdata rs_a.txt" in text and "wrdata rs_b.txt" in text
    # the echo of the period comes before the releases' transient (its plot holds t_a)
    assert text.index('echo "RESTART_T a') < text.index("tran 5p $&stop_a")
    assert "Xck ck0 vdd 0 pll_div23_inputs" in text
    assert (tmp_path / "pll_div23_inputs.spice").read_text().count("Xd_in") == 1
    with pytest.raises(ValueError):
        blocks.restart_deck(env, 0.9, [])
    with pytest.raises(ValueError):
        blocks.restart_deck(env, 0.9, [("a", 40, 1e-9)])
    (tmp_path / "bad.spice").write_text(".subckt pll_pfdcp REF FB EN VCTRL VDD VSS\n.ends\n")
    env["netlist"] = str(tmp_path / "bad.spice")
    with pytest.raises(spicerun.BenchError):
        blocks.restart_deck(env, 0.9, [("a", 11, 1e-9)])


def test_window_of_a_waveform_and_its_runts():
    """restart_window on the deck's vectors: the known 300 ps, all 32 releases; fewer releases than
    planned raise; restart_runts counts a CKOUT pulse cut short and nothing on a clean record."""
    t, ckin, ckout, hold, fb, _, _ = gate_waves(300e-12)
    w = {"time": t, "v(osc)": ckin, "v(ck0)": ckout, "v(hold)": hold, "v(fb)": fb}
    r = blocks.restart_window(w, 1e-9, VDD)
    assert abs(r["t_miss"] - 300e-12) < 17e-12 and r["steps"] == 32 and 0 < r["misses"] < 32
    assert blocks.restart_runts(w, 1e-9, VDD) == 0
    short = dict(w)
    k = np.searchsorted(t, 60e-9)
    short["v(ck0)"] = ckout.copy()
    short["v(ck0)"][k:k + 60] = VDD                   # a 120 ps pulse: under a quarter period
    short["v(ck0)"][k - 20:k] = 0
    short["v(ck0)"][k + 60:k + 80] = 0
    assert blocks.restart_runts(short, 1e-9, VDD) >= 1
    t2, a, b, c, d, _, _ = gate_waves(300e-12, steps=20)
    with pytest.raises(ValueError, match="20 releases"):
        blocks.restart_window({"time": t2, "v(osc)": a, "v(ck0)": b, "v(hold)": c, "v(fb)": d},
                              1e-9, VDD)
