"""Makes the docs' plots from the outputs of the last bench runs (make plots).

docs/plots/tuning_{corner}.png  at each corner of the locked limits' [[corner]] list (tt, ss, ff,
                           ss_cold, ff_hot): the oscillator's tuning curves, every band's measured
                           points, with the lock points (left), and beside them Kvco / f in %/V
                           against VCTRL, between adjacent measured points of each band and at each
                           lock point (right); from the model bench's model_params.txt (every tuning
                           point the bench measured) and lockpoints.csv
docs/plots/lock_tt.png     phase error after the reference phase step, transistors and model, from
                           the loop bench's phase_error.csv
docs/plots/acquire_{corner}.png  at tt and ss (the corner with the largest release error that
                           locks, and the one where the row is missed): the phase error at each
                           reference edge after the preset's release, transistors and model from
                           the same start, with VCTRL beneath, from the acquire bench's acquire.csv

Each plot names the run it comes from: the bench, the corner, the command that ran it, and what its
transistors are (schematics, with pll_pfdcp as its extracted layout where the bench uses it; the
tuning comes from pll_vco's schematic with its loads). The run folders are those of `signoff run`
(build/signoff/metxpll/spec/BENCH/CORNER) or, failing that, of `signoff sim`
(build/signoff/metxpll.sim.BENCH/spec/BENCH/CORNER), or those under --spec DIR (a run's spec
folder, e.g. that of `signoff sim ... --out DIR`: DIR/spec). A missing input is an error.

    python3 scripts/plots.py [--spec DIR] [--corner C ...] [--no-lock]
"""

import argparse
import os
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "docs" / "plots"
LIMITS = ROOT / "signoff" / "metxpll.limits.toml"
F_REF = 50e6                      # the reference, Hz
SPEC = None                       # --spec: a run's spec folder, used in place of build/signoff


def corners(limits_path=LIMITS):
    """The names of the limits' [[corner]] list, in its order; an error when it names none."""
    names = [c["name"] for c in tomllib.loads(pathlib.Path(limits_path).read_text()).get("corner", [])]
    if not names:
        sys.exit(f"plots: {limits_path} names no [[corner]]")
    return names


# the run's name in the captions: RUN, when set (e.g. "`.ci/run` on a clean clone of 1234abc"),
# else the command that belongs to the folder found
RUN = os.environ.get("RUN")


def run_folder(bench, corner):
    if SPEC is not None:
        folder = SPEC / bench / corner
        if not folder.is_dir():
            sys.exit(f"plots: no run of bench {bench} at corner {corner} under {SPEC}")
        return folder, RUN or f"signoff sim signoff/metxpll.toml {bench} --corner {corner} (run folder {SPEC.parent})"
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


def kvco_over_f(v, f):
    """Kvco / f in %/V between adjacent points of one band: (midpoints of v, 100 (f2 - f1) /
    ((v2 - v1) (f1 + f2) / 2)). ValueError on fewer than two points, v not rising, or a
    frequency not above zero."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    if v.shape != f.shape or v.size < 2:
        raise ValueError("kvco_over_f: two or more points of equal count needed")
    if np.any(np.diff(v) <= 0):
        raise ValueError("kvco_over_f: VCTRL does not rise")
    if np.any(f <= 0) or not np.all(np.isfinite(f)):
        raise ValueError("kvco_over_f: a frequency is not above zero")
    fm = 0.5 * (f[1:] + f[:-1])
    return 0.5 * (v[1:] + v[:-1]), 100 * np.diff(f) / np.diff(v) / fm


def tuning(corner="tt"):
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks  # the parameter file's reader
    folder, command = run_folder("model", corner)
    _, vco, _, _ = blocks.read_params((folder / "model_params.txt").read_text())
    lps = np.atleast_1d(np.genfromtxt(folder / "lockpoints.csv", delimiter=",", names=True))
    if lps.size == 0 or lps.dtype.names is None or "kvco_hz_per_v" not in lps.dtype.names:
        sys.exit(f"plots: {folder}/lockpoints.csv has no lock points")
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(10.4, 4.4), dpi=80, gridspec_kw={"width_ratios": [1, 1]})
    for code in sorted(vco):
        v, f = vco[code]
        color = plt.cm.viridis(code / 31)
        ax.plot(v, f / 1e9, ".-", ms=2, color=color, lw=0.8)
        if len(v) >= 2:
            vm, kf = kvco_over_f(v, f)
            bx.plot(vm, kf, ".-", ms=2, color=color, lw=0.6)
    for n in range(16, 23):
        ax.axhline(n * F_REF / 1e9, color="0.6", lw=0.5, ls=":")
    ax.plot(lps["vlock_v"], lps["n"] * F_REF / 1e9, "o", ms=2.5, mfc="none", color="crimson", lw=0.5,
            label="lock points")
    ax.legend(fontsize=7, loc="upper left")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"pll_vco tuning, corner {corner}: bands 0 (top) to 31 (bottom)\n"
                 "(dots: measured points; dotted: N x 50 MHz, N = 16..22)", fontsize=8)
    klp = 100 * lps["kvco_hz_per_v"] / (lps["n"] * F_REF)
    bx.plot(lps["vlock_v"], klp, "o", ms=3, mfc="none", color="crimson", lw=0.5,
            label="at the lock points (local quadratic)")
    bx.axhline(0, color="0.6", lw=0.5)
    bx.legend(fontsize=7, loc="upper right")
    bx.set_xlabel("VCTRL (V)")
    bx.set_ylabel("Kvco / f (%/V)")
    bx.set_title(f"Kvco / f between adjacent measured points of each band (lines, band colours)\n"
                 f"and at each of {lps.size} lock points: {klp.min():.0f} to {klp.max():.0f} %/V",
                 fontsize=8)
    fig.text(0.01, 0.01, wrapped(source_line("model", corner, command, "tuning runs of the pll_vco, pll_div, "
                                     "pll_outbuf and pll_bias schematics"), fig), fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(OUT / f"tuning_{corner}.png")
    plt.close(fig)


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
    plt.close(fig)


ACQUIRE_CORNERS = ("tt", "ss")


def acquire(corner="tt"):
    folder, command = run_folder("acquire", corner)
    data = np.genfromtxt(folder / "acquire.csv", delimiter=",", names=True)
    fig_ = figures(folder, ["n", "band", "trim", "freq_error_pct", "locked", "lock_spread_ps",
                            "vlock_v"])
    fig, (ax, axv) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True,
                                  gridspec_kw={"height_ratios": [2, 1]})
    k = data["k"]
    ax.plot(k, data["phase_error_transistors_s"] * 1e9, ".-", ms=2, lw=0.8, label="transistors")
    model = data["phase_error_model_s"]
    ok = np.isfinite(model)
    ax.plot(k[ok], model[ok] * 1e9, "-", lw=0.8, label="model (same start)")
    ax.axhline(0, color="0.6", lw=0.5)
    ax.axvspan(k.max() - 50, k.max(), color="0.9", lw=0, label="last 50 cycles (the row)")
    ax.set_ylabel("FB - REF, folded (ns)")
    ax.legend(fontsize=7)
    axv.plot(k, data["vctrl_v"], "-", lw=0.8, color="C2", label="VCTRL (transistors)")
    axv.axhline(fig_["vlock_v"], color="0.5", lw=0.6, ls="--", label="lock voltage (tuning)")
    axv.set_xlabel("reference cycles after the release of the preset")
    axv.set_ylabel("VCTRL (V)")
    axv.legend(fontsize=7)
    state = "locked" if fig_["locked"] >= 1 else "not locked"
    ax.set_title(f"metxpll acquisition from the preset at {corner}, N = {fig_['n']:.0f}, band "
                 f"{fig_['band']:.0f}, trim {fig_['trim']:.0f}, {fig_['freq_error_pct']:+.2f} % at "
                 f"the release:\n{state}, last 50 cycles {fig_['lock_spread_ps']:.2f} ps wide "
                 "(20 ps allowed)", fontsize=8)
    fig.text(0.01, 0.01, wrapped(source_line("acquire", corner, command), fig), fontsize=6)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(OUT / f"acquire_{corner}.png")
    plt.close(fig)


def main(argv=None):
    global SPEC, OUT
    ap = argparse.ArgumentParser(description="the docs' plots from the last runs")
    ap.add_argument("--spec", help="a run's spec folder (holding model/CORNER, loop/tt) to use in "
                                   "place of build/signoff")
    ap.add_argument("--corner", nargs="+", help="tuning plots at these corners only (default: "
                                                "every corner of the locked limits)")
    ap.add_argument("--out", help="folder for the PNGs (default docs/plots)")
    ap.add_argument("--no-lock", action="store_true", help="no lock_tt.png (a run without the loop bench)")
    ap.add_argument("--no-acquire", action="store_true", help="no acquire_*.png (a run without the "
                                                             "acquire bench)")
    args = ap.parse_args(argv)
    if args.spec:
        SPEC = pathlib.Path(args.spec)
    if args.out:
        OUT = pathlib.Path(args.out)
    OUT.mkdir(parents=True, exist_ok=True)
    names = corners()
    for corner in args.corner or names:
        if corner not in names:
            sys.exit(f"plots: {corner} is not a corner of {LIMITS}")
        tuning(corner)
    if not args.no_lock:
        lock()
    if not args.no_acquire:
        for corner in ACQUIRE_CORNERS:
            acquire(corner)


if __name__ == "__main__":
    main()
