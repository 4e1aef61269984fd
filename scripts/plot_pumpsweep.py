"""Plots the pump's charge a cycle against offset from the pumpsweep bench (make pumpsweep).

For each corner named on the command line (default tt), from the run folder of `signoff sim
signoff/metxpll.toml pumpsweep --corner ...` (build/signoff/metxpll.sim.pumpsweep/spec/pumpsweep/
CORNER/, or the folder given with --runs):
  docs/plots/pump_charge_CORNER.png          near zero, -160..+160 ps (pumpsweep.csv)
  docs/plots/pump_charge_period_CORNER.png   over the whole period, -18..+18 ns
                                             (pumpsweep_period.csv: the model bench's table)
Each plot names that run and says whether its pll_pfdcp was the extracted layout or the schematic
(read from the run folder's cells.spice). A missing or garbled input is an error.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "docs" / "plots"


RUNS = ROOT / "build/signoff/metxpll.sim.pumpsweep/spec/pumpsweep"
PERIOD_NS = 20.0


def netlist_kind(corner):
    """'extracted layout' or 'schematic': what the run simulated as pll_pfdcp."""
    path = RUNS / corner / "cells.spice"
    if not path.is_file():
        sys.exit(f"plot_pumpsweep: no cells.spice in the run at corner {corner} ({path})")
    text = path.read_text()
    if ".subckt pll_pfdcp" not in text.lower():
        sys.exit(f"plot_pumpsweep: {path} holds no pll_pfdcp")
    head = text.lower().split(".subckt pll_pfdcp", 1)[0].splitlines()[-1:]
    return "extracted layout" if any("extracted" in line for line in head) else "schematic"


def read(corner, name="pumpsweep.csv", column="offset_ps"):
    path = RUNS / corner / name
    if not path.is_file():
        sys.exit(f"plot_pumpsweep: no pumpsweep run at corner {corner} ({path})")
    curves = {}
    with open(path) as fh:
        for row in csv.DictReader(fh):
            try:
                vc, d, q = float(row["vc_v"]), float(row[column]), float(row["charge_fc"])
            except (KeyError, TypeError, ValueError):
                sys.exit(f"plot_pumpsweep: garbled row in {path}: {row}")
            if row["corner"] != corner:
                sys.exit(f"plot_pumpsweep: {path} holds corner {row['corner']}, not {corner}")
            curves.setdefault(vc, []).append((d, q))
    if not curves or any(len(v) < 3 for v in curves.values()):
        sys.exit(f"plot_pumpsweep: {path} holds no whole sweep")
    return {vc: sorted(points) for vc, points in curves.items()}


def shown(path):
    """path relative to the project's root where it lies inside it."""
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def caption(fig, corner):
    fig.text(0.01, 0.005, f"pumpsweep bench, corner {corner}, {netlist_kind(corner)}; run: signoff sim "
             f"signoff/metxpll.toml pumpsweep --corner {corner}", fontsize=5.5)


def plot_period(corner):
    curves = read(corner, "pumpsweep_period.csv", "offset_ns")
    for vc, points in curves.items():
        if max(abs(p[0]) for p in points) < PERIOD_NS / 2:
            sys.exit(f"plot_pumpsweep: the period table at {vc:g} V spans less than half a period")
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for vc, points in sorted(curves.items()):
        ax.plot([p[0] for p in points], [p[1] for p in points], marker=".", ms=3, lw=1,
                label=f"VCTRL = {vc:g} V")
    ax.axhline(0, color="0.5", lw=0.6)
    ax.axvline(0, color="0.5", lw=0.6)
    ax.set_xlim(-PERIOD_NS, PERIOD_NS)
    ax.set_xlabel("phase error d = t_FB - t_REF (ns), the same every cycle", fontsize=9)
    ax.set_ylabel("net charge a cycle (fC)")
    ax.set_title(f"pll_pfdcp, charge a cycle over the period T = 20 ns, {corner} (FB a 1.0 ns pulse)",
                 fontsize=8)
    finish(fig, ax, corner, f"pump_charge_period_{corner}.png")


def finish(fig, ax, corner, name):
    """Grid, legend and caption, then the figure written as OUT/name and closed."""
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    caption(fig, corner)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    OUT.mkdir(parents=True, exist_ok=True)
    out = OUT / name
    fig.savefig(out)
    plt.close(fig)
    print(f"plot_pumpsweep: wrote {shown(out)}")


def plot(corner):
    curves = read(corner)
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for vc, points in sorted(curves.items()):
        ax.plot([p[0] for p in points], [p[1] for p in points], marker=".", ms=3, lw=1,
                label=f"VCTRL = {vc:g} V")
    ax.axhline(0, color="0.5", lw=0.6)
    ax.axvline(0, color="0.5", lw=0.6)
    ax.set_xlabel("offset d = t_FB - t_REF (ps)")
    ax.set_ylabel("net charge a cycle (fC)")
    ax.set_title(f"pll_pfdcp, charge against offset, {corner}", fontsize=9)
    finish(fig, ax, corner, f"pump_charge_{corner}.png")


if __name__ == "__main__":
    args = sys.argv[1:]
    if args[:1] == ["--runs"]:
        if len(args) < 2:
            sys.exit("plot_pumpsweep: --runs needs a folder")
        RUNS = pathlib.Path(args[1])
        args = args[2:]
    for corner in args or ["tt"]:
        plot(corner)
        plot_period(corner)
