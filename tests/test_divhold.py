"""divhold bench: its sources, decks and measurements on waveforms with known answers, swapped
edges, and missing or garbled input (which must raise).

Run from the project root:  python3 -m pytest -q tests/test_divhold.py
"""

import math
import os
import pathlib
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import divhold as dh  # noqa: E402
import spicerun  # noqa: E402

VDD = 1.8


def evaluate(expr, times):
    """An ngspice B-source formula of `time` evaluated in Python (sin, max, min, floor)."""
    out = []
    for x in times:
        out.append(eval(expr, {"__builtins__": {}}, {"time": x, "sin": math.sin, "max": max,
                                                     "min": min, "floor": math.floor}))
    return np.array(out)


def wave(t, rises, falls, edge=40e-12, v=VDD):
    """A 0..v signal with linear edges of `edge` (0 to 100 %) centred on the given mid-swing
    times; rises and falls must alternate, a rise first."""
    y = np.zeros_like(t)
    for r, f in zip(rises, list(falls) + [np.inf] * (len(rises) - len(falls))):
        up = np.clip((t - (r - edge / 2)) / edge, 0, 1)
        down = np.clip((t - (f - edge / 2)) / edge, 0, 1) if np.isfinite(f) else 0 * t
        y += v * (up - down)
    return y


# ---------------------------------------------------------------------------------------- sources

def test_clock_expression_edges_at_mid_swing_and_rails():
    expr = dh.clock_expression(VDD, 5e-9)
    t = np.array([0.0, 4.9e-9, 5e-9, 10e-9, 15e-9, 20e-9, 25e-9, 25.2e-9])
    v = evaluate(expr, t)
    assert v[0] == pytest.approx(0, abs=1e-12) and v[1] == pytest.approx(0, abs=1e-12)
    assert v[2] == pytest.approx(VDD / 2, rel=1e-6) and v[4] == pytest.approx(VDD / 2, rel=1e-6)
    assert v[3] == pytest.approx(VDD) and v[5] == pytest.approx(0, abs=1e-9)
    assert v[6] == pytest.approx(VDD / 2, rel=1e-6) and v[7] == pytest.approx(VDD)
    # the edge is EDGE from rail to rail
    assert evaluate(expr, [5e-9 - dh.EDGE / 2])[0] == pytest.approx(0, abs=1e-12)
    assert evaluate(expr, [5e-9 + dh.EDGE / 2])[0] == pytest.approx(VDD)


def test_pulses_expression_known_levels_and_refusals():
    expr = dh.pulses_expression(VDD, [(2e-9, 5e-9), (8e-9, 9e-9)])
    v = evaluate(expr, [1e-9, 2e-9, 3e-9, 5e-9, 6e-9, 8.5e-9, 10e-9])
    assert list(np.round(v / VDD, 6)) == [0, 0.5, 1, 0.5, 0, 1, 0]
    with pytest.raises(ValueError):
        dh.pulses_expression(VDD, [])
    with pytest.raises(ValueError):
        dh.pulses_expression(VDD, [(5e-9, 4e-9)])                  # falls before it rises
    with pytest.raises(ValueError):
        dh.pulses_expression(VDD, [(2e-9, 5e-9), (5.05e-9, 7e-9)])  # overlapping edges
    with pytest.raises(ValueError):
        dh.pulses_expression(VDD, [(6e-9, 7e-9), (2e-9, 3e-9)])    # out of order


def test_case_hold_follows_the_reference_edges():
    rise, fall = dh.case_hold()
    assert rise == pytest.approx(dh.REF_FIRST + 150e-12)
    assert fall - rise == pytest.approx(dh.HOLD_CYCLES * dh.PERIOD)


def test_settings_bits_and_range():
    lines = dh._settings(VDD, 22, 11)         # P4..P0 = 10110, band 01011
    assert lines[:5] == [f"alter vb{4 - i} dc = {VDD * b:g}" for i, b in enumerate([0, 1, 0, 1, 1])]
    assert lines[5:] == [f"alter vp{4 - i} dc = {VDD * b:g}" for i, b in enumerate([1, 0, 1, 1, 0])]
    with pytest.raises(ValueError):
        dh._settings(VDD, 15, 0)
    with pytest.raises(ValueError):
        dh._settings(VDD, 16, 32)


def test_case_bands_are_the_searchs_at_run_time():
    """The cases' bands from the bands at VPRE (code 31 the slowest, each lower code 5 % faster):
    N = 20 ends on code 21 (0.977 GHz, nearer than code 20's 1.026), N = 16 and 22 on theirs, and
    band 0 at N = 22 last; a search that fails at one of the cases' N raises."""
    import blocks
    f = {c: 600e6 * 1.05 ** (31 - c) for c in range(32)}
    limits = blocks.search_limits()
    cases = dh.case_bands(f, limits)
    assert [c[0] for c in cases] == ["n16", "n20", "n22", "fast"] and dh.SWEEP_CASE == "n20"
    assert [c[1] for c in cases] == [16, 20, 22, 22] and cases[-1][2] == 0
    assert cases[1][2] == 21
    for name, n, band in cases[:3]:
        code, _, fails = blocks.search_band(lambda c: f[c], n * 50e6, limits)
        assert band == code and not fails
    assert cases[0][2] > cases[1][2] > cases[2][2]          # a lower N, a slower band
    fast = {c: 0.99e9 * 1.05 ** (31 - c) for c in range(32)}    # N = 16 fails: code 31 too fast
    with pytest.raises(spicerun.BenchError, match="N 16"):
        dh.case_bands(fast, limits)
    with pytest.raises(ValueError):
        dh.case_bands({c: 1e9 for c in range(31)}, limits)      # a band missing


# ---------------------------------------------------------------------------------------- decks

def test_meter_divider_renames_only_the_hold_cells_supply(tmp_path):
    env = {"dir": tmp_path}
    text = dh.meter_divider(env).read_text()
    assert ".subckt pll_div_meter CKIN P4 P3 P2 P1 P0 FB HOLD EN DEN VDD VSS VDDH" in text
    hold = [l for l in text.splitlines() if l.endswith("pll_divhold")]
    assert hold == ["Xhold CKIN FB HOLD EN ck0 DEN VDDH VSS pll_divhold"]
    assert ".ends pll_div_meter" in text
    assert all(" VDDH " not in l for l in text.splitlines() if "pll_div23" in l)


def test_meter_divider_refuses_an_unexpected_divider(tmp_path, monkeypatch):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "pll_div.spice").write_text(".subckt pll_div CKIN FB VDD VSS\n.ends pll_div\n")
    monkeypatch.setattr(dh, "ROOT", tmp_path)
    with pytest.raises(spicerun.BenchError):
        dh.meter_divider({"dir": tmp_path})


# ---------------------------------------------------------------------------------------- edges

def test_gate_delays_known_answer_and_a_missing_edge():
    t_in = np.array([1e-9, 2e-9, 3e-9, 4e-9])
    t_out = t_in + np.array([100e-12, 110e-12, 120e-12, 130e-12])
    d = dh.gate_delays(t_in, t_out, 0.5e-9, 3.5e-9, 1e-9)
    assert d == pytest.approx([100e-12, 110e-12, 120e-12])
    with pytest.raises(ValueError):                       # the third output edge is missing
        dh.gate_delays(t_in, np.delete(t_out, 2), 0.5e-9, 3.5e-9, 0.5e-9)
    with pytest.raises(ValueError):                       # no input edge in the window
        dh.gate_delays(t_in, t_out, 5e-9, 6e-9, 1e-9)


def test_transition_times_rise_and_fall_are_told_apart():
    t = np.linspace(0, 10e-9, 20001)
    # rises 100 ps rail to rail, falls 50 ps: 10-90 % are 80 ps and 40 ps
    y = np.zeros_like(t)
    for r, f in ((2e-9, 4e-9), (6e-9, 8e-9)):
        y += VDD * (np.clip((t - r + 50e-12) / 100e-12, 0, 1) - np.clip((t - f + 25e-12) / 50e-12, 0, 1))
    assert dh.transition_times(t, y, VDD, 0, 10e-9, "rise") == pytest.approx([80e-12] * 2, rel=1e-3)
    assert dh.transition_times(t, y, VDD, 0, 10e-9, "fall") == pytest.approx([40e-12] * 2, rel=1e-3)
    with pytest.raises(ValueError):
        dh.transition_times(t, y, VDD, 0, 1e-9, "rise")
    with pytest.raises(ValueError):
        dh.transition_times(t, y, VDD, 0, 10e-9, "up")


def test_runts_counts_partial_and_narrow_pulses():
    t = np.linspace(0, 12e-9, 24001)
    clean = wave(t, [1e-9, 3e-9, 5e-9], [2e-9, 4e-9, 6e-9])
    assert dh.runts(t, clean, VDD, 0, 12e-9, 0.25e-9) == 0
    narrow = clean + wave(t, [7e-9], [7.1e-9])
    assert dh.runts(t, narrow, VDD, 0, 12e-9, 0.25e-9) == 1
    partial = clean + wave(t, [9e-9], [9.5e-9], v=0.6 * VDD)
    assert dh.runts(t, partial, VDD, 0, 12e-9, 0.25e-9) == 1
    with pytest.raises(ValueError):
        dh.runts(t, clean, VDD, 20e-9, 30e-9, 0.25e-9)


def test_oscillator_period_fits_a_line():
    r = 3e-9 + 1.25e-9 * np.arange(30) + 1e-13 * np.sin(np.arange(30))
    period, first = dh.oscillator_period(r, 2e-9, 60e-9)
    assert period == pytest.approx(1.25e-9, rel=1e-4) and first == pytest.approx(3e-9, abs=1e-12)
    with pytest.raises(ValueError):
        dh.oscillator_period(r[:3], 0, 60e-9)


def test_supply_power_of_a_constant_current():
    t = np.linspace(0, 10e-9, 1001)
    i = np.full_like(t, -50e-6)                           # a supply delivering 50 uA
    rises = np.arange(1e-9, 10e-9, 1e-9)
    assert dh.supply_power(t, i, VDD, rises, 0, 10e-9) == pytest.approx(VDD * 50e-6)
    with pytest.raises(ValueError):
        dh.supply_power(t, i, VDD, rises[:2], 0, 10e-9)


# ---------------------------------------------------------------------------------------- stop, restart

T_OSC = 1e-9
N = 4


def divider_waves(stop_after_fb, hold=(5.3e-9, 20.3e-9), t_end=40e-9, late=0):
    """A divider by N clocked by CKOUT pulses (rising every T_OSC from 1 ns, 0.5 ns high): FB
    rises 0.3 ns after every N-th CKOUT rise and falls 0.3 ns after the next one, so it stays high
    while the clock stands. With stop_after_fb the clock stops after the first FB rise inside the
    hold (and `late` more pulses) and restarts on the first whole period after hold[1]."""
    t = np.linspace(0, t_end, int(t_end / 2e-12) + 1)
    ck_r, fb_r, fb_f = [], [], []
    count, held, stop_at = 0, False, None
    x = 1e-9
    while x < t_end - 2e-9:
        if held and x > hold[1]:
            held = False
        if not held:
            ck_r.append(x)
            count += 1
            if len(fb_r) > len(fb_f):
                fb_f.append(x + 0.3e-9)
            if count == N:
                count = 0
                fb_r.append(x + 0.3e-9)
                if stop_after_fb and stop_at is None and hold[0] < x + 0.3e-9 < hold[1]:
                    stop_at = len(ck_r) + late
            if stop_at is not None and len(ck_r) == stop_at and x < hold[1]:
                held = True
        x += T_OSC
    ck = wave(t, ck_r, [r + 0.5e-9 for r in ck_r])
    fb = wave(t, fb_r, fb_f)
    return t, ck, fb, ck_r, fb_r


def test_stop_and_restart_on_a_known_divider():
    t, ck, fb, ck_r, fb_r = divider_waves(True)
    st = dh.stop_figures(t, ck, fb, VDD, 5.3e-9, 20.3e-9)
    assert st["stop"] == pytest.approx(8.3e-9, abs=1e-12) and st["held_edges"] == 0
    assert st["fb_held_min"] == pytest.approx(VDD) and st["ckout_held_max"] < 1e-9
    rs = dh.restart_figures(t, ck, fb, VDD, 20.3e-9, N)
    assert rs["edges_to_fb"] == N and rs["count_error"] == 0
    assert rs["restart_delay"] == pytest.approx(0.7e-9, abs=1e-12)


def test_a_stop_one_edge_late_is_seen_in_both_figures():
    t, ck, fb, ck_r, fb_r = divider_waves(True, late=1)
    st = dh.stop_figures(t, ck, fb, VDD, 5.3e-9, 20.3e-9)
    assert st["held_edges"] == 1 and st["fb_held_min"] < 0.1
    rs = dh.restart_figures(t, ck, fb, VDD, 20.3e-9, N)
    assert rs["edges_to_fb"] == N - 1 and rs["count_error"] == 1


def test_no_fb_edge_while_held_raises():
    t, ck, fb, _, _ = divider_waves(False)
    with pytest.raises(ValueError):                        # no FB edge while HOLD is high
        dh.stop_figures(t, ck, np.zeros_like(t), VDD, 5.3e-9, 20.3e-9)
    with pytest.raises(ValueError):
        dh.restart_figures(t, ck, np.zeros_like(t), VDD, 20.3e-9, N)


def test_stop_counts_the_edges_of_a_clock_that_kept_running():
    t, ck, fb, _, _ = divider_waves(False)
    for fall in (19.3e-9, 19.8e-9):                        # HOLD falls while CKOUT is high, low
        st = dh.stop_figures(t, ck, fb, VDD, 5.3e-9, fall)
        assert st["stop"] == pytest.approx(16.3e-9, abs=1e-12) and st["held_edges"] == 3
        assert st["held"] < 0.5e-9


# ---------------------------------------------------------------------------------------- detector

def detector_waves(fb1, ref_next=40e-9, t_rel=20e-9):
    """REF rising at t_rel and ref_next; the first pairing's pump state set 300 ps after its
    first edge and ended 600 ps after its second; a pump current of -20 uA (down) or +20 uA (up)
    while it lasts."""
    t = np.linspace(10e-9, 50e-9, 40001)
    ref = wave(t, [t_rel, ref_next], [t_rel + 10e-9, ref_next + 10e-9])
    first, second = min(fb1, ref_next), max(fb1, ref_next)
    on, off = first + 0.3e-9, second + 0.6e-9
    state = wave(t, [on], [off])
    fb = wave(t, [fb1], [fb1 + 1e-9])
    down = fb1 < ref_next
    dn = state if down else np.zeros_like(t)
    upb = VDD - (np.zeros_like(t) if down else state)
    iam = (-20e-6 if down else 20e-6) * state / VDD
    return t, ref, fb, dn, upb, iam


def test_detector_fb_first_sets_down_ended_by_ref():
    t, ref, fb, dn, upb, iam = detector_waves(39e-9)
    d = dh.detector_figures(t, ref, fb, dn, upb, iam, VDD, 20e-9, 39e-9)
    assert d["first_pair_down"] == 1 and d["first_pair"] == pytest.approx(-1e-9)
    assert d["set_delay"] == pytest.approx(0.3e-9, abs=2e-12)
    assert d["end_delay"] == pytest.approx(0.6e-9, abs=2e-12)
    assert d["release_charge"] == pytest.approx(0, abs=1e-20) and d["dn_max"] == 0
    assert d["first_pair_charge"] == pytest.approx(-20e-6 * 1.3e-9, rel=0.03)


def test_detector_ref_first_sets_up_ended_by_fb():
    t, ref, fb, dn, upb, iam = detector_waves(40.5e-9)
    d = dh.detector_figures(t, ref, fb, dn, upb, iam, VDD, 20e-9, 40.5e-9)
    assert d["first_pair_down"] == -1 and d["first_pair"] == pytest.approx(0.5e-9)
    assert d["first_pair_charge"] > 0 and d["upb_min"] == pytest.approx(VDD)


def test_detector_without_its_pump_state_or_reference_edge():
    t, ref, fb, dn, upb, iam = detector_waves(39e-9)
    d = dh.detector_figures(t, ref, fb, np.zeros_like(t), upb, iam, VDD, 20e-9, 39e-9)
    assert d["first_pair_down"] == 0 and "set_delay" not in d      # DN never set: neither
    twice = dn + wave(t, [38.95e-9], [39.1e-9])                     # DN set twice before REF
    assert dh.detector_figures(t, ref, fb, np.minimum(twice, VDD), upb, iam, VDD, 20e-9,
                               39e-9)["first_pair_down"] == 0
    with pytest.raises(ValueError):                        # no reference edge after the release
        dh.detector_figures(t, np.zeros_like(t), fb, dn, upb, iam, VDD, 20e-9, 39e-9)
    with pytest.raises(ValueError):                        # FB before the release edge
        dh.detector_figures(t, ref, fb, dn, upb, iam, VDD, 20e-9, 15e-9)


# ---------------------------------------------------------------------------------------- the sweep

def test_plan_sweep_places_every_step_on_the_predicted_train():
    c0, t_osc, n, d_cf = 1.1e-9, 0.95e-9, 16, 0.3e-9
    steps, stop = dh.plan_sweep(c0, t_osc, n, d_cf)
    t_fb = n * t_osc
    assert [s["kind"] for s in steps] == (["sync"] + ["fine"] * len(dh.SWEEP_FINE) +
                                          ["coarse"] * dh.SWEEP_COARSE)
    assert steps[0]["fall"] - steps[0]["rise"] >= t_fb + dh.HOLD_AFTER
    assert steps[-1]["fall"] - steps[-1]["expect"] >= dh.RETENTION
    for k, s in enumerate(steps):
        # every fall at its phase of the oscillator period, every rise after the last fall
        phase = ((s["fall"] - c0) / t_osc) % 1
        assert phase == pytest.approx(dh.RELEASE_PHASES[k % len(dh.RELEASE_PHASES)], abs=1e-6)
        if k:
            assert s["rise"] >= steps[k - 1]["fall"] + dh.LOW_MIN
            # the train after the last release: rise index j, FB1 N - 1 periods after the next rise
            j = math.floor((steps[k - 1]["fall"] - c0) / t_osc)
            fb1 = c0 + (j + n) * t_osc + d_cf
            offset = (s["rise"] - fb1) % t_fb
            if s["kind"] == "coarse":
                assert offset == pytest.approx(s["target"], abs=1e-15)
                assert s["expect"] - s["rise"] == pytest.approx(t_fb - s["target"], abs=1e-15)
            else:
                assert s["rise"] - fb1 == pytest.approx(s["target"], abs=1e-15)
            assert s["fall"] > s["expect"] + dh.HOLD_AFTER
    assert stop > steps[-1]["fall"] + t_fb


def test_plan_sweep_without_retention_holds_the_last_step_briefly():
    c0, t_osc, n, d_cf = 1.1e-9, 0.95e-9, 16, 0.3e-9
    steps, _ = dh.plan_sweep(c0, t_osc, n, d_cf, retention=False)
    assert dh.HOLD_AFTER <= steps[-1]["fall"] - steps[-1]["expect"] < dh.HOLD_AFTER + t_osc + 1e-15


def test_plan_sweep_refuses_garbled_inputs():
    for args in ((math.nan, 1e-9, 16, 0.3e-9), (0, -1e-9, 16, 0.3e-9), (0, 1e-9, 16, 2e-9),
                 (0, 1e-9, 1, 0.3e-9), ("1", 1e-9, 16, 0.3e-9)):
        with pytest.raises(ValueError):
            dh.plan_sweep(*args)


def test_circular_gap_known_answers():
    assert dh.circular_gap([1, 2, 3], 10) == pytest.approx(8)
    assert dh.circular_gap([9, 1], 10) == pytest.approx(8)
    assert dh.circular_gap([11, 3, 7], 10) == pytest.approx(4)
    with pytest.raises(ValueError):
        dh.circular_gap([], 10)


def row(kind, phase, offset, held_edges=0, count_error=0, held=2e-9):
    return {"kind": kind, "phase": phase, "offset": offset, "held_edges": held_edges,
            "count_error": count_error, "held": held, "fb_held_min": 1.7}


def test_sweep_summary_window_and_fine_sides():
    t_fb = 16e-9
    rows = [row("sync", math.nan, math.nan)]
    rows += [row("coarse", p, p if p < t_fb / 2 else p - t_fb) for p in np.arange(10) * 1.6e-9 + 0.8e-9]
    rows += [row("fine", t_fb - 20e-12, -20e-12), row("fine", 30e-12, 30e-12, held=50e-9)]
    s = dh.sweep_summary(rows, t_fb)
    assert s["sweep_steps"] == 12 and s["late_steps"] == 0 and s["late_window_ps"] == 0
    assert s["sweep_held_max_ns"] == pytest.approx(50) and s["sweep_held_edges"] == 0
    assert s["sweep_held_max_count_error"] == 0
    assert s["sweep_fine_lead_min_ps"] == pytest.approx(20) and s["sweep_fine_lag_min_ps"] == pytest.approx(30)
    # two late stops: the window is their span, and the held edges show in the worst figure
    rows[3] = row("coarse", 4.0e-9, 4.0e-9, held_edges=1, count_error=1)
    rows[4] = row("coarse", 4.5e-9, 4.5e-9, held_edges=1, count_error=1)
    s = dh.sweep_summary(rows, t_fb)
    assert s["late_steps"] == 2 and s["late_window_ps"] == pytest.approx(500)
    assert s["sweep_held_edges"] == 1 and s["sweep_count_error"] == 1


def test_sweep_summary_one_sided_fine_steps_short_retention_or_no_step():
    t_fb = 16e-9
    rows = [row("sync", math.nan, math.nan), row("fine", 10e-12, 10e-12),
            row("fine", 20e-12, 20e-12, held=50e-9)]
    s = dh.sweep_summary(rows, t_fb)
    assert s["sweep_fine_sides"] == 1 and s["sweep_fine_lag_min_ps"] == pytest.approx(10)
    assert "sweep_fine_lead_min_ps" not in s
    assert s["retention_ns"] == pytest.approx(50) and s["retention_count_error"] == 0
    short = rows[:1] + [row("fine", -10e-12, -10e-12), row("fine", 20e-12, 20e-12, count_error=1)]
    s = dh.sweep_summary(short, t_fb)                      # the last step held 2 ns: read as such
    assert s["retention_ns"] == pytest.approx(2) and s["retention_count_error"] == 1
    assert s["sweep_fine_sides"] == 2
    s = dh.sweep_summary(short, t_fb, retention=False)
    assert "retention_ns" not in s and s["sweep_held_max_ns"] == pytest.approx(2)
    with pytest.raises(ValueError):
        dh.sweep_summary([], t_fb)
    with pytest.raises(ValueError):
        dh.sweep_summary([row("sync", math.nan, math.nan)], t_fb)


def test_print_figures_refuses_a_non_finite_value(capsys):
    dh.print_figures([("a_ps", 1.5), ("b", 3)])
    assert capsys.readouterr().out.splitlines() == ["a_ps = 1.5000", "b = 3"]
    with pytest.raises(spicerun.BenchError):
        dh.print_figures([("c", math.nan)])


def test_detector_inputs_keeps_only_the_fb_and_en_load(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text("""* cells
.subckt pll_pfdcp REF FB EN VCTRL VDD VSS
X6 VDD FB yad VDD sky130_fd_pr__pfet_01v8 ad=0.1365 pd=1.07 as=0.1365 ps=1.07 w=0.42 l=0.15
X36 mqd FB qbd VSS sky130_fd_pr__nfet_01v8 ad=0.273 pd=1.49 as=0.3948 ps=2.62 w=0.84 l=0.15
X38 VSS EN mr2 VSS sky130_fd_pr__nfet_01v8 ad=0.5922 pd=3.46 as=0.5922 ps=3.46 w=1.26 l=0.15
X9 qbu REF mqu VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Cw14 FB REF 2.5e-16
Cw15 FB VDD 2.0e-16
Cw2 EN VSS 5.6e-16
Cw9 qbu rst 1e-16
.ends
""")
    text = dh.detector_inputs({"netlist": str(net), "dir": tmp_path}).read_text()
    body = [l for l in text.splitlines() if l and not l.startswith((".", "*"))]
    assert body == ["X6_in VDD FB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1365 pd=1.07 as=0.1365 ps=1.07 w=0.42 l=0.15",
                    "X36_in VSS FB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.273 pd=1.49 as=0.3948 ps=2.62 w=0.84 l=0.15",
                    "X38_in VSS EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5922 pd=3.46 as=0.5922 ps=3.46 w=1.26 l=0.15",
                    "Cw14_in FB VSS 2.5e-16", "Cw15_in FB VDD 2.0e-16", "Cw2_in EN VSS 5.6e-16"]


def test_detector_inputs_refuses_a_netlist_without_the_detector_or_its_inputs(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt pll_lpf VCTRL PRE VPRE TN2 TN1 TN0 VSS\n.ends\n")
    with pytest.raises(spicerun.BenchError):
        dh.detector_inputs({"netlist": str(net), "dir": tmp_path})
    net.write_text(".subckt pll_pfdcp REF FB EN VCTRL VDD VSS\nX9 q REF m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(spicerun.BenchError):
        dh.detector_inputs({"netlist": str(net), "dir": tmp_path})


def test_buffer_input_from_the_buffers_schematic(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text((pathlib.Path(HERE).parent / "analog" / "pll_outbuf.spice").read_text())
    text = dh.buffer_input({"netlist": str(net), "dir": tmp_path}).read_text()
    body = [l.split() for l in text.splitlines() if l and not l.startswith((".", "*"))]
    assert body and all(w[2] == "IN" for w in body if w[0].startswith("X"))
    assert all(w[1] == w[3] == w[4] for w in body if w[0].startswith("X"))    # drain, source on bulk
    assert any(w[0].startswith("X") for w in body)
    with pytest.raises(spicerun.BenchError):                                  # wrong ports
        dh.input_load({"netlist": str(net), "dir": tmp_path}, "pll_outbuf", ("IN",), ("IN", "EN"))


def test_vpre_bands_retries_a_stalled_deck_once(monkeypatch):
    """A stall of trap's step control reruns the bands deck once at BANDS_RETRY_STEPS; any other
    failure, or a second stall, raises."""
    calls = []
    f = {c: 1e9 for c in range(32)}

    def stalls_once(env, vpre, steps=50, name="bands"):
        calls.append((steps, name))
        if len(calls) == 1:
            raise spicerun.BenchError("ngspice on bands.sp: doAnalyses: TRAN:  Timestep too small")
        return f
    monkeypatch.setattr(dh.loop, "bands_at", stalls_once)
    assert dh.vpre_bands({}, 0.9) == (f, 1)
    assert calls == [(50, "bands"), (dh.BANDS_RETRY_STEPS, "bands_retry")]

    def fine(env, vpre, steps=50, name="bands"):
        return f
    monkeypatch.setattr(dh.loop, "bands_at", fine)
    assert dh.vpre_bands({}, 0.9) == (f, 0)

    def other(env, vpre, steps=50, name="bands"):
        raise spicerun.BenchError("ngspice exited 1 on bands.sp")
    monkeypatch.setattr(dh.loop, "bands_at", other)
    with pytest.raises(spicerun.BenchError, match="exited"):
        dh.vpre_bands({}, 0.9)

    def always(env, vpre, steps=50, name="bands"):
        raise spicerun.BenchError("doAnalyses: TRAN:  Timestep too small")
    monkeypatch.setattr(dh.loop, "bands_at", always)
    with pytest.raises(spicerun.BenchError, match="Timestep"):
        dh.vpre_bands({}, 0.9)
