"""Makes the docs' plots from the outputs of the last bench runs (make plots).

docs/plots/tuning_{corner}.png  at each corner of the locked limits' [[corner]] list (tt,
                           ss_rc_low, ff_rc_high, ss_cold, ff_hot): the oscillator's tuning curves,
                           every band's measured points, with the lock points (left), and beside
                           them Kvco / f in %/V against VCTRL, between adjacent measured points of
                           each band and at each lock point (right); from the model bench's
                           model_params.txt (every tuning point the bench measured) and
                           lockpoints.csv
docs/plots/lock_tt.png     the loop bench at tt, from its loop.csv: the phase error at each
                           reference edge after the release from the preset (transistors, and the
                           model: from the release through cycle 125, from the step after it),
                           through cycles 75 to 125 (where lock is judged, beneath in ps) and the
                           2 ns reference phase step after them, with VCTRL at the bottom
docs/plots/acquire_{corner}.png  the same plot of the loop bench at the hardest corner: the one
                           whose run has the largest spread over cycles 75 to 125 (the least margin
                           to the lock rows), or the corner given with --acquire-corner

Each plot names the run it comes from: the bench, the corner, the command that ran it, and what its
transistors are (schematics, with pll_pfdcp and pll_vco as their extracted layouts where the bench uses them; the
tuning comes from pll_vco's extraction with its loads' schematics). The run folders are those of `signoff run`
(build/signoff/metxpll/spec/BENCH/CORNER) or, failing that, of `signoff sim`
(build/signoff/metxpll.sim.BENCH/spec/BENCH/CORNER), or those under --spec DIR (a run's spec
folder, e.g. that of `signoff sim ... --out DIR`: DIR/spec). A missing input is an error.

    python3 scripts/plots.py [--spec DIR] [--corner C ...] [--no-lock] [--no-acquire]
                             [--acquire-corner C]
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


DRAWN = "schematics with pll_pfdcp and pll_vco as their extracted layouts (capacitance only)"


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
    _, vco, _, _, _ = blocks.read_params((folder / "model_params.txt").read_text())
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


WINDOW = (75, 125)                # the loop bench's cycles of lock, after the release
RESPONSE_FIGURES = ["n", "band", "trim", "freq_error_pct", "first_pairing_ps", "locked",
                    "lock_spread_ps", "model_error_pct", "vlock_v"]


def response(corner, stem, what):
    """The loop bench's run at corner as a plot, docs/plots/{stem}_{corner}.png: the phase error
    (transistors and model) at each reference edge from the release through the phase step, the
    lock window in ps beneath it, and VCTRL; what: the title's first words."""
    folder, command = run_folder("loop", corner)
    data = np.genfromtxt(folder / "loop.csv", delimiter=",", names=True)
    need = ("k", "t_s", "phase_error_transistors_s", "phase_error_model_s", "vctrl_v")
    if data.dtype.names is None or any(n not in data.dtype.names for n in need) or data.size < 2:
        sys.exit(f"plots: {folder}/loop.csv lacks the columns {', '.join(need)}")
    f = figures(folder, RESPONSE_FIGURES)
    k, tr, model = data["k"], data["phase_error_transistors_s"], data["phase_error_model_s"]
    if k.max() < WINDOW[1] + 1:
        sys.exit(f"plots: {folder}/loop.csv ends before the phase step")
    ok = np.isfinite(model)
    fig, (ax, aw, av) = plt.subplots(3, 1, figsize=(6.4, 5.6), dpi=90, sharex=False,
                                     gridspec_kw={"height_ratios": [2, 1.3, 1]})
    ax.plot(k, tr * 1e9, ".-", ms=2, lw=0.8, label="transistors")
    ax.plot(k[ok], model[ok] * 1e9, "-", lw=0.8, label="model (release; step)")
    ax.axhline(0, color="0.6", lw=0.5)
    ax.axvspan(*WINDOW, color="0.9", lw=0, label=f"cycles {WINDOW[0]}..{WINDOW[1]} (lock)")
    ax.axvline(WINDOW[1] + 0.5, color="0.4", lw=0.6, ls="--", label="2 ns phase step")
    ax.set_ylabel("FB - REF, folded (ns)")
    ax.legend(fontsize=6, loc="upper right")
    win = (k > WINDOW[0]) & (k <= WINDOW[1])
    aw.plot(k[win], tr[win] * 1e12, ".-", ms=2, lw=0.8)
    aw.plot(k[win & ok], model[win & ok] * 1e12, "-", lw=0.8)
    mid = float(np.mean(tr[win]))
    aw.axhspan((mid - 10e-12) * 1e12, (mid + 10e-12) * 1e12, color="0.9", lw=0,
               label="20 ps band about the mean")
    aw.set_ylabel("FB - REF (ps)")
    aw.legend(fontsize=6, loc="upper right")
    av.plot(k, data["vctrl_v"], "-", lw=0.8, color="C2", label="VCTRL (transistors)")
    av.axhline(f["vlock_v"], color="0.5", lw=0.6, ls="--", label="lock voltage (tuning)")
    av.set_xlabel("reference cycles after the release of the preset")
    av.set_ylabel("VCTRL (V)")
    av.legend(fontsize=6, loc="upper right")
    state = "locked" if f["locked"] >= 1 else "not locked"
    ax.set_title(f"{what} at {corner}: N = {f['n']:.0f}, band {f['band']:.0f}, trim {f['trim']:.0f}, "
                 f"{f['freq_error_pct']:+.2f} % at the release\nfirst pairing "
                 f"{f['first_pairing_ps']:+.0f} ps; {state}, cycles {WINDOW[0]}..{WINDOW[1]} "
                 f"{f['lock_spread_ps']:.2f} ps wide (20 allowed)\nthe model's phase-step response "
                 f"within {f['model_error_pct']:.1f} % of the step", fontsize=7)
    fig.text(0.01, 0.01, wrapped(source_line("loop", corner, command), fig), fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(OUT / f"{stem}_{corner}.png")
    plt.close(fig)


def lock(corner="tt"):
    response(corner, "lock", "metxpll from the preset through a phase step")


def hardest(names):
    """The corner of names whose loop run has the largest spread over cycles 75 to 125 (the first
    of a tie, in the limits' order); a corner without a run is an error."""
    spread = {c: figures(run_folder("loop", c)[0], ["lock_spread_ps"])["lock_spread_ps"] for c in names}
    return max(names, key=lambda c: spread[c])


def acquire(corner):
    response(corner, "acquire", "metxpll acquisition from the preset")


def main(argv=None):
    global SPEC, OUT
    ap = argparse.ArgumentParser(description="the docs' plots from the last runs")
    ap.add_argument("--spec", help="a run's spec folder (holding model/CORNER, loop/tt) to use in "
                                   "place of build/signoff")
    ap.add_argument("--corner", nargs="+", help="tuning plots at these corners only (default: "
                                                "every corner of the locked limits)")
    ap.add_argument("--out", help="folder for the PNGs (default docs/plots)")
    ap.add_argument("--no-lock", action="store_true", help="no lock_tt.png (a run without the loop bench)")
    ap.add_argument("--no-acquire", action="store_true", help="no acquire_*.png")
    ap.add_argument("--acquire-corner", help="the acquisition plot at this corner (default: the "
                                             "hardest of every corner's loop run)")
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
        if args.acquire_corner and args.acquire_corner not in names:
            sys.exit(f"plots: {args.acquire_corner} is not a corner of {LIMITS}")
        acquire(args.acquire_corner or hardest(names))


if __name__ == "__main__":
    main()
