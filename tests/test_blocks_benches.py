"""Tests of the loop and model benches' own choices and of the loop sweep's report: the corner's
hardest N and its override, the clock source's edges, the sweep's figures and failures."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import loop  # noqa: E402
import model  # noqa: E402
import spicerun  # noqa: E402


def env_of(corner):
    return {"corner": corner, "vdd": 1.8, "temp": 25.0}


def test_hardest_n_and_override(monkeypatch):
    monkeypatch.delenv("SIGNOFF_N", raising=False)
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert [loop.choose_n(env_of(c)) for c in ("tt", "ss", "ff")] == [19, 22, 16]
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert loop.choose_n(env_of("slow_cold")) == 22
    monkeypatch.setenv("SIGNOFF_N", "17")
    assert loop.choose_n(env_of("tt")) == 17
    for bad in ("15", "23", "17.5", "x"):
        monkeypatch.setenv("SIGNOFF_N", bad)
        with pytest.raises(spicerun.BenchError):
            loop.choose_n(env_of("tt"))
    monkeypatch.delenv("SIGNOFF_N")
    monkeypatch.delenv("SIGNOFF_PROCESS")
    with pytest.raises(spicerun.BenchError):
        loop.choose_n(env_of("sf"))


def test_clock_pwl_mid_swing_at_the_edge():
    text = loop.clock_pwl([10e-9], 1.8).split()
    pts = list(zip(map(float, text[0::2]), map(float, text[1::2])))
    rise = pts[1:1 + loop.EDGE_SEGMENTS + 1]
    assert rise[0][1] == 0.0 and rise[-1][1] == 1.8
    assert rise[-1][0] - rise[0][0] == pytest.approx(150e-12, abs=1e-15)
    mid = [t for t, v in rise if abs(v - 0.9) < 1e-9]
    assert mid and mid[0] == pytest.approx(10e-9, abs=1e-15)    # mid-swing at the given time
    fall = pts[1 + loop.EDGE_SEGMENTS + 1:]
    assert fall[0] == (pytest.approx(10e-9 - 75e-12 + 10e-9, abs=1e-15), 1.8) and fall[-1][1] == 0.0
    assert all(b[0] > a[0] for a, b in zip(pts[1:], pts[2:]))


def test_nearest_n():
    targets = [(n, n * 50e6) for n in range(16, 23)]
    assert model.nearest_n(targets, 1.01e9) == 20
    assert model.nearest_n(targets, 700e6) == 16
    assert model.nearest_n(targets, 2e9) == 22


def test_loop_sweep_report(tmp_path):
    sweep = tmp_path / "sweep"
    ok = sweep / "loop_tt" / "spec" / "loop" / "tt_n_19"
    bad = sweep / "loop_tt" / "spec" / "loop" / "tt_n_20"
    ok.mkdir(parents=True)
    bad.mkdir(parents=True)
    (ok / "command.log").write_text("band = 12\nlocked = 1\nlock_spread_ps = 3.1\n")
    (bad / "command.log").write_text("band = 11\nloop: the probe run gave fewer than two edges\n")
    (sweep / "loop_tt.cmd").write_text("signoff sim signoff/metxpll.toml loop --corner tt\n")
    (sweep / "ring_ss_t-40").mkdir()
    (sweep / "ring_ss_t-40.log").write_text("ERROR: something\n")
    out = tmp_path / "sweep.md"
    script = os.path.join(HERE, "..", "scripts", "loop_sweep.py")
    done = subprocess.run([sys.executable, script, str(sweep), str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| tt_n_19 | ran | " in text and "| 12 | 1 | 3.1 |" in text
    assert "| tt_n_20 | FAILED |" in text and "fewer than two edges" in text
    assert "No run was made" in text and "ERROR: something" in text
    assert "3 runs, 2 failed." in text
    empty = tmp_path / "none"
    empty.mkdir()
    assert subprocess.run([sys.executable, script, str(empty), str(out)], capture_output=True).returncode != 0
