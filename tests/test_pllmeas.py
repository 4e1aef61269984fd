"""Tests of benches/pllmeas.py: known answers, swapped edges and signs,
worst picks in both orders, and bad inputs that must raise ValueError.

Run from the project root:  python3 -m pytest -q tests/test_pllmeas.py
"""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import pllmeas as pm  # noqa: E402

CASE = os.path.join(HERE, "cases", "rc_wrdata.txt")
FREF = 50e6


def sine(f, cycles=20, per_cycle=50, phase=0.0):
    """A unit sine of frequency f, sampled per_cycle times a cycle."""
    t = np.arange(cycles * per_cycle + 1) / (f * per_cycle)
    return t, np.sin(2 * np.pi * f * t + phase)


def square(period, duty, cycles=10, edge=0.02, per_cycle=400, start=0.13):
    """A 0..1 trapezoid wave: duty is the high time (at 0.5) over the period,
    edge the ramp time as a fraction of the period."""
    t = np.arange(cycles * per_cycle + 1) * period / per_cycle
    x = ((t / period) - start) % 1.0  # 0 at the start of the rising ramp
    up = np.clip(x / edge, 0, 1)
    down = np.clip((x - duty) / edge, 0, 1)
    return t, up - down


def pm_edges(n_div, a_rad, periods=20, f_mod=FREF, phase=0.4, t_off=3.1e-9):
    """Edge times of an n_div * FREF clock whose phase is modulated by
    a_rad * cos(2 pi f_mod t + phase): 2 pi f0 t_k + phi(t_k) = 2 pi k."""
    f0 = n_div * FREF
    k = np.arange(int(n_div * periods) + 3)
    t = k / f0
    for _ in range(30):
        t = (2 * np.pi * k - a_rad * np.cos(2 * np.pi * f_mod * t + phase)) / (2 * np.pi * f0)
    return t + t_off


# ---------------------------------------------------------------------------
# read_wrdata
# ---------------------------------------------------------------------------

def test_read_wrdata_ngspice_file():
    d = pm.read_wrdata(CASE, ["V(IN)", "v(out)", "i(vin)"])
    assert set(d) == {"time", "V(IN)", "v(out)", "i(vin)"}
    assert d["time"].size == 337 and d["v(out)"].size == 337
    assert d["time"][0] == 0.0 and d["time"][-1] == pytest.approx(50e-9, rel=1e-9)
    assert d["V(IN)"].max() == pytest.approx(1.8)
    rise = pm.crossings(d["time"], d["V(IN)"], 0.9, "rise")
    fall = pm.crossings(d["time"], d["V(IN)"], 0.9, "fall")
    np.testing.assert_allclose(rise, 1.075e-9 + 10e-9 * np.arange(5), rtol=0, atol=1e-15)
    np.testing.assert_allclose(fall, 4.075e-9 + 10e-9 * np.arange(5), rtol=0, atol=1e-15)
    assert pm.frequency(d["time"], d["V(IN)"], 0.9) == pytest.approx(100e6, rel=1e-6)
    assert pm.duty_pct(d["time"], d["V(IN)"], 0.9) == pytest.approx(30.0, abs=1e-6)
    # the RC output lags: rises after the input does, same frequency
    rise_out = pm.crossings(d["time"], d["v(out)"], 0.5, "rise")
    assert np.all(rise_out[:4] > rise[:4]) and np.all(rise_out[:4] < rise[:4] + 3e-9)
    # charge: integral of the source current = -C * v(out)(T), negative
    for t_end in (3e-9, 17.3e-9, 45e-9):
        q = pm.integrate(d["time"], d["i(vin)"], 0.0, t_end)
        v_end = np.interp(t_end, d["time"], d["v(out)"])
        assert q == pytest.approx(-1e-12 * v_end, rel=0.01)
    assert pm.integrate(d["time"], d["i(vin)"], 0.0, 3e-9) < 0


def test_read_wrdata_single_name_string():
    d = pm.read_wrdata(CASE, "v(out)")
    assert set(d) == {"time", "v(out)"}


def _write(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return str(p)


GOOD = " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n"


def test_read_wrdata_small_file(tmp_path):
    d = pm.read_wrdata(_write(tmp_path, GOOD), ["v(b)", "V(A)"])
    np.testing.assert_array_equal(d["time"], [0, 1e-9, 2e-9])
    np.testing.assert_array_equal(d["v(b)"], [2, 4, 6])
    np.testing.assert_array_equal(d["V(A)"], [1, 3, 5])


@pytest.mark.parametrize("text", [
    "",                                                  # empty file
    " time v(a)\n",                                      # header only
    " time v(a)\n 0 1\n",                                # one row
    " time v(a) v(b)\n 0 1 2\n 1e-9 3\n 2e-9 5 6\n",     # ragged row
    " time v(a) v(b)\n 0 1 2\n 1e-9 3 4 7\n",            # ragged row (long)
    " time v(a) v(b)\n 0 1 2\n 1e-9 x 4\n",              # non-numeric
    " time v(a) v(b)\n 0 1 2\n 1e-9 nan 4\n",            # non-finite
    " time v(a) v(b)\n 0 1 2\n 1e-9 inf 4\n",            # non-finite
    " time v(a) v(b)\n 0 1 2\n 0 3 4\n",                 # time not increasing
    " time v(a) v(b)\n 1e-9 1 2\n 0 3 4\n",              # time decreasing
    " 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n",                    # no header
    " v(a) time v(b)\n 0 1 2\n 1e-9 3 4\n",              # scale not first
    " time v(a) v(a)\n 0 1 2\n 1e-9 3 4\n",              # ambiguous name
    " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n\x00\x01\n",    # binary junk
])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        pm.read_wrdata(_write(tmp_path, text), ["v(a)"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        pm.read_wrdata(str(tmp_path / "absent.txt"), ["v(a)"])
    with pytest.raises(ValueError):
        pm.read_wrdata(_write(tmp_path, GOOD), ["v(c)"])
    with pytest.raises(ValueError):
        pm.read_wrdata(_write(tmp_path, GOOD), ["a"])       # no partial match
    with pytest.raises(ValueError):
        pm.read_wrdata(CASE, ["v(in)", ""])


# ---------------------------------------------------------------------------
# crossings, frequency, duty
# ---------------------------------------------------------------------------

def test_crossings_rise_and_fall():
    f = 1e9
    t, v = sine(f, cycles=10, per_cycle=64, phase=0.3)
    rise = pm.crossings(t, v, 0.0, "rise")
    fall = pm.crossings(t, v, 0.0, "fall")
    # sin(2 pi f t + 0.3) rises through 0 at (k - 0.3/2pi)/f, falls half a cycle later
    t_r = (np.arange(1, 11) - 0.3 / (2 * np.pi)) / f
    t_f = (np.arange(0, 10) + 0.5 - 0.3 / (2 * np.pi)) / f
    # linear interpolation of a sine sampled 64 times a cycle: within 1e-5 cycle
    np.testing.assert_allclose(rise, t_r[t_r < t[-1]], rtol=0, atol=1e-14)
    np.testing.assert_allclose(fall, t_f, rtol=0, atol=1e-14)
    # a level off the middle: rises at asin(0.5), falls at pi - asin(0.5)
    r5 = pm.crossings(t, v, 0.5, "rise")
    f5 = pm.crossings(t, v, 0.5, "fall")
    assert r5[0] < f5[0] < r5[1]               # sin(0.3) < 0.5: a rise comes first
    d = (f5[0] - r5[0]) * f
    assert d == pytest.approx((np.pi - 2 * np.arcsin(0.5)) / (2 * np.pi), abs=2e-4)


def test_crossings_interpolates_and_touch():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 1.0, 1.0, 0.0])
    np.testing.assert_allclose(pm.crossings(t, v, 0.5, "rise"), [0.25])
    np.testing.assert_allclose(pm.crossings(t, v, 0.5, "fall"), [3.5])
    # touching the level from below: one rise and one fall, not a lone rise
    v2 = np.array([0.0, 1.0, 0.0, 0.0, 0.0])
    assert pm.crossings(t, v2, 1.0, "rise").size == 1
    assert pm.crossings(t, v2, 1.0, "fall").size == 1
    assert pm.crossings(t, np.zeros(5), 1.0, "rise").size == 0


@pytest.mark.parametrize("args", [
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([0, 1, 2], [0, 1, 0], 0.5, "both"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 0], 0.5, "rise"),
    ([0, np.inf, 2], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], np.nan, "rise"),
    ([0], [0], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], ["a", 1, 0], 0.5, "rise"),
    (None, [0, 1, 0], 0.5, "rise"),
])
def test_crossings_bad_input(args):
    with pytest.raises(ValueError):
        pm.crossings(*args)


def test_frequency_sine():
    for f in (1e9, 0.8e9, 1.1e9):
        t, v = sine(f, cycles=30, per_cycle=50, phase=1.1)
        assert pm.frequency(t, v, 0.0) == pytest.approx(f, rel=1e-6)
        assert pm.frequency(t, v, 0.0, skip=5) == pytest.approx(f, rel=1e-6)
    # a clock that doubles its frequency halfway: skip drops the start-up
    t1, v1 = sine(0.5e9, cycles=5, per_cycle=100)
    t2, v2 = sine(1e9, cycles=20, per_cycle=50)
    t = np.concatenate((t1, t1[-1] + t2[1:]))
    v = np.concatenate((v1, v2[1:]))
    assert pm.frequency(t, v, 0.0, skip=6) == pytest.approx(1e9, rel=1e-6)


def test_frequency_too_few():
    t, v = sine(1e9, cycles=3, per_cycle=50, phase=0.5)
    assert pm.crossings(t, v, 0.0).size == 3
    pm.frequency(t, v, 0.0, skip=0)
    with pytest.raises(ValueError):
        pm.frequency(t, v, 0.0, skip=1)
    with pytest.raises(ValueError):
        pm.frequency(t, v, 2.0)                 # never crosses
    with pytest.raises(ValueError):
        pm.frequency(t, v, 0.0, skip=-1)
    with pytest.raises(ValueError):
        pm.frequency(t, v, 0.0, skip=1.5)


def test_duty_square():
    t, v = square(1e-9, 0.30)
    assert pm.duty_pct(t, v, 0.5) == pytest.approx(30.0, abs=0.01)
    assert pm.duty_pct(t, 1.0 - v, 0.5) == pytest.approx(70.0, abs=0.01)
    t, v = square(1.25e-9, 0.52, start=0.7)
    assert pm.duty_pct(t, 2 * v - 1, 0.0) == pytest.approx(52.0, abs=0.01)
    assert pm.duty_pct(t, 1 - 2 * v) == pytest.approx(48.0, abs=0.01)


def test_duty_bad():
    t, v = square(1e-9, 0.3, cycles=1, start=0.5)
    with pytest.raises(ValueError):
        pm.duty_pct(t, v, 0.5)                  # no whole cycle
    with pytest.raises(ValueError):
        pm.duty_pct(t, np.full(t.size, 0.7), 0.5)
    with pytest.raises(ValueError):
        pm.duty_pct(t[:-1], v, 0.5)


def diff_wave(period=1e-9, rise=60e-12, fall=90e-12, duty=0.5, swing=0.6, cm=1.2, cycles=8,
              per_cycle=500, start=0.13):
    """vp, vn of a differential trapezoid: d = vp - vn goes from -swing/2 to +swing/2 in `rise`
    (0 to 100 %) and back in `fall`, high (at 0) for duty x period; common mode cm."""
    t = np.arange(cycles * per_cycle + 1) * period / per_cycle
    x = ((t / period) - start) % 1.0 * period        # s since the rising ramp began
    tr_mid, tf_mid = rise / 2, rise / 2 + duty * period
    up = np.clip((x - (tr_mid - rise / 2)) / rise, 0, 1)
    down = np.clip((x - (tf_mid - fall / 2)) / fall, 0, 1)
    d = swing * (up - down - 0.5)
    return t, cm + d / 2, cm - d / 2


def test_output_levels_known():
    t, vp, vn = diff_wave()
    o = pm.output_levels(t, vp, vn)
    assert o["swing_pp"] == pytest.approx(0.6, rel=1e-6)
    assert o["high"] == pytest.approx(0.3, rel=1e-6) and o["low"] == pytest.approx(-0.3, rel=1e-6)
    assert o["cm"] == pytest.approx(1.2, rel=1e-9)
    assert o["rise"] == pytest.approx(0.6 * 60e-12, rel=1e-3)     # 20 to 80 % of a linear ramp
    assert o["fall"] == pytest.approx(0.6 * 90e-12, rel=1e-3)
    assert o["cycles"] >= 6
    # swapped outputs: the edges trade places, the swing and common mode stay
    s = pm.output_levels(t, vn, vp)
    assert s["rise"] == pytest.approx(0.6 * 90e-12, rel=1e-3)
    assert s["fall"] == pytest.approx(0.6 * 60e-12, rel=1e-3)
    assert s["swing_pp"] == pytest.approx(0.6, rel=1e-6) and s["cm"] == pytest.approx(1.2, rel=1e-9)
    # 10 to 90 %: 0.8 of each ramp
    w = pm.output_levels(t, vp, vn, 0.1, 0.9)
    assert w["rise"] == pytest.approx(0.8 * 60e-12, rel=1e-3)
    # a different swing and common mode are read as such (not a factor of 2 off)
    t, vp, vn = diff_wave(swing=0.25, cm=0.9)
    o = pm.output_levels(t, vp, vn)
    assert o["swing_pp"] == pytest.approx(0.25, rel=1e-6) and o["cm"] == pytest.approx(0.9, rel=1e-9)


def test_output_levels_bad():
    t, vp, vn = diff_wave(cycles=1)
    with pytest.raises(ValueError):
        pm.output_levels(t, vp, vn)                       # no two whole cycles
    t, vp, vn = diff_wave()
    with pytest.raises(ValueError):
        pm.output_levels(t, vp[:-1], vn)
    with pytest.raises(ValueError):
        pm.output_levels(t, vp, vn, 0.8, 0.2)
    bad = vp.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        pm.output_levels(t, bad, vn)
    with pytest.raises(ValueError):
        pm.output_levels(t, np.full(t.size, 1.2), np.full(t.size, 1.2))
    with pytest.raises(ValueError):                       # data starting mid-edge: no lower level
        sel = t >= 0.13e-9 + 20e-12
        pm.output_levels(t[sel], vp[sel], vn[sel])


# ---------------------------------------------------------------------------
# phase errors, lock spread, settling
# ---------------------------------------------------------------------------

P = 1 / FREF


def test_phase_errors_sign():
    ref = 5e-9 + P * np.arange(40)
    for lag in (30e-12, -30e-12, 4e-9, -4e-9):
        times, err = pm.phase_errors(ref, ref + lag, P)
        np.testing.assert_allclose(times, ref)
        np.testing.assert_allclose(err, lag, rtol=0, atol=1e-18)
    times, err = pm.phase_errors(ref, ref + 30e-12, P)
    assert np.all(err > 0) and err[0] == pytest.approx(+30e-12, abs=1e-18)


def test_phase_errors_varying_and_ends():
    ref = P * np.arange(60)
    e = 100e-12 * np.cos(np.arange(60) / 5.0)
    fb = (ref + e)[7:52]                        # feedback record shorter at both ends
    times, err = pm.phase_errors(ref, fb, P)
    np.testing.assert_allclose(times, ref[7:52])
    np.testing.assert_allclose(err, e[7:52], rtol=0, atol=1e-18)
    # extra feedback edges outside the matched span are ignored
    fb2 = np.concatenate(([-3 * P], ref[:40] + 1e-9, [ref[59] + 3 * P]))
    times, err = pm.phase_errors(ref, fb2, P)
    assert times.size == 40 and np.allclose(err, 1e-9)


def test_phase_errors_slip():
    ref = P * np.arange(30)
    fb = ref + 50e-12
    with pytest.raises(ValueError):
        pm.phase_errors(ref, np.delete(fb, 12), P)          # feedback lost a cycle
    with pytest.raises(ValueError):
        pm.phase_errors(ref, np.sort(np.append(fb, fb[12] + 0.3 * P)), P)  # gained one
    with pytest.raises(ValueError):
        pm.phase_errors(ref, ref + 0.6 * P + 0.0 * ref, 0.5 * P)  # nothing in any window


@pytest.mark.parametrize("args", [
    ([], [0.0, 1.0], 1.0),
    ([0.0, 1.0], [], 1.0),
    ([0.0, 1.0], [0.0, 1.0], 0.0),
    ([0.0, 1.0], [0.0, 1.0], -1.0),
    ([0.0, np.nan], [0.0, 1.0], 1.0),
    ([1.0, 0.0], [0.0, 1.0], 1.0),
    ([0.0, 1.0], [1.0, 0.0], 1.0),
])
def test_phase_errors_bad(args):
    with pytest.raises(ValueError):
        pm.phase_errors(*args)


def test_lock_spread():
    tail = np.array([0.0, 5.0, -3.0, 2.0]) * 1e-12
    start = np.full(20, 1e-9)                      # large early errors are not counted
    assert pm.lock_spread(np.concatenate((start, tail)), 4) == pytest.approx(8e-12)
    assert pm.lock_spread(np.concatenate((start, tail[::-1])), 4) == pytest.approx(8e-12)
    assert pm.lock_spread(np.concatenate((start, -tail)), 4) == pytest.approx(8e-12)
    e = np.concatenate((np.full(10, 9.0), 0.1 * np.sin(np.arange(50))))
    assert pm.lock_spread(e) == pytest.approx(np.ptp(0.1 * np.sin(np.arange(50))))
    assert pm.lock_spread(e, 51) == pytest.approx(9.0 - e[10:].min())


def test_lock_spread_bad():
    with pytest.raises(ValueError):
        pm.lock_spread(np.zeros(49))
    with pytest.raises(ValueError):
        pm.lock_spread([])
    with pytest.raises(ValueError):
        pm.lock_spread([0.0, np.nan, 1.0], 2)
    with pytest.raises(ValueError):
        pm.lock_spread([0.0, 1.0], 0)


def test_settle_time_known():
    times = P * np.arange(300)
    t_step = times[100]
    for sign in (+1, -1):
        e = np.zeros(300)
        e[100:140] = sign * 50e-12
        e[140] = 0.4e-12                       # inside a 1 ps band
        e[160] = -sign * 3e-12                 # a late excursion, other sign
        assert pm.settle_time(times, e, 1e-12, t_step) == pytest.approx(60 * P, rel=1e-12)
        e[160] = 0.0
        assert pm.settle_time(times, e, 1e-12, t_step) == pytest.approx(39 * P, rel=1e-12)
    # an offset final value: the band is around the mean of the last cycles
    e = np.full(300, 20e-12)
    e[100:130] = 21e-12
    assert pm.settle_time(times, e, 1e-12, t_step) == pytest.approx(29 * P, rel=1e-12)
    assert pm.settle_time(times, e, 3e-12, t_step) == 0.0
    # excursions before the step do not count
    e = np.zeros(300)
    e[50] = 1e-9
    assert pm.settle_time(times, e, 1e-12, t_step) == 0.0


def test_settle_time_exponential():
    times = P * np.arange(400)
    t_step = times[20] + 0.5 * P
    tau = 0.4e-6
    e = np.where(times > t_step, 200e-12 * np.exp(-(times - t_step) / tau), 0.0) + 7e-12
    band = 2e-12
    # outside while 200 ps * exp(-x/tau) > 1 ps: x < tau * ln(200)
    x = tau * math.log(200.0)
    got = pm.settle_time(times, e, band, t_step)
    assert x - P <= got <= x


def test_settle_time_bad():
    times = P * np.arange(100)
    e = np.zeros(100)
    with pytest.raises(ValueError):
        pm.settle_time(times[:40], e[:40], 1e-12, 0.0)     # fewer than cycles
    with pytest.raises(ValueError):
        pm.settle_time(times, e[:-1], 1e-12, 0.0)
    with pytest.raises(ValueError):
        pm.settle_time(times, e, 0.0, 0.0)
    with pytest.raises(ValueError):
        pm.settle_time(times[::-1], e, 1e-12, 0.0)
    e2 = e.copy()
    e2[3] = np.nan
    with pytest.raises(ValueError):
        pm.settle_time(times, e2, 1e-12, 0.0)
    with pytest.raises(ValueError):
        pm.settle_time(times, e, 1e-12, np.nan)
    with pytest.raises(ValueError):
        pm.settle_time(times, e, 1e-12, 0.0, cycles=0)


def test_settle_time_unsettled_record():
    # a record still moving at its end: the last edge is outside the band
    times = P * np.arange(100)
    e = np.linspace(1e-9, 0, 100)
    assert pm.settle_time(times, e, 1e-12, 0.0) == pytest.approx(times[-1], rel=1e-12)
    assert pm.lock_spread(e) > 1e-12


# ---------------------------------------------------------------------------
# reference spur
# ---------------------------------------------------------------------------

def test_spur_known():
    for n_div in (16, 20, 22):
        assert pm.spur_dbc(pm_edges(n_div, 0.02), FREF) == pytest.approx(-40.0, abs=0.3)
        assert pm.spur_dbc(pm_edges(n_div, 0.04), FREF) == pytest.approx(-33.98, abs=0.3)
    for phase in (0.0, 1.5, 2.9):
        assert pm.spur_dbc(pm_edges(18, 0.02, phase=phase), FREF) == pytest.approx(-40.0, abs=0.3)
    # a record that is not a whole number of reference periods
    assert pm.spur_dbc(pm_edges(20, 0.02, periods=12.6), FREF) == pytest.approx(-40.0, abs=0.3)
    # a non-integer count of edges a reference period
    assert pm.spur_dbc(pm_edges(17.5, 0.02), FREF) == pytest.approx(-40.0, abs=0.3)
    assert pm.spur_dbc(pm_edges(20, 0.002), FREF) == pytest.approx(-60.0, abs=0.3)


def test_spur_selective():
    # modulation at twice the reference is not the reference spur
    assert pm.spur_dbc(pm_edges(20, 0.02, f_mod=2 * FREF), FREF) < -80.0
    # a frequency offset alone (a linear drift of edges) is removed by the fit
    t = pm_edges(20, 0.0) * 1.001
    assert pm.spur_dbc(t + 1e-15 * np.sin(np.arange(t.size)), FREF) < -80.0


def test_spur_bad():
    with pytest.raises(ValueError):
        pm.spur_dbc(pm_edges(20, 0.02, periods=1.5), FREF)     # under 2 periods
    e = pm_edges(20, 0.02)
    with pytest.raises(ValueError):
        pm.spur_dbc(np.delete(e, 100), FREF)                   # a missed edge
    with pytest.raises(ValueError):
        pm.spur_dbc(np.sort(np.append(e, e[100] + 1e-12)), FREF)  # an extra edge
    e2 = e.copy()
    e2[5] = np.nan
    with pytest.raises(ValueError):
        pm.spur_dbc(e2, FREF)
    with pytest.raises(ValueError):
        pm.spur_dbc(e, 0.0)
    with pytest.raises(ValueError):
        pm.spur_dbc(e[::-1], FREF)
    with pytest.raises(ValueError):
        pm.spur_dbc(FREF * np.arange(10.0) / FREF ** 2, FREF)  # one edge a period
    with pytest.raises(ValueError):
        pm.spur_dbc([], FREF)


# ---------------------------------------------------------------------------
# integrate
# ---------------------------------------------------------------------------

def test_integrate_known():
    t = np.linspace(0.0, 1.0, 11)
    assert pm.integrate(t, t, 0.25, 0.75) == pytest.approx(0.25, rel=1e-12)
    assert pm.integrate(t, -t, 0.25, 0.75) == pytest.approx(-0.25, rel=1e-12)
    assert pm.integrate(t, np.full(11, 2.0), 0.13, 0.38) == pytest.approx(0.5, rel=1e-12)
    assert pm.integrate(t, t, 0.0, 1.0) == pytest.approx(0.5, rel=1e-12)
    assert pm.integrate(t, t, 0.31, 0.33) == pytest.approx(0.5 * (0.33 ** 2 - 0.31 ** 2), rel=1e-12)
    ts = np.linspace(0, 2 * np.pi, 2001)
    assert pm.integrate(ts, np.sin(ts), 0.0, np.pi) == pytest.approx(2.0, rel=1e-5)


def test_integrate_bad():
    t = np.linspace(0.0, 1.0, 11)
    for t0, t1 in ((0.5, 0.5), (0.6, 0.5), (-0.1, 0.5), (0.5, 1.1), (np.nan, 0.5)):
        with pytest.raises(ValueError):
            pm.integrate(t, t, t0, t1)
    with pytest.raises(ValueError):
        pm.integrate(t, t[:-1], 0.1, 0.2)
    with pytest.raises(ValueError):
        pm.integrate(t[::-1], t, 0.1, 0.2)
    y = t.copy()
    y[4] = np.inf
    with pytest.raises(ValueError):
        pm.integrate(t, y, 0.1, 0.2)


# ---------------------------------------------------------------------------
# bracket_zero
# ---------------------------------------------------------------------------

class Counter:
    """An evaluate() that records every call."""

    def __init__(self, fn):
        self.fn = fn
        self.calls = []

    def __call__(self, xs):
        self.calls.append(list(xs))
        return [self.fn(x) for x in xs]


def test_bracket_zero_linear():
    ev = Counter(lambda x: 3 * (x - 0.123))
    assert pm.bracket_zero(ev, -1, 1) == pytest.approx(0.123, abs=1e-12)
    assert len(ev.calls) == 3 and all(len(c) == 9 for c in ev.calls)
    assert ev.calls[0][0] == -1 and ev.calls[0][-1] == 1
    assert ev.calls[1][0] == 0.0 and ev.calls[1][-1] == 0.25  # the pair around 0.123
    ev = Counter(lambda x: -(x + 0.4))
    assert pm.bracket_zero(ev, -1, 1) == pytest.approx(-0.4, abs=1e-12)
    assert ev.calls[1][0] == -0.5 and ev.calls[1][-1] == -0.25


def test_bracket_zero_nonlinear_both_directions():
    # the zero near either end, function rising or falling
    for root in (-0.83, 0.71):
        for sgn in (+1, -1):
            ev = Counter(lambda x: sgn * ((x - root) + 2 * (x - root) ** 3))
            got = pm.bracket_zero(ev, -1, 1, points=5, rounds=4)
            assert got == pytest.approx(root, abs=2e-4)
            assert len(ev.calls) == 4 and all(len(c) == 5 for c in ev.calls)
    ev = Counter(lambda x: math.exp(x) - 2.0)
    assert pm.bracket_zero(ev, 0, 2) == pytest.approx(math.log(2.0), abs=1e-4)


def test_bracket_zero_exact_zero():
    assert pm.bracket_zero(lambda xs: [x - 0.5 for x in xs], -1, 1) == 0.5
    assert pm.bracket_zero(lambda xs: [x + 1 for x in xs], -1, 1) == -1.0


def test_bracket_zero_bad():
    with pytest.raises(ValueError):
        pm.bracket_zero(lambda xs: [x + 2 for x in xs], -1, 1)        # zero outside
    with pytest.raises(ValueError):
        pm.bracket_zero(lambda xs: [x - 2 for x in xs], -1, 1)
    with pytest.raises(ValueError):
        pm.bracket_zero(lambda xs: [x for x in xs][:-1], -1, 1)       # wrong count
    with pytest.raises(ValueError):
        pm.bracket_zero(lambda xs: [x for x in xs] + [0.3], -1, 1)
    with pytest.raises(ValueError):
        pm.bracket_zero(lambda xs: [float("nan") if x > 0.5 else x - 0.1 for x in xs], -1, 1)
    with pytest.raises(ValueError):
        pm.bracket_zero(lambda xs: [x * x - 0.3 for x in xs], -1, 1)  # two zeros
    with pytest.raises(ValueError):
        pm.bracket_zero(lambda xs: [x - 0.1 for x in xs], 1, -1)
    with pytest.raises(ValueError):
        pm.bracket_zero(lambda xs: [x - 0.1 for x in xs], -1, 1, points=1)
    with pytest.raises(ValueError):
        pm.bracket_zero(lambda xs: [x - 0.1 for x in xs], -1, 1, rounds=0)
    with pytest.raises(ValueError):
        pm.bracket_zero(lambda xs: None, -1, 1)


# ---------------------------------------------------------------------------
# coverage, overlap, kvco
# ---------------------------------------------------------------------------

BANDS = {0: (700e6, 900e6), 1: (850e6, 1050e6), 2: (1030e6, 1230e6)}


def test_coverage_known():
    worst, det = pm.coverage_margin_pct(BANDS, [800e6, 1100e6])
    assert det[800e6] == (pytest.approx(12.5), 0)
    assert det[1100e6][1] == 2 and det[1100e6][0] == pytest.approx(70 / 1100 * 100)
    assert worst == pytest.approx(70 / 1100 * 100)
    # the worst target, given first or last
    worst2, _ = pm.coverage_margin_pct(BANDS, [1100e6, 800e6])
    assert worst2 == pytest.approx(worst)
    w3, d3 = pm.coverage_margin_pct(BANDS, [1100e6, 1040e6, 800e6])
    assert w3 == pytest.approx(10 / 1040 * 100) and d3[1040e6][1] == 1
    # bands listed with the fastest at the lowest code: same answer
    rev = {2 - c: b for c, b in BANDS.items()}
    w4, d4 = pm.coverage_margin_pct(rev, [800e6, 1100e6])
    assert w4 == pytest.approx(worst) and d4[800e6][1] == 2 and d4[1100e6][1] == 0


def test_coverage_uncovered_negative():
    worst, det = pm.coverage_margin_pct(BANDS, [800e6, 1300e6])
    assert worst == pytest.approx(-70 / 1300 * 100) and det[1300e6][1] == 2
    worst, det = pm.coverage_margin_pct({5: (900e6, 1000e6)}, [850e6, 950e6])
    assert worst == pytest.approx(-50 / 850 * 100)
    assert det[950e6][0] == pytest.approx(50 / 950 * 100)


def test_coverage_bad():
    with pytest.raises(ValueError):
        pm.coverage_margin_pct({}, [800e6])
    with pytest.raises(ValueError):
        pm.coverage_margin_pct(BANDS, [])
    with pytest.raises(ValueError):
        pm.coverage_margin_pct({0: (900e6, 900e6)}, [800e6])
    with pytest.raises(ValueError):
        pm.coverage_margin_pct({0: (950e6, 900e6)}, [800e6])
    with pytest.raises(ValueError):
        pm.coverage_margin_pct({0: (np.nan, 900e6)}, [800e6])
    with pytest.raises(ValueError):
        pm.coverage_margin_pct({0: (700e6,)}, [800e6])
    with pytest.raises(ValueError):
        pm.coverage_margin_pct(BANDS, [0.0])
    with pytest.raises(ValueError):
        pm.coverage_margin_pct([(700e6, 900e6)], [800e6])


def test_overlap_known():
    worst, pair = pm.overlap_min_pct(BANDS)
    assert pair == (1, 2) and worst == pytest.approx(10.0)
    # the worst pair first instead of last
    b2 = {0: (700e6, 900e6), 1: (880e6, 1080e6), 2: (1000e6, 1200e6)}
    worst, pair = pm.overlap_min_pct(b2)
    assert pair == (0, 1) and worst == pytest.approx(10.0)
    # the fastest band at the lowest code
    rev = {2 - c: b for c, b in BANDS.items()}
    worst, pair = pm.overlap_min_pct(rev)
    assert pair == (0, 1) and worst == pytest.approx(10.0)
    # the narrower band sets the scale
    worst, pair = pm.overlap_min_pct({3: (700e6, 900e6), 4: (880e6, 960e6)})
    assert worst == pytest.approx(25.0) and pair == (3, 4)
    worst, _ = pm.overlap_min_pct({3: (880e6, 960e6), 4: (700e6, 900e6)})
    assert worst == pytest.approx(25.0)
    # a band inside another: full overlap
    worst, _ = pm.overlap_min_pct({0: (700e6, 900e6), 1: (750e6, 800e6)})
    assert worst == pytest.approx(100.0)
    # only adjacent codes are compared
    worst, pair = pm.overlap_min_pct({0: (700e6, 900e6), 1: (800e6, 1000e6), 2: (850e6, 1050e6)})
    assert pair == (0, 1) and worst == pytest.approx(50.0)


def test_overlap_gap_negative():
    worst, pair = pm.overlap_min_pct({0: (700e6, 900e6), 1: (950e6, 1150e6), 2: (1100e6, 1300e6)})
    assert worst == pytest.approx(-25.0) and pair == (0, 1)
    worst, pair = pm.overlap_min_pct({0: (950e6, 1150e6), 1: (700e6, 900e6)})
    assert worst == pytest.approx(-25.0)


def test_overlap_bad():
    with pytest.raises(ValueError):
        pm.overlap_min_pct({0: (700e6, 900e6)})
    with pytest.raises(ValueError):
        pm.overlap_min_pct({})
    with pytest.raises(ValueError):
        pm.overlap_min_pct({0: (700e6, 900e6), 1: (900e6, 800e6)})
    with pytest.raises(ValueError):
        pm.overlap_min_pct({0: (700e6, 900e6), 1: (800e6, np.inf)})


def test_kvco():
    vc = np.linspace(0.3, 1.5, 13)
    np.testing.assert_allclose(pm.kvco(vc, 600e6 + 500e6 * vc), 500e6, rtol=1e-9)
    np.testing.assert_allclose(pm.kvco(vc, 1.2e9 - 400e6 * vc), -400e6, rtol=1e-9)
    k = pm.kvco(vc, 300e6 * vc ** 2)
    np.testing.assert_allclose(k[1:-1], 600e6 * vc[1:-1], rtol=1e-9)
    vn = np.array([0.3, 0.4, 0.7, 1.5])
    np.testing.assert_allclose(pm.kvco(vn, 2e8 * vn), 2e8, rtol=1e-9)


def test_kvco_bad():
    vc = np.linspace(0.3, 1.5, 13)
    with pytest.raises(ValueError):
        pm.kvco(vc[::-1], vc)
    with pytest.raises(ValueError):
        pm.kvco(vc, vc[:-1])
    with pytest.raises(ValueError):
        pm.kvco([0.5], [1e9])
    with pytest.raises(ValueError):
        pm.kvco([0.5, 0.5], [1e9, 1.1e9])
    with pytest.raises(ValueError):
        pm.kvco([0.5, 0.6], [1e9, np.nan])


# ---------------------------------------------------------------------------
# window_frequencies, kf_pct_per_v, kf_spread (the ring bench's Kvco / f)
# ---------------------------------------------------------------------------

def chirp_rises(f0, a, cycles):
    """Rising crossings of a clock whose frequency is f0 + a t: phase f0 t + a t^2 / 2 = k."""
    k = np.arange(cycles + 1, dtype=float)
    if a == 0:
        return k / f0
    return (-f0 + np.sqrt(f0 * f0 + 2 * a * k)) / a


def test_window_frequencies_constant_and_chirp():
    r = 0.37e-9 + np.arange(60) / 1e9
    b = [3.1e-9, 5.2e-9, 9.7e-9, 20.0e-9]
    np.testing.assert_allclose(pm.window_frequencies(r, b), 1e9, rtol=1e-12)
    # a ramp: 1 GHz rising by 30 % over 100 ns; each window's mean is f at its centre
    f0, a = 1e9, 0.3e9 / 100e-9
    r = chirp_rises(f0, a, 120)
    b = np.linspace(2e-9, 98e-9, 25)
    got = pm.window_frequencies(r, b)
    want = f0 + a * 0.5 * (b[1:] + b[:-1])
    np.testing.assert_allclose(got, want, rtol=1e-4)   # the count is linear between crossings
    # half the window, not twice: one cycle in 1 ns is 1 GHz
    assert pm.window_frequencies([0, 1e-9, 2e-9, 3e-9], [0.5e-9, 2.5e-9])[0] == pytest.approx(1e9)


def test_window_frequencies_load_pattern_cancels_over_even_cycles():
    # periods alternate 0.99 / 1.01 ns (a divide-by-2 load): two-cycle windows read 1 GHz exactly
    per = np.tile([0.99e-9, 1.01e-9], 30)
    r = np.concatenate([[0.0], np.cumsum(per)])
    b = r[4:50:2] + 0.3e-9
    np.testing.assert_allclose(pm.window_frequencies(r, b), 1e9, rtol=1e-9)


def test_window_frequencies_bad():
    r = np.arange(20) / 1e9
    with pytest.raises(ValueError):
        pm.window_frequencies(r, [-0.1e-9, 5e-9])          # before the first crossing
    with pytest.raises(ValueError):
        pm.window_frequencies(r, [1e-9, 19.5e-9])          # after the last one
    with pytest.raises(ValueError):
        pm.window_frequencies(r, [5e-9, 3e-9])             # bounds not increasing
    with pytest.raises(ValueError):
        pm.window_frequencies(r[::-1], [3e-9, 5e-9])       # crossings not increasing
    with pytest.raises(ValueError):
        pm.window_frequencies(r, [3e-9])                   # one bound: no window
    with pytest.raises(ValueError):
        pm.window_frequencies(r, [3e-9, 3.5e-9], min_cycles=1.0)   # half a cycle
    with pytest.raises(ValueError):
        pm.window_frequencies(r, [3e-9, np.nan])
    with pytest.raises(ValueError):
        pm.window_frequencies("garbled", [3e-9, 5e-9])


def test_kf_pct_per_v_known():
    vc = np.linspace(0.2, 1.6, 29)
    # exponential tuning: Kvco / f is 30 %/V everywhere, the sign kept; two points each end dropped
    k = pm.kf_pct_per_v(vc, 1e9 * np.exp(0.3 * vc))
    assert k.size == 25
    np.testing.assert_allclose(k, 30.0, rtol=1e-9)
    np.testing.assert_allclose(pm.kf_pct_per_v(vc, 1e9 * np.exp(-0.2 * vc)), -20.0, rtol=1e-9)
    # linear tuning f = f0 (1 + g v): Kvco / f = 100 g / (1 + g v), in %/V, not 1/V, at vc[2:-2]
    g = 0.5
    k = pm.kf_pct_per_v(vc, 1e9 * (1 + g * vc))
    np.testing.assert_allclose(k, 100 * g / (1 + g * vc[2:-2]), rtol=3e-3)
    # a scale of f (another band) does not move it; half=1 is the centred difference
    np.testing.assert_allclose(pm.kf_pct_per_v(vc, 3e9 * (1 + g * vc)), k, rtol=1e-12)
    k1 = pm.kf_pct_per_v(vc, 1e9 * (1 + g * vc), half=1)
    f = 1e9 * (1 + g * vc)
    np.testing.assert_allclose(k1, 100 * (np.log(f[2:]) - np.log(f[:-2])) / (vc[2:] - vc[:-2]),
                               rtol=1e-12)
    # noise on f averages down: the five-point slope is less noisy than the centred difference
    rng = np.random.default_rng(1)
    fn = 1e9 * np.exp(0.3 * vc) * (1 + 3e-4 * rng.standard_normal(vc.size))
    assert np.std(pm.kf_pct_per_v(vc, fn) - 30) < np.std(pm.kf_pct_per_v(vc, fn, half=1) - 30)


def test_kf_pct_per_v_bad():
    vc = np.linspace(0.3, 1.5, 5)
    with pytest.raises(ValueError):
        pm.kf_pct_per_v(vc[::-1], 1e9 + vc)
    with pytest.raises(ValueError):
        pm.kf_pct_per_v(vc, np.array([1e9, 1.1e9, 0.0, 1.2e9, 1.3e9]))
    with pytest.raises(ValueError):
        pm.kf_pct_per_v(vc, np.ones(4))
    with pytest.raises(ValueError):
        pm.kf_pct_per_v(vc[:4], 1e9 + vc[:4])             # fewer than five points
    with pytest.raises(ValueError):
        pm.kf_pct_per_v(vc, 1e9 + vc, half=0)
    with pytest.raises(ValueError):
        pm.kf_pct_per_v(vc, [1e9, np.nan, 1e9, 1e9, 1e9])


def test_kf_spread_worst_band_both_orders():
    flat = np.array([30.0, 31.0, 30.0])
    wide = np.array([20.0, 40.0, 30.0])       # ratio 2
    for kf in ({3: flat, 7: wide}, {3: wide, 7: flat}):
        s = pm.kf_spread(kf)
        worst = [c for c, a in kf.items() if a is wide][0]
        assert s["band"] == pytest.approx(2.0)
        assert s["band_code"] == worst
        assert s["corner"] == pytest.approx(40.0 / 20.0)
        assert (s["min"], s["min_code"]) == (20.0, worst)
        assert (s["max"], s["max_code"]) == (40.0, worst)
    # the corner's spread can exceed every band's: two flat bands at different levels
    s = pm.kf_spread({0: np.array([20.0, 21.0]), 1: np.array([35.0, 36.0])})
    assert s["band"] == pytest.approx(21.0 / 20.0)
    assert s["corner"] == pytest.approx(36.0 / 20.0)
    assert (s["min_code"], s["max_code"]) == (0, 1)


def test_kf_spread_bad():
    with pytest.raises(ValueError):
        pm.kf_spread({})
    with pytest.raises(ValueError):
        pm.kf_spread({0: np.array([30.0, -1.0])})         # a falling step: no ratio
    with pytest.raises(ValueError):
        pm.kf_spread({0: np.array([30.0, 0.0])})
    with pytest.raises(ValueError):
        pm.kf_spread({0: np.array([])})
    with pytest.raises(ValueError):
        pm.kf_spread({0: np.array([30.0, np.nan])})
    with pytest.raises(ValueError):
        pm.kf_spread([np.array([30.0])])


# ---------------------------------------------------------------------------
# acquisition: wrapped phase errors, their difference, the ideal detector's
# rests, the largest error
# ---------------------------------------------------------------------------

T_REF = 1 / FREF


def test_wrapped_phase_errors_known_and_sign():
    ref = np.arange(10) * T_REF + 5e-9
    lag = pm.wrapped_phase_errors(ref, ref + 1.5e-9, T_REF)
    assert lag == pytest.approx([1.5e-9] * 10, abs=1e-18)          # FB lags: positive
    lead = pm.wrapped_phase_errors(ref, ref - 0.25e-9, T_REF)
    assert lead == pytest.approx([-0.25e-9] * 10, abs=1e-18)


def test_wrapped_phase_errors_through_slips():
    # FB 5 % fast from 1 ns lag: the error falls 1 ns a cycle; at the 11th edge FB's next edge
    # (+9 ns) lies nearer than the one that came 10 ns before: a slip, the error jumps by 19 ns
    ref = np.arange(30) * T_REF + 2e-9
    k = np.arange(30)
    fb = 2e-9 + 1e-9 + np.arange(33) * T_REF * 0.95
    e = pm.wrapped_phase_errors(ref, fb, T_REF)
    assert e == pytest.approx(np.where(k <= 10, 1 - k, 20 - k) * 1e-9, abs=1e-15)
    # FB 5 % slow from 0.3 ns lag: at the 10th edge the nearest FB edge lags 10.3 ns, more than
    # half a period: folded to -9.7 ns; from the 11th on the nearest is the one before
    fb = 2e-9 + 0.3e-9 + np.arange(29) * T_REF * 1.05
    e = pm.wrapped_phase_errors(ref, fb, T_REF)
    want = np.where(k <= 9, 0.3 + k, k - 20.7)
    want[10] = -9.7
    assert e == pytest.approx(want * 1e-9, abs=1e-15)
    assert np.all((e >= -T_REF / 2) & (e < T_REF / 2))


def test_wrapped_phase_errors_bad():
    ref = np.arange(5) * T_REF
    with pytest.raises(ValueError, match="within one period"):   # the feedback stops
        pm.wrapped_phase_errors(ref, ref[:2] + 1e-9, T_REF)
    for args in ((ref, [], T_REF), (ref, ref[::-1], T_REF), (ref, ref + 1e-9, 0.0),
                 ([np.nan, 1e-8], ref, T_REF), ("x", ref, T_REF)):
        with pytest.raises(ValueError):
            pm.wrapped_phase_errors(*args)


def test_wrapped_difference():
    a = np.array([0.0, 9.5e-9, -2e-9, 1e-12])
    b = np.array([1e-9, -9.5e-9, -2e-9])                 # b is one entry shorter
    # 9.5 ns against -9.5 ns is 1 ns apart as a phase, not 19 ns
    assert pm.wrapped_difference(a, b, T_REF) == pytest.approx(1e-9, abs=1e-18)
    assert pm.wrapped_difference(b, a, T_REF) == pytest.approx(1e-9, abs=1e-18)
    assert pm.wrapped_difference([3e-9], [-4e-9], T_REF) == pytest.approx(7e-9)
    for args in (([], b, T_REF), (a, [np.inf], T_REF), (a, b, -1.0)):
        with pytest.raises(ValueError):
            pm.wrapped_difference(*args)


def test_pfd_resets_known_sequences():
    # alternate REF then FB: each FB edge resets the pending UP
    ref = np.array([0.0, 20.0, 40.0])
    fb = np.array([3.0, 23.0, 43.0])
    assert list(pm.pfd_resets(ref, fb)) == [3.0, 23.0, 43.0]
    # the same edges with the roles swapped: each REF edge resets the pending DN
    assert list(pm.pfd_resets(fb - 6.0, ref)) == [0.0, 20.0, 40.0]
    # two FB edges before the first REF: the second does nothing, the REF edge resets
    assert list(pm.pfd_resets([10.0, 30.0], [1.0, 5.0, 31.0])) == [10.0, 31.0]
    # FB twice between REF edges (FB fast): the first resets UP, the second sets DN, REF resets
    assert list(pm.pfd_resets([0.0, 20.0], [8.0, 15.0])) == [8.0, 20.0]
    # two REF edges and no FB: never at rest again
    assert pm.pfd_resets([0.0, 20.0], [50.0]).tolist() == [50.0]


def test_pfd_resets_bad():
    for args in (([], [1.0]), ([1.0], []), ([2.0, 1.0], [1.5]), ([np.nan], [1.0])):
        with pytest.raises(ValueError):
            pm.pfd_resets(*args)


def test_largest_error_both_orders_and_signs():
    assert pm.largest_error({16: 0.01, 20: -0.075, 22: 0.02}) == (20, -0.075)
    assert pm.largest_error({22: 0.02, 20: -0.075, 16: 0.01}) == (20, -0.075)
    assert pm.largest_error({16: -0.075, 20: 0.01}) == (16, -0.075)
    assert pm.largest_error({16: 0.01, 20: 0.075}) == (20, 0.075)
    assert pm.largest_error({21: 0.03, 17: -0.03}) == (17, -0.03)    # a tie: the smaller key
    for bad in ({}, [0.1], {16: float("nan")}, {16: "x"}, {16: None}):
        with pytest.raises(ValueError):
            pm.largest_error(bad)
