"""Tests of scripts/plot_pumpsweep.py's reading of the pumpsweep bench's CSV files and its plot of
the charge a cycle over the whole period."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import plot_pumpsweep  # noqa: E402

PERIOD = "corner,vc_v,offset_ns,charge_fc\n" + "".join(
    f"tt,{vc},{d},{q}\n" for vc in (0.3, 0.9) for d, q in ((19.5, 14.0), (-19.5, -13.0), (0, 0.1), (10, 80)))


@pytest.fixture
def runs(tmp_path, monkeypatch):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "cells.spice").write_text("* pll_pfdcp, extracted by Magic\n.subckt pll_pfdcp A B\n.ends\n")
    monkeypatch.setattr(plot_pumpsweep, "RUNS", tmp_path)
    monkeypatch.setattr(plot_pumpsweep, "OUT", tmp_path / "plots")
    return folder


def test_read_period_table_sorted(runs):
    (runs / "pumpsweep_period.csv").write_text(PERIOD)
    curves = plot_pumpsweep.read("tt", "pumpsweep_period.csv", "offset_ns")
    assert sorted(curves) == [0.3, 0.9]
    assert [d for d, _ in curves[0.3]] == [-19.5, 0, 10, 19.5]            # sorted by offset
    assert curves[0.9][0] == (-19.5, -13.0)
    assert plot_pumpsweep.netlist_kind("tt") == "extracted layout"
    plot_pumpsweep.plot_period("tt")
    assert (runs.parent / "plots" / "pump_charge_period_tt.png").is_file()


@pytest.mark.parametrize("text", [
    PERIOD.replace("tt,0.9,10,80", "tt,0.9,10,x"),                          # garbled
    PERIOD.replace("tt,0.9,10,80", "ss,0.9,10,80"),                         # another corner
    "corner,vc_v,offset_ps,charge_fc\ntt,0.9,10,80\n",                      # the near-zero file's column
    "corner,vc_v,offset_ns,charge_fc\n",                                    # empty
])
def test_read_period_table_garbled(runs, text):
    (runs / "pumpsweep_period.csv").write_text(text)
    with pytest.raises(SystemExit):
        plot_pumpsweep.read("tt", "pumpsweep_period.csv", "offset_ns")


def test_period_plot_needs_the_whole_period_and_its_run(runs):
    with pytest.raises(SystemExit):
        plot_pumpsweep.plot_period("tt")                                    # no file
    (runs / "pumpsweep_period.csv").write_text(PERIOD.replace("19.5", "3").replace(",10,", ",2,"))
    with pytest.raises(SystemExit):
        plot_pumpsweep.plot_period("tt")                                    # +-3 ns only
    (runs / "pumpsweep_period.csv").write_text(PERIOD)
    (runs / "cells.spice").unlink()
    with pytest.raises(SystemExit):
        plot_pumpsweep.plot_period("tt")                                    # which netlist ran?
