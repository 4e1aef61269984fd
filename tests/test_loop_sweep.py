"""Test of the loop sweep's report (scripts/loop_sweep.py) on the typed sweep of
tests/cases/loop_sweep: every run listed in the limits' corner order, locked and not, a run
that failed, one that failed after its lock figures (in the model), a call that left no run, corners with no call, and the count.

Run from the project root:  python3 -m pytest -q tests/test_loop_sweep.py
"""

import pathlib
import shutil
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import loop_sweep  # noqa: E402

CASE = HERE / "cases" / "loop_sweep"
LIMITS = HERE / "cases" / "five_corners" / "limits.toml"     # tt, ss_rc_low, ff_rc_high, ss_cold, ff_hot


def laid_out(tmp_path):
    """The case as `make loop-sweep` leaves its folder: figures.txt as command.log, tool.txt as
    the call's .log, no placeholder and no README."""
    sweep = tmp_path / "sweep"
    shutil.copytree(CASE, sweep)
    (sweep / "README.md").unlink()
    for f in sweep.rglob("figures.txt"):
        f.rename(f.with_name("command.log"))
    for f in sweep.glob("*.tool.txt"):
        f.rename(sweep / f.name.replace(".tool.txt", ".log"))
    for f in sweep.rglob("placeholder.txt"):
        f.unlink()
    return sweep


def test_report_of_the_typed_sweep(tmp_path):
    sweep = laid_out(tmp_path)
    out = tmp_path / "sweep.md"
    loop_sweep.main(["x", str(sweep), str(out)], LIMITS)
    text = out.read_text()
    heads = [l.split(" (")[0] for l in text.splitlines() if l.startswith("## ")]
    assert heads == ["## tt", "## ss_rc_low", "## ff_rc_high", "## ss_cold", "## ff_hot"]
    part = {h[3:]: text.split(h + " (")[1].split("\n## ")[0] for h in heads}
    tt = part["tt"]
    assert "Command: `signoff sim signoff/metxpll.toml loop --corner tt --at n=16,20 -j 2`" in tt
    head = next(l for l in tt.splitlines() if l.startswith("| where"))
    assert head.split(" | ")[2:11] == ["n", "band", "trim", "freq_error_pct", "vpre_v", "vlock_v",
                                       "vctrl_min_v", "first_pairing_ps", "locked"]
    assert ("| tt_n_16.0 | ran | 16 | 16 | 6 | 1.334 | 0.8917 |  | 0.8102 | -263.5 | 1 | 0.71 | 1.2200 | 0 | -59.47 "
            "| 49.63 | 1.463 | 1.83 | 1 | 1.1800 | 0 | 0 | 731.4 |") in tt
    assert "| tt_n_20.0 | ran, not locked | 20 | 12 | 6 | -4.120 | 0.8917 |  | 0.8902 | 812.0 | 0 | 19876.20 |" in tt
    ss = part["ss_rc_low"]
    assert "| ss_rc_low_n_19.0 | FAILED | 19 | 7 |" in ss
    assert "ss_rc_low_n_19.0 failed; its last lines:" in ss and "no feedback edge within one period" in ss
    assert "| ss_rc_low_n_22.0 | ran, FAILED after the lock figures | 22 | 4 | 6 | -0.412 |  |  |  | 84.2 | 1 | 7.43 |" in ss
    assert "ss_rc_low_n_22.0 failed after its lock figures; its last lines:" in ss and "release model" in ss
    assert "No run was made" in part["ff_rc_high"]
    assert "ERROR: extraction of pll_pfdcp failed" in part["ff_rc_high"]
    for c in ("ss_cold", "ff_hot"):
        assert "Not run: the sweep folder holds no call at this corner." in part[c]
    assert text.rstrip().endswith("7 runs: 2 locked, 1 not locked, 5 failed (a run whose transistor "
                                  "loop ran and that failed after its lock figures counts as failed "
                                  "and as locked or not).")
    assert "The loop bench (benches/loop.py" in text


def test_a_run_whose_step_model_alone_failed_is_failed(tmp_path):
    sweep = laid_out(tmp_path)
    log = sweep / "loop_tt" / "spec" / "loop" / "tt_n_16.0" / "command.log"
    log.write_text("\n".join(l for l in log.read_text().splitlines()
                             if not l.startswith("model_error_pct")) + "\n")
    out = tmp_path / "sweep.md"
    loop_sweep.main(["x", str(sweep), str(out)], LIMITS)
    assert "| tt_n_16.0 | ran, FAILED after the lock figures | 16 |" in out.read_text()


def test_report_refuses_a_stray_or_empty_folder(tmp_path):
    sweep = laid_out(tmp_path)
    (sweep / "acquire_tt").mkdir()                  # an old sweep's acquire-bench call
    with pytest.raises(SystemExit, match="acquire_tt"):
        loop_sweep.main(["x", str(sweep), str(tmp_path / "o.md")], LIMITS)
    empty = tmp_path / "none"
    empty.mkdir()
    with pytest.raises(SystemExit):
        loop_sweep.main(["x", str(empty), str(tmp_path / "o.md")], LIMITS)
    with pytest.raises(SystemExit):
        loop_sweep.main(["x", str(sweep)], LIMITS)


def test_reruns_are_listed_after_the_sweep_which_stays(tmp_path):
    sweep = laid_out(tmp_path)
    again = tmp_path / "again"
    again.mkdir()
    shutil.copytree(sweep / "loop_tt", again / "loop_tt")
    shutil.copy(sweep / "loop_tt.cmd", again / "loop_tt.cmd")
    out = tmp_path / "sweep.md"
    loop_sweep.main(["x", str(sweep), str(out), str(again)], LIMITS)
    text = out.read_text()
    head, tail = text.split("# Reruns")
    assert head.rstrip().endswith("or not).")                    # the sweep's own count first
    assert "## rerun: tt (" in tail and "## rerun: ss" not in tail and "Not run" not in tail
    assert "| tt_n_16.0 | ran | 16 |" in head and "| tt_n_16.0 | ran | 16 |" in tail
    assert tail.rstrip().endswith("failed.")
    with pytest.raises(SystemExit):                               # a stray folder in the reruns
        (again / "loop_nocorner").mkdir()
        loop_sweep.main(["x", str(sweep), str(out), str(again)], LIMITS)
