#!/usr/bin/env bash
# Installs what the project uses beyond the machine's image (ngspice, the SKY130 kit and the sign-off
# tool are on it): the Python packages of the tests and the plots, and klayout's Python module for
# the layout script where the machine's Python lacks it. Safe to run again.
set -euo pipefail
need() { command -v "$1" >/dev/null 2>&1 || { echo "setup: $1 is not on this machine" >&2; exit 1; }; }
need ngspice
need signoff
need magic
need netgen
need klayout
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT does not hold sky130A" >&2; exit 1; }
python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
python3 -c "import klayout.db" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check klayout
python3 -c "import numpy, scipy, pytest, matplotlib, klayout.db"
