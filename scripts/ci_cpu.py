"""Where a sign-off's CPU went, in CPU-minutes and in L.

    python3 scripts/ci_cpu.py [--build build/signoff] [--cpu-s S --wall-s S]

L is the loop bench's tt run's cpu_s in the same sign-off run (build/signoff/metxpll/spec/loop/
tt/command.log): the machines that run CI differ by up to 2.8 times in speed from one session to
the next, so the run's budget is stated in L (the whole run within 17 L of CPU and 2.6 L of wall,
no bench run over 1.2 L).

Reads every bench run's printed `cpu_s = number` line in the configurations' run folders
(build/signoff/CONFIG/spec/BENCH/POINT/command.log for the rows, and the same under
build/signoff/CONFIG/faults/FAULT/... for the planted faults' reruns), and prints, for each
configuration, stage (spec or the fault's name) and bench: the runs, their CPU in CPU-minutes and
in L, and the longest run in L; then the whole run's CPU and wall (from --cpu-s and --wall-s, what
.ci/run measured with bash's `times` and the clock) in L, against the budget. A bench that prints
no cpu_s (the logic bench, pfdcp) is listed with its runs counted and no CPU: its time is in the
whole run's figure only.

Exits 1 when there is no loop bench tt run with a cpu_s (L is then unknown), on a command.log
whose cpu_s line does not parse, or when --cpu-s or --wall-s is not a positive number.
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUDGET_CPU_L = 17.0     # the whole run's CPU, in L
BUDGET_WALL_L = 2.6     # the whole run's wall, in L
BUDGET_RUN_L = 1.2      # any one bench run's CPU, in L
CPU_LINE = re.compile(r"^cpu_s = (\S+)$")


def run_cpu(log):
    """The last `cpu_s = X` of one command.log (a float), None when it prints none. ValueError
    on a cpu_s line whose value does not parse or is negative."""
    value = None
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        m = CPU_LINE.match(line.strip())
        if m:
            try:
                value = float(m.group(1))
            except ValueError:
                raise ValueError(f"{log}: unparsed cpu_s line {line.strip()!r}") from None
            if not value >= 0:
                raise ValueError(f"{log}: cpu_s {value} is not a CPU time")
    return value


def classify(rel):
    """(stage, bench, point) of a command.log's path relative to its configuration's folder:
    spec/BENCH/POINT/command.log -> ('spec', BENCH, POINT); faults/FAULT/.../spec/BENCH/POINT/
    command.log -> (FAULT, BENCH, POINT). None for any other path."""
    parts = pathlib.PurePath(rel).parts
    if len(parts) < 4 or parts[-1] != "command.log" or "spec" not in parts[:-3]:
        return None
    i = len(parts) - 1 - parts[::-1].index("spec")
    if i != len(parts) - 4:
        return None
    if i == 0:
        return ("spec", parts[1], parts[2])
    if parts[0] == "faults" and i >= 2:
        return (parts[1], parts[i + 1], parts[i + 2])
    return None


def collect(build):
    """{(config, stage, bench): [(point, cpu_s or None)]} over build's configuration folders."""
    out = {}
    for cfg in sorted(p for p in pathlib.Path(build).iterdir() if p.is_dir()):
        for log in sorted(cfg.rglob("command.log")):
            key = classify(log.relative_to(cfg))
            if key is None:
                continue
            stage, bench, point = key
            out.setdefault((cfg.name, stage, bench), []).append((point, run_cpu(log)))
    return out


def loop_l(runs):
    """L: the cpu_s of metxpll's loop bench tt run (spec stage). ValueError when there is none."""
    for point, cpu in runs.get(("metxpll", "spec", "loop"), []):
        if point == "tt" and cpu is not None and cpu > 0:
            return cpu
    raise ValueError("no loop bench tt run with a cpu_s in metxpll's spec stage: L is unknown")


def report(runs, cpu_s=None, wall_s=None, out=sys.stdout):
    """Print the table and the budget; returns L."""
    ell = loop_l(runs)
    print(f"L (the loop bench's tt run's cpu_s in this run) = {ell:.1f} s", file=out)
    print("config / stage / bench: runs, CPU-minutes, CPU in L, longest run in L", file=out)
    over = []
    total_l = 0.0
    for (cfg, stage, bench), pts in sorted(runs.items()):
        cpus = [c for _, c in pts if c is not None]
        if cpus:
            s = sum(cpus)
            total_l += s / ell
            longest = max(cpus) / ell
            if longest > BUDGET_RUN_L:
                worst = max((c, p) for p, c in pts if c is not None)[1]
                over.append(f"{cfg}/{stage}/{bench} at {worst}: {longest:.2f} L")
            print(f"  {cfg} / {stage} / {bench}: {len(pts)} runs, {s / 60:.1f} CPU-min, "
                  f"{s / ell:.2f} L, longest {longest:.2f} L", file=out)
        else:
            print(f"  {cfg} / {stage} / {bench}: {len(pts)} runs, no cpu_s printed", file=out)
    print(f"benches that print cpu_s: {total_l:.2f} L in all", file=out)
    if cpu_s is not None and wall_s is not None:
        print(f"whole run: {cpu_s / ell:.2f} L of CPU (budget {BUDGET_CPU_L:g} L), "
              f"{wall_s / ell:.2f} L of wall (budget {BUDGET_WALL_L:g} L)", file=out)
        if cpu_s / ell > BUDGET_CPU_L:
            over.append(f"CPU {cpu_s / ell:.2f} L")
        if wall_s / ell > BUDGET_WALL_L:
            over.append(f"wall {wall_s / ell:.2f} L")
    print(f"over the budget: {'; '.join(over) if over else 'nothing'}", file=out)
    return ell


def positive(text):
    v = float(text)
    if not v > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return v


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default=str(ROOT / "build" / "signoff"))
    ap.add_argument("--cpu-s", type=positive)
    ap.add_argument("--wall-s", type=positive)
    a = ap.parse_args(argv)
    try:
        if not pathlib.Path(a.build).is_dir():
            raise ValueError(f"{a.build}: no sign-off run folders")
        report(collect(a.build), a.cpu_s, a.wall_s)
    except (OSError, ValueError) as exc:
        print(f"ci_cpu: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
