"""Tests of scripts/datasheet.py's figure handling: the worst pick (in both orders), the margin and
its sign, the run folders' parsers on garbled input, and device areas with a known answer.

Run from the project root:  python3 -m pytest -q tests/test_datasheet.py
"""

import os
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import datasheet as ds  # noqa: E402


def test_worst_picks_the_least_margin_in_both_orders():
    assert ds.worst([3.0, 7.0], hi=10) == 7.0
    assert ds.worst([7.0, 3.0], hi=10) == 7.0
    assert ds.worst([3.0, 7.0], lo=1) == 3.0
    assert ds.worst([7.0, 3.0], lo=1) == 3.0
    # two-sided: the value nearer either bound (duty 45..55: 54 is nearer than 47)
    assert ds.worst([47.0, 54.0], 45, 55) == 54.0
    assert ds.worst([54.0, 47.0], 45, 55) == 54.0
    assert ds.worst([46.0, 54.5], 45, 55) == 54.5
    # outside the bounds: the farthest out (bandwidth 1..4 MHz: 4.47 is 0.47 out, 0.9 only 0.1)
    assert ds.worst([2.0, 4.47, 0.9], 1, 4) == 4.47
    assert ds.worst([0.9, 4.47, 2.0], 1, 4) == 4.47
    assert ds.worst([0.5, 4.2], 1, 4) == 0.5
    assert ds.worst([4.2, 0.5], 1, 4) == 0.5


def test_margin_sign_and_text():
    assert ds.margin(129.5, hi=150) == pytest.approx(20.5)
    assert ds.margin(160.5, hi=150) == pytest.approx(-10.5)
    assert ds.margin(52.3, lo=45) == pytest.approx(7.3)
    assert ds.margin(49.5, 45, 55) == pytest.approx(4.5)
    assert ds.margin_text(129.5, hi=150, unit="ps") == "+20.5 ps (+13.7 %)"
    assert ds.margin_text(0.9, 1, 4, "MHz") == "-0.1 MHz (-10.0 %)"
    assert ds.margin_text(0.0, hi=0) == "+0"                 # a bound of zero: no percentage
    assert ds.margin_text(82.5, lo=10, unit="%") == "+72.5 %"  # a row in %: no share of the bound
    assert ds.margin_text(11, lo=6) == "+5"                    # a count: none either
    with pytest.raises(ValueError):
        ds.margin(1.0)
    with pytest.raises(ValueError):
        ds.worst([], hi=1)
    with pytest.raises(ValueError):
        ds.worst([float("nan")], hi=1)


def test_split_where():
    assert ds.split_where("ss temp=-40 vc=1.5") == ("ss", "temp=-40 vc=1.5", None)
    assert ds.split_where("tt vc=1.5 sample 5") == ("tt", "vc=1.5", 5)
    assert ds.split_where("ff") == ("ff", "", None)
    for bad in ("", "xx vc=1", "tt sample", "tt sample x"):
        with pytest.raises(ValueError):
            ds.split_where(bad)


def test_read_values_and_figures(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\nspe,tt vc=0.3,11.9,ps,schematic\n")
    assert ds.read_values(good) == [("spe", "tt vc=0.3", 11.9)]
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nspe,tt vc=0.3,eleven,ps,schematic\n")
    with pytest.raises(ValueError):
        ds.read_values(bad)
    with pytest.raises(FileNotFoundError):
        ds.read_values(tmp_path / "none.csv")
    log = tmp_path / "command.log"
    log.write_text("bw_mhz = 1.5\nbw_mhz = 2.5\nnoise line\npower_mw = 1.42\n")
    f = ds.figures(log)
    assert f["bw_mhz"] == [1.5, 2.5] and f["power_mw"] == [1.42]
    assert ds.one(f, "power_mw", "t") == 1.42
    with pytest.raises(ValueError):
        ds.one(f, "bw_mhz", "t")                          # printed twice
    with pytest.raises(KeyError):
        ds.one(f, "duty_pct", "t")
    log.write_text("power_mw = nan-ish\n")
    with pytest.raises(ValueError):
        ds.figures(log)


def test_device_area_known():
    mim, res, mos = ds.device_area(HERE / "cases" / "datasheet_cell.spice")
    assert mim == pytest.approx(100.0)                     # 10 x 5 x 2
    assert res == pytest.approx(20.0)
    assert mos == pytest.approx(0.42 * 0.15 + 1 * 0.5 * 3)


def test_fill_refuses_holes():
    assert ds.fill("a {{X}} b", {"X": "1"}) == "a 1 b"
    with pytest.raises(ValueError):
        ds.fill("a {{X}} {{Y}}", {"X": "1"})
    with pytest.raises(ValueError):
        ds.fill("a {{X}}", {"X": "1", "Z": "2"})
