"""Tests of the DTC measurements (benches/blocks/dtc.py and benches/dtc.py): a known delay ramp read
back, the endpoint fit's INL and DNL on a table with a known bow and a known missing step, the
sampler's decision point on readings with a known flip, the code lines' and FB's sources; a swapped
edge, a missing code, a table that is not monotonic, a sampler that never flips or flips twice,
and a missing or garbled file must raise.
"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import blocks  # noqa: E402
import blocks.dtc as dtc  # noqa: E402
import dtc as bench  # noqa: E402

VDD = 1.8
T = blocks.PERIOD
EDGE = 100e-12
DT = 5e-12


def square(t, rises, width):
    """A 0..VDD pulse train with EDGE linear edges: rises (mid-swing) each `width` long."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - (r - EDGE / 2)) / EDGE, 0, 1)
        down = np.clip((t - (r + width - EDGE / 2)) / EDGE, 0, 1)
        v += VDD * (up - down)
    return v


def ramp_waves(t0=600e-12, step=21e-12, n=8, cycles=2, swap=False):
    """REF edges at 5 ns + k T, DREF edges t0 + code x step later (code = k // cycles)."""
    ref_r = 5e-9 + np.arange(n * cycles) * T
    dly = t0 + step * (np.arange(n * cycles) // cycles)
    t = np.arange(0, ref_r[-1] + T, DT)
    ref = square(t, ref_r, T / 2)
    dref = square(t, ref_r + (-dly if swap else dly), T / 2)
    return t, ref, dref


def test_known_ramp_read_back():
    t, ref, dref = ramp_waves()
    d = dtc.delays_from_waves(t, ref, dref, VDD, 8, 2)
    assert d == pytest.approx([600e-12 + 21e-12 * c for c in range(8)], abs=0.05e-12)
    lin = dtc.linearity(d)
    assert lin["step"] == pytest.approx(21e-12, abs=0.01e-12)
    assert lin["t0"] == pytest.approx(600e-12, abs=0.05e-12)
    assert lin["range"] == pytest.approx(7 * 21e-12, abs=0.05e-12)
    assert max(abs(x) for x in lin["inl"]) < 0.01
    assert max(abs(x) for x in lin["dnl"]) < 0.01


def test_swapped_edge_raises():
    # DREF before REF: the DREF edge after each REF edge is the next cycle's, more than T / 2 away
    t, ref, dref = ramp_waves(swap=True)
    with pytest.raises(ValueError):
        dtc.delays_from_waves(t, ref, dref, VDD, 8, 2)
    # the pair read the other way round is no delay table either
    t, ref, dref = ramp_waves()
    with pytest.raises(ValueError):
        dtc.delays_from_waves(t, dref, ref, VDD, 8, 2)


def test_missing_code_or_unsettled_code_raises():
    t, ref, dref = ramp_waves(n=8)
    with pytest.raises(ValueError, match="REF edges"):
        dtc.delays_from_waves(t, ref, dref, VDD, 9, 2)
    # a code whose two cycles differ (the first one still remembers the code before)
    ref_r = 5e-9 + np.arange(4) * T
    dly = np.array([600e-12, 600e-12, 630e-12, 621e-12])
    t = np.arange(0, ref_r[-1] + T, DT)
    with pytest.raises(ValueError, match="not settled"):
        dtc.delays_from_waves(t, square(t, ref_r, T / 2), square(t, ref_r + dly, T / 2), VDD, 2, 2)
    # a REF edge with no DREF edge at all
    t, ref, dref = ramp_waves(n=4, cycles=1)
    dref[t > 5e-9 + 2.5 * T] = 0.0
    with pytest.raises(ValueError):
        dtc.delays_from_waves(t, ref, dref, VDD, 4, 1)


def test_linearity_endpoint_fit_bow_and_missing_step():
    codes = np.arange(128)
    step = 20e-12
    bow = 3e-12 * np.sin(np.pi * codes / 127)          # a smooth bow, 3 ps at the middle
    d = 500e-12 + step * codes + bow
    lin = dtc.linearity(list(d))
    assert lin["step"] == pytest.approx(step, rel=1e-9)
    assert max(lin["inl"]) == pytest.approx(3e-12 / step, rel=0.01)
    assert min(lin["inl"]) > -1e-9
    smooth, rest = bench.inl_parts(lin["inl"], lin["step"])
    assert smooth == pytest.approx(3e-12, rel=0.05)
    assert rest < 0.2e-12
    # a step of half an LSB more at the MSB's transition: DNL +0.5 there, -0.5/127 elsewhere
    d2 = 500e-12 + step * codes + np.where(codes >= 64, 0.5 * step, 0.0)
    lin2 = dtc.linearity(list(d2))
    k = int(np.argmax(lin2["dnl"]))
    assert k == 63
    assert lin2["dnl"][63] == pytest.approx(1.5 * 127 / 127.5 - 1, abs=1e-6)
    # a code that adds no delay: not monotonic
    d3 = d.copy()
    d3[40] = d3[39]
    with pytest.raises(ValueError, match="monotonic"):
        dtc.linearity(list(d3))
    with pytest.raises(ValueError):
        dtc.linearity([1e-9, float("nan"), 2e-9])
    with pytest.raises(ValueError):
        dtc.linearity([1e-9, 2e-9])


def test_decision_point_known_flip_and_errors():
    offs = [k * 5e-12 for k in range(-10, 11)]
    # EARLY = 1 (FB before DREF) for offsets below -12 ps
    early = [1 if o < -12e-12 else 0 for o in offs]
    p, res = dtc.decision_point(offs, early)
    assert p == pytest.approx(-12.5e-12, abs=1e-15)
    assert res == pytest.approx(2.5e-12, abs=1e-15)
    # the readings in the other order: no flip from 1 to 0 with the offset rising
    with pytest.raises(ValueError, match="no single flip"):
        dtc.decision_point(offs, [1 - e for e in early])
    # two flips
    twice = list(early)
    twice[-1] = 1
    with pytest.raises(ValueError):
        dtc.decision_point(offs, twice)
    with pytest.raises(ValueError, match="never flips"):
        dtc.decision_point(offs, [0] * len(offs))
    with pytest.raises(ValueError):
        dtc.decision_point(offs, early[:-1])
    with pytest.raises(ValueError):
        dtc.decision_point(offs, [2] + early[1:])


def test_sampler_points_reads_offsets_and_early():
    n = 6
    ref_r = 5e-9 + np.arange(n) * T
    dref_r = ref_r + 700e-12
    offs = np.array([-300, -200, -100, 0, 100, 200]) * 1e-12
    fb_r = dref_r + offs
    t = np.arange(0, ref_r[-1] + T, DT)
    # EARLY: 1 from 200 ps after DREF to the next DREF where FB came 150 ps or more before DREF
    early = np.zeros_like(t)
    for k in range(n):
        lvl = 1.0 if offs[k] < -150e-12 else 0.0
        nxt = dref_r[k + 1] if k + 1 < n else t[-1]
        early[(t > dref_r[k] + 200e-12) & (t <= nxt)] = lvl * VDD
    o, e = dtc.sampler_points(t, square(t, ref_r, T / 2), square(t, dref_r, T / 2),
                              square(t, fb_r, 1e-9), early, VDD)
    assert o == pytest.approx(list(offs), abs=0.05e-12)
    assert e == [1, 1, 0, 0, 0, 0]
    p, _ = dtc.decision_point(o, e)
    assert p == pytest.approx(-150e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        dtc.sampler_points(t, square(t, ref_r, T / 2), square(t, dref_r, T / 2),
                           np.zeros_like(t), early, VDD)


def test_code_bits_and_sources():
    assert dtc.code_bits(0) == (0,) * 7
    assert dtc.code_bits(127) == (1,) * 7
    assert dtc.code_bits(64) == (1, 0, 0, 0, 0, 0, 0)
    assert dtc.code_bits(5) == (0, 0, 0, 0, 1, 0, 1)
    for bad in (-1, 128, 1.0, True):
        with pytest.raises(ValueError):
            dtc.code_bits(bad)
    # D0 over codes 0, 1, 2, 3 (two cycles each): it changes after the falls before codes 1, 2, 3
    pts = [float(x) for x in dtc.code_pwl([0, 1, 2, 3], 2, VDD, 0).split()]
    times, levels = pts[0::2], pts[1::2]
    assert levels[0] == 0 and levels[-1] == VDD
    fall = dtc.T0 + (2 - 1) * T + T / 2            # REF's fall before code 1's first edge
    assert times[1] == pytest.approx(fall + dtc.CODE_AFTER_FALL, abs=1e-15)
    assert len(times) == 1 + 2 * 3
    # every change lies between a fall and the next rise
    for tt in times[1:]:
        phase = (tt - dtc.T0) % T
        assert T / 2 < phase < T
    with pytest.raises(ValueError):
        dtc.code_pwl([], 2, VDD, 0)
    with pytest.raises(ValueError):
        dtc.fb_pwl([1e-9, 1.5e-9], VDD)
    with pytest.raises(ValueError):
        dtc.fb_pwl([], VDD)


def test_deck_text(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pll_dtc REF D6 D5 D4 D3 D2 D1 D0 EN FB DREF EARLY VDD VSS\n.ends\n"
                       ".subckt pll_pfdcp REF FB EN VCTRL VDD VSS\n.ends\n")
    env = {"header": header, "netlist": netlist, "vdd": VDD}
    deck = dtc.dtc_deck(env, "x", [0, 127], 1, [dtc.T0 + 0.2e-9], "50p", 40e-9)
    assert "Xdtc ref d6 d5 d4 d3 d2 d1 d0 en fb dref early vdtc 0 pll_dtc" in deck
    assert "Xpfdcp dref fb en vc vdd 0 pll_pfdcp" in deck
    assert "RREF refs ref 1k" in deck and "RFB fbs fb 1k" in deck
    assert f"Cw_dref dref 0 {dtc.C_DREF_WIRE}" in deck
    assert "analog/pll_dtc.spice" not in deck              # the netlist has it


def test_distinct_times_and_missing_file(tmp_path):
    data = np.array([[0.0, 1.0], [1.0, 2.0], [1.0, 3.0], [2.0, 4.0]])
    out = dtc.distinct_times(data)
    assert out[:, 0].tolist() == [0.0, 1.0, 2.0]
    assert out[:, 1].tolist() == [1.0, 3.0, 4.0]
    with pytest.raises(ValueError):
        dtc.distinct_times(np.array([[0.0, 1.0], [2.0, 2.0], [1.0, 3.0]]))
    with pytest.raises(ValueError):
        blocks.read_columns(tmp_path / "absent.txt", "time")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(ref)\n0 1\n1 x\n")
    with pytest.raises(ValueError):
        blocks.read_columns(bad, "time")


def test_t1_slopes_known_slope():
    ref_r = 5e-9 + np.arange(2) * T
    t = np.arange(0, ref_r[-1] + T, 1e-12)
    t1 = np.full_like(t, VDD)
    for r in ref_r:                          # t1 falls at 2 V/ns from 1 ns after each REF edge
        seg = (t >= r + 1e-9) & (t < r + T / 2)
        t1[seg] = np.clip(VDD - 2e9 * (t[seg] - r - 1e-9), 0, VDD)
    s = bench.t1_slopes(t, t1, square(t, ref_r, T / 2), VDD, 1)
    assert s == pytest.approx([2e9, 2e9], rel=0.01)


def evaluate(expr, t):
    """An ngspice B-source expression of time, evaluated at t (s)."""
    import math
    return eval(expr.replace("time", repr(float(t))),
                {"sin": math.sin, "max": max, "min": min, "floor": math.floor})


def test_code_lines_as_expressions_follow_the_code():
    """For the run 0..127 the code lines are square waves (no breakpoint): at the middle of each
    code's cycles they give that code's bits, and they change only inside REF's low half."""
    cycles = 2
    lines = dtc.code_sources(list(range(128)), cycles, VDD)
    expr = {ln.split()[0][2:]: ln.split("V=", 1)[1] for ln in lines if ln.startswith("BD")}
    assert sorted(expr) == [str(b) for b in range(7)]
    for code in (0, 1, 2, 5, 63, 64, 100, 127):
        t_mid = dtc.T0 + (code * cycles + 0.25) * T       # REF high, a quarter into the code's cycles
        bits = tuple(int(evaluate(expr[str(b)], t_mid) > VDD / 2) for b in range(6, -1, -1))
        assert bits == dtc.code_bits(code), code
        for k in range(cycles):                            # steady through each REF high half
            for frac in (0.0, 0.25, 0.5):
                tt = dtc.T0 + (code * cycles + k + frac) * T
                assert all(abs(evaluate(expr[str(b)], tt) - VDD * dtc.code_bits(code)[6 - b]) < 1e-9
                           for b in range(7)), (code, k, frac)
    # a constant code: DC lines; the reference as an expression crosses mid-swing at T0 + EDGE / 2
    assert all(ln.startswith(("VD", "RD")) for ln in dtc.code_sources([5] * 4, 1, VDD))
    ref = dtc.square_expression(VDD, dtc.T0 + blocks.EDGE / 2, T, T / 2, blocks.EDGE)
    assert evaluate(ref, dtc.T0 + blocks.EDGE / 2 + T) == pytest.approx(VDD / 2, abs=1e-9)
    assert evaluate(ref, dtc.T0 + T / 4 + T) == pytest.approx(VDD, abs=1e-9)
    assert evaluate(ref, dtc.T0 + 3 * T / 4 + T) == pytest.approx(0, abs=1e-9)
    with pytest.raises(ValueError):
        dtc.square_expression(VDD, 0, T, 0.9 * T, blocks.EDGE)


def test_code_spread_skips_the_run_in_and_catches_an_unsettled_code():
    # run-in 127 (its first cycle 3 ps off: the operating point), then 0 (settled), then 127 whose
    # first cycle is 2 ps late: the spread is 2 ps, not 3 ps and not 0
    pairs = [8.003e-9, 8.0e-9, 1.0e-9, 1.0e-9, 8.002e-9, 8.0e-9]
    assert bench.code_spread(pairs, 3) == pytest.approx(2e-12, abs=1e-16)
    # the unsettled cycle second instead of first: the same spread (a swapped order)
    pairs2 = [8.003e-9, 8.0e-9, 1.0e-9, 1.0e-9, 8.0e-9, 8.002e-9]
    assert bench.code_spread(pairs2, 3) == pytest.approx(2e-12, abs=1e-16)
    assert bench.code_spread(pairs, 3, skip=0) == pytest.approx(3e-12, abs=1e-16)
    with pytest.raises(ValueError):
        bench.code_spread(pairs[:-1], 3)      # a missing cycle
    with pytest.raises(ValueError):
        bench.code_spread(pairs[:2], 1)       # only the run-in


def test_model_options_are_the_deck_options(tmp_path):
    env = {"header": str(tmp_path / "h.spice"), "netlist": str(tmp_path / "n.spice"),
           "dir": tmp_path, "vdd": VDD, "temp": 27.0, "corner": "tt"}
    (tmp_path / "h.spice").write_text("* h\n")
    (tmp_path / "n.spice").write_text(".subckt pll_dtc a\n.ends\n.subckt pll_pfdcp a\n.ends\n")
    fine = dtc.dtc_deck(env, "x", [0, 127], 1, "low", "50p", 40e-9)
    coarse = dtc.dtc_deck(env, "x", [0, 127], 1, "low", "50p", 40e-9, dtc.MODEL_OPTIONS)
    assert dtc.OPTIONS in fine and dtc.MODEL_OPTIONS not in fine
    assert dtc.MODEL_OPTIONS in coarse and dtc.OPTIONS not in coarse
