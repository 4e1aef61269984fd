* Test input: a stand-in for a configuration's leaf-cell netlist ($SIGNOFF_NETLIST) that holds
* pll_pfdcp and pll_lpf, so that a deck built from it includes no schematic of its own.
.subckt pll_pfdcp REF FB EN VCTRL VDD VSS
.ends pll_pfdcp
.subckt pll_lpf VCTRL PRE VPRE TN2 TN1 TN0 VSS
.ends pll_lpf
