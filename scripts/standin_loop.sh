#!/bin/bash
# The loop bench on behavioural stand-ins (benches/standins.spice) for pll_vco and pll_pfdcp (its
# detector behavioural, its pump the cell's transistors), every other block its transistor cell, at
# the typical corner. A design aid, not a sign-off: it is how the filter, the preset and the run
# length were first chosen. Output in build/standins/.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/standins
mkdir -p "$out"
: "${PDK_ROOT:?PDK_ROOT unset}"
# The simulator options are the sign-off configuration's own ([spice] options).
options=$(sed -n 's/^options = "\(.*\)"$/\1/p' signoff/metxpll.toml)
[ -n "$options" ] || { echo "standin_loop: no [spice] options in signoff/metxpll.toml" >&2; exit 1; }
cat > "$out/header.spice" <<EOD
* typical corner, for the stand-in loop
.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.option $options
.temp 25
EOD
# The stand-in pll_pfdcp carries a copy of the cell's pump lines: they must still be the cell's.
pump='^X(S[1-4]|CP) '
if ! diff <(grep -E "$pump" analog/pll_pfdcp.spice) <(grep -E "$pump" benches/standins.spice) >&2 \
    || [ "$(grep -cE "$pump" analog/pll_pfdcp.spice)" -ne 5 ]; then
    echo "standin_loop: the pump lines of benches/standins.spice differ from analog/pll_pfdcp.spice" >&2
    exit 1
fi
cat analog/pll_lpf.spice analog/pll_div23.spice analog/pll_divhold.spice analog/pll_bias.spice \
    analog/pll_outbuf.spice benches/standins.spice > "$out/cells.spice"
SIGNOFF_HEADER="$PWD/$out/header.spice" SIGNOFF_NETLIST="$PWD/$out/cells.spice" \
SIGNOFF_DIR="$PWD/$out" SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 SIGNOFF_CORNER=tt \
    python3 benches/loop.py | tee "$out/figures.txt"
