"""docs/plots/phase_noise_tt.png from a jitter budget run's CSV (budget/jitter.py, phase_noise.csv).

    python3 budget/plot_phase_noise.py [CSV] [--corner tt] [--run "how the CSV was made"]

Without CSV it takes the first that exists of: the model bench's run folder of `signoff run`
(build/signoff/metxpll/spec/model/CORNER), of `signoff sim ... model`, and of `signoff sim ...
budget` (build/signoff/metxpll.sim.budget/spec/budget/CORNER). The caption names the CSV, the run
that made it (--run, or the command that belongs to the folder it was found in), that the circuit
is the schematic, and that the figure is an estimate, not a noise simulation. A missing or garbled
CSV is an error (exit 1).
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "budget"))

import jitter  # noqa: E402


def find_csv(corner):
    for folder, command in (
            (ROOT / "build/signoff/metxpll/spec/model" / corner,
             "signoff run signoff/metxpll.toml (model bench)"),
            (ROOT / "build/signoff/metxpll.sim.model/spec/model" / corner,
             f"signoff sim signoff/metxpll.toml model --corner {corner}"),
            (ROOT / "build/signoff/metxpll.sim.budget/spec/budget" / corner,
             f"signoff sim signoff/metxpll.toml budget --corner {corner}")):
        if (folder / "phase_noise.csv").is_file():
            return folder / "phase_noise.csv", command
    raise FileNotFoundError(f"no phase_noise.csv of a {corner} run under build/signoff")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("csv", nargs="?")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--run", default=None)
    args = ap.parse_args(argv)
    if args.csv:
        path, command = pathlib.Path(args.csv), args.run or "unnamed run"
    else:
        path, command = find_csv(args.corner)
        command = args.run or command
    try:
        shown = path.resolve().relative_to(ROOT)
    except ValueError:
        shown = path
    out = ROOT / "docs" / "plots" / f"phase_noise_{args.corner}.png"
    caption = (f"Estimate, not a noise simulation (ISF from charge kicks, .noise at frozen "
               f"phases, linear loop), schematic, corner {args.corner}; {shown}; run: {command}")
    jitter.plot_phase_noise(path, out, caption)
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        sys.exit(1)
