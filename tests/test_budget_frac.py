"""Tests of budget/fracquant.py: the DTC's step alone and the MASH 1-1 residue alone, each
integrated in closed form with H = 1 (a factor of 2 in either shows), the loop's shaping, the gain
error's sign either way, and bad inputs that must raise."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "budget"))

import fracquant as fq  # noqa: E402

FREF = 50e6
T16 = 1 / (16 * FREF)
LOOP = dict(icp=40e-6, kvco=600e6, r=19.1e3, c1=13.4e-12, c2=0.31e-12)


def test_step_alone_closed_form():
    for step in (20e-12, 40e-12):
        got = fq.quant_jitter_s(T16, step, 0.0, FREF)
        assert got == pytest.approx(step / math.sqrt(12) * math.sqrt((25e6 - 1e4) / 25e6), rel=1e-4)


def test_mash_residue_alone_closed_form():
    # integral of 4 sin^2(pi f / fref) 2 / fref over 0..fref/2 is 2: variance eps^2 T^2 / 6
    for eps in (0.05, -0.1):
        got = fq.quant_jitter_s(T16, 0.0, eps, FREF, points=20000)
        assert got == pytest.approx(abs(eps) * T16 / math.sqrt(6), rel=1e-3)


def test_loop_shaping_lowers_it():
    h = lambda f: fq.loopmath.closed_loop(f, LOOP["icp"], LOOP["kvco"], 16.0, LOOP["r"],
                                          LOOP["c1"], LOOP["c2"], FREF)[0]
    flat = fq.quant_jitter_s(T16, 20e-12, 0.05, FREF)
    shaped = fq.quant_jitter_s(T16, 20e-12, 0.05, FREF, h)
    assert 0 < shaped < 0.7 * flat


def test_word_case_gain_error_both_signs():
    delays = 0.4e-9 + 21e-12 * np.arange(128)
    g_ideal = T16 / 21e-12
    ok = fq.word_case(16.0, FREF, delays, g_ideal, **LOOP)
    assert ok["eps"] == pytest.approx(0.0, abs=1e-9)
    assert ok["step"] == pytest.approx(21e-12, rel=1e-9)
    lo = fq.word_case(16.0, FREF, delays, g_ideal * 0.9, **LOOP)
    hi = fq.word_case(16.0, FREF, delays, g_ideal * 1.1, **LOOP)
    assert lo["eps"] == pytest.approx(-0.1, rel=1e-6) and hi["eps"] == pytest.approx(0.1, rel=1e-6)
    assert lo["jitter_s"] > ok["jitter_s"] and hi["jitter_s"] > ok["jitter_s"]
    assert lo["jitter_s"] == pytest.approx(hi["jitter_s"], rel=1e-6)


def test_bad_inputs():
    with pytest.raises(ValueError):
        fq.quant_jitter_s(-T16, 20e-12, 0.0, FREF)
    with pytest.raises(ValueError):
        fq.quant_jitter_s(T16, float("nan"), 0.0, FREF)
    with pytest.raises(ValueError):
        fq.quant_jitter_s(T16, 20e-12, float("inf"), FREF)
    with pytest.raises(ValueError):
        fq.dtc_step_over(np.full(128, 1e-9), 60)            # a flat table
    with pytest.raises(ValueError):
        fq.word_case(16.0, FREF, 0.4e-9 + 21e-12 * np.arange(128), 0.0, **LOOP)
