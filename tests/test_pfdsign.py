"""pfdsign bench: its offsets and the least margins it prints."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import blocks  # noqa: E402
import pfdsign  # noqa: E402


def test_offsets_cover_both_signs_out_to_18_ns_and_stay_inside_a_period():
    d = np.array(pfdsign.OFFSETS)
    assert d.size == 42 and np.all(np.diff(d) > 0)
    assert d.min() == pytest.approx(-18e-9) and d.max() == pytest.approx(18e-9)
    assert np.abs(d).min() == pytest.approx(0.5e-9)
    assert np.all(np.abs(d) < blocks.PERIOD)


def test_least_margins_known_answer_and_either_order_of_tables():
    d = np.array([-2e-9, -1e-9, 1e-9, 2e-9])
    a = (d, np.array([-30e-15, -10e-15, 20e-15, 40e-15]))
    b = (d, np.array([-50e-15, -5e-15, 8e-15, 60e-15]))
    for tables in ({0.3: a, 1.5: b}, {1.5: b, 0.3: a}):
        up, dn = pfdsign.least_margins(tables)
        assert up == pytest.approx(8e-15) and dn == pytest.approx(5e-15)


def test_least_margins_goes_negative_for_a_wrong_sign_on_either_side():
    d = np.array([-5e-9, -1e-9, 1e-9, 5e-9])
    up, dn = pfdsign.least_margins({0.9: (d, np.array([+35e-15, -40e-15, 30e-15, 70e-15]))})
    assert dn == pytest.approx(-35e-15) and up == pytest.approx(30e-15)
    up, dn = pfdsign.least_margins({0.9: (d, np.array([-70e-15, -40e-15, 30e-15, -12e-15]))})
    assert up == pytest.approx(-12e-15) and dn == pytest.approx(40e-15)


def test_least_margins_refuses_one_sign_only_or_unequal_lengths():
    with pytest.raises(ValueError):
        pfdsign.least_margins({0.9: (np.array([1e-9, 2e-9]), np.array([1e-15, 2e-15]))})
    with pytest.raises(ValueError):
        pfdsign.least_margins({0.9: (np.array([-1e-9, 1e-9]), np.array([1e-15]))})
    with pytest.raises(ValueError):
        pfdsign.least_margins({})
