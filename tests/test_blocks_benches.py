"""Tests of the loop and model benches' own choices: the corner's hardest N and its override, the
clock source's edges, the main run's deck and ammeters (the loop sweep's report:
tests/test_loop_sweep.py)."""

import os
import re
import sys

import numpy as np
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
    corners = ("tt", "ss", "ff", "ss_cold", "ff_hot")
    assert [loop.choose_n(env_of(c)) for c in corners] == [20, 19, 22, 21, 16]
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert loop.choose_n(env_of("slow_other")) == 19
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


def ref_wave(t, t_clear, start):
    expr = loop.ref_expression(1.8, t_clear, start)
    fns = {"sin": np.sin, "floor": np.floor, "max": np.maximum, "min": np.minimum, "time": t}
    return eval(expr, {"__builtins__": {}}, fns)


def test_reference_source_edges():
    t = np.arange(0, 140e-9, 1e-12)
    v = ref_wave(t, 7e-9, 33e-9)
    assert v[t < 7e-9 - 76e-12].max() == 0.0                    # silent before the clearing edge
    rises = loop.pllmeas.crossings(t, v, 0.9, "rise")
    falls = loop.pllmeas.crossings(t, v, 0.9, "fall")
    assert rises == pytest.approx([7e-9, 33e-9, 53e-9, 73e-9, 93e-9, 113e-9, 133e-9], abs=1e-13)
    assert falls == pytest.approx([17e-9, 43e-9, 63e-9, 83e-9, 103e-9, 123e-9], abs=1e-13)
    edge = t[(t > 33e-9 - 0.2e-9) & (t < 33e-9 + 0.2e-9)]
    ve = v[(t > 33e-9 - 0.2e-9) & (t < 33e-9 + 0.2e-9)]
    moving = edge[(ve > 1e-9) & (ve < 1.8 - 1e-9)]
    assert moving[-1] - moving[0] == pytest.approx(150e-12, abs=2e-12)   # 150 ps rail to rail
    assert np.max(np.abs(np.diff(v))) < 1.8 * np.pi / 2 / 150 * 1.01    # no jump anywhere
    quiet = ref_wave(t, 1.0, 1.0)
    assert np.all(quiet == 0.0)


def test_nearest_n():
    targets = [(n, n * 50e6) for n in range(16, 23)]
    assert model.nearest_n(targets, 1.01e9) == 20
    assert model.nearest_n(targets, 700e6) == 16
    assert model.nearest_n(targets, 2e9) == 22


def test_run_core_tolerates_only_the_gmin_warning(tmp_path, monkeypatch):
    env = {"dir": tmp_path}
    script = []

    def fake_run(env, name, deck):
        log_text, message = script.pop(0)
        (tmp_path / f"{name}.log").write_text(log_text)
        if message:
            raise spicerun.BenchError(message)
        return log_text

    monkeypatch.setattr(loop.spicerun, "run", fake_run)
    benign = "Warning: Dynamic gmin stepping failed"
    script[:] = [(f"x\n{benign}\nInitial Transient Solution\n", f"ngspice on p.sp: {benign}")]
    assert loop.run_core(env, "p", lambda s: s, ["20p", "10p"]) == 0
    script[:] = [(f"{benign}\nsingular matrix\n", f"ngspice on p.sp: {benign}")]
    with pytest.raises(spicerun.BenchError, match="singular"):
        loop.run_core(env, "p", lambda s: s, ["20p", "10p"])
    script[:] = [("Timestep too small\n", "ngspice on p.sp: Timestep too small"), ("ok\n", None)]
    assert loop.run_core(env, "p", lambda s: s, ["20p", "10p"]) == 1
    script[:] = [("Timestep too small\n", "ngspice: Timestep too small"),
                 ("Timestep too small\n", "ngspice: Timestep too small")]
    with pytest.raises(spicerun.BenchError):
        loop.run_core(env, "p", lambda s: s, ["20p", "10p"])



def test_loop_core_deck_saves_what_it_writes(tmp_path):
    deck = loop.core_deck({"header": "h", "netlist": "n", "vdd": 1.8, "dir": tmp_path}, "t", 13, 19,
                          5, 0.86, "0", 1e-6, "s.txt", loop.MAX_STEPS[0])
    lines = deck.splitlines()
    saved = [line for line in lines if line.startswith("save ")]
    assert saved == ["save " + " ".join(loop.SAVED)]
    # the run starts from its EN-high operating point, VCTRL and NZ set by .ic (below)
    assert "tran 5p 1.000000e-06 0 20p\n" in deck and "uic" not in deck
    assert "VEN en 0 1.8\n" in deck
    assert deck.index("save ") < deck.index("tran 5p")
    # pll_core's trim lines at trim code 5 (TN = 0 1 0), its ports in order, HOLD tied low
    assert [ln for ln in lines if ln.startswith("VTN")] == ["VTN2 tn2 0 0", "VTN1 tn1 0 1.8",
                                                            "VTN0 tn0 0 0"]
    assert ("Xcore ref en pre b4 b3 b2 b1 b0 p3 p2 p1 p0 fb outp outn tn2 tn1 tn0 0 vdd 0 pll_core"
            in lines)
    ports = re.search(r"(?m)^\.subckt pll_core (.*)$",
                      (loop.spicerun.ROOT / "analog" / "pll_core.spice").read_text()).group(1).split()
    core = next(ln for ln in lines if ln.startswith("Xcore ")).split()
    assert len(core) == len(ports) + 2 and ports[ports.index("HOLD")] == "HOLD"
    assert core[1 + ports.index("HOLD")] == "0"
    # the loop starts with C1 holding the lock voltage: VCTRL there, the inner node NZ at 0 V
    assert ".ic v(xcore.vctrl)=0.860000 v(xcore.xlpf.nz)=0" in lines


def test_loop_metered_core(tmp_path):
    """Each block's VDD pin on its own node behind a 0 V source; the rest of pll_core unchanged."""
    path = loop.metered_core({"dir": tmp_path})
    text = path.read_text()
    src = (loop.spicerun.ROOT / "analog" / "pll_core.spice").read_text()
    for inst in loop.METERED:
        assert f"Vm_{inst} VDD VDD_{inst} 0" in text
        line = next(l for l in text.splitlines() if l.lower().startswith(inst + " "))
        assert "VDD" not in line.split()[1:-1] and f"VDD_{inst}" in line.split()
    # the lines that do not touch VDD are the source's
    keep = [l for l in src.splitlines() if " VDD " not in f" {l} "]
    assert all(l in text.splitlines() for l in keep)
    assert text.count("Vm_") == len(loop.METERED)


def test_loop_metered_core_refuses_an_unmetered_block(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "METERED", ("xpfdcp", "xvco", "xdiv", "xbias"))
    with pytest.raises(loop.spicerun.BenchError):
        loop.metered_core({"dir": tmp_path})
    monkeypatch.setattr(loop, "METERED", ("xpfdcp", "xvco", "xdiv", "xbias", "xbuf", "xnone"))
    with pytest.raises(loop.spicerun.BenchError):
        loop.metered_core({"dir": tmp_path})
