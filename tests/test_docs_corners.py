"""Tests of the docs' generators at the five corners of the sign-off: scripts/loop_dynamics.py,
scripts/loop_sweep.py, scripts/plots.py (the Kvco / f panel's arithmetic and a tuning plot drawn
from a typed run folder) and scripts/readme_table.py (its corner line, and its results block of the
IP's run and the two drawn blocks' runs). Inputs: tests/cases/five_corners (a typed model-bench run
folder at tt, ss_rc_low, ff_rc_high, ss_cold, ff_hot), tests/cases/drawn_runs (typed runs of
pll_pfdcp and pll_vco) and tests/cases/model_params_tt.txt.

Run from the project root:  python3 -m pytest -q tests/test_docs_corners.py
"""

import pathlib
import shutil
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(HERE))

import loop_dynamics  # noqa: E402
import loop_sweep  # noqa: E402
import plots  # noqa: E402
import readme_table  # noqa: E402
import five_corners  # noqa: E402  (tests/five_corners.py)

FIVE = HERE / "cases" / "five_corners"
TYPED_RUN = five_corners.typed_run()    # the case laid out as a run folder (tests/five_corners.py)
LIMITS = FIVE / "limits.toml"
NAMES = ["tt", "ss_rc_low", "ff_rc_high", "ss_cold", "ff_hot"]


# ------------------------------------------------------------------ loop_dynamics

def test_loop_dynamics_every_corner(tmp_path):
    assert [c for c, _ in loop_dynamics.corners()] == NAMES          # the locked limits' list
    out = tmp_path / "dyn.md"
    loop_dynamics.main(["x", str(TYPED_RUN / "spec"), "signoff run (test)", str(out)])
    text = out.read_text()
    heads = [l for l in text.splitlines() if l.startswith("## ")]
    assert heads == ["## tt (tt devices, 1.8 V, 25 C)", "## ss_rc_low (ss devices, 1.71 V, 85 C)",
                     "## ff_rc_high (ff devices, 1.89 V, -40 C)",
                     "## ss_cold (ss devices, 1.71 V, -40 C)",
                     "## ff_hot (ff devices, 1.89 V, 85 C)"]
    cold = text.split("## ss_cold")[1].split("## ff_hot")[0]
    # N = 22: the search's band 1, not band 2's other lock point at 1.2 V
    assert "| 22 | 1 | 9, 0 | 0.800 |" in cold and "| 22 | 2 |" not in cold
    assert "| 21 | 3 | 9, 0 | 0.750 | 145 | 13.8 | 30.0 | 6 | 36.00 |" in cold   # Kvco 1.45e8 Hz/V, f 1.05 GHz
    # the loop gain's parts at the extremes: lowest N = 21 (trim 6, 36 kohm), highest N = 20 (trim 2)
    assert "| lowest crossover | 21 | 3 | 0.750 | 145 | 13.8 | 30.0 | 6 | 36.00 | 0.83 | 60.0 |" in cold
    assert "| highest crossover | 20 | 4 | 0.700 | 500 | 50.0 | 30.0 | 2 | 14.00 | 3.18 | 57.9 |" in cold
    assert "worst N = 21): 16.75 us" in cold


def test_loop_dynamics_refuses_a_missing_corner(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(TYPED_RUN / "spec", spec)
    shutil.rmtree(spec / "model" / "ff_hot")
    with pytest.raises(SystemExit, match="ff_hot"):
        loop_dynamics.main(["x", str(spec), "cmd", str(tmp_path / "o.md")])
    shutil.copytree(TYPED_RUN / "spec" / "model" / "ff_hot", spec / "model" / "ff_hot")
    log = spec / "model" / "ss_cold" / "command.log"
    log.write_text("\n".join(l for l in log.read_text().splitlines() if "cold start N 19" not in l))
    with pytest.raises(SystemExit, match="16..22"):
        loop_dynamics.main(["x", str(spec), "cmd", str(tmp_path / "o.md")])


def test_loop_dynamics_refuses_a_trim_code_with_no_resistance(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(TYPED_RUN / "spec", spec)
    log = spec / "model" / "ff_rc_high" / "command.log"
    log.write_text("\n".join(l for l in log.read_text().splitlines() if not l.startswith("lpf_t6_r_kohm")))
    with pytest.raises(SystemExit, match="lpf_tK_r_kohm"):
        loop_dynamics.main(["x", str(spec), "cmd", str(tmp_path / "o.md")])


# ------------------------------------------------------------------ loop_sweep

def sweep_call(folder, corner, ns, locked="1"):
    call = folder / f"loop_{corner}"
    for n in ns:
        run = call / "spec" / "loop" / f"{corner} n={n}"
        run.mkdir(parents=True)
        lines = [f"n = {n}", "band = 4", f"lock_time_us = {0.5 + 0.1 * n:.2f}"]
        if locked is not None:
            lines += [f"locked = {locked}", "model_error_pct = 2.5", "model_locked = 1"]
        (run / "command.log").write_text("\n".join(lines) + "\n")
    (folder / f"loop_{corner}.cmd").write_text(
        f"signoff sim signoff/metxpll.toml loop --corner {corner}\n")
    (folder / f"loop_{corner}.log").write_text("the tool's log\n")


def test_loop_sweep_lists_every_corner_in_the_limits_order(tmp_path):
    sweep = tmp_path / "sweep"
    sweep.mkdir()
    for c in reversed(NAMES):                       # made in the other order: listed in the limits'
        sweep_call(sweep, c, (16, 22), locked="0" if c == "ss_cold" else "1")
    out = tmp_path / "sweep.md"
    loop_sweep.main(["x", str(sweep), str(out)], LIMITS)
    text = out.read_text()
    heads = [l.split(" (")[0] for l in text.splitlines() if l.startswith("## ")]
    assert heads == [f"## {c}" for c in NAMES]
    cold = text.split("## ss_cold")[1].split("## ff_hot")[0]
    assert cold.count("ran, not locked") == 2
    assert "10 runs: 8 locked, 2 not locked, 0 failed" in text


def test_loop_sweep_counts_missing_and_failed_runs(tmp_path):
    sweep = tmp_path / "sweep"
    sweep.mkdir()
    for c in ("tt", "ss_rc_low", "ff_rc_high", "ss_cold"):          # ff_hot never run
        sweep_call(sweep, c, (16,), locked=None if c == "ff_rc_high" else "1")
    out = tmp_path / "sweep.md"
    loop_sweep.main(["x", str(sweep), str(out)], LIMITS)
    text = out.read_text()
    assert "Not run: the sweep folder holds no call at this corner." in text.split("## ff_hot")[1]
    assert "| ff_rc_high n=16 | FAILED |" in text
    assert "5 runs: 3 locked, 0 not locked, 2 failed" in text


def test_loop_sweep_refuses_a_folder_of_no_corner(tmp_path):
    sweep = tmp_path / "sweep"
    sweep.mkdir()
    sweep_call(sweep, "tt", (16,))
    (sweep / "loop_ss_t-40").mkdir()                # an old sweep's extra temperature point
    with pytest.raises(SystemExit, match="loop_ss_t-40"):
        loop_sweep.main(["x", str(sweep), str(tmp_path / "o.md")], LIMITS)
    with pytest.raises(SystemExit):
        loop_sweep.main(["x", str(tmp_path / "none"), str(tmp_path / "o.md")], LIMITS)


# ------------------------------------------------------------------ plots

def test_kvco_over_f_known_answer():
    v = np.array([0.3, 0.5, 0.9])
    f = 1e9 * (1 + 0.2 * v)                         # Kvco 200 MHz/V everywhere
    vm, kf = plots.kvco_over_f(v, f)
    assert vm == pytest.approx([0.4, 0.7])
    assert kf == pytest.approx([100 * 0.2 / 1.08, 100 * 0.2 / 1.14])   # %/V at the midpoints
    # a falling curve gives a negative gain, not its magnitude
    assert plots.kvco_over_f(v, f[::-1])[1][0] < 0
    for bad_v, bad_f in ((v[::-1], f), (v[:1], f[:1]), (v, np.array([1e9, 0.0, 1e9])), (v, f[:2])):
        with pytest.raises(ValueError):
            plots.kvco_over_f(bad_v, bad_f)


def test_tuning_plot_at_a_five_corner_run(tmp_path, monkeypatch):
    spec = tmp_path / "spec"
    folder = spec / "model" / "ff_hot"
    folder.mkdir(parents=True)
    shutil.copy(HERE / "cases" / "model_params_tt.txt", folder / "model_params.txt")
    shutil.copy(TYPED_RUN / "spec" / "model" / "ff_hot" / "lockpoints.csv", folder / "lockpoints.csv")
    out = tmp_path / "png"
    plots.main(["--spec", str(spec), "--corner", "ff_hot", "--no-lock", "--no-acquire", "--out",
                str(out)])
    png = out / "tuning_ff_hot.png"
    assert png.is_file() and png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(SystemExit):                 # a corner the limits do not name
        plots.main(["--spec", str(spec), "--corner", "ss_t-40", "--no-lock", "--out", str(out)])
    with pytest.raises(SystemExit):                 # no run at that corner
        plots.main(["--spec", str(spec), "--corner", "ss_cold", "--no-lock", "--out", str(out)])
    assert plots.corners() == NAMES


# ------------------------------------------------------------------ readme_table

def test_readme_corner_line(tmp_path):
    text = readme_table.corners_of(LIMITS)
    assert text.startswith("tt (tt, 1.8 V, 25 C), ss_rc_low (ss, 1.71 V, 85 C)")
    assert text.endswith("ss_cold (ss, 1.71 V, -40 C), ff_hot (ff, 1.89 V, 85 C)")
    empty = tmp_path / "none.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        readme_table.corners_of(empty)


def readme_build(tmp_path):
    """A build folder with the three runs the README shows: the typed drawn runs
    (tests/cases/drawn_runs) and a typed IP run, each with a report and a spec/table.md."""
    build = tmp_path / "build"
    shutil.copytree(HERE / "cases" / "drawn_runs", build)
    ip = build / "signoff" / "metxpll" / "spec"
    ip.mkdir(parents=True)
    (ip.parent / "report.json").write_text('{"verdict": "OPEN"}')
    (ip / "table.md").write_text("| Row | Worst |\n|---|---|\n| typed IP row | 1 |\n")
    return build


def test_readme_results_hold_the_ip_and_both_drawn_blocks_in_order(tmp_path):
    build = readme_build(tmp_path)
    block = readme_table.results(build)
    lines = block.splitlines()
    assert lines[0] == readme_table.BEGIN and lines[-1] == readme_table.END
    heads = [l for l in lines if l.startswith("From `signoff run ")]
    assert [h.split("`")[1] for h in heads] == ["signoff run signoff/metxpll.toml",
                                                "signoff run signoff/pll_pfdcp.toml",
                                                "signoff run signoff/pll_vco.toml"]
    assert "the drawn pll_pfdcp and pll_vco as their extracted layouts" in heads[0]
    assert "verdict `PASS`" in heads[2] and heads[2].endswith(
        "the drawn oscillator alone, extracted (capacitance only), with its loads' schematics; DRC "
        "(KLayout and Magic) and LVS of its layout in the same run.")
    assert "ff_hot (ff, 1.89 V, 85 C)" in heads[2]          # signoff/pll_vco.limits.toml's corners
    vco_table = (build / "signoff" / "pll_vco" / "spec" / "table.md").read_text().strip()
    assert block.index(vco_table) > block.index(heads[2]) > block.index(heads[1])
    readme = "head\n" + readme_table.BEGIN + "\nold table\n" + readme_table.END + "\ntail\n"
    new = readme_table.replace_results(readme, block)
    assert new.startswith("head\n" + block) and new.endswith(block + "\ntail\n")
    assert "old table" not in new
    with pytest.raises(ValueError):
        readme_table.replace_results("head\n" + readme_table.BEGIN + "\nno end\n", block)


def test_readme_results_refuse_a_missing_drawn_run(tmp_path):
    build = readme_build(tmp_path)
    (build / "signoff" / "pll_vco" / "report.json").write_text('{"figures": {}}')
    with pytest.raises(ValueError, match="verdict"):
        readme_table.results(build)
    shutil.rmtree(build / "signoff" / "pll_vco")
    with pytest.raises(FileNotFoundError, match="pll_vco"):
        readme_table.results(build)


def loop_run(spec, corner, spread="0.34"):
    """A typed loop-bench run folder: loop.csv (edges 1..175, an acquisition that settles by cycle
    60, then the step) and the figures the plots read."""
    folder = spec / "loop" / corner
    folder.mkdir(parents=True)
    k = np.arange(1, 176)
    p = np.where(k <= 125, 8.6e-9 * np.exp(-k / 12.0) - 15e-12,
                 2e-9 * np.exp(-(k - 126) / 8.0) - 15e-12)
    with open(folder / "loop.csv", "w") as fh:
        fh.write("k,t_s,phase_error_transistors_s,phase_error_model_s,vctrl_v\n")
        fh.writelines(f"{i},{i * 20e-9:e},{x:e},{x * 0.9:e},{0.6 + 0.2 * np.exp(-i / 20.0):.5f}\n"
                      for i, x in zip(k, p))
    (folder / "command.log").write_text(
        "n = 19\nband = 6\ntrim = 6\nfreq_error_pct = -2.637\nfirst_pairing_ps = -540.2\n"
        f"locked = 1\nlock_spread_ps = {spread}\nmodel_error_pct = 3.1\nvlock_v = 0.5965\n")
    return folder


def test_response_plots_from_run_folders_and_missing_ones(tmp_path):
    spec = tmp_path / "spec"
    out = tmp_path / "png"
    out.mkdir()
    plots.SPEC, plots.OUT = spec, out
    try:
        folder = loop_run(spec, "ss_rc_low")
        plots.acquire("ss_rc_low")
        png = out / "acquire_ss_rc_low.png"
        assert png.is_file() and png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < 150_000                     # a small PNG
        with pytest.raises(SystemExit):             # no run at tt
            plots.lock("tt")
        loop_run(spec, "tt")
        plots.lock("tt")
        assert (out / "lock_tt.png").is_file()
        # the hardest corner: the largest spread over cycles 75..125, in either order
        for c, x in (("ff_rc_high", "12.5"), ("ss_cold", "0.81"), ("ff_hot", "3.2")):
            loop_run(spec, c, x)
        assert plots.hardest(NAMES) == "ff_rc_high"
        assert plots.hardest(NAMES[::-1]) == "ff_rc_high"
        (spec / "loop" / "ss_cold" / "command.log").write_text("lock_spread_ps = 19.0\n")
        assert plots.hardest(NAMES) == "ss_cold"
        shutil.rmtree(spec / "loop" / "ff_hot")
        with pytest.raises(SystemExit):             # a corner without its run
            plots.hardest(NAMES)
        (folder / "command.log").write_text("n = 19\n")
        with pytest.raises(SystemExit):             # figures missing from the run's output
            plots.acquire("ss_rc_low")
        loop_run(spec / "other", "ss_rc_low")
        csv = spec / "other" / "loop" / "ss_rc_low" / "loop.csv"
        csv.write_text("\n".join(csv.read_text().splitlines()[:100]) + "\n")
        plots.SPEC = spec / "other"
        with pytest.raises(SystemExit):             # the csv ends before the step
            plots.acquire("ss_rc_low")
        csv.write_text("k,t_s\n1,2e-8\n2,4e-8\n")
        with pytest.raises(SystemExit):             # columns missing
            plots.acquire("ss_rc_low")
    finally:
        plots.SPEC, plots.OUT = None, plots.ROOT / "docs" / "plots"


def test_loop_dynamics_takes_the_cold_starts_code(tmp_path):
    # the cold start at ss_cold N = 21 read counts that gave code 2, which no reading of the
    # bench's gave at band 3: the page computes that lock point at code 2 (loopmath), whose R is
    # code 2's 14 kohm against code 6's 36, so its crossover falls from code 6's 0.83 MHz
    spec = tmp_path / "spec"
    shutil.copytree(TYPED_RUN / "spec", spec)
    log = spec / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("N 21: 16.650 us, band 3, trim 6, dcnt 9, ecnt 0",
                                           "N 21: 16.650 us, band 3, trim 2, dcnt 14, ecnt -3"))
    out = tmp_path / "dyn.md"
    loop_dynamics.main(["x", str(spec), "signoff run (test)", str(out)])
    row = next(l for l in out.read_text().split("## ss_cold")[1].splitlines() if l.startswith("| 21 |"))
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[:3] == ["21", "3", "14, -3"] and cells[7:9] == ["2", "14.00"]
    assert 0.3 < float(cells[9]) < 0.8                       # R 36 -> 14 kohm: fc down
    # a cold start whose counts line is missing is refused
    log.write_text(log.read_text().replace(", trim 2, dcnt 14, ecnt -3", ""))
    with pytest.raises(SystemExit, match="cold starts"):
        loop_dynamics.main(["x", str(spec), "signoff run (test)", str(out)])
