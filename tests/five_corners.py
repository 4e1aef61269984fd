"""The typed five-corner run folder of tests/cases/five_corners, laid out as a sign-off run.

The case keeps each bench run's printed figures as figures.txt (typed by the project, not a log of
a run); the generators under test read a run folder's command.log, so typed_run() copies the case
to a fresh temporary folder and names each figures.txt command.log there. Every test reads that
copy, never the case itself.
"""

import pathlib
import shutil
import tempfile

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "five_corners"


def typed_run():
    """A fresh copy of the case's run folder (its path), with figures.txt as command.log."""
    dest = pathlib.Path(tempfile.mkdtemp(prefix="five_corners_")) / "run"
    shutil.copytree(CASE / "run", dest)
    figs = list(dest.rglob("figures.txt"))
    if not figs:
        raise FileNotFoundError(f"{CASE}: no figures.txt in the typed run")
    for f in figs:
        f.rename(f.with_name("command.log"))
    return dest
