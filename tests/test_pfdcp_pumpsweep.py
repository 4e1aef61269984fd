"""Tests of the pumpsweep bench's figures (benches/pumpsweep.py: offsets, analyse)."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import pumpsweep  # noqa: E402

DS = [k * 1e-12 for k in range(-160, 161, 5)]


def test_offsets_cover_the_sweep_alternating():
    order = pumpsweep.offsets()
    assert order[:3] == [0.0, 5e-12, -5e-12]
    assert sorted(order) == pytest.approx(DS, abs=1e-18) and len(set(order)) == 65


def test_straight_line():
    f = pumpsweep.analyse(DS, [40e-6 * (d - 7e-12) for d in DS])
    assert f["zero_ps"] == pytest.approx(7.0, abs=1e-6)
    assert f["slope_lock_ua"] == pytest.approx(40.0) and f["slope_50_ua"] == pytest.approx(40.0)
    assert f["lock_to_50"] == pytest.approx(1.0) and f["monotonic"] == 1


def test_kink_gives_the_local_slope():
    # slope 60 uA above d = 0, 30 uA below, zero at -10 ps: lock slope 30, wide slope 45
    q = [(60e-6 if d > 0 else 30e-6) * d + 30e-6 * 10e-12 for d in DS]
    f = pumpsweep.analyse(DS, q)
    assert f["zero_ps"] == pytest.approx(-10.0, abs=1e-6)
    assert f["slope_lock_ua"] == pytest.approx(30.0)
    assert f["slope_50_ua"] == pytest.approx(45.0)
    assert f["lock_to_50"] == pytest.approx(2 / 3)


def test_dead_zone_is_not_monotonic():
    q = [30e-6 * d if abs(d) > 10e-12 else -0.1e-15 - 1e-6 * d for d in DS]
    f = pumpsweep.analyse(DS, q)
    assert f["monotonic"] == 0 and f["min_step_ua"] < 0


def test_zero_near_the_end_needs_points():
    # zero at -153 ps: only -160..-145 lie within 10 ps, which is enough; the slope is the local one
    f = pumpsweep.analyse(DS, [(60e-6 if d > -100e-12 else 30e-6) * (d + 153e-12) for d in DS])
    assert f["zero_ps"] == pytest.approx(-153.0, abs=1e-6) and f["slope_lock_ua"] == pytest.approx(30.0)


def test_wide_slope_needs_the_50_ps_offsets():
    ds = [d for d in DS if abs(abs(d) - 50e-12) > 1e-15]
    with pytest.raises(ValueError):
        pumpsweep.analyse(ds, [30e-6 * d for d in ds])


def test_failures():
    with pytest.raises(ValueError):
        pumpsweep.analyse(DS, [-30e-6 * d for d in DS])            # falling only: no rising zero
    with pytest.raises(ValueError):
        pumpsweep.analyse(DS, [30e-6 * d + 1e-14 for d in DS])     # no zero in the sweep
    with pytest.raises(ValueError):
        pumpsweep.analyse(DS[:-1], [30e-6 * d for d in DS])        # lengths differ
    with pytest.raises(ValueError):
        pumpsweep.analyse(DS[::-1], [30e-6 * d for d in DS])       # offsets not rising
