#!/usr/bin/env bash
# Installs what the project uses beyond the machine's image (ngspice, Icarus Verilog, the OpenROAD
# flow with Yosys, Magic, netgen, KLayout, the SKY130 kit and the sign-off tool are on it, and are
# checked here): the Python packages of the tests and the plots, and klayout's Python module for
# the layout script where the machine's Python lacks it. Safe to run again.
set -euo pipefail
need() { command -v "$1" >/dev/null 2>&1 || { echo "setup: $1 is not on this machine" >&2; exit 1; }; }
need ngspice
need signoff
need magic
need netgen
need klayout
need iverilog
need vvp
need yosys
need openroad
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT does not hold sky130A" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] && [ -d "$FLOW_HOME/platforms/sky130hd" ] || { echo "setup: FLOW_HOME does not hold the OpenROAD flow with sky130hd" >&2; exit 1; }
python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
python3 -c "import klayout.db" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check klayout
python3 -c "import numpy, scipy, pytest, matplotlib, klayout.db"
