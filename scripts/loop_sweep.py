"""Write docs/loop-sweep.md from the runs of `make loop-sweep`.

usage: python3 scripts/loop_sweep.py SWEEP_FOLDER OUTPUT.md

SWEEP_FOLDER holds one folder a `signoff sim` call (loop_<corner>[_t<temp>], ring_<corner>_t<temp>),
each with the command beside it (<folder>.cmd) and the tool's output (<folder>.log). Every run of a
call is a folder spec/<bench>/<where>/ with the bench's output, command.log. A run is listed as
failed when its output lacks the bench's key figure (locked for loop, coverage_margin_pct for ring);
its last lines are quoted. Every result is listed, failures too; a call that left no run at all is
listed with the tail of its log.
"""

import datetime
import pathlib
import re
import sys

FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
KEY = {"loop": "locked", "ring": "coverage_margin_pct"}
LOOP_COLS = ["n", "band", "locked", "lock_spread_ps", "phase_error_ps", "settle_us", "spur_dbc",
             "duty_pct", "power_mw", "f_out_mhz", "vctrl_v", "vlock_v", "model_error_pct", "cpu_s"]
RING_COLS = ["coverage_margin_pct", "overlap_min_pct", "f_max_ghz", "f_min_ghz", "nonmonotonic_bands",
             "startup_max_ns"]


def figures(text):
    out = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if m:
            out[m.group(1)] = m.group(2)
    return out


def runs_of(call):
    """[(bench, where, figures, text)] of one signoff sim call's folder."""
    out = []
    for log in sorted(call.glob("spec/*/*/command.log")):
        text = log.read_text(errors="replace")
        out.append((log.parent.parent.name, log.parent.name, figures(text), text))
    return out


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    sweep, target = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    calls = sorted(p for p in sweep.iterdir() if p.is_dir()) if sweep.is_dir() else []
    if not calls:
        raise SystemExit(f"loop_sweep: no runs in {sweep}")
    lines = ["# Loop sweep", "",
             "The loop bench (benches/loop.py: every block transistors, schematic with junction areas "
             "and estimated wire loads) at every N from 16 to 22, at the three corners and at the "
             "other end of the temperature range for ss and ff, and the ring bench at those two "
             "points; written by scripts/loop_sweep.py from the runs of `make loop-sweep` "
             f"({datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC). Every run is "
             "listed, failures too.", ""]
    failed = total = 0
    for call in calls:
        cmd = call.with_suffix(".cmd")
        command = cmd.read_text().strip() if cmd.is_file() else "(command not recorded)"
        runs = runs_of(call)
        lines += [f"## {call.name}", "", f"Command: `{command}`", ""]
        if not runs:
            log = call.with_suffix(".log")
            tail = log.read_text(errors="replace").strip().splitlines()[-8:] if log.is_file() else []
            lines += ["No run was made. The tool's last lines:", "", "```"] + tail + ["```", ""]
            failed += 1
            total += 1
            continue
        bench = runs[0][0]
        cols = LOOP_COLS if bench == "loop" else RING_COLS
        lines += ["| where | status | " + " | ".join(cols) + " |",
                  "|---|---|" + "---|" * len(cols)]
        notes = []
        for b, where, figs, text in runs:
            total += 1
            ok = KEY.get(b, "") in figs
            if not ok:
                failed += 1
                notes.append((where, text.strip().splitlines()[-6:]))
            status = "ran" if ok else "FAILED"
            if b == "loop" and ok and figs.get("locked") != "1":
                status = "ran, not locked"
            lines.append(f"| {where} | {status} | " + " | ".join(figs.get(c, "") for c in cols) + " |")
        lines.append("")
        for where, tail in notes:
            lines += [f"{where} failed; its last lines:", "", "```"] + tail + ["```", ""]
    lines += [f"{total} runs, {failed} failed.", ""]
    target.write_text("\n".join(lines))
    print(f"loop_sweep: {total} runs, {failed} failed -> {target}")


if __name__ == "__main__":
    main(sys.argv)
