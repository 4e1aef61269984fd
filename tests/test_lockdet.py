"""Test of the lock detector (logic/pll_ctrl_lockdet.sv) alone, in Icarus: typed feedback-edge
sequences with known answers (tests/cases/lockdet_tb.sv): a settled loop and one with the
sampling's dither lock after the run of 256 cycles exactly; the slow loop's pattern of the model's
cold start at ss_cold, N = 21 locks at 256 with 8 windows and at 96 with 3; a frequency error of
0.78 % is refused fast and slow; 0.2 % locks; a run broken by a second step restarts there, and so
does a drift over three values of acc that never leaves +-1; in lock
a fifth extra or missing edge loses lock, four do not.

Run from the project root:  python3 -m pytest -q tests/test_lockdet.py
"""

import pathlib
import re
import shutil
import subprocess

import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on this machine: the lock detector's test can't run")
    sim = tmp_path_factory.mktemp("lockdet") / "lockdet.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(ROOT / "logic" / "pll_ctrl_lockdet.sv"),
                           str(HERE / "cases" / "lockdet_tb.sv")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    run = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert re.search(r"(?m)^DONE$", run.stdout), "the bench did not finish"
    return run.stdout


def results(text):
    return {k: int(v) for k, v in re.findall(r"(?m)^RESULT (\S+) (-?\d+)$", text)}


def test_every_check_passes(output):
    checks = re.findall(r"(?m)^CHECK (PASS|FAIL) (\S+):", output)
    assert len(checks) == 17
    failed = [name for status, name in checks if status == "FAIL"]
    assert not failed, output
    assert re.search(r"(?m)^failures 0$", output)


def test_known_lock_cycles(output):
    r = results(output)
    assert r["settled"] == 256                 # 8 windows of 32: not 96, not 255 or 257
    assert r["slow8"] == 256 and r["slow3"] == 96
    assert r["fast128"] == -1 and r["slow128"] == -1
    assert r["restart"] == 90 + 256
    assert r["drift"] == 140 + 256              # +1, 0, -1: a spread of 2 restarts the run
