"""Tests of the sign-off's CPU report in L (scripts/ci_cpu.py)."""

import io
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ci_cpu  # noqa: E402


def put(root, rel, text):
    p = root / rel
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)


def tree(tmp_path, loop_tt=600.0, loop_ff=900.0, model_tt=120.0):
    b = tmp_path / "signoff"
    put(b, "metxpll/spec/loop/tt/command.log", f"locked = 1\ncpu_s = {loop_tt}\n")
    put(b, "metxpll/spec/loop/ff/command.log", f"cpu_s = {loop_ff}\nlocked = 1\n")
    put(b, "metxpll/spec/model/tt/command.log", f"bw_mhz = 2.0\ncpu_s = {model_tt}\n")
    put(b, "metxpll/spec/logic/tt/command.log", "failures = 0\n")
    put(b, "metxpll/faults/fault_circuit_a/copy/build/signoff/metxpll/spec/model/ss/command.log",
        "cpu_s = 300\n")
    put(b, "pll_vco/spec/ring/tt/command.log", "cpu_s = 60\n")
    put(b, "metxpll/spec/loop/tt/other.log", "cpu_s = 99999\n")
    return b




def test_report_known_answer(tmp_path):
    runs = ci_cpu.collect(tree(tmp_path))
    out = io.StringIO()
    ell = ci_cpu.report(runs, cpu_s=6000.0, wall_s=1200.0, out=out)
    text = out.getvalue()
    assert ell == 600.0                               # tt, not ff's 900
    assert "metxpll / spec / loop: 2 runs, 25.0 CPU-min, 2.50 L, longest 1.50 L" in text
    assert "metxpll / fault_circuit_a / model: 1 runs, 5.0 CPU-min, 0.50 L" in text
    assert "pll_vco / spec / ring: 1 runs, 1.0 CPU-min, 0.10 L" in text
    assert "metxpll / spec / logic: 1 runs, no cpu_s printed" in text
    assert "whole run: 10.00 L of CPU (budget 17 L), 2.00 L of wall (budget 2.6 L)" in text
    assert "over the budget: metxpll/spec/loop at ff: 1.50 L" in text
    assert "99999" not in text


def test_loop_l_is_the_tt_run_in_either_order(tmp_path):
    a = ci_cpu.loop_l(ci_cpu.collect(tree(tmp_path / "a", loop_tt=500, loop_ff=800)))
    b = ci_cpu.loop_l(ci_cpu.collect(tree(tmp_path / "b", loop_tt=800, loop_ff=500)))
    assert (a, b) == (500.0, 800.0)


def test_budget_over_in_cpu_and_wall(tmp_path):
    out = io.StringIO()
    ci_cpu.report(ci_cpu.collect(tree(tmp_path, loop_ff=600)), cpu_s=600 * 18, wall_s=600 * 3,
                  out=out)
    assert "over the budget: CPU 18.00 L; wall 3.00 L" in out.getvalue()


def test_classify():
    assert ci_cpu.classify("spec/loop/tt/command.log") == ("spec", "loop", "tt")
    assert ci_cpu.classify("faults/f1/x/spec/model/ss/command.log") == ("f1", "model", "ss")
    assert ci_cpu.classify("spec/loop/tt/deck.log") is None
    assert ci_cpu.classify("other/loop/tt/command.log") is None


def test_no_loop_tt_fails(tmp_path):
    b = tmp_path / "signoff"
    put(b, "metxpll/spec/loop/ff/command.log", "cpu_s = 900\n")
    with pytest.raises(ValueError, match="L is unknown"):
        ci_cpu.loop_l(ci_cpu.collect(b))
    assert ci_cpu.main(["--build", str(b)]) == 1


def test_garbled_cpu_line_fails(tmp_path):
    b = tree(tmp_path)
    put(b, "metxpll/spec/model/ss/command.log", "cpu_s = fast\n")
    with pytest.raises(ValueError, match="unparsed cpu_s"):
        ci_cpu.collect(b)
    assert ci_cpu.main(["--build", str(b)]) == 1


def test_missing_folder_and_bad_times_fail(tmp_path):
    assert ci_cpu.main(["--build", str(tmp_path / "none")]) == 1
    with pytest.raises(SystemExit):
        ci_cpu.main(["--build", str(tree(tmp_path)), "--cpu-s", "0", "--wall-s", "10"])
