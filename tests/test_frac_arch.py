"""Tests of budget/frac_arch.py: the modulators' reference table as the known answer (tight enough
to catch a factor of 2 in the density or a one-sided/two-sided slip), the DTC's white quantization
against its closed form, the modulators' error ranges, the pump's sides in both orders; garbled
inputs raise."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "budget"))

import frac_arch as fa  # noqa: E402

# Typed in: rms jitter (ps, 1 GHz) of the uncancelled modulators, zero and pole a factor 3.2 either
# side of fc = 1, 2, 2.5, 3, 3.8 MHz (the architecture's reference table).
TABLE = {1: (87, 124, 138, 151, 170), 2: (16, 43, 59, 75, 102), 3: (10, 38, 56, 77, 114)}
FC_MHZ = (1.0, 2.0, 2.5, 3.0, 3.8)


@pytest.mark.parametrize("order", [1, 2, 3])
def test_reference_table(order):
    got = [fa.modulator_jitter_ps(order, fc * 1e6) for fc in FC_MHZ]
    for g, want in zip(got, TABLE[order]):
        assert abs(g - want) <= 1.0, (order, got)


def test_factor_of_two_is_caught():
    base = fa.modulator_jitter_ps(2, 2.5e6)
    f = fa.grid()
    half = fa.modulator_phase_psd(f, 2, 2.5e6) / 2          # a two-sided density by mistake
    j_half = math.sqrt(fa.integrate_band(f, half)) / (2 * math.pi * 1e9) * 1e12
    assert abs(j_half - 59) > 1.0 and j_half == pytest.approx(base / math.sqrt(2), rel=1e-6)
    # twice the carrier frequency, half the jitter; a step of T/6, a sixth (20 log 6 = 15.6 dB)
    assert fa.modulator_jitter_ps(2, 2.5e6, f0=2e9) == pytest.approx(base / 2, rel=1e-9)
    assert fa.modulator_jitter_ps(2, 2.5e6, step_periods=1 / 6) == pytest.approx(base / 6, rel=1e-9)


def test_phase_margin_and_spread():
    assert fa.pm_of_k(3.2) == pytest.approx(55.29, abs=0.01)
    assert fa.k_of_pm(fa.pm_of_k(2.56)) == pytest.approx(2.56, rel=1e-9)
    # less margin: more peaking, more of a white residue; MASH 1-1's rising noise the other way
    f = fa.grid()
    assert fa.closed_loop(f, 2.5e6, fa.k_of_pm(47.4)).max() > fa.closed_loop(f, 2.5e6, 3.2).max()
    assert fa.modulator_jitter_ps(1, 2.5e6, k=fa.k_of_pm(47.4)) > fa.modulator_jitter_ps(1, 2.5e6)
    assert fa.modulator_jitter_ps(2, 2.5e6, k=fa.k_of_pm(61.4)) > fa.modulator_jitter_ps(2, 2.5e6)


def test_simulated_mash_matches_equation():
    """The uncancelled MASH 1-1 error of the simulation through H against the equation."""
    e, _ = fa.modulator_error(20.5, 2)
    got = fa.residue_jitter_ps(e * 1e-9, 2.5e6, 3.2)
    assert got == pytest.approx(fa.modulator_jitter_ps(2, 2.5e6), rel=0.05)   # 58.8 ps


def test_dtc_quantization_white_closed_form():
    """A dithered code's error is white of variance step^2/6 (floor of v + u): through H."""
    e, _ = fa.modulator_error(20.5, 2)
    step = 20e-12
    r = fa.dtc_residue(e, 1e-9, 2, step=step, code_mode="dither")
    assert np.std(r) == pytest.approx(step / math.sqrt(6), rel=0.03)
    f = fa.grid()
    want = math.sqrt(fa.integrate_band(f, 2 * step ** 2 / 6 / fa.FREF * fa.closed_loop(f, 2.5e6)))
    assert fa.residue_jitter_ps(r, 2.5e6, 3.2) == pytest.approx(want * 1e12, rel=0.08)


def test_modulator_ranges_and_moduli():
    for order, (lo, hi) in {1: (-1, 0), 2: (-1, 1), 3: (-2, 2)}.items():
        e, y = fa.modulator_error(20.25, order)
        assert e.min() >= lo - 1e-9 and e.max() <= hi + 1e-9
        assert e.max() - e.min() > 0.7 * (hi - lo)
    assert fa.divider_range(16.0, 2) == (14, 17)
    assert fa.modulus_bounds(16.0, 2) == (14, 18) and fa.modulus_bounds(16.0, 3) == (12, 20)
    assert fa.modulus_bounds(22.0, 2) == (20, 24)
    lo, hi = fa.divider_range(16.0, 3)
    assert 12 <= lo <= 13 and 19 <= hi <= 20                 # within the bound, near it
    assert fa.divider_range(22.0, 2) == (20, 23)
    _, m = fa.modulator_error(20.25, 2)
    assert (m.min(), m.max()) == (19, 22)                   # N - 1 .. N + 2


def test_spread_spectrum_word():
    w = fa.ssc_word(16.0, 0.005)
    assert w.max() == pytest.approx(16.0) and w.min() == pytest.approx(16.0 * 0.995)
    assert np.argmin(w[:2000]) == 794                        # the half period
    e, m = fa.modulator_error(w, 2)
    assert np.mean(m) == pytest.approx(np.mean(w), abs=2e-3)  # the moduli follow the input
    assert e.min() > -1 and e.max() <= 1


def test_spur_known_line():
    """A sine of 1 ps at 1 MHz on the reference edges: 20 log10(pi f0 a |H|) dBc."""
    n = 1 << 17
    t = np.arange(n) / fa.FREF
    f_line = 1e6 * round(n / fa.FREF * 1e6) / (n / fa.FREF * 1e6)
    r = 1e-12 * np.sin(2 * np.pi * f_line * t)
    level, f, is_line = fa.residue_spur(r, 2.5e6, 3.2)
    want = 20 * math.log10(math.pi * 1e9 * 1e-12 * math.sqrt(fa.closed_loop(f_line, 2.5e6)))
    assert is_line and f == pytest.approx(f_line, rel=1e-3)
    assert level == pytest.approx(want, abs=0.1)                              # -50.0 dBc
    level2, _, _ = fa.residue_spur(2 * r, 2.5e6, 3.2)
    assert level2 - level == pytest.approx(20 * math.log10(2), abs=0.01)


def test_pump_sides_both_orders():
    """The side with the smaller slope gives the smaller charge, whichever side it is."""
    tau = np.array([-1e-9, 1e-9])
    q = fa.pump_charge(tau, 9.0, 3.7)
    assert abs(q[0]) == pytest.approx(abs(q[1]) / 3.7, rel=1e-9) and q[0] < 0 < q[1]
    q = fa.pump_charge(tau, 9.0, 1 / 3.7)
    assert abs(q[0]) == pytest.approx(abs(q[1]) * 3.7, rel=1e-9)
    # the slope at 2 ns is 1/fall of the slope at 0
    h = 1e-15
    s2 = (fa.pump_charge(2e-9 + h, 4.0, 1.0) - fa.pump_charge(2e-9 - h, 4.0, 1.0)) / (2 * h)
    assert s2 == pytest.approx(0.25, rel=1e-4)


def test_worst_word_either_order():
    """evaluate picks the worse word and the worse spread whichever comes first."""
    two = {"20.5": 20.5, "20 + 2^-16": 20 + 2 ** -16}
    kw = dict(step=40e-12, gain_error=0.0, inl_fraction=0.0)
    a = fa.evaluate("dtc:2", 2.5e6, (2.56, 3.92), words=two, **kw)
    b = fa.evaluate("dtc:2", 2.5e6, (3.92, 2.56), words=dict(reversed(list(two.items()))), **kw)
    assert a == b
    assert a[1][3] == "20 + 2^-16" and a[1][0] > -35          # the near-integer word's spur
    one = fa.evaluate("dtc:2", 2.5e6, 2.56, words={"20.5": 20.5}, **kw)
    assert one[1][0] < a[1][0] - 5 and a[0][0] > 1.5 * one[0][0]     # -34 against -28 dBc


@pytest.mark.parametrize("call", [
    lambda: fa.modulator_jitter_ps(4, 2e6),                  # no such order
    lambda: fa.modulator_jitter_ps(2, -2e6),                 # negative crossover
    lambda: fa.modulator_jitter_ps(2, float("nan")),         # not a number
    lambda: fa.modulator_jitter_ps(2, "2 MHz"),              # garbled
    lambda: fa.closed_loop([1e6], 2e6, k=0.5),               # zero above the pole
    lambda: fa.k_of_pm(95),                                  # impossible margin
    lambda: fa.integrate_band(np.geomspace(1e5, 25e6, 10), np.ones(10)),  # band not covered
    lambda: fa.integrate_band(fa.grid(), -np.ones(len(fa.grid()))),       # negative density
    lambda: fa.residue_jitter_ps(np.full(4096, np.nan), 2e6, 3.2),         # not finite
    lambda: fa.residue_spur(np.ones(10), 2e6, 3.2),                        # too short
    lambda: fa.dtc_residue(np.array([0.0, 1.5] * 600), 1e-9, 2),           # out of range
    lambda: fa.dtc_residue(np.zeros(2048), 1e-9, 2, code_mode="nearest"),  # unknown mode
    lambda: fa.candidate_residue("dtc-2", 20.5, 1e-9),                    # garbled name
    lambda: fa.modulator_error(np.full(5000, 20.5), 2),                    # wrong length
    lambda: fa.modulator_error("20.5", 2, cycles=100),                     # too short
])
def test_garbled_inputs_raise(call):
    with pytest.raises(ValueError):
        call()
