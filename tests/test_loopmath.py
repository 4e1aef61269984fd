"""Tests of benches/loopmath.py: known answers, a factor of 2 and a swapped sign, bad inputs."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import loopmath  # noqa: E402

# The first cut's tt figures (pll_lpf header): R, C1, C2, and the reference.
R, C1, C2, FREF = 26.7e3, 11.79e-12, 1.00e-12, 50e6


def test_filter_z_limits():
    # far below the zero: a capacitor C1 + C2; between zero and pole: about R C1/(C1+C2) ... R;
    # far above the pole: C1 C2 / (C1 + C2) in series with ... C2 alone
    z = loopmath.filter_z(1e2, R, C1, C2)
    assert abs(z) == pytest.approx(1 / (2 * math.pi * 1e2 * (C1 + C2)), rel=1e-3)
    z = loopmath.filter_z(1e11, R, C1, C2)
    assert abs(z) == pytest.approx(1 / (2 * math.pi * 1e11 * C2), rel=1e-3)
    z = loopmath.filter_z(math.sqrt(1 / (2 * math.pi * R * C1) * 1 / (2 * math.pi * R * C1 * C2 / (C1 + C2))),
                          R, C1, C2)
    assert abs(z) < R


def test_crossover_known_answer_without_delay_or_pole():
    # With C2 -> tiny and fref -> huge the loop is Icp Kvco R (1 + 1/(s R C1)) / (N s): far above
    # the zero |G| = Icp Kvco R / (N 2 pi f), so fc is near Icp Kvco R / (2 pi N), and the phase
    # margin is the zero's lead, atan(fc / fz).
    icp, kvco, n = 30e-6, 400e6, 20
    fc, pm = loopmath.crossover_pm(icp, kvco, n, R, C1, 1e-18, 1e15)
    expect = icp * kvco * R / (2 * math.pi * n)
    fz = 1 / (2 * math.pi * R * C1)
    # |G| includes the zero: sqrt(1 + (fz/fc)^2) * expect / fc = 1
    f_exact = math.sqrt((expect ** 2 + math.sqrt(expect ** 4 + 4 * expect ** 2 * fz ** 2)) / 2)
    assert fc == pytest.approx(f_exact, rel=1e-6)
    assert pm == pytest.approx(math.degrees(math.atan(fc / fz)), abs=1e-3)


def test_gain_doubles_and_delay_costs_phase():
    base = loopmath.crossover_pm(30e-6, 400e6, 20, R, C1, C2, FREF)
    double = loopmath.crossover_pm(60e-6, 400e6, 20, R, C1, C2, FREF)
    assert 1.5 < double[0] / base[0] < 2.2          # about linear in the gain above the zero
    half_n = loopmath.crossover_pm(30e-6, 400e6, 40, R, C1, C2, FREF)
    assert half_n[0] < base[0]                       # N divides the gain, it doesn't multiply
    no_delay = loopmath.crossover_pm(30e-6, 400e6, 20, R, C1, C2, 1e15)
    fc = base[0]
    # the sampling delay costs 360 fc T / 2 degrees at about the same crossover
    assert no_delay[1] - base[1] == pytest.approx(180 * fc / FREF, rel=0.05)


def test_first_cut_figures():
    # the pll_lpf header's arithmetic: I = 32.3 uA, Kvco = 400 MHz/V, N = 20: about 2.4 MHz
    # crossover and near 58 deg without the sampling delay
    fc, pm = loopmath.crossover_pm(32.3e-6, 400e6, 20, R, C1, C2, 1e15)
    assert fc == pytest.approx(2.42e6, rel=0.03)
    assert pm == pytest.approx(57.7, abs=1.0)


def test_closed_loop_shapes():
    f = np.array([1e3, 1e9])
    h, e = loopmath.closed_loop(f, 30e-6, 400e6, 20, R, C1, C2, FREF)
    assert abs(h[0]) == pytest.approx(1, abs=1e-3) and abs(e[0]) < 1e-3
    assert abs(h[1]) < 1e-3 and abs(e[1]) == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("bad", [0, -1, float("nan"), float("inf"), None, "x", True])
def test_bad_inputs_raise(bad):
    with pytest.raises(ValueError):
        loopmath.crossover_pm(bad, 400e6, 20, R, C1, C2, FREF)
    with pytest.raises(ValueError):
        loopmath.crossover_pm(30e-6, 400e6, 20, R, bad, C2, FREF)


def test_no_crossover_raises():
    with pytest.raises(ValueError):
        loopmath.crossover_pm(1e-30, 1, 20, R, C1, C2, FREF)
