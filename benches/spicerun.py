"""Running ngspice from the bench scripts: the sign-off environment, one deck, one checked run.

The sign-off tool runs each command bench from the project's root with SIGNOFF_HEADER (models,
temperature, supply), SIGNOFF_NETLIST (the listed leaf cells) and SIGNOFF_DIR (this run's folder)
set. Every deck written here includes both files, so the figures are this corner's and these
cells'. Any failure raises BenchError; the scripts turn it into a message and exit status 1.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Lines of ngspice's output that void a run.
FATAL = re.compile(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|"
                   r"singular matrix|no such vector|could not find|unknown subckt|"
                   r"measure .* failed|\bfailed\b).*$")


# ngspice's way to an operating point: dynamic gmin stepping, then true gmin stepping, then source
# stepping, each tried only where the one before failed. A step's "failed" warning is no fault of
# the run where a later step of the same search completed (the operating point was found); where
# none did, the warning stays, and voids the run.
OP_START = "Starting dynamic gmin stepping"
OP_FAILED = re.compile(r"(?i)^warning: (dynamic|true) gmin stepping failed\s*$")
OP_DONE = re.compile(r"(?i)^note: (true gmin|source) stepping completed\s*$")


def without_recovered_op(text):
    """text less the gmin-stepping warnings of every operating-point search that a later step
    (true gmin or source stepping) completed, the search running from one 'Starting dynamic gmin
    stepping' note to the next; the warnings of a search that never completed stay."""
    lines = text.splitlines()
    drop, pending = set(), []
    for k, line in enumerate(lines):
        line = line.strip()
        if OP_START in line:
            pending = []
        elif OP_FAILED.match(line):
            pending.append(k)
        elif OP_DONE.match(line):
            drop.update(pending)
            pending = []
    return "\n".join(line for k, line in enumerate(lines) if k not in drop)


class BenchError(RuntimeError):
    """A simulation or measurement that can't give a figure."""


def environment():
    """The sign-off variables this bench needs, checked: a missing one is an error, not a default."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR",
             "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "corner": "SIGNOFF_CORNER"}
    missing = [var for var in names.values() if not os.environ.get(var)]
    if missing:
        raise BenchError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
    env = {key: os.environ[var] for key, var in names.items()}
    for key in ("header", "netlist"):
        if not pathlib.Path(env[key]).is_file():
            raise BenchError(f"{names[key]} names no file: {env[key]}")
    env["vdd"] = float(env["vdd"])
    env["temp"] = float(env["temp"])
    env["dir"] = pathlib.Path(env["dir"])
    env["dir"].mkdir(parents=True, exist_ok=True)
    return env


def defines(path, cell):
    """True when the SPICE file at path holds a .subckt named cell (case-insensitive)."""
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE | re.MULTILINE)
    return bool(pattern.search(pathlib.Path(path).read_text()))


def includes(env, parents=(), schematics=()):
    """The .include lines every deck starts with: models, the leaf cells, then the parent cells.
    schematics: leaf cells that a configuration may leave out of its netlist (pll_pfdcp's own
    configuration lists only the drawn block); each one the netlist lacks is included as its
    schematic, analog/CELL.spice."""
    lines = [f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']
    lines += [f'.include "{ROOT / "analog" / (cell + ".spice")}"' for cell in schematics
              if not defines(env["netlist"], cell)]
    lines += [f'.include "{ROOT / "analog" / (parent + ".spice")}"' for parent in parents]
    return "\n".join(lines)


def run(env, name, deck):
    """Write deck as NAME.sp in the run folder, run ngspice on one thread, return its output.

    The deck's .control block must end with `quit`. A non-zero exit, or any line of the output that
    reports an error, a failed measure or an aborted analysis, raises BenchError; a gmin-stepping
    warning on the way to an operating point that a later step found does not
    (without_recovered_op).
    """
    folder = env["dir"]
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode} on {path.name}; see {log}")
    bad = FATAL.search(without_recovered_op(text))
    if bad:
        raise BenchError(f"ngspice on {path.name}: {bad.group(0).strip()}; see {log}")
    return text


def run_stepped(env, name, make_deck, steps):
    """(ngspice output, retries): run make_deck(steps[0]); where trap's step control stalls
    ("timestep too small", seen at a source corner with a 20 or 40 ps step limit), run
    make_deck(next step) under NAME_stepSTEP, and so on. Any other failure, or a stall at the last
    step, raises BenchError. Every bench that runs a long transient calls this.
    """
    if not steps:
        raise BenchError("run_stepped: no step limits given")
    for k, step in enumerate(steps):
        try:
            return run(env, name if k == 0 else f"{name}_step{step}", make_deck(step)), k
        except BenchError as error:
            if "timestep too small" not in str(error).lower() or k == len(steps) - 1:
                raise
            print(f"{name}: stalled with a {step} step limit; rerun with {steps[k + 1]}",
                  file=sys.stderr)


def cpu_seconds():
    """CPU seconds used so far by this process and its finished children (ngspice, vvp)."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def values(text, prefix):
    """Lines 'PREFIX a b c ...' that a deck echoed, as lists of floats; a garbled line raises."""
    rows = []
    for line in text.splitlines():
        if line.startswith(prefix + " "):
            try:
                rows.append([float(word) for word in line.split()[1:]])
            except ValueError:
                raise BenchError(f"unparsed line from ngspice: {line!r}") from None
    return rows
