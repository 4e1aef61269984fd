"""scripts/kvco_grid_check.py: the model bench's grid estimator against the 0.05 V curve."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import kvco_grid_check as kgc  # noqa: E402

V = np.round(np.arange(0.3, 1.5001, 0.05), 3)


def fine_of(f_of_v, kf_of_v):
    return {3: (V.copy(), f_of_v(V), kf_of_v(V))}


def test_exponential_curve_gives_equal_slopes():
    # f = f0 exp(a v): Kvco = a f, Kvco / f = 100 a %/V exactly, on any grid
    a, f0 = 0.3, 700e6
    fine = fine_of(lambda v: f0 * np.exp(a * v), lambda v: np.full(v.shape, 100 * a))
    grid = {3: [0.3, 0.6, 0.7, 0.8, 0.9, 1.2, 1.5]}
    rows = kgc.compare(fine, grid, [(3, 18, 0.74)])
    band, n, vl, est, ref, ref3 = rows[0]
    target = f0 * math.exp(a * 0.74)
    assert ref == pytest.approx(a * target, rel=1e-4)     # target: f interpolated on the 0.05 V points
    assert est == pytest.approx(ref, rel=2e-3)
    assert ref3 == pytest.approx(ref, rel=2e-3)


def test_wide_grid_shows_its_error_and_sign():
    # a curve whose slope doubles at 0.8 V: a quadratic through far points misreads it there
    f = lambda v: 800e6 + 150e6 * v + np.where(v > 0.8, 150e6 * (v - 0.8), 0.0)   # noqa: E731
    kf = lambda v: 100 * (150e6 + np.where(v > 0.8, 150e6, 0.0)) / f(v)            # noqa: E731
    fine = fine_of(f, kf)
    near = kgc.compare(fine, {3: [0.3, 0.9, 1.0, 1.1, 1.5]}, [(3, 20, 1.05)])[0]
    wide = kgc.compare(fine, {3: [0.3, 0.6, 0.9, 1.2, 1.5]}, [(3, 20, 1.05)])[0]
    assert near[3] == pytest.approx(near[4], rel=0.01)
    assert wide[3] < 0.95 * wide[4]            # the far points pull it low, not high
    inner, ends, _ = kgc.summary([near, wide])
    assert inner[0] == 2 and ends is None and inner[2] < -5


def test_summary_splits_the_ends():
    rows = [(1, 16, 0.31, 1.10, 1.0, 1.0), (1, 17, 0.9, 0.98, 1.0, 1.0), (1, 18, 1.0, 1.03, 1.0, 1.0)]
    inner, ends, ref3 = kgc.summary(rows)
    assert inner[0] == 2 and inner[2] == pytest.approx(3.0)
    assert ends[0] == 1 and ends[2] == pytest.approx(10.0)
    assert ref3[1] == pytest.approx(0.0)


def test_grid_voltage_off_the_fine_points_fails():
    fine = fine_of(lambda v: 1e9 * (1 + 0.3 * v), lambda v: 30 / (1 + 0.3 * v))
    with pytest.raises(ValueError):
        kgc.compare(fine, {3: [0.3, 0.62, 0.9, 1.5]}, [(3, 20, 0.7)])
    with pytest.raises(ValueError):
        kgc.compare(fine, {4: [0.3, 0.6, 0.9, 1.5]}, [(3, 20, 0.7)])


def test_read_fine_rejects_missing_and_garbled(tmp_path):
    p = tmp_path / "kf.csv"
    p.write_text("code,vc,f_hz\n0,0.3,1e9\n")
    with pytest.raises(ValueError):
        kgc.read_fine(p)
    p.write_text("code,vc,f_hz,kf_pct_per_v\n0,0.3,1e9,abc\n")
    with pytest.raises(ValueError):
        kgc.read_fine(p)
    p.write_text("code,vc,f_hz,kf_pct_per_v\n" + "".join(
        f"0,{v:.2f},{1e9 * (1 + 0.3 * v):.6e},25\n" for v in (0.3, 0.35, 0.4, 0.45)))
    assert set(kgc.read_fine(p)) == {0}
