"""Tests of the block measurements (benches/blocks/): the parsing, fitting and search code of the block measurements.

Known answers tight enough to catch a factor of 2 or a swapped sign, worst picks in both orders,
and garbled or missing input that must raise.
"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import blocks  # noqa: E402
import spicerun  # noqa: E402

STUB = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "leaf_cells_stub.spice")


# ------------------------------------------------------------------ codes

def test_bits():
    assert blocks.p_bits(16) == (1, 0, 0, 0, 0)
    assert blocks.p_bits(22) == (1, 0, 1, 1, 0)
    assert blocks.p_bits(31) == (1, 1, 1, 1, 1)
    assert blocks.band_bits(0) == (0, 0, 0, 0, 0)
    assert blocks.band_bits(19) == (1, 0, 0, 1, 1)
    for bad in (15, 32, 20.0, True, "20"):
        with pytest.raises(ValueError):
            blocks.p_bits(bad)
    for bad in (-1, 32, 3.0):
        with pytest.raises(ValueError):
            blocks.band_bits(bad)


# ------------------------------------------------------------------ waveforms

def sine(f, t_end, per_cycle=60, phase=0.3):
    t = np.arange(0, t_end, 1 / (f * per_cycle))
    return t, 0.9 + 0.9 * np.sin(2 * math.pi * f * t + phase)


def test_level_frequency_known_and_window():
    t, v = sine(1e9, 20e-9)
    assert blocks.level_frequency(t, v, 0.9, 2e-9, 10e-9) == pytest.approx(1e9, rel=1e-4)
    t2, v2 = sine(0.5e9, 20e-9)
    assert blocks.level_frequency(t2, v2, 0.9, 2e-9, 18e-9) == pytest.approx(0.5e9, rel=1e-4)
    with pytest.raises(ValueError):           # 3 periods of 2 ns do not fit in 4 ns
        blocks.level_frequency(t2, v2, 0.9, 2e-9, 6e-9)


def square_edges(period, cycles, start=0.37e-9):
    t = np.linspace(0, cycles * period, cycles * 200 + 1)
    x = ((t - start) / period) % 1.0
    return t, np.where(x < 0.5, 1.8, 0.0)


def test_divider_delays_known_answer():
    period, n, delay = 1e-9, 20, 170e-12
    t, out = square_edges(period, 100)
    rises = 0.37e-9 + period * np.arange(100)
    fb = np.zeros_like(t)
    for k in range(2, 100, n):                 # FB high for 10 periods from each N-th edge + delay
        fb[(t >= rises[k] + delay) & (t < rises[k] + delay + 10 * period)] = 1.8
    d = blocks.divider_delays(t, out, fb, 0.9)
    assert len(d) == 5
    assert np.allclose(d, delay, atol=1e-12)   # 170 ps, not 340 or 830


def test_divider_delay_outside_period_raises():
    t, out = square_edges(1e-9, 40)
    fb = np.zeros_like(t)
    fb[t > 10.37e-9 - 1e-15] = 1.8             # FB on the oscillator edge itself: delay 0
    with pytest.raises(ValueError):
        blocks.divider_delays(t, out, fb, 0.9)


# ------------------------------------------------------------------ tuning curves and lock points

def quad_band(v, f0=800e6, a=200e6, b=100e6):
    return f0 + a * (v - 0.3) + b * (v - 0.3) ** 2


def test_lock_point_known_answer():
    v = np.round(np.arange(0.3, 1.5001, 0.1), 3)
    f = quad_band(v)
    target = 1000e6
    # f0 + a x + b x^2 = target, x = v - 0.3
    x = (-200e6 + math.sqrt(200e6 ** 2 + 4 * 100e6 * (target - 800e6))) / (2 * 100e6)
    vl, kv = blocks.lock_point(v, f, target)
    assert vl == pytest.approx(0.3 + x, abs=1e-9)
    assert kv == pytest.approx(200e6 + 2 * 100e6 * x, rel=1e-6)
    vl2, kv2 = blocks.lock_point(v, 2 * f, 2 * target)     # twice the frequency: twice the gain
    assert vl2 == pytest.approx(vl, abs=1e-9) and kv2 == pytest.approx(2 * kv, rel=1e-6)


def test_lock_point_refuses_outside_falling_and_garbled():
    v = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    f = quad_band(v)
    with pytest.raises(ValueError):
        blocks.lock_point(v, f, 700e6)
    with pytest.raises(ValueError):
        blocks.lock_point(v, f, 2e9)
    with pytest.raises(ValueError):            # a falling band: the target is "outside" its order
        blocks.lock_point(v, f[::-1], 1000e6)
    with pytest.raises(ValueError):
        blocks.lock_point(v[::-1], f, 1000e6)
    with pytest.raises(ValueError):
        blocks.lock_point(v, np.array([8e8, np.nan, 9e8, 1e9, 1.1e9]), 1e9)


def test_lock_points_select_covered_targets():
    v = np.array([0.3, 0.9, 1.5])
    tune = {3: (v, np.array([900e6, 1000e6, 1120e6])), 4: (v, np.array([760e6, 820e6, 905e6]))}
    targets = [(n, n * 50e6) for n in range(16, 23)]
    got = {(c, n) for c, n, _, _ in blocks.lock_points(tune, targets)}
    assert got == {(3, 18), (3, 19), (3, 20), (3, 21), (3, 22), (4, 16), (4, 17), (4, 18)}
    with pytest.raises(ValueError):            # points that don't span 0.3..1.5 V
        blocks.lock_points({1: (np.array([0.3, 0.9]), np.array([8e8, 9e8]))}, targets)


def test_lock_points_take_the_range_ends_within_a_tolerance():
    # band 3 tops out at 1098 MHz: N = 22 (1100 MHz) lies 0.18 % over it, held at 1.5 V by a ring
    # 0.5 % faster; band 4 starts at 803 MHz: N = 16 (800 MHz) lies 0.37 % under it, held at 0.3 V
    # by a ring 0.5 % slower. 1 % beyond is not a lock point, nor is either end without tol.
    v = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    tune = {3: (v, np.array([900e6, 960e6, 1010e6, 1060e6, 1098e6])),
            4: (v, np.array([803e6, 830e6, 855e6, 880e6, 900e6])),
            5: (v, np.array([700e6, 740e6, 770e6, 785e6, 792e6]))}
    targets = [(n, n * 50e6) for n in range(16, 23)]
    plain = {(c, n) for c, n, _, _ in blocks.lock_points(tune, targets)}
    assert plain == {(3, 18), (3, 19), (3, 20), (3, 21), (4, 17), (4, 18)}
    got = {(c, n): (vl, kv) for c, n, vl, kv in blocks.lock_points(tune, targets, tol=0.005)}
    assert set(got) == plain | {(3, 22), (4, 16)}     # band 5's 792 MHz: 1.0 % under 800, out
    assert got[(3, 22)][0] == pytest.approx(1.5) and got[(4, 16)][0] == pytest.approx(0.3)
    # the slope at each end is the band's there, not the chord's: band 3 flattens at the top
    assert got[(3, 22)][1] < (1098e6 - 900e6) / 1.2 and got[(4, 16)][1] > 0
    assert got[(3, 22)][1] < got[(3, 21)][1]
    assert blocks.covers(np.array([803e6, 900e6]), 800e6, 0.005)
    assert not blocks.covers(np.array([803e6, 900e6]), 800e6)
    with pytest.raises(ValueError):
        blocks.covers(np.array([803e6, 900e6]), 800e6, -0.1)


def test_curves_merge_and_conflict():
    lv = [{"code": 2, "vc": 0.9, "f": 1.0e9}, {"code": 2, "vc": 0.3, "f": 0.8e9},
          {"code": 2, "vc": 0.9, "f": 1.001e9}]
    c = blocks.curves(lv)
    assert list(c[2][0]) == [0.3, 0.9]
    assert c[2][1][1] == pytest.approx(1.0005e9)
    with pytest.raises(ValueError):
        blocks.curves(lv + [{"code": 2, "vc": 0.9, "f": 1.01e9}])


def test_staircase_runs_group_by_frequency():
    pts = [{"code": c, "vc": 0.5, "n": 20, "guess": g}
           for c, g in ((1, 1.0e9), (2, 0.8e9), (3, 1.05e9), (4, 0.82e9), (5, 1.5e9))]
    runs = blocks.staircase_runs(pts, spread=1.15)
    codes = [[lev["code"] for lev in r] for r in runs]
    assert codes == [[2, 4], [1, 3], [5]]
    assert float(runs[0][0]["lo"]) == pytest.approx(0.85 * 0.8e9)


# ------------------------------------------------------------------ search

LIMITS = {"W": 64, "PULL_MAX": 14, "W_NEAR": 128}      # pll_ctrl_seq's


def test_search_band_ends_on_the_nearest_band():
    f = lambda c: 2.0e9 - 40e6 * c             # a faster band has a lower code; 40 MHz a code
    # 1.0 GHz: the binary search keeps 25 (exactly 1.0 GHz); 26 runs 40 MHz under: 25 stays
    code, trials, fails = blocks.search_band(f, 1.0e9, LIMITS)
    assert (code, fails) == (25, False)
    assert [t[0] for t in trials] == [16, 24, 28, 26, 25, 26]
    assert [t[2] for t in trials] == [True, True, False, False, True, False]
    # 1.01 GHz: the binary search ends on 24 (30 MHz over); 25 runs 10 MHz under: the nearer
    code, trials, fails = blocks.search_band(f, 1.01e9, LIMITS)
    assert (code, fails) == (25, False) and trials[-1] == (25, 1.0e9, True)
    # 1.03 GHz: 24 runs 10 MHz over, 25 30 MHz under: 24 stays
    code, trials, _ = blocks.search_band(f, 1.03e9, LIMITS)
    assert code == 24 and trials[-1] == (25, 1.0e9, False)
    # 1.02 GHz: 24 and 25 equally far (20 MHz): a tie keeps 24
    assert blocks.search_band(f, 1.02e9, LIMITS)[0] == 24
    # every band fast but within the pull range: 31, and no step past it
    code, trials, fails = blocks.search_band(f, 0.7e9, LIMITS)
    assert (code, fails, len(trials)) == (31, False, 5)


def test_search_band_code_zero_and_its_neighbour():
    # no bit kept: code 0 is measured, then code 1 again for the nearest band
    f = lambda c: 1.05e9 if c == 0 else 0.99e9
    code, trials, fails = blocks.search_band(f, 1.0e9, LIMITS)
    assert [t[0] for t in trials] == [16, 8, 4, 2, 1, 0, 1]
    assert (code, fails) == (1, False)            # 1 GHz - 10 MHz is nearer than + 50 MHz
    f = lambda c: 1.01e9 if c == 0 else 0.95e9
    assert blocks.search_band(f, 1.0e9, LIMITS)[:3:2] == (0, False)


def test_search_band_calibration_failures():
    # code 0 still slow: fails on code 0, no nearest-band step
    code, trials, fails = blocks.search_band(lambda c: 1e8, 1e9, LIMITS)
    assert (code, fails) == (0, True) and [t[0] for t in trials] == [16, 8, 4, 2, 1, 0]
    # every band too fast: fails on 31
    code, trials, fails = blocks.search_band(lambda c: 5e9, 1e9, LIMITS)
    assert (code, fails, len(trials)) == (31, True, 5)
    # a gap in the bands: code 10 runs 100 % fast, 11 half slow; fails on 10 (before the step
    # to 11, whose sum with 10 would have moved the search)
    gap = lambda c: 2e9 if c <= 10 else 0.5e9
    code, trials, fails = blocks.search_band(gap, 1e9, LIMITS)
    assert (code, fails) == (10, True) and [t[0] for t in trials] == [16, 8, 12, 10, 11]
    # the pull limit itself: PULL_MAX / W = 14 / 64 above the target still releases, more fails
    edge = 1e9 * (1 + 14 / 64)
    assert blocks.search_band(lambda c: edge if c <= 10 else 0.5e9, 1e9, LIMITS)[2] is False
    assert blocks.search_band(lambda c: edge * 1.001 if c <= 10 else 0.5e9, 1e9, LIMITS)[2] is True
    with pytest.raises(ValueError):
        blocks.search_band(lambda c: float("nan"), 1e9, LIMITS)
    with pytest.raises(ValueError):
        blocks.search_band(lambda c: 1e9, 1e9, {"W": 64})


def test_search_limits_of_the_sequencer(tmp_path):
    lim = blocks.search_limits()
    assert lim == {"W": 32, "PULL_MAX": 7, "W_NEAR": 128}
    assert blocks.sequencer_constants(["HOLD_CYCLES"]) == {"HOLD_CYCLES": 2}
    seq = tmp_path / "seq.sv"
    seq.write_text("localparam int W = 64;\nlocalparam int PULL_MAX = 14;\n"
                   "localparam int W_NEAR = 2 * W;\n")
    assert blocks.search_limits(seq) == {"W": 64, "PULL_MAX": 14, "W_NEAR": 128}
    seq.write_text("localparam int W = 64;\nlocalparam int PULL_MAX = 14;\n")
    assert blocks.search_limits(seq)["W_NEAR"] is None
    for bad in ("localparam int W = 64;\n",
                "localparam int W = 64;\nlocalparam int PULL_MAX = 14;\nlocalparam int W_NEAR = 100;\n",
                "localparam int W = x;\nlocalparam int PULL_MAX = 14;\n"):
        seq.write_text(bad)
        with pytest.raises(spicerun.BenchError):
            blocks.search_limits(seq)
    with pytest.raises(spicerun.BenchError):
        blocks.search_limits(tmp_path / "none.sv")


def test_replay_of_the_search_decks_trials():
    # the deck's six trials when no bit was kept: 16, 8, 4, 2, 1, then code 0
    measured = [(16, 0.5e9), (8, 0.7e9), (4, 0.8e9), (2, 0.9e9), (1, 0.98e9), (0, 1.03e9)]
    code, trials, fails = blocks.search_band(blocks.replay(measured), 1e9, LIMITS)
    assert (code, fails) == (1, False) and trials[-1] == (1, 0.98e9, True)   # code 1 from the fifth
    # c + 1 measured twice (a binary trial and the sixth): each call takes its own figure
    measured = [(16, 1.2e9), (24, 1.05e9), (28, 0.9e9), (26, 0.95e9), (25, 0.99e9), (25, 0.985e9)]
    code, trials, _ = blocks.search_band(blocks.replay(measured), 1e9, LIMITS)
    assert trials[4] == (25, 0.99e9, False) and trials[5] == (25, 0.985e9, True) and code == 25
    with pytest.raises(ValueError):                 # a code the deck never measured
        blocks.search_band(blocks.replay(measured[:5]), 1e9, LIMITS)


# ------------------------------------------------------------------ pump

def test_pump_order_alternates():
    assert blocks.pump_order([-2e-11, -1e-11, 0.0, 1e-11, 2e-11]) == [0.0, 1e-11, -1e-11, 2e-11, -2e-11]
    assert len(blocks.pump_order()) == len(blocks.OFFSETS) == 31
    with pytest.raises(ValueError):
        blocks.pump_order([0.0, 1e-11])


def test_pump_gain_known_answer_and_sign():
    d = np.array(blocks.OFFSETS)
    icp, d0 = 30e-6, 20e-12
    q = icp * (d - d0)
    z, g = blocks.pump_gain(d, q)
    assert z == pytest.approx(d0, abs=1e-15)
    assert g == pytest.approx(icp, rel=1e-9)
    assert blocks.pump_gain(d, 2 * q)[1] == pytest.approx(2 * icp, rel=1e-9)
    with pytest.raises(ValueError):            # a charge falling with the offset: no loop
        blocks.pump_gain(d, -q)
    sat = 90e-15 * np.tanh(icp * (d - d0) / 90e-15)
    assert blocks.pump_gain(d, sat)[1] == pytest.approx(icp, rel=0.02)


def test_pump_gain_picks_farthest_rising_zero_in_both_orders():
    d = np.array([-40, -30, -20, -10, 0, 10, 20, 30, 40]) * 1e-12
    q = np.array([-3, -2, 1, 0.5, -0.5, 1, 2, 3, 4]) * 1e-15      # rising at -23.3 and +3.3 ps
    z, _ = blocks.pump_gain(d, q, window=40e-12)
    assert z == pytest.approx(-30e-12 + 2 / 3 * 10e-12, abs=1e-15)
    q2 = np.array([-4, -3, -2, -1, 0.5, -0.5, 1, 2, 3]) * 1e-15    # rising at -3.3 and +13.3 ps
    z2, _ = blocks.pump_gain(d, q2, window=40e-12)
    assert z2 == pytest.approx(10e-12 + 0.5 / 1.5 * 10e-12, abs=1e-15)


def test_pump_tables_through_the_shared_deck(tmp_path, monkeypatch):
    # pump_tables runs pumpdeck's deck (pll_pfdcp, pll_core's 10 fF on VCTRL, every control
    # voltage in one process) and sorts each transient's charges by offset
    env = {"header": "h.spice", "netlist": str(STUB), "vdd": 1.8, "dir": tmp_path}
    offsets = (-1e-11, 0.0, 1e-11)
    decks = []

    def fake(env_, name, make_deck, steps):
        decks.append(make_deck(steps[0]))
        assert name == "pump" and steps == list(blocks.PUMP_STEPS)
        # order 0, +10 ps, -10 ps: charges 0, +1, -1 fC at 0.3 V and twice that at 1.5 V
        return ("VSTART 0 0.3001\nQCYC 0 0 0\nQCYC 0 1 1e-15\nQCYC 0 2 -1e-15\n"
                "VSTART 1 1.4999\nQCYC 1 0 0\nQCYC 1 1 2e-15\nQCYC 1 2 -2e-15\n"), 0

    monkeypatch.setattr(blocks.spicerun, "run_stepped", fake)
    with pytest.raises(TypeError):
        blocks.pump_tables(env, "pump", [0.3, 1.5], offsets=offsets)        # FB's high time is asked
    tables, retries = blocks.pump_tables(env, "pump", [0.3, 1.5], offsets=offsets, fb_high=1.1e-9)
    assert retries == 0 and sorted(tables) == [0.3, 1.5]
    for vc, scale in ((0.3, 1), (1.5, 2)):
        d, q = tables[vc]
        assert d.tolist() == [-1e-11, 0.0, 1e-11]
        assert q.tolist() == [-scale * 1e-15, 0.0, scale * 1e-15]
    deck = decks[0]
    assert "Xdut ref fb en vpump vdd 0 pll_pfdcp" in deck and "Cw_vctrl vctrl 0 10f" in deck
    assert "alterparam vcset = 1.5" in deck and "pll_cp" not in deck and "Cw_up" not in deck
    stop = blocks.pumpdeck.T0 + 4 * blocks.pumpdeck.PERIOD           # a settling cycle and three
    assert deck.count(f"tran 2p {stop:.9e} 0 100p") == 2
    assert "FB a 1.1 ns pulse" in deck                                # FB a pulse of its high time
    fb = [float(x) for x in deck.split("VFB fbs 0 pwl(")[1].split(")")[0].split()[0::2]]
    assert [b - a for a, b in zip(fb[1::4], fb[3::4])] == pytest.approx([1.1e-9] * 4, abs=1e-18)


def test_steady_tables_take_the_last_cycle(tmp_path, monkeypatch):
    env = {"header": "h.spice", "netlist": str(STUB), "vdd": 1.8, "dir": tmp_path}
    decks = []

    def fake(env_, name, make_deck, steps):
        decks.append(make_deck(steps[0]))
        assert name == "pump_period" and steps == list(blocks.WIDE_STEPS)
        # offsets sorted -4, +4 ns; cycles: a fresh first one, then the steady one
        return ("SSTART 0 0 0.9\nQSTEADY 0 0 0 -9e-14\nQSTEADY 0 0 1 -7e-14\n"
                "SSTART 0 1 0.9\nQSTEADY 0 1 0 8e-14\nQSTEADY 0 1 1 6e-14\n"), 0

    monkeypatch.setattr(blocks.spicerun, "run_stepped", fake)
    tables, every, retries = blocks.steady_tables(env, "pump_period", [0.9], offsets=(4e-9, -4e-9),
                                                  fb_high=1e-9, cycles=2)
    d, q = tables[0.9]
    assert d.tolist() == [-4e-9, 4e-9] and q.tolist() == [-7e-14, 6e-14]
    assert every[0.9] == [[-9e-14, -7e-14], [8e-14, 6e-14]] and retries == 0
    assert "Cw_vctrl vctrl 0 10f" in decks[0] and "tn0 0 1.8" in decks[0]   # preset trim 0: TN high
    with pytest.raises(ValueError):
        blocks.steady_tables(env, "pump_period", [0.9], offsets=(4e-9,), fb_high=1e-9)
    with pytest.raises(ValueError):
        blocks.steady_tables(env, "pump_period", [0.9], offsets=(4e-9, 4e-9), fb_high=1e-9)


def fine_and_steady():
    d = np.array([-3, -1, -0.1, 0, 0.1, 1, 3]) * 1e-9
    fine = {0.3: (d, np.array([-60, -40, -4, 0, 4, 40, 70]) * 1e-15),
            0.9: (d, np.array([-62, -41, -5, 0, 5, 41, 71]) * 1e-15)}
    ds = np.array([-19.5, -10, -3, 3, 10, 19.5]) * 1e-9
    steady = {0.3: (ds, np.array([-15, -80, -61, 69, 85, 14]) * 1e-15)}
    return fine, steady


def test_merge_tables_joins_at_the_seam():
    fine, steady = fine_and_steady()
    merged, seam = blocks.merge_tables(fine, steady)
    d, q = merged[0.3]
    # the steady points from +-3 ns out, the fine ones inside
    assert (d * 1e9).tolist() == pytest.approx([-19.5, -10, -3, -1, -0.1, 0, 0.1, 1, 3, 10, 19.5])
    assert (q * 1e15).tolist() == pytest.approx([-15, -80, -61, -40, -4, 0, 4, 40, 69, 85, 14])
    assert seam == pytest.approx(1e-15)                       # |-60 - -61| and |70 - 69|
    assert merged[0.9][0].tolist() == fine[0.9][0].tolist()   # a fine table alone stays as it was
    # the seam's charges 12 fC apart: the fine cycles are not independent
    bad = {0.3: (steady[0.3][0], steady[0.3][1] + np.array([0, 0, -11, 0, 0, 0]) * 1e-15)}
    with pytest.raises(ValueError, match="seam"):
        blocks.merge_tables(fine, bad)
    # the steady table's innermost offset missing from the fine one, or one sign only
    with pytest.raises(ValueError):
        blocks.merge_tables({0.3: (fine[0.3][0][1:], fine[0.3][1][1:])}, steady)
    with pytest.raises(ValueError):
        blocks.merge_tables(fine, {0.3: (steady[0.3][0][3:], steady[0.3][1][3:])})
    with pytest.raises(ValueError):
        blocks.merge_tables(fine, {0.6: steady[0.3]})          # no fine table at 0.6 V


def test_sign_span_stops_before_the_nearest_wrong_sign_in_both_orders():
    d = np.array([-19, -10, -5, -3, -1, 0, 1, 3, 5, 10, 19]) * 1e-9
    right = np.array([-20, -80, -70, -60, -35, 0, 35, 60, 70, 80, 20]) * 1e-15
    assert blocks.sign_span({0.9: (d, right)}) == pytest.approx(19e-9)
    # a detector that loses its down state: positive charge from 5 ns of FB lead on: right to 3 ns
    lost = right.copy()
    lost[:3] = np.array([20, 80, 18]) * 1e-15
    assert blocks.sign_span({0.9: (d, lost)}) == pytest.approx(3e-9)
    # on the up side at +10 ns in another table: the nearer one, 5 ns, sets it, whichever comes first
    up = right.copy()
    up[9] = -1e-15
    assert blocks.sign_span({0.3: (d, lost), 1.5: (d, up)}) == pytest.approx(3e-9)
    assert blocks.sign_span({1.5: (d, up), 0.3: (d, lost)}) == pytest.approx(3e-9)
    assert blocks.sign_span({1.5: (d, up)}) == pytest.approx(5e-9)
    # the other pairing at -19 ns only (a detector that loses FB just after a reset): right to 10 ns
    edge = right.copy()
    edge[0] = 27e-15
    assert blocks.sign_span({0.9: (d, edge)}) == pytest.approx(10e-9)
    # wrong at the first point past 0.5 ns: the span is 0.5 ns; a zero charge is no sign
    first = right.copy()
    first[6] = 0.0
    assert blocks.sign_span({0.9: (d, first)}) == pytest.approx(0.5e-9)
    with pytest.raises(ValueError):
        blocks.sign_span({0.9: (np.array([-1e-10, 1e-10]), np.array([-1e-15, 1e-15]))})


def test_whole_period_offsets():
    assert len(blocks.WIDE) == 32 and blocks.STEADY_CYCLES == 2
    assert min(blocks.WIDE) == pytest.approx(-18e-9) and max(blocks.WIDE) == pytest.approx(18e-9)
    assert sorted(round(abs(x) * 1e9) for x in blocks.WIDE)[::2] == list(range(3, 19))   # 1 ns steps
    assert min(abs(x) for x in blocks.WIDE) == pytest.approx(3e-9)       # the seam with OFFSETS
    assert max(abs(x) for x in blocks.OFFSETS) == pytest.approx(3e-9)


def test_fb_high_times_known_answer():
    t = np.linspace(0, 100e-9, 100001)
    fb = np.zeros_like(t)
    for k in range(5):                          # 1.05 ns pulses every 20 ns from 10.3 ns
        fb[(t >= 10.3e-9 + 20e-9 * k) & (t < 11.35e-9 + 20e-9 * k)] = 1.8
    h = blocks.fb_high_times(t, fb, 0.9)
    assert len(h) == 5 and np.allclose(h, 1.05e-9, atol=2e-12)      # not 18.95 ns, the low time
    assert len(blocks.fb_high_times(t, fb, 0.9, t_from=40e-9)) == 3
    env = {"vdd": 1.8}
    assert blocks.fb_high_time(env, [(t, fb, fb)]) == pytest.approx(1.05e-9, abs=2e-12)
    with pytest.raises(ValueError):
        blocks.fb_high_time(env, [(t, np.zeros_like(t), np.zeros_like(t))])   # no pulse
    square = ((t // 10e-9) % 2) * 1.8            # a 50 % square: 10 ns high, not a pulse
    with pytest.raises(ValueError):
        blocks.fb_high_time(env, [(t, square, square)])


def test_write_pump_params(tmp_path):
    path = tmp_path / "pump.txt"
    blocks.write_pump_params(path, ["a comment"], 50e6, 1.8,
                             {0.9: ([-1e-9, 1e-9], [-3e-14, 3e-14]), 0.3: ([0, 1e-9], [0, 1e-14])})
    lines = path.read_text().splitlines()
    assert lines == ["# a comment", "fref 50000000", "vdd 1.8", "cp_q 0.3 2 0 0 1e-09 1e-14",
                     "cp_q 0.9 2 -1e-09 -3e-14 1e-09 3e-14"]
    for bad in ({}, {0.9: ([1e-9, -1e-9], [0, 0])}, {0.9: ([0, 1e-9], [0, float("nan")])}):
        with pytest.raises(ValueError):
            blocks.write_pump_params(path, [], 50e6, 1.8, bad)


def test_filter_deck_loads_vctrl_with_an_idle_pfdcp():
    env = {"header": "h.spice", "netlist": str(STUB), "vdd": 1.8}
    ac, tran = blocks.filter_deck(env, 0.9, 1.5e-6, 8.5e-6)
    deck = ac + tran
    lines = deck.splitlines()
    # two decks that share no instance: the ac part's cells in the first, the preset's in the second
    assert "Xlpfa" in ac and "Xvcoa" in ac and "Xlpfb" not in ac and "Xbias" not in ac
    assert "Xlpfb" in tran and "Xbias" in tran and "Xlpfa" not in tran and "Xvcoa" not in tran
    assert "tran 1n 8.500000e-06 0 4n" in tran and "tran" not in ac.split(".control")[1]
    # one idle pll_pfdcp on each filter: REF and FB at ground, EN held low (both flops reset
    # whatever the keeper held at DC), its VCTRL the filter's
    assert [ln for ln in lines if ln.endswith("pll_pfdcp")] == ["Xpfdcpa 0 0 enp vca vdd 0 pll_pfdcp",
                                                                 "Xpfdcpb 0 0 enp vcb2 vdd 0 pll_pfdcp"]
    assert [ln for ln in lines if ln.startswith("VENP ")] == ["VENP enp 0 0"] * 2
    assert "pll_cp" not in deck and "pll_pfd " not in deck
    assert "Xlpfa vca prea vprea ta2 ta1 ta0 0 pll_lpf" in lines
    assert "Xlpfb vcb2 preb vpreb tb2 tb1 tb0 0 pll_lpf" in lines
    assert "Cwa vca 0 10f" in lines and "Cwb vcb2 0 10f" in lines
    # pll_bias's preset step tied low without t_step; with it, a rise after PRE's, and with t_fall
    # its fall
    assert "Xbias enb vpreb vbnb pstepb vdd 0 pll_bias" in lines and "VPSB pstepb 0 0" in lines
    _, stepped = blocks.filter_deck(env, 0.9, 1.5e-6, 12.5e-6, 8.5e-6)
    assert "VPSB pstepb 0 pwl(0 0 8.500000e-06 0 8.500150e-06 1.8)" in stepped.splitlines()
    assert "tran 1n 1.250000e-05 0 4n" in stepped
    for bad in (1e-6, 12.5e-6, 13e-6):           # before PRE, at or after the end
        with pytest.raises(ValueError):
            blocks.filter_deck(env, 0.9, 1.5e-6, 12.5e-6, bad)
    _, both = blocks.filter_deck(env, 0.9, 1.5e-6, 16.5e-6, 8.5e-6, 12.5e-6)
    assert ("VPSB pstepb 0 pwl(0 0 8.500000e-06 0 8.500150e-06 1.8 1.250000e-05 1.8 "
            "1.250015e-05 0)") in both.splitlines()
    for bad in (8.5e-6, 8.5001e-6, 16.5e-6, 17e-6):   # at or within the rise, at or after the end
        with pytest.raises(ValueError):
            blocks.filter_deck(env, 0.9, 1.5e-6, 16.5e-6, 8.5e-6, bad)
    with pytest.raises(ValueError):                  # a fall with no rise
        blocks.filter_deck(env, 0.9, 1.5e-6, 16.5e-6, None, 12.5e-6)
    # one ac a trim code, its trim lines the code's complement: code 6 is TN = 0 0 1
    acs = [ln for ln in lines if ln.startswith("wrdata lpf_ac_t")]
    assert acs == [f"wrdata lpf_ac_t{k}.txt zr zi" for k in range(8)]
    k6 = lines.index("wrdata lpf_ac_t6.txt zr zi")
    assert lines[k6 - 6:k6 - 2] == ["alter vta2 dc = 0", "alter vta1 dc = 0", "alter vta0 dc = 1.8",
                                    "ac dec 10 10000 1e+08"]
    # the preset's filter at the reset trim, code 0 (every unit in): TN = 1 1 1
    assert ["VTB2 tb2 0 1.8", "VTB1 tb1 0 1.8", "VTB0 tb0 0 1.8"] == \
        [ln for ln in lines if ln.startswith("VTB")]


def test_trim_lines_are_the_complement_of_the_code():
    assert blocks.trim_lines(0) == (1, 1, 1)
    assert blocks.trim_lines(7) == (0, 0, 0)
    assert blocks.trim_lines(4) == (0, 1, 1)      # TN2 low: bit 2 in
    assert blocks.trim_lines(1) == (1, 1, 0)      # TN0 low: bit 0 in
    for bad in (-1, 8, 2.0, True, "3"):
        with pytest.raises(ValueError):
            blocks.trim_lines(bad)


def test_gain_at_interpolates_and_clamps():
    g = {0.3: 30e-6, 0.9: 40e-6, 1.5: 34e-6}
    assert blocks.gain_at(g, 0.6) == pytest.approx(35e-6)
    assert blocks.gain_at(g, 0.1) == pytest.approx(30e-6)
    assert blocks.gain_at(g, 1.8) == pytest.approx(34e-6)
    with pytest.raises(ValueError):
        blocks.gain_at({}, 0.5)


# ------------------------------------------------------------------ filter and preset

def filt_z(f, r, c1, c2):
    w = 2 * math.pi * np.asarray(f)
    return 1 / (1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1))


def test_fit_filter_known_answer():
    f = np.logspace(3, 8, 51)
    r, c1, c2, err = blocks.fit_filter(f, filt_z(f, 26.7e3, 11.8e-12, 1.02e-12))
    assert r == pytest.approx(26.7e3, rel=1e-4)
    assert c1 == pytest.approx(11.8e-12, rel=1e-4)
    assert c2 == pytest.approx(1.02e-12, rel=1e-4)
    assert err < 1e-4
    r2, c12, _, _ = blocks.fit_filter(f, filt_z(f, 26.7e3, 23.6e-12, 1.02e-12))
    assert c12 == pytest.approx(23.6e-12, rel=1e-4)


def test_fit_filter_garbled_raises():
    f = np.logspace(3, 8, 51)
    z = filt_z(f, 26.7e3, 11.8e-12, 1.02e-12)
    z[5] = np.nan
    with pytest.raises(ValueError):
        blocks.fit_filter(f, z)
    with pytest.raises(ValueError):
        blocks.fit_filter(f[:5], z[:5])
    with pytest.raises(ValueError):            # an inductor is not this filter
        blocks.fit_filter(f, 1j * 2 * math.pi * f * 1e-9)


def test_preset_fit_known_answer():
    r, c1, c2 = 26.7e3, 11.8e-12, 1.0e-12
    t = np.linspace(0, 6e-6, 400)
    v = blocks.rc_response(t, 0.4, 0.05, 0.889, 85e3, r, c1, c2)
    assert v[0] == pytest.approx(0.4)
    assert v[-1] == pytest.approx(0.889, abs=0.01)
    r_pre, misfit = blocks.fit_preset(t, v, 0.05, 0.889, r, c1, c2)
    assert r_pre == pytest.approx(85e3, rel=1e-3) and misfit < 1e-3
    v2 = blocks.rc_response(t, 0.4, 0.05, 0.889, 170e3, r, c1, c2)
    assert blocks.fit_preset(t, v2, 0.05, 0.889, r, c1, c2)[0] == pytest.approx(170e3, rel=1e-3)
    with pytest.raises(ValueError):            # moving away from VPRE is no RC charge
        blocks.fit_preset(t, 0.4 - 0.2 * t / t[-1], 0.05, 0.889, r, c1, c2)
    with pytest.raises(ValueError):
        blocks.fit_preset(t, np.full_like(t, 0.889), 0.889, 0.889, r, c1, c2)


def test_rise_tau_known_answer():
    t = np.linspace(0, 2e-6, 4001)
    ten = 10e-9
    v = np.where(t < ten, 0.0, 0.889 * (1 - np.exp(-(t - ten) / 73e-9)))
    final, tau = blocks.rise_tau(t, v, ten)
    assert final == pytest.approx(0.889, rel=1e-6)
    assert tau == pytest.approx(73e-9, rel=1e-3)
    with pytest.raises(ValueError):            # falling
        blocks.rise_tau(t, 0.889 - v, ten)
    with pytest.raises(ValueError):            # not settled: tau 1 us in a 2 us record
        blocks.rise_tau(t, np.where(t < ten, 0.0, 0.889 * (1 - np.exp(-(t - ten) / 1e-6))), ten)


def test_step_level_known_answer():
    t = np.linspace(8e-6, 12e-6, 4001)
    ts = 8.5e-6
    # PSTEP rises: VPRE falls from 0.892 to VPRE_LO 0.599 (the default sign, -1)
    v = np.where(t < ts, 0.892, 0.599 + 0.293 * np.exp(-(t - ts) / 150e-9))
    assert blocks.step_level(t, v, ts) == pytest.approx(0.599, abs=1e-6)
    # PSTEP falls: VPRE back up to 0.892 (sign +1)
    up = 1.491 - v
    assert blocks.step_level(t, up, ts, sign=+1) == pytest.approx(0.892, abs=1e-6)
    # a step of a sixth of the supply still counts; a flat record (the step did not act), a move
    # the other way, a record not settled (tau 2 us in 3.5 us), NaN, a step outside the record all
    # fail, in either direction
    for bad_v, bad_t, sign in ((np.full_like(t, 0.892), ts, -1), (up, ts, -1), (v, ts, +1),
                               (np.full_like(t, 0.892), ts, +1),
                               (np.where(t < ts, 0.892, 0.599 + 0.293 * np.exp(-(t - ts) / 2e-6)), ts, -1),
                               (np.where(t > 11e-6, np.nan, v), ts, -1), (v, 7e-6, -1), (v, 12e-6, -1)):
        with pytest.raises(ValueError):
            blocks.step_level(t, bad_v, bad_t, sign=sign)
    with pytest.raises(ValueError):
        blocks.step_level(t[:3], v[:3], ts)
    for bad_sign in (0, 2, -2, "down"):
        with pytest.raises(ValueError):
            blocks.step_level(t, v, ts, sign=bad_sign)


def test_mean_error_known_answer():
    t = np.linspace(0, 4e-6, 4001)
    # VCTRL 10 mV above the level throughout, then an exponential: 0.1 V e^(-t / 0.2 us) above it
    assert blocks.mean_error(t, np.full_like(t, 0.61), 0.60, 0.48e-6, 3.04e-6) == \
        pytest.approx(0.01, rel=1e-9)
    v = 0.60 + 0.1 * np.exp(-t / 0.2e-6)
    want = 0.1 * 0.2e-6 * (np.exp(-0.48 / 0.2) - np.exp(-3.04 / 0.2)) / 2.56e-6
    assert blocks.mean_error(t, v, 0.60, 0.48e-6, 3.04e-6) == pytest.approx(want, rel=1e-4)
    # below the level: negative, by as much
    assert blocks.mean_error(t, 1.20 - v, 0.60, 0.48e-6, 3.04e-6) == pytest.approx(-want, rel=1e-4)
    for t0, t1 in ((3.04e-6, 0.48e-6), (0.48e-6, 5e-6), (-1e-9, 1e-6)):
        with pytest.raises(ValueError):
            blocks.mean_error(t, v, 0.60, t0, t1)
    with pytest.raises(ValueError):
        blocks.mean_error(t, np.where(t > 1e-6, np.nan, v), 0.60, 0.48e-6, 3.04e-6)
    with pytest.raises(ValueError):
        blocks.mean_error(t, v, float("nan"), 0.48e-6, 3.04e-6)


# the preset transient's synthetic record: VPRE 0.892 V, VPRE_LO 0.599 V; VCTRL 30 mV above VPRE_LO
# after PSTEP rises (tau 0.3 us) and 15 mV under VPRE after it falls (tau 0.25 us)
SYN = {"vpre": 0.892, "lo": 0.599, "a": 0.030, "tau_a": 0.3e-6, "b": 0.015, "tau_b": 0.25e-6,
       "r_pre": 5e3}


def _window_mean(amp, tau):
    """amp e^(-t / tau) averaged over the gain count's window, 24 to 152 reference cycles."""
    a, b = 24 * blocks.PERIOD, 152 * blocks.PERIOD
    return amp * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)


def _fake_preset_runs(monkeypatch, back=None, lo=None):
    """spicerun.run replaced by a writer of the filter's ac files (LPF's R, C1, C2 at each code) and
    of the preset's transient (SYN; VPRE back at `back` after PSTEP falls, at `lo` with PSTEP high)."""
    back = SYN["vpre"] if back is None else back
    lo = SYN["lo"] if lo is None else lo

    def fake(env, name, deck):
        d = env["dir"]
        if "ac dec" in deck:
            f = np.logspace(4, 8, 41)
            w = 2 * math.pi * f
            for code, (r, c1, c2) in LPF.items():
                z = 1 / (1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1))
                np.savetxt(d / f"lpf_ac_t{code}.txt", np.column_stack([f, z.real, z.imag]),
                           header="frequency zr zi", comments="")
            return
        t_pre, t_step = 1.5e-6, 8.5e-6
        t_fall, t_stop = t_step + blocks.T_STEP_REC, t_step + 2 * blocks.T_STEP_REC
        assert f"{t_fall:.6e}" in deck and f"tran 1n {t_stop:.6e}" in deck
        t = np.arange(0, t_stop + 0.5e-9, 1e-9)
        t0 = blocks.T_EN_BIAS + blocks.EDGE / 2
        vp = np.where(t < t0, 0.0, SYN["vpre"] * (1 - np.exp(-(t - t0) / 70e-9)))
        vp = np.where(t < t_step, vp, lo + (SYN["vpre"] - lo) * np.exp(-(t - t_step) / 100e-9))
        vp = np.where(t < t_fall, vp, back + (lo - back) * np.exp(-(t - t_fall) / 100e-9))
        r, c1, c2 = LPF[blocks.TRIM_PRESET]
        ts = t_pre + blocks.PRESET_SKIP
        vc = np.where(t < ts, 0.0, blocks.rc_response(np.maximum(t - ts, 0), 0.0, 0.0, SYN["vpre"],
                                                      SYN["r_pre"], r, c1, c2))
        vc = np.where(t < t_step, vc, lo + SYN["a"] * np.exp(-(t - t_step) / SYN["tau_a"]))
        vc = np.where(t < t_fall, vc, back - SYN["b"] * np.exp(-(t - t_fall) / SYN["tau_b"]))
        np.savetxt(d / "lpf_tran.txt", np.column_stack([t, vp, vc, vc]),
                   header="time v(vpreb) v(vcb2) v(xlpfb.nz)", comments="")

    monkeypatch.setattr(spicerun, "run", fake)


def test_filter_and_preset_known_answer(tmp_path, monkeypatch):
    _fake_preset_runs(monkeypatch)
    env = {"header": "h.spice", "netlist": str(STUB), "vdd": 1.8, "dir": tmp_path}
    pre = blocks.filter_and_preset(env, "lpf")
    assert pre["vpre"] == pytest.approx(SYN["vpre"], abs=1e-6)
    assert pre["tau_vpre"] == pytest.approx(70e-9, rel=2e-2)
    assert pre["r_pre"] == pytest.approx(SYN["r_pre"], rel=1e-2)
    for code, (r, c1, c2) in LPF.items():
        assert pre["lpf"][code] == pytest.approx((r, c1, c2), rel=1e-4)
    assert pre["vpre_lo"] == pytest.approx(SYN["lo"], abs=1e-6)
    # above VPRE_LO after the rise (positive), under VPRE after the fall (negative)
    assert pre["vctrl_lo_lag"] == pytest.approx(_window_mean(SYN["a"], SYN["tau_a"]), rel=1e-3)
    assert pre["vctrl_back_lag"] == pytest.approx(-_window_mean(SYN["b"], SYN["tau_b"]), rel=1e-3)
    assert pre["vctrl_lo_lag"] > 0 > pre["vctrl_back_lag"]
    assert "vpre_hi" not in pre and "vctrl_hi_lag" not in pre


def test_filter_and_preset_failing_inputs(tmp_path, monkeypatch):
    env = {"header": "h.spice", "netlist": str(STUB), "vdd": 1.8, "dir": tmp_path}
    # VPRE not back within 1 mV of vpre after PSTEP falls (1.5 mV under it)
    _fake_preset_runs(monkeypatch, back=SYN["vpre"] - 1.5e-3)
    with pytest.raises(ValueError, match="not back"):
        blocks.filter_and_preset(env, "lpf")
    # the step upward (the old VPRE_HI) or no step at all: PSTEP high must take VPRE down
    for lo in (SYN["vpre"] + 0.3, SYN["vpre"]):
        _fake_preset_runs(monkeypatch, lo=lo)
        with pytest.raises(ValueError, match="step_level"):
            blocks.filter_and_preset(env, "lpf")
    # a missing transient record
    _fake_preset_runs(monkeypatch)
    monkeypatch.setattr(spicerun, "run", lambda env, name, deck: None)
    (tmp_path / "lpf_tran.txt").unlink(missing_ok=True)
    with pytest.raises(ValueError):
        blocks.filter_and_preset(env, "lpf")


# ------------------------------------------------------------------ parameter file

LPF = {k: (10e3 + 4e3 * k, 35e-12, 0.45e-12) for k in range(8)}


def params_ok(tmp_path):
    scal = {"fref": 5e7, "vdd": 1.8, "vpre": 0.889, "vpre_lo": 0.589, "r_pre": 8e4, "tau_vpre": 7e-8,
            "vco_start": 3e-10, "div_delay": 1.7e-10, "restart_setup": 3.5e-10}
    vco = {5: ([0.3, 0.9, 1.5], [1.1e9, 1.3e9, 1.6e9]), 31: ([0.3, 1.5], [5e8, 7e8])}
    cp = {0.9: ([-1e-9, 0.0, 1e-9], [-4e-14, 1e-15, 3e-14])}
    path = tmp_path / "p.txt"
    blocks.write_params(path, ["test"], scal, vco, cp, LPF)
    return path, scal


def test_params_round_trip(tmp_path):
    path, scal = params_ok(tmp_path)
    text = path.read_text()
    assert text.startswith("# test\n")
    assert "lpf_rc 3 22000 3.5e-11 4.5e-13" in text.splitlines()
    # vpre_lo on the line after vpre
    lines = text.splitlines()
    assert lines[lines.index("vpre 0.889") + 1] == "vpre_lo 0.589"
    s, vco, cp, lpf, dtc = blocks.read_params(text)
    assert dtc is None                                    # a file without the DTC
    assert s == pytest.approx(scal)
    assert list(vco) == [5, 31] and vco[5][1][2] == pytest.approx(1.6e9)
    assert cp[0.9][1][0] == pytest.approx(-4e-14)
    assert sorted(lpf) == list(range(8))
    assert lpf[0] == pytest.approx((10e3, 35e-12, 0.45e-12)) and lpf[7][0] == pytest.approx(38e3)


def test_params_bad_input(tmp_path):
    path, scal = params_ok(tmp_path)
    text = path.read_text()
    for bad in (text + "bogus 1\n",                          # unknown key
                text.replace("vpre 0.889\n", ""),             # missing key
                text.replace("vpre_lo 0.589\n", ""),          # missing key (the preset step's)
                text.replace("vpre_lo 0.589", "vpre_lo 0.989"),  # the step not down
                text.replace("vpre_lo 0.589", "vpre_lo -0.1"),   # the step below ground
                text + "vpre 0.9\n",                          # repeated key
                text.replace("r_pre 80000", "r_pre 8e4x"),    # garbled number
                text.replace("vco_f 31 2", "vco_f 31 3"),     # wrong count
                text.replace("cp_q 0.9 3 -1e-09", "cp_q 0.9 3 2e-09"),   # not rising
                text.replace("lpf_rc 5 30000 3.5e-11 4.5e-13\n", ""),     # a trim code missing
                text + "lpf_rc 5 30000 3.5e-11 4.5e-13\n",                # a trim code twice
                text.replace("lpf_rc 5 30000", "lpf_rc 8 30000"),         # code out of range
                text.replace("lpf_rc 5 30000", "lpf_rc 5 -30000"),        # not positive
                text.replace("lpf_rc 5 30000 3.5e-11", "lpf_rc 5 30000"),  # a field missing
                text + "lpf_r 18000\n",                      # the untrimmed key, no longer read
                text + "vpre_lo 0.6\n",                       # vpre_lo twice
                text.replace("vpre_lo 0.589", "vpre_lo 0.5x"),  # garbled
                text.replace("vpre_lo 0.589", "vpre_lo")):      # no value
        with pytest.raises(ValueError):
            blocks.read_params(bad)
    with pytest.raises(ValueError):
        blocks.write_params(tmp_path / "q.txt", [], {k: v for k, v in scal.items() if k != "vdd"},
                            {1: ([0.3], [1e9])}, {0.9: ([0, 1e-9], [0, 1e-15])}, LPF)
    with pytest.raises(ValueError):
        blocks.write_params(tmp_path / "q.txt", [], scal, {40: ([0.3], [1e9])},
                            {0.9: ([0, 1e-9], [0, 1e-15])}, LPF)
    # a writer must give vpre_lo, below vpre and above 0
    for bad in ({k: v for k, v in scal.items() if k != "vpre_lo"}, dict(scal, vpre_lo=0.889),
                dict(scal, vpre_lo=1.1), dict(scal, vpre_lo=0.0), dict(scal, vpre_lo=float("nan"))):
        with pytest.raises(ValueError):
            blocks.write_params(tmp_path / "q.txt", [], bad, {1: ([0.3], [1e9])},
                                {0.9: ([0, 1e-9], [0, 1e-15])}, LPF)
    with pytest.raises(ValueError):                           # a code without its filter
        blocks.write_params(tmp_path / "q.txt", [], scal, {1: ([0.3], [1e9])},
                            {0.9: ([0, 1e-9], [0, 1e-15])}, {k: LPF[k] for k in range(7)})


# the DTC's records (fractional-N mode): 128 delays rising with the code, and the sampler's offset
DTC = [0.45e-9 + 21.3e-12 * k for k in range(128)]


def params_dtc(tmp_path, delays=DTC, why=None):
    _, scal = params_ok(tmp_path)
    scal = dict(scal, dtc_early_offset=-12e-12)
    path = tmp_path / "pd.txt"
    blocks.write_params(path, ["test"], scal, {5: ([0.3, 1.5], [1.1e9, 1.6e9])},
                        {0.9: ([-1e-9, 0.0, 1e-9], [-4e-14, 1e-15, 3e-14])}, LPF,
                        dtc_delay=delays, dtc_why=why)
    return path, scal


def test_params_dtc_round_trip(tmp_path):
    path, scal = params_dtc(tmp_path)
    text = path.read_text()
    lines = text.splitlines()
    assert "dtc_early_offset -1.2e-11" in lines
    assert "dtc_delay 0 4.5e-10" in lines and "dtc_delay 127 3.1551e-09" in lines
    assert sum(ln.startswith("dtc_delay ") for ln in lines) == 128
    s, _, _, _, dtc = blocks.read_params(text, require_dtc=True)
    assert s["dtc_early_offset"] == pytest.approx(-12e-12)
    assert dtc.shape == (128,) and dtc[0] == pytest.approx(0.45e-9)
    assert dtc[127] - dtc[0] == pytest.approx(127 * 21.3e-12)
    # a file without the DTC reads where it need not have it, and fails where it must
    plain = params_ok(tmp_path)[0].read_text()
    assert blocks.read_params(plain)[4] is None
    with pytest.raises(ValueError, match="dtc_early_offset"):
        blocks.read_params(plain, require_dtc=True)


def swap_line(text, start, line):
    """text with its line that starts with start replaced by line (exactly one such line)."""
    lines = text.splitlines()
    hits = [i for i, ln in enumerate(lines) if ln.startswith(start)]
    assert len(hits) == 1
    lines[hits[0]] = line
    return "\n".join(lines) + "\n"


def test_params_dtc_bad(tmp_path):
    path, scal = params_dtc(tmp_path)
    text = path.read_text()
    for bad in (text.replace("dtc_delay 64 ", "dtc_delay 200 "),           # code out of range
                text.replace("dtc_delay 64 ", "dtc_delay 63 "),            # repeated, 64 missing
                "\n".join(ln for ln in text.splitlines() if not ln.startswith("dtc_delay 127")),
                text.replace("dtc_early_offset -1.2e-11\n", ""),           # the offset missing
                "\n".join(ln for ln in text.splitlines() if not ln.startswith("dtc_delay")),
                swap_line(text, "dtc_delay 5 ", "dtc_delay 5 5e-10x"),      # garbled
                swap_line(text, "dtc_delay 5 ", "dtc_delay 5 nan"),         # not finite
                swap_line(text, "dtc_delay 5 ", "dtc_delay 5 -1e-10"),      # not positive
                swap_line(text, "dtc_delay 70 ", "dtc_delay 70 1e-10"),     # falls, no reason
                swap_line(text, "dtc_delay 7 ", "dtc_delay 7 1e-10 2e-10")):  # a field too many
        with pytest.raises(ValueError):
            blocks.read_params(bad)
    # the writer: 128 finite rising delays, the offset with the table and not without it
    for delays in (DTC[:127], DTC + [4e-9], DTC[:5] + [float("nan")] + DTC[6:],
                   DTC[:5] + [0.0] + DTC[6:], DTC[:64] + [DTC[62]] + DTC[65:]):
        with pytest.raises(ValueError):
            params_dtc(tmp_path, delays)
    _, plain = params_ok(tmp_path)
    with pytest.raises(ValueError, match="dtc_early_offset"):
        blocks.write_params(tmp_path / "q.txt", [], plain, {1: ([0.3], [1e9])},
                            {0.9: ([0, 1e-9], [0, 1e-15])}, LPF, dtc_delay=DTC)
    with pytest.raises(ValueError, match="unknown"):
        blocks.write_params(tmp_path / "q.txt", [], dict(plain, dtc_early_offset=0.0),
                            {1: ([0.3], [1e9])}, {0.9: ([0, 1e-9], [0, 1e-15])}, LPF)


def test_params_dtc_fall_with_its_reason(tmp_path):
    delays = DTC[:64] + [DTC[63] - 3e-12] + DTC[65:]          # a step down at the carry to 64
    with pytest.raises(ValueError, match="64"):
        params_dtc(tmp_path, delays)
    path, _ = params_dtc(tmp_path, delays, why="measured so at the corner (the major carry)")
    text = path.read_text()
    assert "# dtc_delay does not rise at code(s) 64: measured so at the corner" in text
    dtc = blocks.read_params(text, require_dtc=True)[4]
    assert dtc[64] < dtc[63]
    # the same table without the writer's comment fails
    with pytest.raises(ValueError, match="does not rise"):
        blocks.read_params("\n".join(ln for ln in text.splitlines()
                                      if not ln.startswith("# dtc_delay")))


# ------------------------------------------------------------------ model outputs

def test_parse_step():
    text = "# header\n0 1e-9 3e-9 2e-9\n1 2.1e-8 2.25e-8 1.5e-9\n"
    k, tr, tf, e = blocks.parse_step(text)
    assert list(k) == [0, 1] and e[1] == pytest.approx(1.5e-9)
    for bad in ("", "0 1e-9 3e-9\n", "0 1e-9 3e-9 2e-9\n2 2e-8 2e-8 0\n",
                "0 1e-9 3e-9 -2e-9\n", "0 1e-9 x 2e-9\n"):
        with pytest.raises(ValueError):
            blocks.parse_step(bad)


def test_parse_coldstart():
    good = ("lock_time_s 1.2e-5\nband 14\ntrim 5\ndcnt 9\necnt -6\nbias_wait_s 1e-6\n"
            "search_s 6e-6\nsettle_s 5e-6\nlocked 1\nvctrl_v 0.85\n")
    d = blocks.parse_coldstart(good)
    assert d["lock_time_s"] == pytest.approx(1.2e-5) and d["band"] == 14 and d["trim"] == 5
    assert d["dcnt"] == 9 and d["ecnt"] == -6                # the gain step's counts, signed
    for bad in (good.replace("band 14\n", ""), good + "band 3\n", good.replace("0.85", "abc"),
                good.replace("ecnt -6\n", ""), good.replace("dcnt 9", "dcnt 9x"),
                good + "extra 1\n", good.replace("band 14", "band inf"),
                good.replace("trim 5\n", ""), good.replace("trim 5", "trim inf")):
        with pytest.raises(ValueError):
            blocks.parse_coldstart(bad)
    # no lock point in the run: tb_coldstart writes inf for the lock and settle times only
    d = blocks.parse_coldstart(good.replace("lock_time_s 1.2e-5", "lock_time_s inf")
                               .replace("settle_s 5e-6", "settle_s inf"))
    assert d["lock_time_s"] == float("inf") and d["settle_s"] == float("inf")


def test_check_model_output():
    blocks.check_model_output("x\nMODEL_DONE\n", 0)
    # soft runs return the assertion lines, and still need MODEL_DONE and exit 0
    assert blocks.check_model_output("MODEL_ERROR a\nMODEL_ERROR b\nMODEL_DONE\n", 0, soft=True) == \
        ["MODEL_ERROR a", "MODEL_ERROR b"]
    for text, rc in (("MODEL_ERROR a\n", 0), ("MODEL_DONE\n", 1)):
        with pytest.raises(spicerun.BenchError):
            blocks.check_model_output(text, rc, soft=True)
    for text, rc in (("x\n", 0), ("MODEL_DONE\n", 1), ("MODEL_ERROR vco band 40\nMODEL_DONE\n", 0)):
        with pytest.raises(spicerun.BenchError):
            blocks.check_model_output(text, rc)


def test_model_error_pct_both_orders():
    tr = np.linspace(2e-9, 0, 50)
    mo = tr.copy()
    mo[10] += 0.2e-9
    assert blocks.model_error_pct(mo, tr, 2e-9) == pytest.approx(10.0)
    assert blocks.model_error_pct(tr, mo, 2e-9) == pytest.approx(10.0)
    assert blocks.model_error_pct(mo, tr, -2e-9) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        blocks.model_error_pct(mo[:5], tr[:5], 2e-9)
    with pytest.raises(ValueError):
        blocks.model_error_pct(mo, tr, 0.0)


def test_front_divider(tmp_path, monkeypatch):
    """The hold cell, X1 and the FB inverters of pll_div, X2..X4 as their load; an unexpected
    pll_div fails."""
    text = blocks.front_divider({"dir": tmp_path}).read_text()
    body = [l for l in text.splitlines() if l and not l.startswith("*")]
    assert body[0].startswith(".subckt pll_div_front CKIN P4 P3 P2 P1 P0 FB HOLD EN DEN VDD VSS")
    assert body[-1] == ".ends pll_div_front"
    assert "Xhold CKIN FB HOLD EN ck0 DEN VDD VSS pll_divhold" in body
    assert "X1 ck0 VDD P0 ck1 mod1 VDD VSS pll_div23" in body
    assert f"Cl_ck1 ck1 VSS {blocks.C_CK1}" in body
    assert not any(l.split()[0] in ("X2", "X3", "X4") for l in body)
    nodes = {w for l in body[1:-1] for w in l.split()[1:]}
    assert not nodes & {"ck2", "ck3", "ck4", "mod2", "mod3", "mod4", "m4b", "min3", "ck3n", "ck3g"}
    assert sum(1 for l in body if "fet_01v8" in l) == 4           # the FB inverters
    fake = tmp_path / "analog"
    fake.mkdir()
    monkeypatch.setattr(blocks.tuning, "ROOT", tmp_path)
    for bad in (".subckt pll_div CKIN P3 P2 P1 P0 FB VDD VSS\n"      # X1 alone, no hold cell
                "X1 CKIN mod2 P0 ck1 mod1 VDD VSS pll_div23\n.ends pll_div\n",
                ".subckt pll_div CKIN P4 P3 P2 P1 P0 FB HOLD EN DEN VDD VSS\n"   # no X2..X4
                "Xhold CKIN FB HOLD EN ck0 DEN VDD VSS pll_divhold\n"
                "X1 ck0 mod2 P0 ck1 mod1 VDD VSS pll_div23\n.ends pll_div\n"):
        (fake / "pll_div.spice").write_text(bad)
        with pytest.raises(blocks.BenchError):
            blocks.front_divider({"dir": tmp_path})