"""Tests of benches/pumpdeck.py, the pump deck of the pfdcp, pumpsweep, model and loop benches:
the deck's cells, sources, edges and measure windows, and the parsing and checks of its output."""

import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import pumpdeck  # noqa: E402
import spicerun  # noqa: E402

STUB = pathlib.Path(__file__).resolve().parent / "cases" / "leaf_cells_stub.spice"

ENV = {"header": "h.spice", "netlist": str(STUB), "vdd": 1.8}
FB = 1.05e-9          # FB's high time, s


def pwl_times(deck, source):
    """The times of a PWL source's points."""
    points = deck.split(f"{source} 0 pwl(")[1].split(")")[0].split()
    return [float(x) for x in points[0::2]], [float(x) for x in points[1::2]]


def test_deck_offsets_are_exact():
    # The PWL times keep femtosecond digits, so a 6.25 ps grid step is not rounded.
    deck = pumpdeck.deck(ENV, [0.9], [-43.75e-12, 6.25e-12], "1n", fb_high=FB)
    times, _ = pwl_times(deck, "VFB fbs")
    rises = times[1::4]
    assert rises[0] == pytest.approx(pumpdeck.T0, abs=1e-18)          # the settling cycle: d = 0
    assert rises[1] - (pumpdeck.T0 + pumpdeck.PERIOD) == pytest.approx(-43.75e-12, abs=1e-18)
    assert rises[2] - (pumpdeck.T0 + 2 * pumpdeck.PERIOD) == pytest.approx(6.25e-12, abs=1e-18)
    ref, _ = pwl_times(deck, "VREF refs")
    assert ref[1::4] == pytest.approx([pumpdeck.T0 + k * pumpdeck.PERIOD for k in range(3)], abs=1e-18)
    # FB is a pulse of its high time (its fall starts FB after its rise starts), REF a 50 % clock
    falls = times[3::4]
    assert [f - r for f, r in zip(falls, rises)] == pytest.approx([FB] * 3, abs=1e-18)
    assert [f - r for f, r in zip(ref[3::4], ref[1::4])] == pytest.approx([pumpdeck.PERIOD / 2] * 3, abs=1e-18)


def test_deck_fb_high_time_is_required_and_checked():
    with pytest.raises(TypeError):
        pumpdeck.deck(ENV, [0.9], [0.0], "1n")                                # no default
    for bad in (0.0, 0.1e-9, 5e-9, float("nan"), True, "1n", None):
        with pytest.raises(ValueError):
            pumpdeck.deck(ENV, [0.9], [0.0], "1n", fb_high=bad)
    assert pumpdeck.FB_BENCH == 1.0e-9                                       # one period at 1 GHz
    # two FB pulses that would overlap (a 1 ns pulse, offsets +10 ns then -9.5 ns: 0.5 ns apart)
    with pytest.raises(ValueError):
        pumpdeck.deck(ENV, [0.9], [10e-9, -9.5e-9], "1n", fb_high=FB)


def test_clock_edges_and_levels():
    times, levels = pwl_times("VX x 0 pwl(" + pumpdeck.clock([10e-9], 1.8) + ")", "VX x")
    assert times == pytest.approx([0, 10e-9, 10.15e-9, 20e-9, 20.15e-9], abs=1e-18)
    assert levels == [0, 0, 1.8, 1.8, 0]
    times, _ = pwl_times("VX x 0 pwl(" + pumpdeck.clock([10e-9, 12e-9], 1.8, 0.95e-9) + ")", "VX x")
    assert times == pytest.approx([0, 10e-9, 10.15e-9, 10.95e-9, 11.1e-9,
                                   12e-9, 12.15e-9, 12.95e-9, 13.1e-9], abs=1e-18)
    with pytest.raises(ValueError):
        pumpdeck.clock([10e-9, 11e-9], 1.8, 0.95e-9)                          # pulses overlap
    with pytest.raises(ValueError):
        pumpdeck.clock([10e-9], 1.8, 0.1e-9)                                  # shorter than its edges


def test_deck_cells_and_sources():
    deck = pumpdeck.deck(ENV, [0.9], [0.0, 1e-11, -1e-11], "1n", fb_high=FB)
    lines = deck.splitlines()
    # one pll_pfdcp, its output through the ammeter into the filter; no cell of the old split
    assert [ln for ln in lines if ln.endswith("pll_pfdcp")] == ["Xdut ref fb en vpump vdd 0 pll_pfdcp"]
    assert "Vam vpump vctrl 0" in lines and "Xlpf vctrl pre vpre tn2 tn1 tn0 0 pll_lpf" in lines
    # the filter's trim lines at the default code 4 (TN = 0 1 1), or at a code given
    assert [ln for ln in lines if ln.startswith("VTN")] == ["VTN2 tn2 0 0", "VTN1 tn1 0 1.8",
                                                            "VTN0 tn0 0 1.8"]
    lines6 = pumpdeck.deck(ENV, [0.9], [0.0], "1n", fb_high=FB, trim=6).splitlines()
    assert [ln for ln in lines6 if ln.startswith("VTN")] == ["VTN2 tn2 0 0", "VTN1 tn1 0 0",
                                                             "VTN0 tn0 0 1.8"]
    for bad in (8, -1, 2.5, True):
        with pytest.raises(ValueError):
            pumpdeck.deck(ENV, [0.9], [0.0], "1n", fb_high=FB, trim=bad)
    assert not re.search(r"pll_pfd\b|pll_cp\b|Cw_up|Cw_dn|\bupb\b", deck, re.I)
    assert not any(ln.startswith("Cw") for ln in lines)                # no wire unless asked
    assert '.include "h.spice"' in lines and f'.include "{STUB}"' in lines
    assert not any("pll_lpf.spice" in ln for ln in lines)              # the netlist has pll_lpf
    assert "VPRE pre 0 0" in lines and ".ic v(vctrl)={vcset}" in lines and ".param vcset = 0.9" in lines
    assert "VVP vpre 0 {vcset}" in lines and "VEN en 0 pwl(0 0 0.3n 0 0.45n 1.8)" in lines
    assert "RREF refs ref 1k" in lines and "RFB fbs fb 1k" in lines and "set num_threads=1" in lines
    assert pumpdeck.OPTIONS in lines and "alterparam" not in deck
    assert deck.count("tran 2p ") == 1 and re.search(r"(?m)^tran 2p \S+ 0 1n$", deck)


def test_deck_measure_windows():
    order = [0.0, 2e-12, -2e-12]
    deck = pumpdeck.deck(ENV, [0.3], order, "100p", fb_high=FB)
    windows = re.findall(r"meas tran q(\d+) integ i\(vam\) from=(\S+) to=(\S+)", deck)
    assert [int(k) for k, _, _ in windows] == [0, 1, 2]
    for k, lo, hi in windows:
        edge = pumpdeck.T0 + (int(k) + 1) * pumpdeck.PERIOD       # cycle k follows the settling one
        assert float(lo) == pytest.approx(edge - 4e-9, abs=1e-18)
        assert float(hi) == pytest.approx(edge + 12e-9, abs=1e-18)
    start = re.search(r"meas tran vstart find v\(vctrl\) at=(\S+)", deck)
    assert float(start.group(1)) == pytest.approx(pumpdeck.T0 - 1e-9, abs=1e-18)
    stop = re.search(r"(?m)^tran 2p (\S+) 0 100p$", deck)
    assert float(stop.group(1)) == pytest.approx(pumpdeck.T0 + 4 * pumpdeck.PERIOD, abs=1e-18)
    assert [ln for ln in deck.splitlines() if ln.startswith("echo")] == [
        'echo "VSTART 0 $&vstart"', 'echo "QCYC 0 0 $&q0"', 'echo "QCYC 0 1 $&q1"', 'echo "QCYC 0 2 $&q2"']


def test_deck_several_control_voltages_and_wire():
    deck = pumpdeck.deck(ENV, [0.3, 0.9, 1.5], [0.0, 1e-11, -1e-11], "100p", fb_high=FB, wire="10f")
    lines = deck.splitlines()
    assert ".param vcset = 0.3" in lines and "Cw_vctrl vctrl 0 10f" in lines
    # a transient at each, the later ones after alterparam and reset
    control = lines[lines.index(".control"):]
    marks = [ln for ln in control if ln.startswith(("alterparam", "reset", "tran", 'echo "VSTART'))]
    assert marks == ["tran 2p 9.000000000e-08 0 100p", 'echo "VSTART 0 $&vstart"',
                     "alterparam vcset = 0.9", "reset", "tran 2p 9.000000000e-08 0 100p",
                     'echo "VSTART 1 $&vstart"',
                     "alterparam vcset = 1.5", "reset", "tran 2p 9.000000000e-08 0 100p",
                     'echo "VSTART 2 $&vstart"']
    assert deck.count('echo "QCYC 2 2 $&q2"') == 1 and deck.count("QCYC") == 9
    with pytest.raises(ValueError):
        pumpdeck.deck(ENV, [], [0.0], "1n", fb_high=FB)
    with pytest.raises(ValueError):
        pumpdeck.deck(ENV, [0.9], [], "1n", fb_high=FB)


def test_read_charges_one_control_voltage():
    text = "noise\nVSTART 0 0.9004\nQCYC 0 0 -1.5E-15\nq1 = 2\nQCYC 0 1 2.25E-15\nQCYC 0 2 0\n"
    assert pumpdeck.read_charges(text, [0.9], 3) == [[-1.5e-15, 2.25e-15, 0.0]]
    with pytest.raises(spicerun.BenchError):
        pumpdeck.read_charges(text, [0.9], 4)                                # one missing
    with pytest.raises(spicerun.BenchError):
        pumpdeck.read_charges(text, [0.9], 2)                                # one too many


@pytest.mark.parametrize("text", [
    "VSTART 0 0.9\nQCYC 0 0 1e-15\nQCYC 0 2 1e-15\n",                        # out of order
    "VSTART 0 0.9\nQCYC 0 0 1e-15\nQCYC 0 1 garbage\n",                      # garbled
    "VSTART 0 0.9\nQCYC 0 0 1e-15\nQCYC 0 1 nan\n",                          # not finite
    "VSTART 0 0.9\nQCYC 0 1e-15\nQCYC 1 1e-15\n",                            # no vc index
    "QCYC 0 0 1e-15\nQCYC 0 1 1e-15\n",                                      # no start
    "VSTART 0 0.9\nVSTART 0 0.9\nQCYC 0 0 1e-15\nQCYC 0 1 1e-15\n",          # two starts
    "VSTART 0.9\nQCYC 0 0 1e-15\nQCYC 0 1 1e-15\n",                          # start unindexed
    "VSTART 0 nan\nQCYC 0 0 1e-15\nQCYC 0 1 1e-15\n",                        # start not finite
])
def test_read_charges_garbled(text):
    with pytest.raises(spicerun.BenchError):
        pumpdeck.read_charges(text, [0.9], 2)


def test_read_charges_start_tolerance():
    q = "QCYC 0 0 1e-15\n"
    assert pumpdeck.read_charges("VSTART 0 1.4990\n" + q, [1.5], 1) == [[1e-15]]
    assert pumpdeck.read_charges("VSTART 0 1.5049\n" + q, [1.5], 1) == [[1e-15]]
    with pytest.raises(spicerun.BenchError, match="1.1715"):
        pumpdeck.read_charges("VSTART 0 1.1715\n" + q, [1.5], 1)           # the preset fell short
    with pytest.raises(spicerun.BenchError):
        pumpdeck.read_charges("VSTART 0 1.4949\n" + q, [1.5], 1)
    assert pumpdeck.read_charges("VSTART 0 1.49\n" + q, [1.5], 1, tolerance=0.02) == [[1e-15]]


def test_read_charges_several_control_voltages():
    text = ("VSTART 0 0.3\nQCYC 0 0 1e-15\nQCYC 0 1 2e-15\n"
            "VSTART 1 1.5\nQCYC 1 0 3e-15\nQCYC 1 1 4e-15\n")
    assert pumpdeck.read_charges(text, [0.3, 1.5], 2) == [[1e-15, 2e-15], [3e-15, 4e-15]]
    with pytest.raises(spicerun.BenchError):
        pumpdeck.read_charges(text, [1.5, 0.3], 2)                           # starts at the wrong vc
    with pytest.raises(spicerun.BenchError):
        pumpdeck.read_charges(text, [0.3, 1.5, 0.9], 2)                      # a transient missing
    swapped = text.replace("QCYC 1 0 3e-15\nQCYC 1 1 4e-15", "QCYC 1 1 4e-15\nQCYC 1 0 3e-15")
    with pytest.raises(spicerun.BenchError):
        pumpdeck.read_charges(swapped, [0.3, 1.5], 2)
    relabelled = text.replace("QCYC 1 0", "QCYC 0 0")
    with pytest.raises(spicerun.BenchError):
        pumpdeck.read_charges(relabelled, [0.3, 1.5], 2)


# ---------------------------------------------------------------------------------------- steady offsets

def alter_times(deck, source):
    """Per transient, the PWL times that `alter @SOURCE[pwl] = [ ... ]` sets."""
    out = []
    for m in re.finditer(rf"alter @{source}\[pwl\] = \[ (.*?) \]", deck):
        w = [float(x) for x in m.group(1).split()]
        out.append(w[0::2])
    return out


def test_steady_edges_and_windows_both_signs():
    # d = +5 ns: REF first at T0, FB 5 ns after each REF edge; the window holds REF..FB and ends in
    # the middle of the 15 ns gap
    ref, fb = pumpdeck.steady_edges(5e-9, 3)
    assert ref == pytest.approx([10e-9, 30e-9, 50e-9], abs=1e-18)
    assert fb == pytest.approx([15e-9, 35e-9, 55e-9], abs=1e-18)
    assert pumpdeck.steady_window(5e-9, 1) == pytest.approx((22.5e-9, 42.5e-9), abs=1e-18)
    # d = -15 ns: FB first at T0, REF 15 ns later; the 5 ns gap is split
    ref, fb = pumpdeck.steady_edges(-15e-9, 2)
    assert fb == pytest.approx([10e-9, 30e-9], abs=1e-18) and ref == pytest.approx([25e-9, 45e-9], abs=1e-18)
    assert pumpdeck.steady_window(-15e-9, 0) == pytest.approx((7.5e-9, 27.5e-9), abs=1e-18)
    # consecutive windows tile the time, one period each
    for d in (-19.5e-9, -3e-9, 0.0, 7e-9, 19.5e-9):
        w = [pumpdeck.steady_window(d, k) for k in range(3)]
        assert all(b - a == pytest.approx(pumpdeck.PERIOD, abs=1e-18) for a, b in w)
        assert w[1][0] == pytest.approx(w[0][1], abs=1e-18)
    for bad in (20e-9, -20e-9, 25e-9):
        with pytest.raises(ValueError):
            pumpdeck.steady_window(bad, 0)


def test_steady_deck_one_transient_an_offset():
    deck = pumpdeck.steady_deck(ENV, [0.3, 1.5], [-15e-9, 5e-9], 2, "1n", fb_high=FB, wire="10f", trim=0)
    lines = deck.splitlines()
    assert "Xlpf vctrl pre vpre tn2 tn1 tn0 0 pll_lpf" in lines and "Cw_vctrl vctrl 0 10f" in lines
    assert "VREF refs 0 pwl(0 0)" in lines and "VFB fbs 0 pwl(0 0)" in lines
    # four transients: (0.3, -15), (0.3, +5), (1.5, -15), (1.5, +5); each later one after reset
    assert deck.count("\ntran 2p ") == 4 and deck.count("\nreset\n") == 3
    assert [ln for ln in lines if ln.startswith("alterparam")] == [
        "alterparam vcset = 0.3", "alterparam vcset = 1.5", "alterparam vcset = 1.5"]
    refs, fbs = alter_times(deck, "vref"), alter_times(deck, "vfb")
    assert len(refs) == len(fbs) == 4
    # d = -15 ns: FB rises at 10 and 30 ns and falls FB later; REF at 25 and 45 ns
    assert fbs[0][1::4] == pytest.approx([10e-9, 30e-9], abs=1e-18)
    assert [f - r for f, r in zip(fbs[0][3::4], fbs[0][1::4])] == pytest.approx([FB, FB], abs=1e-18)
    assert refs[0][1::4] == pytest.approx([25e-9, 45e-9], abs=1e-18)
    assert fbs[1][1::4] == pytest.approx([15e-9, 35e-9], abs=1e-18)
    windows = re.findall(r"meas tran q(\d) integ i\(vam\) from=(\S+) to=(\S+)", deck)
    assert len(windows) == 8
    assert [float(x) for x in windows[1][1:]] == pytest.approx([27.5e-9, 47.5e-9], abs=1e-18)
    echoes = [ln for ln in lines if ln.startswith('echo "QSTEADY')]
    assert echoes[:2] == ['echo "QSTEADY 0 0 0 $&q0"', 'echo "QSTEADY 0 0 1 $&q1"']
    assert echoes[-1] == 'echo "QSTEADY 1 1 1 $&q1"'
    assert pumpdeck.OPTIONS_STEADY in lines and pumpdeck.OPTIONS not in lines
    held = pumpdeck.steady_deck(ENV, [0.9], [5e-9], 2, "1n", fb_high=FB, hold=True)
    assert "VHOLD vctrl 0 {vcset}" in held and "pll_lpf" not in held and ".ic" not in held
    for bad in ([], [20e-9]):
        with pytest.raises(ValueError):
            pumpdeck.steady_deck(ENV, [0.9], bad, 2, "1n", fb_high=FB)
    with pytest.raises(ValueError):
        pumpdeck.steady_deck(ENV, [0.9], [5e-9], 0, "1n", fb_high=FB)
    with pytest.raises(TypeError):
        pumpdeck.steady_deck(ENV, [0.9], [5e-9], 2, "1n")


def test_steady_deck_cycles_an_offset():
    deck = pumpdeck.steady_deck(ENV, [0.9], [-19e-9, 5e-9], [3, 2], "1n", fb_high=FB)
    echoes = [ln for ln in deck.splitlines() if ln.startswith('echo "QSTEADY')]
    assert [e.split()[4] for e in echoes] == ["0", "1", "2", "0", "1"]
    refs = alter_times(deck, "vref")
    assert len(refs[0][1::4]) == 3 and len(refs[1][1::4]) == 2
    text = ("SSTART 0 0 0.9\nQSTEADY 0 0 0 1e-14\nQSTEADY 0 0 1 2e-14\nQSTEADY 0 0 2 3e-14\n"
            "SSTART 0 1 0.9\nQSTEADY 0 1 0 4e-14\nQSTEADY 0 1 1 5e-14\n")
    assert pumpdeck.read_steady(text, [0.9], 2, [3, 2]) == [[[1e-14, 2e-14, 3e-14], [4e-14, 5e-14]]]
    with pytest.raises(spicerun.BenchError):
        pumpdeck.read_steady(text, [0.9], 2, [2, 3])                     # counts swapped
    for bad in ([3], [3, 0], [3, 2.0], 0, True):
        with pytest.raises(ValueError):
            pumpdeck.steady_deck(ENV, [0.9], [-19e-9, 5e-9], bad, "1n", fb_high=FB)


def test_read_steady_in_order_and_garbled():
    text = ("SSTART 0 0 0.9001\nQSTEADY 0 0 0 -1e-14\nQSTEADY 0 0 1 -2e-14\n"
            "SSTART 0 1 0.8999\nQSTEADY 0 1 0 3e-14\nQSTEADY 0 1 1 4e-14\n")
    assert pumpdeck.read_steady(text, [0.9], 2, 2) == [[[-1e-14, -2e-14], [3e-14, 4e-14]]]
    for bad in (text.replace("QSTEADY 0 1 1 4e-14\n", ""),                     # one missing
                text.replace("QSTEADY 0 1 0", "QSTEADY 0 1 2"),                # out of order
                text.replace("4e-14", "nan"),                                  # not finite
                text.replace("SSTART 0 1 0.8999", "SSTART 0 1 0.87"),          # started off vc
                text.replace("SSTART 0 1 0.8999\n", "")):                      # no start
        with pytest.raises(spicerun.BenchError):
            pumpdeck.read_steady(bad, [0.9], 2, 2)


# ---------------------------------------------------------------------------------------- frequency error

def test_beat_cycles_start_and_windows():
    assert [pumpdeck.beat_cycles(e) for e in (0.02, -0.05, 0.1)] == [50, 20, 10]
    for bad in (0.0, 0.03, 0.6, -0.7):
        with pytest.raises(ValueError):
            pumpdeck.beat_cycles(bad)
    # +10 %: FB's period 18.18 ns, 1.818 ns of slip a cycle, FB first 0.909 ns before REF
    assert pumpdeck.beat_start(0.1) == pytest.approx(-10e-9 / 11, rel=1e-12)
    # -10 %: FB's period 22.22 ns, FB first 1.111 ns after REF
    assert pumpdeck.beat_start(-0.1) == pytest.approx(10e-9 / 9, rel=1e-12)
    assert pumpdeck.beat_window(0.05, 1) == pytest.approx((420e-9, 820e-9), abs=1e-18)
    ref, fb = pumpdeck.beat_edges(-0.1, 2)
    assert ref[:3] == pytest.approx([10e-9, 30e-9, 50e-9], abs=1e-18) and ref[-1] <= 420e-9
    assert np.diff(fb) == pytest.approx([200e-9 / 9] * (len(fb) - 1), abs=2e-15)
    assert fb[0] == pytest.approx(10e-9 + 10e-9 / 9, abs=1e-15)
    assert all(abs(x * 1e15 - round(x * 1e15)) < 1e-3 for x in ref + fb)     # a femtosecond grid


def test_beat_deck_and_reader():
    deck = pumpdeck.beat_deck(ENV, 0.9, 0.1, 3, "1n", fb_high=FB)
    lines = deck.splitlines()
    assert "VHOLD vctrl 0 {vcset}" in lines and ".param vcset = 0.9" in lines and "pll_lpf" not in deck
    fb, _ = pwl_times(deck, "VFB fbs")
    assert np.diff(fb[1::4]) == pytest.approx([20e-9 / 1.1] * (len(fb[1::4]) - 1), abs=2e-15)
    windows = re.findall(r"meas tran q(\d) integ i\(vam\) from=(\S+) to=(\S+)", deck)
    assert [float(x) for w in windows for x in w[1:]] == pytest.approx(
        [20e-9, 220e-9, 220e-9, 420e-9, 420e-9, 620e-9], abs=1e-18)
    filt = pumpdeck.beat_deck(ENV, 0.9, -0.05, 1, "1n", fb_high=FB, hold=False, wire="10f")
    assert "Xlpf vctrl pre vpre tn2 tn1 tn0 0 pll_lpf" in filt and "VHOLD" not in filt
    text = "BSTART 0 0.9\nQBEAT 0 0 1e-13\nQBEAT 0 1 2e-13\n"
    assert pumpdeck.read_beats(text, 0.9, 2) == [1e-13, 2e-13]
    for bad in ("BSTART 0 0.9\nQBEAT 0 0 1e-13\n", "BSTART 0 0.8\nQBEAT 0 0 1e-13\nQBEAT 0 1 2e-13\n",
                "QBEAT 0 0 1e-13\nQBEAT 0 1 2e-13\n", text.replace("2e-13", "x")):
        with pytest.raises(spicerun.BenchError):
            pumpdeck.read_beats(bad, 0.9, 2)
