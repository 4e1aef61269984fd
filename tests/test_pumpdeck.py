"""Tests of benches/pumpdeck.py, the pump deck of the pfdcp, pumpsweep, model and loop benches:
the deck's cells, sources, edges and measure windows, and the parsing and checks of its output."""

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import pumpdeck  # noqa: E402
import spicerun  # noqa: E402

STUB = pathlib.Path(__file__).resolve().parent / "cases" / "leaf_cells_stub.spice"

ENV = {"header": "h.spice", "netlist": str(STUB), "vdd": 1.8}


def pwl_times(deck, source):
    """The times of a PWL source's points."""
    points = deck.split(f"{source} 0 pwl(")[1].split(")")[0].split()
    return [float(x) for x in points[0::2]], [float(x) for x in points[1::2]]


def test_deck_offsets_are_exact():
    # The PWL times keep femtosecond digits, so a 6.25 ps grid step is not rounded.
    deck = pumpdeck.deck(ENV, [0.9], [-43.75e-12, 6.25e-12], "1n")
    times, _ = pwl_times(deck, "VFB fbs")
    rises = times[1::4]
    assert rises[0] == pytest.approx(pumpdeck.T0, abs=1e-18)          # the settling cycle: d = 0
    assert rises[1] - (pumpdeck.T0 + pumpdeck.PERIOD) == pytest.approx(-43.75e-12, abs=1e-18)
    assert rises[2] - (pumpdeck.T0 + 2 * pumpdeck.PERIOD) == pytest.approx(6.25e-12, abs=1e-18)
    ref, _ = pwl_times(deck, "VREF refs")
    assert ref[1::4] == pytest.approx([pumpdeck.T0 + k * pumpdeck.PERIOD for k in range(3)], abs=1e-18)


def test_clock_edges_and_levels():
    times, levels = pwl_times("VX x 0 pwl(" + pumpdeck.clock([10e-9], 1.8) + ")", "VX x")
    assert times == pytest.approx([0, 10e-9, 10.15e-9, 20e-9, 20.15e-9], abs=1e-18)
    assert levels == [0, 0, 1.8, 1.8, 0]


def test_deck_cells_and_sources():
    deck = pumpdeck.deck(ENV, [0.9], [0.0, 1e-11, -1e-11], "1n")
    lines = deck.splitlines()
    # one pll_pfdcp, its output through the ammeter into the filter; no cell of the old split
    assert [ln for ln in lines if ln.endswith("pll_pfdcp")] == ["Xdut ref fb en vpump vdd 0 pll_pfdcp"]
    assert "Vam vpump vctrl 0" in lines and "Xlpf vctrl pre vpre tn2 tn1 tn0 0 pll_lpf" in lines
    # the filter's trim lines at the default code 4 (TN = 0 1 1), or at a code given
    assert [ln for ln in lines if ln.startswith("VTN")] == ["VTN2 tn2 0 0", "VTN1 tn1 0 1.8",
                                                            "VTN0 tn0 0 1.8"]
    lines6 = pumpdeck.deck(ENV, [0.9], [0.0], "1n", trim=6).splitlines()
    assert [ln for ln in lines6 if ln.startswith("VTN")] == ["VTN2 tn2 0 0", "VTN1 tn1 0 0",
                                                             "VTN0 tn0 0 1.8"]
    for bad in (8, -1, 2.5, True):
        with pytest.raises(ValueError):
            pumpdeck.deck(ENV, [0.9], [0.0], "1n", trim=bad)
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
    deck = pumpdeck.deck(ENV, [0.3], order, "100p")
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
    deck = pumpdeck.deck(ENV, [0.3, 0.9, 1.5], [0.0, 1e-11, -1e-11], "100p", wire="10f")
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
        pumpdeck.deck(ENV, [], [0.0], "1n")
    with pytest.raises(ValueError):
        pumpdeck.deck(ENV, [0.9], [], "1n")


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
