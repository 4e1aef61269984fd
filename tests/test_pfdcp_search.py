"""Tests of the pfdcp bench's zero-charge search (benches/pfdcp.py: search and grid).

Each case gives the search a charge-per-cycle function with a known zero, in place of the
transistor runs, and counts the offsets it asks for.
"""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import pfdcp  # noqa: E402


def charges(q):
    """An evaluate() for search: charge q(offset) for each offset, recording every call."""
    calls = []

    def evaluate(offsets):
        calls.append(list(offsets))
        return [q(d) for d in offsets]
    return evaluate, calls


def linear(zero, gain=30e-6):
    """Net charge of a pump whose charge rises with the offset through zero at `zero`."""
    return lambda d: gain * (d - zero)


@pytest.mark.parametrize("zero", [37e-12, -42.5e-12, 0.6e-9, -0.83e-9])
def test_linear_zero_found_with_its_sign(zero):
    evaluate, calls = charges(linear(zero))
    found, crossings = pfdcp.search(evaluate)
    assert found == pytest.approx(zero, abs=0.05e-12)
    assert crossings == 1
    assert len(calls) == len(pfdcp.POINTS)          # one transient a round


def test_gain_does_not_move_the_zero():
    # A factor 2 in the gain must leave the zero where it is.
    a, _ = pfdcp.search(charges(linear(25e-12, 20e-6))[0])
    b, _ = pfdcp.search(charges(linear(25e-12, 40e-6))[0])
    assert a == pytest.approx(b, abs=0.05e-12)


def test_falling_characteristic_fails():
    # A pump whose charge falls with the offset (swapped up and down) has no stable point.
    with pytest.raises(ValueError):
        pfdcp.search(charges(lambda d: -30e-6 * (d - 10e-12))[0])


def test_zero_outside_bound_fails():
    with pytest.raises(ValueError):
        pfdcp.search(charges(linear(1.5e-9))[0])


def test_non_finite_charge_fails():
    with pytest.raises(ValueError):
        pfdcp.search(charges(lambda d: math.nan)[0])


@pytest.mark.parametrize("near, far", [(-30e-12, 400e-12), (30e-12, -400e-12)])
def test_two_rising_crossings_follow_the_farther(near, far):
    # Rising through zero at both `near` and `far` (falling in between): the search must follow the
    # crossing farther from zero, whichever side it is on, and count two.
    lo, hi = sorted((near, far))
    mid = (lo + hi) / 2

    def q(d):
        # rising through lo, a falling step at mid, rising through hi
        return 30e-6 * (d - lo) if d < mid else 30e-6 * (d - hi)
    found, crossings = pfdcp.search(charges(q)[0])
    assert found == pytest.approx(far, abs=0.5e-12)
    assert crossings == 2


def test_grid_ends_repeat_exactly():
    xs = pfdcp.grid(-1e-9, 1e-9, 9)
    assert len(xs) == 9 and xs[0] == -1e-9 and xs[-1] == 1e-9
    assert xs[4] == 0.0
    assert pfdcp.grid(xs[5], xs[6], 7)[0] == xs[5]
