"""Plots of the fractional-N and spread-spectrum modes from model bench runs (benches/model.py).

From the run folders of `signoff sim signoff/metxpll.toml model --corner C --out DIR` (DIR/C, or
the folders given), each holding the bench's command.log (its printed figures), model_params.txt,
the fractional runs' spectra (frac_TAG_spectrum.csv), the spread-spectrum profiles (ssc_TAG.csv)
and the budget's phase_noise.csv:
  docs/plots/ssc_profile_tt.png       the output frequency over successive 1 us windows against
                                      time at N.F = 16.0 with the spread spectrum on (tt)
  docs/plots/frac_phase_noise_tt.png  the fractional mode's phase noise by source at tt: each
                                      word's quantization and nonlinearity from the model's
                                      noiseless run (its phase error's spectrum), and the random
                                      part from the budget (an estimate, at the integer worst N of
                                      that run's budget)
  docs/plots/frac_pump_charge.png     the pump's charge a cycle against the offset over the range
                                      the detector sees in the fractional mode (+-2.5 ns), at tt,
                                      ss_cold and ff_hot (the run's cp_q tables at 0.9 V), with the
                                      detector's offsets in lock (DREF - FB over every word's
                                      record, the cancellation on) marked
Usage: python3 scripts/plot_frac.py --tt DIR [--ss_cold DIR] [--ff_hot DIR] [--label TEXT] (the pump
plot needs all three; TEXT, the runs' command and commit, goes into every title). A missing or garbled input is an error (exit non-zero), never an empty plot.
"""

import argparse
import csv
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
OUT = ROOT / "docs" / "plots"

import blocks  # noqa: E402

WORD_LABELS = {"n20f1": "20 + 2^-16", "n20f16384": "20.25", "n20f32768": "20.5",
               "n21f58982": "21.9", "ssc16": "16.0, spread", "ssc22": "22.0, spread"}
LABEL = [""]                    # the runs the plots are of (--label), in every title
PUMP_VC = 0.9
PUMP_SPAN_NS = 2.5
RUN_US = 206.0                  # a fractional run's length (benches/model.py FRAC_CYCLES): a word
                                # whose lock time is given as it has no lock point


def figures(folder):
    """{name: [values]} of the 'name = number' lines of the run's command.log."""
    path = pathlib.Path(folder) / "command.log"
    if not path.is_file():
        raise ValueError(f"no command.log in {folder}")
    out = {}
    for line in path.read_text().splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if m:
            try:
                out.setdefault(m.group(1), []).append(float(m.group(2)))
            except ValueError:
                raise ValueError(f"{path}: garbled figure line {line!r}") from None
    if not out:
        raise ValueError(f"{path} holds no figure")
    return out


def read_csv(path, cols):
    """The columns cols of a CSV with '#' comment lines first, as float arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"missing {path}")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    rows = list(csv.DictReader(lines))
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two rows")
    try:
        data = {c: np.array([float(r[c]) for r in rows]) for c in cols}
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: garbled rows (columns {cols} expected)") from None
    for c, v in data.items():
        if not np.all(np.isfinite(v)):
            raise ValueError(f"{path}: {c} not finite")
    return data


def plot_ssc(folder, out):
    d = read_csv(pathlib.Path(folder) / "ssc_ssc16.csv", ("t_us", "ppm"))
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.plot(d["t_us"], d["ppm"], ".-", ms=2, lw=0.8)
    for y, style in ((-5000, ":"), (-4000, ":"), (-250, "--"), (100, "--")):
        ax.axhline(y, color="grey", ls=style, lw=0.8)
    ax.set_xlabel("time from the lock point (us)")
    ax.set_ylabel("1 us mean vs 800 MHz (ppm)")
    ax.set_title("Spread spectrum at N.F = 16.0, tt (model around the real logic)\n" + LABEL[0],
                 fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def smooth_db(f, l_db, per_decade=40):
    """Log-spaced means of L (in power) so that a spectrum of 4096 bins reads as a curve."""
    edges = np.geomspace(f[0], f[-1], int(per_decade * math.log10(f[-1] / f[0])) + 2)
    fx, lx = [], []
    p = 10 ** (l_db / 10)
    for a, b in zip(edges[:-1], edges[1:]):
        sel = (f >= a) & (f < b)
        if np.any(sel):
            fx.append(math.sqrt(a * b))
            lx.append(10 * math.log10(np.mean(p[sel])))
    return np.array(fx), np.array(lx)


def plot_noise(folder, out):
    folder = pathlib.Path(folder)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for tag, label in WORD_LABELS.items():
        d = read_csv(folder / f"frac_{tag}_spectrum.csv", ("f_hz", "l_dbc_hz"))
        sel = (d["f_hz"] >= 1e4) & (d["f_hz"] <= 25e6)
        fx, lx = smooth_db(d["f_hz"][sel], d["l_dbc_hz"][sel])
        ax.semilogx(fx, lx, lw=0.9, label=f"model, quantization: {label}")
    pn = pathlib.Path(folder) / "phase_noise.csv"
    if not pn.is_file():
        raise ValueError(f"missing {pn}")
    lines = [ln for ln in pn.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    rows = [r for r in csv.reader(lines) if r and r[0] != "jitter_ps"]   # the last: each source's ps
    head = rows[0]
    try:
        fi, ti = head.index("f_hz"), head.index("total")
        f = np.array([float(r[fi]) for r in rows[1:]])
        tot = np.array([float(r[ti]) for r in rows[1:]])
    except (ValueError, IndexError):
        raise ValueError(f"{pn}: garbled (f_hz and total columns expected)") from None
    sel = (f >= 1e4) & (f <= 25e6)
    ax.semilogx(f[sel], tot[sel], "k--", lw=1.2, label="budget, random (an estimate)")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_ylim(-170, -60)
    ax.set_title("Fractional-N phase noise by source, tt (model bench)\n" + LABEL[0], fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def detector_range(figs):
    """({"all", "locked"}, {"all", "locked"}): the least and greatest DREF - FB (ps) over every
    word's record, and over the words with a lock point (lock time under the run's length; None
    where none has one)."""
    lo, hi, lo_l, hi_l = [], [], [], []
    for tag in WORD_LABELS:
        try:
            a, b = figs[f"frac_d_min_ps_{tag}"][0], figs[f"frac_d_max_ps_{tag}"][0]
            t = figs[f"frac_lock_time_us_{tag}"][0]
        except KeyError:
            raise ValueError(f"no frac_d_min_ps / frac_d_max_ps / frac_lock_time_us of {tag}") from None
        lo.append(a)
        hi.append(b)
        if t < RUN_US - 1e-6:
            lo_l.append(a)
            hi_l.append(b)
    return ({"all": min(lo), "locked": min(lo_l) if lo_l else None},
            {"all": max(hi), "locked": max(hi_l) if hi_l else None})


def plot_pump(folders, out):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, folder in folders.items():
        folder = pathlib.Path(folder)
        pfile = folder / "model_params.txt"
        if not pfile.is_file():
            raise ValueError(f"missing {pfile}")
        cp = blocks.read_params(pfile.read_text())[2]
        if PUMP_VC not in cp:
            raise ValueError(f"{pfile}: no cp_q table at {PUMP_VC} V")
        d, q = cp[PUMP_VC]
        sel = np.abs(d) <= PUMP_SPAN_NS * 1e-9 + 1e-15
        line, = ax.plot(d[sel] * 1e9, q[sel] * 1e15, ".-", ms=3, lw=0.9,
                        label=f"{corner} ({PUMP_VC:g} V)")
        lo, hi = detector_range(figures(folder))
        # the pump's offset is t_FB - t_REF, the detector's DREF - FB: the other sign
        ax.axvspan(-hi["all"] / 1e3, -lo["all"] / 1e3, color=line.get_color(), alpha=0.12)
        if hi["locked"] is not None:
            ax.axvspan(-hi["locked"] / 1e3, -lo["locked"] / 1e3, color=line.get_color(), alpha=0.3)
    ax.set_xlabel("offset t_FB - t_REF (ns)")
    ax.set_ylabel("charge a cycle (fC)")
    ax.set_title("Pump charge over the fractional mode's range; shaded: the detector's offsets, DTC on\n"
                 "(dark: the words with a lock point, light: every word's record) " + LABEL[0],
                 fontsize=7)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tt", required=True)
    ap.add_argument("--ss_cold")
    ap.add_argument("--ff_hot")
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--label", default="", help="the runs, named in every title")
    a = ap.parse_args(argv)
    LABEL[0] = a.label
    out = pathlib.Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_ssc(a.tt, out / "ssc_profile_tt.png")
        plot_noise(a.tt, out / "frac_phase_noise_tt.png")
        if a.ss_cold and a.ff_hot:
            plot_pump({"tt": a.tt, "ss_cold": a.ss_cold, "ff_hot": a.ff_hot},
                      out / "frac_pump_charge.png")
        else:
            print("plot_frac: the pump plot needs --ss_cold and --ff_hot: not drawn",
                  file=sys.stderr)
    except ValueError as error:
        sys.exit(f"plot_frac: {error}")


if __name__ == "__main__":
    main()
