"""Write docs/loop-sweep.md from the runs of `make loop-sweep`.

usage: python3 scripts/loop_sweep.py SWEEP_FOLDER OUTPUT.md [RERUN_FOLDER]

RERUN_FOLDER, laid out as SWEEP_FOLDER, holds runs made again after the sweep (for example after a
fix of a measurement): they are listed in a section of their own after the sweep's, which stays as
it ran; RERUN_WHY (environment) says why and on what.

SWEEP_FOLDER holds one folder a `signoff sim` call of the loop bench at one corner, loop_<corner>
(every N from 16 to 22: the whole transistor loop from the preset in the band the logic's search
finds, released in phase, locked over reference cycles 75 to 125, then a 2 ns reference phase step
and 50 cycles of its response; the model from the release and from the step), each with the command
beside it (<folder>.cmd) and the tool's output (<folder>.log). The corners are the locked limits'
[[corner]] list (signoff/metxpll.limits.toml: tt, ss_rc_low, ff_rc_high, ss_cold, ff_hot), in its
order; a folder of a corner the list does not name is an error. Every run of a call is a folder
spec/loop/<where>/ with the bench's output, command.log. A run is listed as failed when its output
lacks the bench's key figure (locked); its last lines are quoted. A run that ran and did not lock
(locked = 0), or whose model from the release did not (model_locked = 0), says so; one whose
transistor run gave its figures and whose model runs then failed (no model_error_pct or no
model_locked) is listed with those figures, its last lines quoted, and counted as failed. SWEEP_RUN,
when set, names the checkout the runs came from (quoted into the page). Every result is listed,
failures too; a corner whose call left no run at all, or that has no call, is listed (with the tail
of its log, if any) and counted as failed.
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
MODEL_KEYS = ("model_error_pct", "model_locked")
BENCH = "loop"
COLS = ["n", "band", "trim", "freq_error_pct", "vpre_v", "vlock_v", "vctrl_min_v",
        "first_pairing_ps", "locked", "lock_spread_ps",
        "lock_time_us", "cycle_slips", "spur_dbc", "duty_pct", "power_mw", "model_error_pct",
        "model_locked", "model_lock_time_us", "model_cycle_slips", "step_retries", "cpu_s"]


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
    for log in sorted(call.glob(f"spec/{BENCH}/*/command.log")):
        text = log.read_text(errors="replace")
        out.append((log.parent.name, figures(text), text))
    return out


def report(sweep, names, called_only=False):
    """The page's lines and (runs, failed) for the calls under sweep, one a corner of names (with
    called_only, the corners that have no call there are left out, as in a folder of reruns)."""
    calls = {p.name: p for p in sweep.iterdir() if p.is_dir()} if sweep.is_dir() else {}
    if not calls:
        raise SystemExit(f"loop_sweep: no runs in {sweep}")
    known = {f"{BENCH}_{c}" for c, _ in names}
    stray = sorted(set(calls) - known)
    if stray:
        raise SystemExit(f"loop_sweep: {sweep} holds {', '.join(stray)}, which name no corner of "
                         f"the limits ({', '.join(c for c, _ in names)})")
    lines = []
    failed = total = locked = unlocked = 0
    for corner, what in names:
        name = f"{BENCH}_{corner}"
        if called_only and name not in calls:
            continue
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
        lines += ["| where | status | " + " | ".join(COLS) + " |",
                  "|---|---|" + "---|" * len(COLS)]
        notes = []
        for where, figs, text in runs:
            total += 1
            if KEY not in figs:
                failed += 1
                notes.append((where, "failed", text.strip().splitlines()[-6:]))
                status = "FAILED"
            else:
                words = []
                if figs[KEY] == "1":
                    locked += 1
                else:
                    words.append("not locked")
                    unlocked += 1
                if any(k not in figs for k in MODEL_KEYS):
                    # the lock's figures printed, the run stopped before the model's (the output's
                    # measures or the model runs, which come after them): its last lines say which
                    failed += 1
                    words.append("FAILED after the lock figures")
                    notes.append((where, "failed after its lock figures", text.strip().splitlines()[-6:]))
                elif figs["model_locked"] != "1":
                    words.append("model not locked")
                status = "ran" + "".join(f", {w}" for w in words)
            lines.append(f"| {where} | {status} | " + " | ".join(figs.get(c, "") for c in COLS) + " |")
        lines.append("")
        for where, how, tail in notes:
            lines += [f"{where} {how}; its last lines:", "", "```"] + tail + ["```", ""]
    return lines, total, failed, locked, unlocked


def main(argv, limits_path=LIMITS):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    sweep, target = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    names = corners(limits_path)
    body, total, failed, locked, unlocked = report(sweep, names)
    rerun = []
    if len(argv) == 4:
        again, n_r, f_r, l_r, u_r = report(pathlib.Path(argv[3]), names, called_only=True)
        rerun = ["# Reruns", "",
                 "Runs made again after the sweep" + (f": {os.environ['RERUN_WHY']}" if
                                                      os.environ.get("RERUN_WHY") else "")
                 + ". The sweep's own runs above stay as they ran.", ""] + [l.replace("## ", "## rerun: ", 1)
                                                         if l.startswith("## ") else l for l in again]
        rerun += [f"{n_r} reruns: {l_r} locked, {u_r} not locked, {f_r} failed.", ""]
    lines = ["# Loop sweep", "",
             "The loop bench (benches/loop.py: the whole loop on transistors, pll_pfdcp and pll_vco "
             "as the extractions of their layouts and the other blocks as schematics with junction "
             "areas and estimated wire loads, from its preset control voltage in the band that the logic's "
             "search finds at VPRE (the nearer of the two bands around the target), the divider "
             "held for two reference cycles and released in phase on a reference edge with the "
             "rule's trim, the reference at its own phase; locked over reference cycles 75 to 125 "
             "after the release, then a 2 ns reference phase step and 50 cycles of its response; the "
             "model from the release and from the step) at every N from 16 to 22, at each corner of "
             f"the sign-off ({', '.join(c for c, _ in names)}); written by scripts/loop_sweep.py from "
             "the runs of `make loop-sweep` "
             f"({datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC). Every run is "
             "listed, failures too. freq_error_pct: the oscillator's error at VPRE in the band found; "
             "vpre_v, vlock_v, vctrl_min_v: the preset, the lock voltage of that band at that N (the "
             "search deck's tuning points) and VCTRL's least over the run; "
             "first_pairing_ps: the first FB edge after the release against the reference edge next "
             "to it (FB after REF positive); locked: 1 when the phase error stays within a 20 ps band "
             "over cycles 75 to 125 (lock_spread_ps its max - min); lock_time_us: from the release to "
             "the last cycle outside that band's mean +- 10 ps; cycle_slips: the cycles the feedback "
             "gained or lost; spur_dbc, duty_pct, power_mw: over cycles 75 to 125; model_error_pct: "
             "the largest difference of the model's response to the phase step from the "
             "transistors', % of the step; model_locked, model_lock_time_us, model_cycle_slips: the "
             "model from the release; cpu_s: the run's CPU seconds."
             + (f" Runs of: {os.environ['SWEEP_RUN']}." if os.environ.get("SWEEP_RUN") else ""), ""] + body
    lines += [f"{total} runs: {locked} locked, {unlocked} not locked, {failed} failed (a run whose "
              "transistor loop ran and that failed after its lock figures counts as failed and as locked or "
              "not).", ""] + rerun
    target.write_text("\n".join(lines))
    print(f"loop_sweep: {total} runs, {unlocked} not locked, {failed} failed -> {target}")


if __name__ == "__main__":
    main(sys.argv)
