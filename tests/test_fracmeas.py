"""Tests of benches/fracmeas.py: a known sine phase modulation (its spur and rms), a known white
phase noise (its rms), a known pipeline delay, a known triangle (rate, down, up), a swapped or
missing edge, a lost oscillator edge, a garbled or missing log, and worst picks in both orders.

Run from the project root:  python3 -m pytest -q tests/test_fracmeas.py
"""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import fracmeas as fm  # noqa: E402

FREF = 50e6
N = 8192


def clock(word, extra=None, phi0=0.37):
    """phi at each reference edge of a clock of words `word`, plus extra (cycles)."""
    word = np.asarray(word, dtype=float)
    phi = phi0 + np.concatenate([[0.0], np.cumsum(word)[:-1]])
    return phi + (0 if extra is None else np.asarray(extra, dtype=float))


def log_text(phi, word, d=None, locked=None, g=None, summary=None, drop=None, swap=None):
    n = len(phi)
    d = np.full(n, 3e-12) if d is None else d
    locked = np.ones(n, dtype=int) if locked is None else locked
    g = np.full(n, 51.0) if g is None else g
    base = {"release_s": 1.1e-7, "locked_rise_s": 1.5e-5, "locked_end": 1, "band": 9, "trim": 4,
            "dcnt": 9, "ecnt": 0, "g_final": 51.0, "dtc_step_s": 20e-12, "assertions": 0,
            "n_reg": 4, "f_reg": 16384, "ssc": 0}
    base.update(summary or {})
    lines = ["# a fractional run"] + [f"{k} {v}" for k, v in base.items()]
    rows = [f"E {k} {1.1e-7 + k / FREF:.12e} {phi[k]:.12f} {word[k]:.10f} {d[k]:.6e} "
            f"{int(locked[k])} {g[k]:.4f}" for k in range(n)]
    if swap is not None:
        rows[swap], rows[swap + 1] = rows[swap + 1], rows[swap]
    if drop is not None:
        del rows[drop]
    return "\n".join(lines + rows) + "\n"


# ------------------------------------------------------------------ spectrum, jitter, spur

@pytest.mark.parametrize("amp,fmod", [(0.01, 1.2345e6), (0.02, 1.2345e6), (0.003, 101.7e3),
                                      (0.05, 7.77e6)])
def test_sine_pm_spur_and_rms(amp, fmod):
    k = np.arange(N)
    word = np.full(N, 20.25)
    theta = amp / (2 * math.pi) * np.sin(2 * math.pi * fmod * k / FREF + 0.3)
    th, delay = fm.phase_error(clock(word, theta), word)
    f, s = fm.spectrum(2 * math.pi * th)
    dbc, fsp, is_line = fm.largest_spur(f, s)
    assert is_line
    assert abs(fsp - fmod) < 2 * FREF / N
    assert dbc == pytest.approx(20 * math.log10(amp / 2), abs=0.5)
    f_out = 20.25 * FREF
    assert fm.jitter_rms_s(f, s, f_out) == pytest.approx(amp / math.sqrt(2) / (2 * math.pi * f_out),
                                                        rel=0.02)


def test_two_lines_the_larger_wins_either_way():
    k = np.arange(N)
    word = np.full(N, 18.5)
    for a1, a2 in ((0.01, 0.003), (0.003, 0.01)):
        theta = (a1 * np.sin(2 * math.pi * 0.5e6 * k / FREF) +
                 a2 * np.sin(2 * math.pi * 3.3e6 * k / FREF)) / (2 * math.pi)
        th, _ = fm.phase_error(clock(word, theta), word)
        dbc, fsp, _ = fm.largest_spur(*fm.spectrum(2 * math.pi * th))
        big = max(a1, a2)
        assert dbc == pytest.approx(20 * math.log10(big / 2), abs=0.5)
        assert abs(fsp - (0.5e6 if a1 > a2 else 3.3e6)) < 2 * FREF / N


def test_white_phase_noise_rms():
    rng = np.random.default_rng(7)
    sigma = 0.002                                          # cycles
    word = np.full(N, 21.9)
    theta = rng.normal(0, sigma, N)
    th, _ = fm.phase_error(clock(word, theta), word)
    f, s = fm.spectrum(2 * math.pi * th)
    f_out = 21.9 * FREF
    want = sigma / f_out * math.sqrt((25e6 - 1e4) / 25e6)
    assert fm.jitter_rms_s(f, s, f_out) == pytest.approx(want, rel=0.05)
    # white noise: no line stands 10 dB above its floor
    assert fm.largest_spur(f, s)[2] is False


def test_pipeline_delay_and_linear_phase_fitted():
    rng = np.random.default_rng(3)
    word = 20 + rng.integers(-1, 3, N) * 0.25 + 0.0625
    for delay in (0, 3, 7):
        ideal = np.concatenate([np.arange(-delay, 0) * word[0],
                                np.concatenate([[0.0], np.cumsum(word)])[:N - delay]])
        phi = 12.0 + ideal + 1e-4 * np.arange(N)            # a phase and a small frequency offset
        th, got = fm.phase_error(phi, word)
        assert got == delay
        assert np.max(np.abs(th)) < 1e-9


def test_lost_oscillator_edge_fails():
    word = np.full(N, 20.5)
    phi = clock(word)
    phi[4000:] -= 1.0                                      # one edge less from there on
    with pytest.raises(ValueError, match="lost or doubled"):
        fm.phase_error(phi, word)


# ------------------------------------------------------------------ log and lock point

def test_log_roundtrip_and_word_figures():
    k = np.arange(N + 600)
    word = np.full(k.size, 20.25)
    theta = 0.004 / (2 * math.pi) * np.sin(2 * math.pi * 2.5e6 * k / FREF)
    d = np.where(k < 400, 1e-9 * (2 + np.cos(k)), 4e-12 * np.sin(k))
    locked = (k >= 300).astype(int)
    log = fm.parse_frac(log_text(clock(word, theta), word, d=d, locked=locked))
    assert log["n_reg"] == 4 and log["k"].size == k.size
    res = fm.word_figures(log)
    assert res["lock_k"] == 400
    assert res["lock_time_s"] == pytest.approx(400 / FREF, rel=1e-9)
    assert res["cycles"] == N
    assert res["spur_dbc"] == pytest.approx(20 * math.log10(0.002), abs=0.5)
    assert res["d_max_s"] <= 4e-12 and res["d_min_s"] >= -4e-12


def test_lock_point():
    rng = np.random.default_rng(1)
    steady = rng.uniform(-40e-12, 10e-12, 5000)            # a steady envelope 50 ps wide
    d = np.concatenate([np.full(100, 1e-9), np.linspace(300e-12, 0, 50), steady])
    k = fm.lock_point(d, np.ones(d.size, int))
    assert 135 <= k <= 150                                  # where the ramp enters -50..+20 ps
    assert np.all(d[k:] >= np.min(steady) - 10e-12) and d[k - 1] > np.max(steady) + 10e-12
    d2 = d.copy()
    d2[600] = 45e-12                                       # a late excursion moves the lock point
    assert fm.lock_point(d2, np.ones(d.size, int)) == 601
    d3 = d.copy()
    d3[-500:] += 30e-12                                     # the envelope still moving at the end
    assert fm.lock_point(d3, np.ones(d.size, int)) is None
    locked = np.ones(d.size, int)
    locked[-1] = 0
    assert fm.lock_point(d, locked) is None                 # locked low at the end
    locked = np.ones(d.size, int)
    locked[:700] = 0
    assert fm.lock_point(d, locked) == 700                 # not before locked's last rise
    d4 = d.copy()
    d4[-100] = math.nan
    assert fm.lock_point(d4, np.ones(d.size, int)) is None  # unpaired in the tail
    assert fm.lock_point(d[:4000], np.ones(4000, int)) is None   # shorter than two tails
    with pytest.raises(ValueError):
        fm.lock_point(d, np.ones(5, int))


def test_no_lock_point_gives_the_end_figures():
    k = np.arange(N + 100)
    word = np.full(k.size, 20.25)
    theta = 0.01 / (2 * math.pi) * np.sin(2 * math.pi * 1.5e6 * k / FREF)
    log = fm.parse_frac(log_text(clock(word, theta), word, locked=np.zeros(word.size, int)))
    res = fm.word_figures(log)
    assert res["lock_k"] is None and res["lock_time_s"] == math.inf
    assert res["start_k"] == 100 and res["cycles"] == N
    assert res["spur_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.5)


def test_late_lock_point_gives_the_end_figures_and_keeps_its_time():
    """Locked from edge 3000 of N + 2000: fewer than N cycles after the lock point, so the figures
    are those of the last N cycles (flagged early_start), and the lock time is still the lock
    point's (about 3000 cycles, not infinite)."""
    k = np.arange(N + 2000)
    word = np.full(k.size, 20.25)
    theta = 0.01 / (2 * math.pi) * np.sin(2 * math.pi * 1.5e6 * k / FREF)
    locked = (k >= 3000).astype(int)
    log = fm.parse_frac(log_text(clock(word, theta), word, locked=locked))
    res = fm.word_figures(log)
    assert res["lock_k"] is not None and 3000 <= res["lock_k"] < 3100
    assert res["early_start"] and res["start_k"] == 2000 and res["cycles"] == N
    assert res["lock_time_s"] == pytest.approx(log["t_ref"][res["lock_k"]] - log["release_s"])
    assert res["spur_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.5)


def test_spur_on_a_slope_is_no_line():
    # phase wander falling 40 dB a decade from the band's low end, no line in it
    rng = np.random.default_rng(11)
    word = np.full(N, 21.9)
    walk = np.cumsum(np.cumsum(rng.normal(0, 1e-7, N)))
    th, _ = fm.phase_error(clock(word, walk), word)
    f, s = fm.spectrum(2 * math.pi * th)
    assert fm.largest_spur(f, s)[2] is False
    # a line on that slope is found, at its level
    k = np.arange(N)
    line = 0.01 / (2 * math.pi) * np.sin(2 * math.pi * 2.1e6 * k / FREF)
    th, _ = fm.phase_error(clock(word, walk + line), word)
    dbc, fsp, is_line = fm.largest_spur(*fm.spectrum(2 * math.pi * th))
    assert is_line and abs(fsp - 2.1e6) < 2 * FREF / N
    assert dbc == pytest.approx(20 * math.log10(0.005), abs=0.5)


def test_short_record_fails():
    word = np.full(N - 1, 20.25)
    log = fm.parse_frac(log_text(clock(word), word))
    with pytest.raises(ValueError, match="spectrum needs"):
        fm.word_figures(log)


@pytest.mark.parametrize("kw", [{"drop": 500}, {"swap": 500}])
def test_missing_or_swapped_edge_fails(kw):
    word = np.full(1000, 20.25)
    with pytest.raises(ValueError, match="missing or swapped"):
        fm.parse_frac(log_text(clock(word), word, **kw))


def test_swapped_phase_fails():
    word = np.full(1000, 20.25)
    phi = clock(word)
    phi[500], phi[501] = phi[501], phi[500]
    with pytest.raises(ValueError, match="phase falls"):
        fm.parse_frac(log_text(phi, word))


@pytest.mark.parametrize("bad", ["", "garbage\n", "E 0 1 2\n"])
def test_garbled_or_empty_log_fails(bad):
    with pytest.raises(ValueError):
        fm.parse_frac(bad)


def test_garbled_number_and_missing_key_fail():
    word = np.full(200, 20.25)
    text = log_text(clock(word), word)
    with pytest.raises(ValueError, match="garbled"):
        fm.parse_frac(text.replace("E 7 ", "E 7x "))
    with pytest.raises(ValueError, match="missing"):
        fm.parse_frac("\n".join(ln for ln in text.splitlines() if not ln.startswith("g_final")))
    with pytest.raises(ValueError):
        fm.parse_frac(text + "band 3\n")                   # repeated
    with pytest.raises(ValueError):
        fm.parse_frac(text.replace("E 9 ", "E 9 nan ", 1))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fm.parse_frac((tmp_path / "none.txt").read_text())


# ------------------------------------------------------------------ spread spectrum

def triangle_word(nf, depth, half, cycles, lag=0):
    """The modulator's words of a down-spread triangle: top at nf, bottom nf (1 - depth), half a
    period `half` reference cycles."""
    k = np.arange(cycles) + lag
    x = (k % (2 * half)) / half                            # 0..2
    tri = np.where(x < 1, x, 2 - x)                        # 0 at the top, 1 at the bottom
    return nf * (1 - depth * tri)


@pytest.mark.parametrize("nf,depth,half", [(16.0, 0.0045, 794), (22.0, 0.0040, 760),
                                           (16.0, 0.0050, 830)])
def test_triangle(nf, depth, half):
    word = triangle_word(nf, depth, half, 7 * half)
    res = fm.ssc_figures(clock(word), FREF, nf * FREF)
    assert res["rate_hz"] == pytest.approx(FREF / (2 * half), rel=0.003)
    # 1 us windows lose under 25 cycles of slope at the ends of a period
    edge = depth * 1e6 * 25 / half
    assert -depth * 1e6 <= res["down_ppm"] <= -depth * 1e6 + edge + 1
    assert -edge - 1 <= res["up_ppm"] <= 0.5
    assert res["down_ppm"] < res["up_ppm"]


def test_triangle_too_short_fails():
    word = triangle_word(16.0, 0.0045, 794, 4 * 794)       # two periods
    with pytest.raises(ValueError, match="periods"):
        fm.ssc_figures(clock(word), FREF, 16.0 * FREF)


def test_flat_frequency_fails():
    word = np.full(5000, 16.0)
    with pytest.raises(ValueError):
        fm.ssc_figures(clock(word), FREF, 16.0 * FREF)
    rng = np.random.default_rng(5)                         # a wobble of some ppm is no triangle
    wob = clock(word, rng.normal(0, 1e-4, word.size))
    with pytest.raises(ValueError, match="no triangle"):
        fm.ssc_figures(wob, FREF, 16.0 * FREF)


# ------------------------------------------------------------------ worst picks

def test_worst_in_both_orders():
    a = {"n16": -4200.0, "n22": -4900.0}
    b = dict(reversed(list(a.items())))
    for v in (a, b):
        assert fm.worst(v, -5000, -4000) == ("n22", -4900.0)
        assert fm.worst(v, limit_hi=-4000) == ("n16", -4200.0)
        assert fm.worst(v, limit_lo=-5000) == ("n22", -4900.0)
    j = {"20.25": 3.1, "21.9": 4.7}
    for v in (j, dict(reversed(list(j.items())))):
        assert fm.worst(v, limit_hi=15) == ("21.9", 4.7)
    with pytest.raises(ValueError):
        fm.worst({}, limit_hi=1)


def test_rss():
    assert fm.rss(3.0, 4.0) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        fm.rss(3.0, math.nan)


# ------------------------------------------------------------------ the spread spectrum's tracking

def loop_lag(word, lag_cycles, tau):
    """A type-II loop's lag behind a commanded frequency ramp, as phase (cycles): lag_cycles x the
    ramp (the word's first difference, normalised to its step), settling at each corner through a
    one-pole of tau cycles (a stand-in for the loop's response, not one of phase_error's own
    smoothers)."""
    dw = np.concatenate([[0.0], np.diff(word)])
    step = np.max(np.abs(dw))
    a = math.exp(-1.0 / tau)
    out, acc = np.empty(word.size), 0.0
    for i, x in enumerate(dw / step):
        acc = a * acc + (1 - a) * x
        out[i] = lag_cycles * acc
    return out


@pytest.mark.parametrize("lag", [0.007, 0.014])
def test_spread_tracking_removed_and_white_kept(lag):
    """A triangle word, the clock lagging its ramps by a square wave of +-lag cycles (the loop's
    tracking, settling in 5 cycles: between two of the fit's smoothers), plus white phase noise of
    0.002 cycles rms: the phase error keeps the white noise (within 10 %), and the removed
    tracking is reported near the square wave's rms (lag, within 15 %): a factor of 2 in either
    is caught."""
    rng = np.random.default_rng(11)
    word = triangle_word(16.0, 0.0045, 794, N)
    white = 0.002 * rng.standard_normal(N)
    phi = clock(word, loop_lag(word, lag, 5.0) + white)
    theta, delay, track = fm.phase_error(phi, word, with_track=True)
    assert float(np.std(theta)) == pytest.approx(0.002, rel=0.10)
    assert track == pytest.approx(lag, rel=0.15)


def test_constant_word_has_no_tracking_regressors():
    """A constant word: no tracking columns, the tracking 0, the white noise kept."""
    rng = np.random.default_rng(5)
    word = np.full(N, 20.25)
    white = 0.003 * rng.standard_normal(N)
    theta, delay, track = fm.phase_error(clock(word, white), word, with_track=True)
    assert track == 0.0
    assert fm.track_regressors(word).shape == (N, 0)
    assert float(np.std(theta)) == pytest.approx(0.003, rel=0.05)
