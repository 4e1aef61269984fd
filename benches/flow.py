"""flow bench: pll_ctrl through the OpenROAD flow on sky130hd, from its SystemVerilog, and the
figures of the routed layout.

Runs flow/run.sh (the stock OpenROAD-flow-scripts with flow/config.mk and flow/pll_ctrl.sdc,
then flow/sta.tcl at the slow and at the fast corner, one corner a session) on one core
(NUM_CORES = 1), in $SIGNOFF_DIR/flow under signoff, else in build/flow. Every run starts from
the RTL: nothing is reused. Then it reads the reports that run wrote:

  reports/.../7_sta_slow.rpt, 7_sta_fast.rpt   worst setup and hold slack, 5 % derate (sta.tcl)
  reports/.../5_route_drc.rpt                  the detailed router's DRC report
  reports/.../drt_antennas.log                 the antenna checker's report on the routed nets
  logs/.../5_2_route.log                       the router's last violation count and the
                                               antenna checker's counts, which the reports
                                               must agree with

Prints ("name = number"; sky130hd Liberty corners, not transistor corners):
  setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
  setup_slack_ns, hold_slack_ns    the worse of the two corners
  route_violations                 detailed-route DRC violations
  antenna_violations               nets that break an antenna rule
  cells, cell_area_um2, core_area_um2   logic cells (no taps or fill), their area, the core
  cpu_s, wall_s                    CPU time of everything the flow ran, and its wall time
Exits non-zero when the flow fails, when a report is missing, stale, garbled or
disagrees with its log, when the timing has unconstrained parts (check_setup) or when the
synchroniser is not a plain two-register chain for every bit.
"""

import math
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGE = os.path.join("sky130hd", "pll_ctrl", "base")
CORNERS = ("slow", "fast")

STA_KEYS = ("corner", "setup_slack_ns", "hold_slack_ns", "check_setup_findings",
            "synchroniser_bits", "synchroniser_bad", "cells", "cell_area_um2", "core_area_um2")
STA_END = "# ---- worst paths"


class ReportError(ValueError):
    """A report that is missing, garbled or inconsistent: the check can't run."""


def _read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path, errors="replace") as f:
        return f.read()


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"garbled number for {what}: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is not finite: {text!r}")
    return value


def parse_sta(text, corner):
    """The figures of one flow/sta.tcl report, as a dict; `corner` must be the one it names.

    Every line before the worst-path section is a comment or 'name = value'; each key of
    STA_KEYS appears exactly once. The paths after the section line are not read."""
    if STA_END not in text:
        raise ReportError("no worst-path section: the report was cut short")
    head = text.split(STA_END, 1)[0]
    found = {}
    for line in head.splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", s)
        if not m:
            raise ReportError(f"garbled line: {line!r}")
        key, value = m.groups()
        if key in found:
            raise ReportError(f"{key} given twice")
        found[key] = value
    missing = [k for k in STA_KEYS if k not in found]
    if missing:
        raise ReportError(f"missing {', '.join(missing)}")
    if found["corner"] != corner:
        raise ReportError(f"report of corner {found['corner']!r} where {corner!r} was expected")
    out = {"corner": corner}
    for key in STA_KEYS[1:]:
        out[key] = _number(found[key], key)
    return out


def worst_slacks(by_corner):
    """(setup, hold): the smaller of each over the corners' parsed reports."""
    if not by_corner:
        raise ReportError("no corner")
    return (min(r["setup_slack_ns"] for r in by_corner.values()),
            min(r["hold_slack_ns"] for r in by_corner.values()))


def check_sta(report):
    """Raise ReportError when a report's own checks say its slacks can't be trusted."""
    c = report["corner"]
    if report["check_setup_findings"] != 0:
        raise ReportError(f"{c}: check_setup reported {report['check_setup_findings']:.0f} lines")
    if report["synchroniser_bits"] < 1:
        raise ReportError(f"{c}: no synchroniser register found")
    if report["synchroniser_bad"] != 0:
        raise ReportError(f"{c}: {report['synchroniser_bad']:.0f} synchroniser bits are not a "
                          "plain two-register chain")


def _last_int(pattern, log, what):
    found = re.findall(pattern, log, flags=re.M)
    if not found:
        raise ReportError(f"no {what} line in the route log")
    return int(found[-1])


def route_violations(drc_text, route_log):
    """Detailed-route DRC violations: the entries of the router's report, which must agree with
    the last 'Number of violations = N.' of its log (an empty report is zero only then)."""
    entries = len(re.findall(r"^\s*violation type:", drc_text, flags=re.M))
    logged = _last_int(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log,
                       "'Number of violations'")
    if entries != logged:
        raise ReportError(f"DRC report has {entries} violations, the route log {logged}")
    return entries


def antenna_violations(ant_text, route_log):
    """(nets, pins) that break an antenna rule: the 'Net:' entries of the checker's report,
    which must agree with its last 'Found N net violations.' (and its pin count) in the log."""
    nets = len(re.findall(r"^Net: \S+", ant_text, flags=re.M))
    logged_nets = _last_int(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log,
                            "antenna net count")
    logged_pins = _last_int(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", route_log,
                            "antenna pin count")
    if nets != logged_nets:
        raise ReportError(f"antenna report has {nets} nets, the route log {logged_nets}")
    if (nets == 0) != (logged_pins == 0):
        raise ReportError(f"antenna counts disagree: {nets} nets, {logged_pins} pins")
    return nets, logged_pins


def read_reports(work, since=None):
    """Every figure of a finished run in `work`, as a dict; ReportError when one can't be read.
    With `since` (a time.time()), a report older than that is stale and fails."""
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)

    def fresh(path):
        text = _read(path)
        if since is not None and os.path.getmtime(path) < since:
            raise ReportError(f"stale report {path}: older than this run")
        return text

    sta = {c: parse_sta(fresh(os.path.join(reports, f"7_sta_{c}.rpt")), c) for c in CORNERS}
    for r in sta.values():
        check_sta(r)
    route_log = fresh(os.path.join(logs, "5_2_route.log"))
    drc = route_violations(fresh(os.path.join(reports, "5_route_drc.rpt")), route_log)
    ant_nets, ant_pins = antenna_violations(fresh(os.path.join(reports, "drt_antennas.log")),
                                            route_log)
    setup, hold = worst_slacks(sta)
    out = {}
    for c in CORNERS:
        out[f"setup_slack_{c}_ns"] = sta[c]["setup_slack_ns"]
        out[f"hold_slack_{c}_ns"] = sta[c]["hold_slack_ns"]
    out.update(setup_slack_ns=setup, hold_slack_ns=hold, route_violations=drc,
               antenna_violations=ant_nets, antenna_pin_violations=ant_pins,
               cells=int(sta["slow"]["cells"]), cell_area_um2=sta["slow"]["cell_area_um2"],
               core_area_um2=sta["slow"]["core_area_um2"])
    return out


def main():
    base = os.environ.get("SIGNOFF_DIR")
    work = os.path.join(base, "flow") if base else os.path.join(ROOT, "build", "flow")
    log_path = (os.path.join(base, "flow_run.log") if base
                else os.path.join(ROOT, "build", "flow_run.log"))
    os.makedirs(os.path.dirname(log_path), exist_ok=True)
    env = dict(os.environ, NUM_CORES="1")
    cmd = ["bash", os.path.join(ROOT, "flow", "run.sh"), work]
    print("flow bench: " + " ".join(cmd) + " (NUM_CORES=1)")
    start = time.time()
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    # no time limit of its own (limits are counts, never seconds): a stuck flow meets the sign-off
    # tool's time-out for a run, which fails the check
    with open(log_path, "w") as log:
        rc = subprocess.run(cmd, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time() - start
    cpu = (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
    if rc != 0:
        with open(log_path, errors="replace") as f:
            tail = f.readlines()[-30:]
        print("".join(tail))
        print(f"flow bench: flow/run.sh ended with exit code {rc} (log {log_path})",
              file=sys.stderr)
        return 1
    try:
        figures = read_reports(work, since=start)
    except ReportError as e:
        print(f"flow bench: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
