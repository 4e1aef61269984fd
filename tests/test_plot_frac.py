"""Tests of scripts/plot_frac.py: its readers of the model bench's run folder (figures, CSVs,
the parameter file), the three plots from a synthetic run, and missing or garbled inputs."""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import blocks  # noqa: E402
import plot_frac  # noqa: E402


def run_folder(path, d_lo=-8.0, d_hi=9.0):
    path.mkdir()
    lines = ["bw_mhz = 2.5", "model: not a figure"]
    for tag in plot_frac.WORD_LABELS:
        lines += [f"frac_d_min_ps_{tag} = {d_lo}", f"frac_d_max_ps_{tag} = {d_hi}",
                  f"frac_lock_time_us_{tag} = {206.0 if tag == 'n20f1' else 21.0}"]
    (path / "command.log").write_text("\n".join(lines) + "\n")
    f = np.arange(1, 4097) * 50e6 / 8192
    for tag in plot_frac.WORD_LABELS:
        (path / f"frac_{tag}_spectrum.csv").write_text(
            "# test\nf_hz,l_dbc_hz\n" + "".join(f"{x:.6g},{-120 - 10 * math.log10(x / 1e4):.3f}\n"
                                                for x in f))
    t = np.arange(150) + 0.5
    tri = -4500 * np.abs(((t / 31.75) % 1) * 2 - 1)
    (path / "ssc_ssc16.csv").write_text("# test\nt_us,ppm\n" + "".join(
        f"{a:.4f},{b:.2f}\n" for a, b in zip(t, tri)))
    (path / "phase_noise.csv").write_text(
        "# test\n# columns\nf_hz,total,vco xmin\n1e4,-90,-91\n1e6,-110,-111\n2.5e7,-130,-131\n"
        "jitter_ps,3.3,2.6\n")
    scal = {"fref": 5e7, "vdd": 1.8, "vpre": 0.889, "vpre_lo": 0.589, "r_pre": 8e4,
            "tau_vpre": 7e-8, "vco_start": 3e-10, "div_delay": 1.7e-10, "restart_setup": 3.5e-10}
    d = np.array([-3e-9, -1e-9, -1e-10, 0.0, 1e-10, 1e-9, 3e-9])
    blocks.write_params(path / "model_params.txt", ["test"], scal, {5: ([0.3, 1.5], [1e9, 1.2e9])},
                        {0.9: (d, 40e-15 * np.tanh(d / 1e-9))},
                        {k: (1e4, 3e-11, 3e-13) for k in range(8)})
    return path


def test_figures_and_plots(tmp_path):
    runs = {c: run_folder(tmp_path / c) for c in ("tt", "ss_cold", "ff_hot")}
    figs = plot_frac.figures(runs["tt"])
    assert figs["bw_mhz"] == [2.5] and figs["frac_d_max_ps_ssc16"] == [9.0]
    out = tmp_path / "plots"
    plot_frac.main(["--tt", str(runs["tt"]), "--ss_cold", str(runs["ss_cold"]),
                    "--ff_hot", str(runs["ff_hot"]), "--out", str(out)])
    for name in ("ssc_profile_tt.png", "frac_phase_noise_tt.png", "frac_pump_charge.png"):
        assert (out / name).stat().st_size > 5000


def test_detector_range_locked_words_apart():
    figs = {f"frac_{k}_{t}": [v] for t in plot_frac.WORD_LABELS
            for k, v in (("d_min_ps", -10.0), ("d_max_ps", 5.0), ("lock_time_us", 21.0))}
    figs["frac_d_min_ps_n20f1"], figs["frac_d_max_ps_n20f1"] = [-200.0], [400.0]
    figs["frac_lock_time_us_n20f1"] = [206.0]
    lo, hi = plot_frac.detector_range(figs)
    assert (lo["all"], hi["all"]) == (-200.0, 400.0)
    assert (lo["locked"], hi["locked"]) == (-10.0, 5.0)
    del figs["frac_d_max_ps_ssc22"]
    with pytest.raises(ValueError):
        plot_frac.detector_range(figs)


def test_missing_or_garbled_inputs_fail(tmp_path):
    run = run_folder(tmp_path / "tt")
    (run / "ssc_ssc16.csv").write_text("# test\nt_us,ppm\n1,2\n3,x\n")
    with pytest.raises(SystemExit):
        plot_frac.main(["--tt", str(run), "--out", str(tmp_path / "p")])
    (run / "ssc_ssc16.csv").unlink()
    with pytest.raises(SystemExit):
        plot_frac.main(["--tt", str(run), "--out", str(tmp_path / "p")])
    with pytest.raises(ValueError):
        plot_frac.figures(tmp_path / "none")
    (run / "command.log").write_text("frac_d_min_ps_n20f1 = 1.2x\n")
    with pytest.raises(ValueError):
        plot_frac.figures(run)
