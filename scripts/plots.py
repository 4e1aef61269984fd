"""Makes the docs' plots from the outputs of the last bench runs (make plots).

docs/plots/tuning_{tt,ss,ff}.png  oscillator tuning curves at each corner, every band's measured
                           points, with the lock points and the oscillator gain at each, from the
                           model bench's model_params.txt (every tuning point the bench measured)
                           and lockpoints.csv
docs/plots/lock_tt.png     phase error after the reference phase step, transistors and model, from
                           the loop bench's phase_error.csv

Each plot names the run it comes from: the bench, the corner, the command that ran it, and what its
transistors are (schematics, with pll_pfdcp as its extracted layout where the bench uses it; the
tuning comes from pll_vco's schematic with its loads). The run folders are those of `signoff run`
(build/signoff/metxpll/spec/BENCH/CORNER) or, failing that, of `signoff sim`
(build/signoff/metxpll.sim.BENCH/spec/BENCH/CORNER). A missing input is an error.
"""

import os
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "docs" / "plots"


# the run's name in the captions: RUN, when set (e.g. "`.ci/run` on a clean clone of 1234abc"),
# else the command that belongs to the folder found
RUN = os.environ.get("RUN")


def run_folder(bench, corner):
    for folder, command in ((ROOT / "build/signoff/metxpll/spec" / bench / corner,
                             f"signoff run signoff/metxpll.toml{f' ({RUN})' if RUN else ''}"),
                            (ROOT / f"build/signoff/metxpll.sim.{bench}/spec" / bench / corner,
                             f"signoff sim signoff/metxpll.toml {bench} --corner {corner}")):
        if folder.is_dir():
            return folder, command
    sys.exit(f"plots: no run of bench {bench} at corner {corner} under build/signoff")


DRAWN = "schematics with pll_pfdcp as its extracted layout (capacitance only)"


def wrapped(text, fig):
    """The caption in lines that fit the figure's width (6 pt text: some 18 characters an inch)."""
    import textwrap
    return "\n".join(textwrap.wrap(text, int(fig.get_figwidth() * 18)))


def source_line(bench, corner, command, cells=DRAWN):
    return f"{bench} bench, corner {corner}, {cells}; run: {command}"


def tuning(corner="tt"):
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks  # the parameter file's reader
    folder, command = run_folder("model", corner)
    _, vco, _ = blocks.read_params((folder / "model_params.txt").read_text())
    lps = np.genfromtxt(folder / "lockpoints.csv", delimiter=",", names=True)
    if lps.size == 0:
        sys.exit(f"plots: {folder}/lockpoints.csv has no lock points")
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(9.6, 4.2), dpi=80, gridspec_kw={"width_ratios": [3, 2]})
    for code in sorted(vco):
        v, f = vco[code]
        ax.plot(v, f / 1e9, ".-", ms=2, color=plt.cm.viridis(code / 31), lw=0.8)
    for n in range(16, 23):
        ax.axhline(n * 0.05, color="0.6", lw=0.5, ls=":")
    ax.plot(lps["vlock_v"], lps["n"] * 0.05, "o", ms=2.5, mfc="none", color="crimson", lw=0.5,
            label="lock points")
    ax.legend(fontsize=7, loc="upper left")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"pll_vco tuning, corner {corner}: bands 0 (top) to 31 (bottom)\n"
                 "(dots: measured points; dotted: N x 50 MHz, N = 16..22)", fontsize=8)
    sc = bx.scatter(lps["vlock_v"], lps["kvco_hz_per_v"] / 1e6, c=lps["n"], cmap="plasma", s=10,
                    vmin=16, vmax=22)
    fig.colorbar(sc, ax=bx, label="N")
    bx.set_xlabel("lock voltage (V)")
    bx.set_ylabel("Kvco at the lock point (MHz/V)")
    kv = lps["kvco_hz_per_v"] / 1e6
    bx.set_title(f"oscillator gain at each of {lps.size} lock points\n"
                 f"{kv.min():.0f} to {kv.max():.0f} MHz/V", fontsize=8)
    fig.text(0.01, 0.01, wrapped(source_line("model", corner, command, "tuning runs of the pll_vco, pll_div, "
                                     "pll_outbuf and pll_bias schematics"), fig), fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(OUT / f"tuning_{corner}.png")


def figures(folder, names):
    """The 'name = number' figures of a bench run's command.log; a missing one is an error."""
    found = {}
    for line in (folder / "command.log").read_text().splitlines():
        key, sep, value = line.partition(" = ")
        if sep and key.strip() in names:
            found[key.strip()] = float(value)
    missing = [n for n in names if n not in found]
    if missing:
        sys.exit(f"plots: {folder}/command.log has no {', '.join(missing)}")
    return found


def lock(corner="tt"):
    folder, command = run_folder("loop", corner)
    data = np.genfromtxt(folder / "phase_error.csv", delimiter=",", names=True)
    fig_ = figures(folder, ["n", "band", "model_error_pct", "lock_spread_ps"])
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    t = data["t_s"] * 1e6
    ax.plot(t, data["phase_error_transistors_s"] * 1e12, ".-", ms=2, lw=0.8, label="transistors")
    model = data["phase_error_model_s"]
    ok = np.isfinite(model)
    ax.plot(t[ok], model[ok] * 1e12, "-", lw=0.8, label="model (same start)")
    ax.axhline(0, color="0.6", lw=0.5)
    ax.set_xlabel("time after the reference phase step (us)")
    ax.set_ylabel("FB - REF (ps)")
    ax.legend(fontsize=7)
    ax.set_title(f"metxpll phase-step response, N = {fig_['n']:.0f}, band {fig_['band']:.0f}:\n"
                 f"model within {fig_['model_error_pct']:.1f} % of the step, "
                 f"last 50 cycles {fig_['lock_spread_ps']:.1f} ps wide", fontsize=8)
    fig.text(0.01, 0.01, wrapped(source_line("loop", corner, command), fig), fontsize=6)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(OUT / f"lock_{corner}.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    for corner in ("tt", "ss", "ff"):
        tuning(corner)
    lock()
