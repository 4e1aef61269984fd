"""Tests of the pfdcp bench's figures (benches/pfdcp.py: figures).

The zero search itself is pllmeas.bracket_zero (tests/test_pllmeas.py). Here each case gives the
bench a charge-per-cycle function with a known zero and known slopes, in place of the transistor
runs, and checks every printed figure, the offsets asked for, and the cases that must fail. The
bench's deck and the parsing of its output are pumpdeck's (tests/test_pumpdeck.py).
"""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import pfdcp  # noqa: E402


def charges(q):
    """An evaluate() for figures: charge q(offset) for each offset, recording every call."""
    calls = []

    def evaluate(offsets):
        calls.append(list(offsets))
        return [q(d) for d in offsets]
    return evaluate, calls


def kinked(zero, up, dn):
    """A pump whose charge rises through zero at `zero`, with slope up above it and dn below."""
    return lambda d: (up if d > zero else dn) * (d - zero)


@pytest.mark.parametrize("zero", [37e-12, -42.5e-12, 3.1e-12, -180e-12])
def test_linear_zero_and_slopes(zero):
    evaluate, calls = charges(kinked(zero, 40e-6, 40e-6))
    f = pfdcp.figures(evaluate)
    assert f["zero"] == pytest.approx(zero, abs=0.01e-12)
    for key in ("slope_lock", "slope_50", "gain_up", "gain_dn"):
        assert f[key] == pytest.approx(40e-6, rel=1e-6)
    # two transients: nine offsets, then the three new ones inside the bracketing pair
    assert [len(c) for c in calls] == [9, 3]
    assert not set(calls[0]) & set(calls[1])
    assert min(calls[0]) == -200e-12 and max(calls[0]) == 200e-12


def offset_kink(zero, up, dn):
    """Slope up above d = 0 and dn below it, shifted down or up so that Q rises through zero at `zero`."""
    c = -(up if zero > 0 else dn) * zero
    return lambda d: (up if d > 0 else dn) * d + c


def test_unequal_slopes_each_where_it_belongs():
    # Up slope twice the down slope: a factor of 2, or the two sides swapped, shows in every figure.
    f = pfdcp.figures(charges(offset_kink(20e-12, 60e-6, 30e-6))[0])
    assert f["zero"] == pytest.approx(20e-12, abs=0.01e-12)
    assert f["slope_lock"] == pytest.approx(60e-6, rel=1e-6)
    assert f["gain_up"] == pytest.approx(60e-6, rel=1e-6)
    assert f["gain_dn"] == pytest.approx(30e-6, rel=1e-6)
    assert f["slope_50"] == pytest.approx(45e-6, rel=1e-6)
    g = pfdcp.figures(charges(offset_kink(-20e-12, 60e-6, 30e-6))[0])
    assert g["zero"] == pytest.approx(-20e-12, abs=0.01e-12)
    assert g["slope_lock"] == pytest.approx(30e-6, rel=1e-6)
    assert g["gain_up"] == pytest.approx(60e-6, rel=1e-6)
    assert g["gain_dn"] == pytest.approx(30e-6, rel=1e-6)


@pytest.mark.parametrize("zero", [20e-12 + k * 12.5e-12 / 8 for k in range(1, 8)])
def test_hard_kink_at_the_zero_stays_within_the_pair_error(zero):
    # slope 60 uA above the zero and 30 below it: linear interpolation in a 12.5 ps pair errs by
    # at most 0.17 x 12.5 = 2.2 ps, always towards the steep side's far end (negative here)
    f = pfdcp.figures(charges(kinked(zero, 60e-6, 30e-6))[0])
    assert -2.2e-12 <= f["zero"] - zero <= 0.0


def test_scale_does_not_move_the_zero():
    a = pfdcp.figures(charges(kinked(25e-12, 20e-6, 20e-6))[0])
    b = pfdcp.figures(charges(kinked(25e-12, 40e-6, 40e-6))[0])
    assert a["zero"] == pytest.approx(b["zero"], abs=0.01e-12)
    assert b["slope_50"] == pytest.approx(2 * a["slope_50"], rel=1e-6)


def test_falling_characteristic_fails():
    # Up and down swapped: the charge falls through its zero, which the loop would flee.
    with pytest.raises(ValueError, match="falls"):
        pfdcp.figures(charges(lambda d: -30e-6 * (d - 10e-12))[0])


@pytest.mark.parametrize("zero, calls_made", [(260e-12, [9, 4, 3]), (-230e-12, [9, 4, 3]),
                                               (660e-12, [9, 4, 4, 4, 3]), (-975e-12, [9, 4, 4, 4, 4, 3])])
def test_zero_past_the_first_grid_is_found(zero, calls_made):
    # The grid goes on past +-200 ps on the side the charge's sign points to (all negative: above),
    # four offsets a transient, then refines as before; the gains still come from the first grid.
    evaluate, calls = charges(offset_kink(zero, 30e-6, 15e-6))
    f = pfdcp.figures(evaluate)
    assert f["zero"] == pytest.approx(zero, abs=0.01e-12)
    assert [len(c) for c in calls] == calls_made
    assert all(abs(d) <= 1000e-12 * (1 + 1e-9) for c in calls for d in c)
    assert f["slope_lock"] == pytest.approx(30e-6 if zero > 0 else 15e-6, rel=1e-6)
    assert f["gain_up"] == pytest.approx(30e-6, rel=1e-6)
    assert f["gain_dn"] == pytest.approx(15e-6, rel=1e-6)
    side = calls[1]
    assert (min(side) > 200e-12) if zero > 0 else (max(side) < -200e-12)


def test_zero_beyond_the_reach_fails():
    with pytest.raises(ValueError, match="no zero within"):
        pfdcp.figures(charges(kinked(1200e-12, 30e-6, 30e-6))[0])
    with pytest.raises(ValueError, match="no zero within"):
        pfdcp.figures(charges(kinked(-1050e-12, 30e-6, 30e-6))[0])


def test_two_crossings_fail():
    # Rising through zero at -120 ps and +120 ps, falling in between: not monotonic.
    with pytest.raises(ValueError):
        pfdcp.figures(charges(lambda d: 30e-6 * (d + 120e-12) if d < 0 else 30e-6 * (d - 120e-12))[0])


def test_garbled_charges_fail():
    with pytest.raises(ValueError):
        pfdcp.figures(charges(lambda d: math.nan)[0])
    with pytest.raises(ValueError):
        pfdcp.figures(lambda offsets: [1e-15] * (len(offsets) - 1))           # a charge missing
    with pytest.raises(ValueError):
        pfdcp.figures(lambda offsets: ["1e-15"] * len(offsets))              # not numbers
