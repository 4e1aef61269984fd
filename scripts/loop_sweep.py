"""Write docs/loop-sweep.md from the runs of `make loop-sweep`.

usage: python3 scripts/loop_sweep.py SWEEP_FOLDER OUTPUT.md

SWEEP_FOLDER holds one folder a `signoff sim` call of the loop bench at one corner, loop_<corner>
(every N from 16 to 22), each with the command beside it (<folder>.cmd) and the tool's output
(<folder>.log). The corners are the locked limits' [[corner]] list (signoff/metxpll.limits.toml:
tt, ss, ff, ss_cold, ff_hot), in its order; a folder of a corner the list does not name is an error.
Every run of a call is a folder spec/loop/<where>/ with the bench's output, command.log. A run is
listed as failed when its output lacks the bench's key figure (locked); its last lines are quoted.
SWEEP_RUN, when set, names the checkout the runs came from (quoted into the page). Every result
is listed, failures too; a corner whose call left no run at all, or that has no call,
is listed (with the tail of its log, if any) and counted as failed.
"""

import datetime
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "metxpll.limits.toml"
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
KEY = "locked"
LOOP_COLS = ["n", "band", "locked", "lock_spread_ps", "phase_error_ps", "settle_us", "spur_dbc",
             "duty_pct", "power_mw", "f_out_mhz", "vctrl_v", "vlock_v", "model_error_pct", "cpu_s"]


def corners(limits_path=LIMITS):
    """[(name, 'ss devices, 1.71 V, -40 C')] of the limits' [[corner]] list, in its order."""
    data = tomllib.loads(pathlib.Path(limits_path).read_text())
    out = [(c["name"], f"{c['process']} devices, {float(c['vdd']):g} V, {float(c['temp']):g} C")
           for c in data.get("corner", [])]
    if not out:
        raise SystemExit(f"loop_sweep: {limits_path} names no [[corner]]")
    return out


def figures(text):
    out = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if m:
            out[m.group(1)] = m.group(2)
    return out


def runs_of(call):
    """[(where, figures, text)] of one signoff sim call's folder."""
    out = []
    for log in sorted(call.glob("spec/loop/*/command.log")):
        text = log.read_text(errors="replace")
        out.append((log.parent.name, figures(text), text))
    return out


def report(sweep, names):
    """The page's lines and (runs, failed) for the calls under sweep, one a corner of names."""
    calls = {p.name: p for p in sweep.iterdir() if p.is_dir()} if sweep.is_dir() else {}
    if not calls:
        raise SystemExit(f"loop_sweep: no runs in {sweep}")
    known = {f"loop_{c}" for c, _ in names}
    stray = sorted(set(calls) - known)
    if stray:
        raise SystemExit(f"loop_sweep: {sweep} holds {', '.join(stray)}, which name no corner of "
                         f"the limits ({', '.join(c for c, _ in names)})")
    lines = []
    failed = total = 0
    for corner, what in names:
        name = f"loop_{corner}"
        call = calls.get(name, sweep / name)
        cmd = call.with_suffix(".cmd")
        command = cmd.read_text().strip() if cmd.is_file() else "(command not recorded)"
        runs = runs_of(call) if call.is_dir() else []
        lines += [f"## {corner} ({what})", "", f"Command: `{command}`", ""]
        if not runs:
            log = call.with_suffix(".log")
            tail = log.read_text(errors="replace").strip().splitlines()[-8:] if log.is_file() else []
            if call.is_dir():
                lines += ["No run was made. The tool's last lines:", "", "```"] + tail + ["```", ""]
            else:
                lines += ["Not run: the sweep folder holds no call at this corner.", ""]
            failed += 1
            total += 1
            continue
        lines += ["| where | status | " + " | ".join(LOOP_COLS) + " |",
                  "|---|---|" + "---|" * len(LOOP_COLS)]
        notes = []
        for where, figs, text in runs:
            total += 1
            ok = KEY in figs
            if not ok:
                failed += 1
                notes.append((where, text.strip().splitlines()[-6:]))
            status = "ran" if ok else "FAILED"
            if ok and figs.get("locked") != "1":
                status = "ran, not locked"
            lines.append(f"| {where} | {status} | " + " | ".join(figs.get(c, "") for c in LOOP_COLS) + " |")
        lines.append("")
        for where, tail in notes:
            lines += [f"{where} failed; its last lines:", "", "```"] + tail + ["```", ""]
    return lines, total, failed


def main(argv, limits_path=LIMITS):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    sweep, target = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    names = corners(limits_path)
    body, total, failed = report(sweep, names)
    lines = ["# Loop sweep", "",
             "The loop bench (benches/loop.py: every block transistors, pll_pfdcp as its extracted "
             "layout and the rest schematic, with junction areas and estimated wire loads) at every N "
             f"from 16 to 22, at each corner of the sign-off ({', '.join(c for c, _ in names)}); "
             "written by scripts/loop_sweep.py from the runs of `make loop-sweep` "
             f"({datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC). Every run is "
             "listed, failures too." + (f" Runs of: {os.environ['SWEEP_RUN']}." if os.environ.get("SWEEP_RUN")
                                        else ""), ""] + body
    lines += [f"{total} runs, {failed} failed.", ""]
    target.write_text("\n".join(lines))
    print(f"loop_sweep: {total} runs, {failed} failed -> {target}")


if __name__ == "__main__":
    main(sys.argv)
