"""Tests of the ring bench's own reading of its decks (benches/ring.py): the fine deck's segments
and waveforms to frequencies, the row deck's ROW lines, and the decks' shape (segments, levels).

Run from the project root:  python3 -m pytest -q tests/test_ring.py
"""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import ring  # noqa: E402
import spicerun  # noqa: E402

VDD = 1.8


def env_at(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"header": str(header), "netlist": str(netlist), "dir": tmp_path, "vdd": VDD,
            "temp": 25.0, "corner": "tt"}


def clock_file(path, f_of_t, t_end, per_cycle=60):
    """A 0..VDD clock (a sine, squared up) whose frequency is f_of_t(t), written as wrdata."""
    t = [0.0]
    while t[-1] < t_end:
        t.append(t[-1] + 1.0 / (per_cycle * f_of_t(t[-1])))
    t = np.array(t)
    phase = np.concatenate([[0.0], np.cumsum(np.diff(t) * f_of_t(t[:-1]))])
    v = VDD / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * phase - 0.3)))
    with open(path, "w") as fh:
        fh.write("time v(out)\n")
        for a, b in zip(t, v):
            fh.write(f"{a:.15e} {b:.15e}\n")


def fine_text(bounds_by_code):
    lines = ["PROBE 3.1e8"]
    for code in ring.CODES:
        lines.append("SEG " + str(code) + " " + " ".join(f"{b:.9e}" for b in bounds_by_code[code]))
    return "\n".join(lines) + "\n"


def test_read_fine_known_frequencies(tmp_path):
    env = env_at(tmp_path)
    bounds = {}
    for code in ring.CODES:
        f0 = 1.0e9 + 0.03e9 * (31 - code)          # a faster band at a lower code
        clock_file(tmp_path / f"fine_c{code}.txt", lambda t, f0=f0: f0 * (1 + 2e6 * t), 80e-9)
        bounds[code] = np.linspace(10e-9, 70e-9, len(ring.FINE) + 1)
    got = ring.read_fine(env, fine_text(bounds))
    assert sorted(got) == sorted(ring.CODES)
    for code in (31, 0):
        f0 = 1.0e9 + 0.03e9 * (31 - code)
        b = bounds[code]
        want = f0 * (1 + 2e6 * 0.5 * (b[1:] + b[:-1]))
        np.testing.assert_allclose(got[code][0], want, rtol=2e-4)
        assert 0 < got[code][1] < 2.0 / f0                 # the first rising edge after EN


def test_read_fine_bad(tmp_path):
    env = env_at(tmp_path)
    bounds = {code: np.linspace(10e-9, 70e-9, len(ring.FINE) + 1) for code in ring.CODES}
    for code in ring.CODES:
        clock_file(tmp_path / f"fine_c{code}.txt", lambda t: 1e9, 80e-9, per_cycle=20)
    text = fine_text(bounds)
    ring.read_fine(env, text)
    with pytest.raises(spicerun.BenchError):                # a band's SEG line missing
        ring.read_fine(env, "\n".join(l for l in text.splitlines() if not l.startswith("SEG 7 ")))
    with pytest.raises(spicerun.BenchError):                # no probe line
        ring.read_fine(env, "\n".join(l for l in text.splitlines() if not l.startswith("PROBE")))
    with pytest.raises(spicerun.BenchError):                # garbled
        ring.read_fine(env, text.replace("SEG 7 ", "SEG 7 x"))
    short = dict(bounds)
    short[5] = np.linspace(10e-9, 90e-9, len(ring.FINE) + 1)     # past the waveform's end
    with pytest.raises(ValueError):
        ring.read_fine(env, fine_text(short))
    (tmp_path / "fine_c3.txt").unlink()
    with pytest.raises(ValueError):                          # a waveform file missing
        ring.read_fine(env, text)


def rows_text(skip=None, extra=None, garble=None):
    lines = ["OFF 1e-7 -2e-8"]
    for code in ring.CODES:
        for vc in (ring.V_LO, ring.V_HI):
            if (code, vc) == skip:
                continue
            f = (0.5e9 + 0.03e9 * (31 - code)) * (1 + 0.3 * (vc - 0.3))
            line = f"ROW {code} {vc:g} {f:.6e} 1.5e-9 -3e-4 -8e-5 -5e-5 -4e-5"
            lines.append(line.replace("-3e-4", "x") if (code, vc) == garble else line)
    if extra:
        lines.append(extra)
    return "\n".join(lines) + "\n"


ALL = [(c, v) for c in ring.CODES for v in (ring.V_LO, ring.V_HI)]


def test_read_rows_known_and_bad():
    table = ring.read_rows(rows_text(), ALL)
    assert len(table) == 64
    f, t_start, i_vco, *_ = table[(0, 1.5)]
    assert f == pytest.approx((0.5e9 + 0.93e9) * 1.36)
    assert t_start == pytest.approx(1.5e-9 - ring.EN_RISE)
    assert i_vco == pytest.approx(-3e-4)
    with pytest.raises(spicerun.BenchError):
        ring.read_rows(rows_text(skip=(12, 0.3)), ALL)
    with pytest.raises(spicerun.BenchError):
        ring.read_rows(rows_text(extra="ROW 12 0.3 1e9 1e-9 -3e-4 -8e-5 -5e-5 -4e-5"), ALL)
    with pytest.raises(spicerun.BenchError):
        ring.read_rows(rows_text(garble=(4, 1.5)), ALL)
    with pytest.raises(spicerun.BenchError):
        ring.read_rows(rows_text(extra="ROW 40 0.3 1e9 1e-9"), ALL)
    # the power deck's one point: only it may be reported
    one = [(5, ring.V_HI)]
    text = "OFF 1e-7 -2e-8\nROW 5 1.5 1.2e9 1.5e-9 -3e-4 -8e-5 -5e-5 -4e-5\n"
    assert list(ring.read_rows(text, one)) == [(5, 1.5)]
    with pytest.raises(spicerun.BenchError):                  # a point not asked for
        ring.read_rows(rows_text(), one)
    with pytest.raises(spicerun.BenchError):                  # the asked point missing
        ring.read_rows("OFF 1e-7 -2e-8\n", one)


def test_decks_shape(tmp_path):
    env = env_at(tmp_path)
    # analog/pll_div.spice is read for the divider's front
    fine = ring.fine_deck(env)
    assert fine.count("\ntran ") == len(ring.CODES) + 1          # a probe, then a ramp a band
    assert fine.count("meas tran ta") == len(ring.CODES) * len(ring.FINE)
    levels = ring.seg_levels()
    assert len(levels) == len(ring.FINE) + 1
    assert levels[0] == pytest.approx(ring.FINE[0] - ring.GRID_STEP / 2)
    assert levels[-1] == pytest.approx(ring.FINE[-1] + ring.GRID_STEP / 2)
    assert ring.FINE[ring.EXT] == ring.V_LO and ring.FINE[-1 - ring.EXT] == ring.V_HI
    guesses = {c: np.full(len(ring.FINE), 1e9) for c in ring.CODES}
    rows = ring.power_deck(env, guesses, [(7, ring.V_LO)])
    assert rows.count("\ntran ") == 1 and "\nop\n" in rows
    assert "pll_div\n" in rows and "pll_div_front" not in rows
    assert "pll_div_front" in fine
    # the divider's hold cell: HOLD tied low, EN the deck's enable, DEN a net of its own
    assert "\nXdiv out p4 p3 p2 p1 p0 fb 0 en den vddd 0 pll_div\n" in rows
    assert "\nXdiv out p4 p3 p2 p1 p0 fb 0 en den vdd 0 pll_div_front\n" in fine
