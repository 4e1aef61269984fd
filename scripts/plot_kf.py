"""Kvco / f against VCTRL for every band, before (grey) and after (colour), from two ring bench runs.

    python3 scripts/plot_kf.py BEFORE AFTER [--corners tt,ss,ff,ss_cold,ff_hot]
                               [--before-label TEXT] [--after-label TEXT] [--out docs/plots]

BEFORE and AFTER are run folders of the ring bench (`signoff sim signoff/pll_vco.toml ring --corner
C --out DIR`, one folder a corner or one for several; "{corner}" in a folder's name stands for each
corner's; the corners are pll_vco.limits.toml's, whose ss and ff are not metxpll's): each corner's
kf.csv is read from DIR/spec/ring/CORNER/kf.csv, or from DIR/CORNER/kf.csv, or from DIR/kf.csv
when DIR holds a single corner's files. kf.csv is the ring bench's fine grid (code, vc, f_hz,
kf_pct_per_v: Kvco / f at 0.05 V steps, pll_vco's schematic with the divider's front as its
load). Writes docs/plots/kvco_f_CORNER.png (900 x 600) for each corner; the title names both runs
and the corner. A missing or garbled file is an error (exit 1).
"""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")   # signoff/pll_vco.limits.toml's (the ring bench's)


def kf_file(folder, corner):
    folder = pathlib.Path(str(folder).replace("{corner}", corner))
    for path in (folder / "spec" / "ring" / corner / "kf.csv", folder / corner / "kf.csv",
                 folder / "kf.csv"):
        if path.is_file():
            return path
    raise ValueError(f"no kf.csv for corner {corner} under {folder}")


def read_kf(path):
    """{code: (vc array, kf array)} from a ring bench kf.csv; a missing column, a garbled value or
    a band with fewer than two points raises ValueError."""
    bands = {}
    with open(path, newline="") as fh:
        rows = csv.DictReader(fh)
        need = {"code", "vc", "f_hz", "kf_pct_per_v"}
        if not rows.fieldnames or not need <= set(rows.fieldnames):
            raise ValueError(f"{path}: expected the columns {sorted(need)}, got {rows.fieldnames}")
        for row in rows:
            try:
                code, vc, kf = int(row["code"]), float(row["vc"]), float(row["kf_pct_per_v"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: garbled row {row}") from None
            if not (np.isfinite(vc) and np.isfinite(kf)):
                raise ValueError(f"{path}: non-finite value in {row}")
            bands.setdefault(code, []).append((vc, kf))
    if not bands:
        raise ValueError(f"{path}: no rows")
    out = {}
    for code, pts in bands.items():
        pts.sort()
        if len(pts) < 2:
            raise ValueError(f"{path}: band {code} has {len(pts)} point")
        out[code] = (np.array([p[0] for p in pts]), np.array([p[1] for p in pts]))
    return out


def spread(bands):
    """(largest in-band max/min, corner max/min, least value) of {code: (vc, kf)}."""
    lo = min(float(k.min()) for _, k in bands.values())
    hi = max(float(k.max()) for _, k in bands.values())
    inband = max(float(k.max() / k.min()) for _, k in bands.values())
    return inband, hi / lo, lo


def plot(corner, before, after, before_label, after_label, out):
    fig, ax = plt.subplots(figsize=(9, 6), dpi=100)
    for code, (v, k) in sorted(before.items()):
        ax.plot(v, k, color="0.7", lw=0.8, label="before" if code == min(before) else None)
    cmap = plt.get_cmap("viridis")
    for code, (v, k) in sorted(after.items()):
        ax.plot(v, k, color=cmap(code / 31.0), lw=1.0,
                label=f"after, band {code}" if code in (min(after), max(after)) else None)
    sb, sa = spread(before), spread(after)
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("Kvco / f (%/V)")
    ax.set_xlim(0.3, 1.5)
    ax.set_ylim(0, max(max(float(k.max()) for _, k in before.values()),
                       max(float(k.max()) for _, k in after.values())) * 1.1)
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper right", fontsize=8)
    ax.set_title(f"pll_vco Kvco / f at {corner}, every band, 0.05 V steps (ring bench, schematic)\n"
                 f"grey: {before_label} (in-band spread {sb[0]:.2f}x, corner {sb[1]:.2f}x)\n"
                 f"colour: {after_label} (in-band spread {sa[0]:.2f}x, corner {sa[1]:.2f}x)",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("before")
    ap.add_argument("after")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--before-label", default=None, help='caption of the grey curves ("{corner}" allowed)')
    ap.add_argument("--after-label", default=None, help='caption of the coloured curves ("{corner}" allowed)')
    ap.add_argument("--out", default=str(ROOT / "docs" / "plots"))
    a = ap.parse_args(argv)
    out = pathlib.Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in a.corners.split(","):
        label = f"`signoff sim signoff/metxpll.toml ring --corner {corner}`"
        plot(corner, read_kf(kf_file(a.before, corner)), read_kf(kf_file(a.after, corner)),
             (a.before_label or f"{label}, earlier cell").replace("{corner}", corner),
             (a.after_label or f"{label}, this cell").replace("{corner}", corner),
             out / f"kvco_f_{corner}.png")
        print(f"plot_kf: wrote {out / f'kvco_f_{corner}.png'}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"plot_kf: {error}", file=sys.stderr)
        sys.exit(1)
