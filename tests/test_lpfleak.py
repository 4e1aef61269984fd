"""Tests of benches/lpfleak.py: the leak's mean over its window, from the ammeters' currents."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import lpfleak  # noqa: E402


def wave(currents, t_end=lpfleak.WINDOW[1]):
    t = np.linspace(0, t_end, 401)
    w = {"time": t}
    for k, i in enumerate(currents):
        w[f"i(vam{k})"] = np.full_like(t, i)
    return w


def test_leak_is_the_current_pushed_into_vctrl():
    # the ammeter reads positive into VCTRL: a filter that pushes 5 nA into VCTRL reads -5 nA
    out = lpfleak.leaks(wave([-5e-9, 2e-9]), offsets=(0.3, 0.1))
    assert out[0.3] == pytest.approx(5e-9, rel=1e-9)
    assert out[0.1] == pytest.approx(-2e-9, rel=1e-9)


def test_leak_is_a_mean_over_the_window_only():
    t = np.linspace(0, lpfleak.WINDOW[1], 4001)
    i = np.where(t < lpfleak.WINDOW[0], -1e-6, -1e-9)      # a large start transient before it
    out = lpfleak.leaks({"time": t, "i(vam0)": i}, offsets=(0.2,))
    assert out[0.2] == pytest.approx(1e-9, rel=1e-2)


def test_a_missing_vector_or_a_short_record_fails():
    with pytest.raises(KeyError):
        lpfleak.leaks(wave([-1e-9]), offsets=(0.1, 0.2))
    with pytest.raises(ValueError):
        lpfleak.leaks(wave([-1e-9], t_end=0.5 * lpfleak.WINDOW[1]), offsets=(0.1,))


def test_deck_sets_each_copy_below_ground():
    env = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    text = lpfleak.deck(env, offsets=(0.0, 0.25))
    assert "v(xlpf1.nz1)=-0.250" in text and "v(xlpf1.nz2)=-0.250" in text
    assert "v(xlpf0.nz1)=-0.000" in text or "v(xlpf0.nz1)=0.000" in text
    assert "VTN0 tn0 0 1.8" in text and "VTN2 tn2 0 0" in text
