"""Tests of scripts/plot_kf.py's reading of the ring bench's kf.csv and its spreads."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import plot_kf  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_read_kf_and_spread(tmp_path):
    p = write(tmp_path / "kf.csv", "code,vc,f_hz,kf_pct_per_v\n"
              "1,0.35,1.1e9,20\n1,0.3,1.0e9,40\n0,0.3,2.0e9,30\n0,0.35,2.1e9,33\n")
    bands = plot_kf.read_kf(p)
    assert sorted(bands) == [0, 1]
    v, k = bands[1]
    assert list(v) == [0.3, 0.35] and list(k) == [40.0, 20.0]       # sorted by vc
    inband, corner, least = plot_kf.spread(bands)
    assert inband == pytest.approx(2.0) and corner == pytest.approx(2.0) and least == 20.0
    # the folder forms
    (tmp_path / "spec" / "ring" / "ss").mkdir(parents=True)
    write(tmp_path / "spec" / "ring" / "ss" / "kf.csv", p.read_text())
    assert plot_kf.kf_file(tmp_path, "ss").parent.name == "ss"
    assert plot_kf.kf_file(str(tmp_path / "sp{corner}").replace("sp{corner}", "spec/ring/{corner}"),
                           "ss").is_file()


def test_read_kf_bad(tmp_path):
    with pytest.raises(ValueError):
        plot_kf.read_kf(write(tmp_path / "a.csv", "code,vc,f_hz\n0,0.3,1e9\n"))
    with pytest.raises(ValueError):
        plot_kf.read_kf(write(tmp_path / "b.csv", "code,vc,f_hz,kf_pct_per_v\n0,0.3,1e9,x\n"))
    with pytest.raises(ValueError):
        plot_kf.read_kf(write(tmp_path / "c.csv", "code,vc,f_hz,kf_pct_per_v\n0,0.3,1e9,30\n"))
    with pytest.raises(ValueError):
        plot_kf.read_kf(write(tmp_path / "d.csv", "code,vc,f_hz,kf_pct_per_v\n"))
    with pytest.raises(ValueError):
        plot_kf.kf_file(tmp_path / "nowhere", "tt")
