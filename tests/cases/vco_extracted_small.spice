* Hand-made test case: five devices of pll_vco in the form its Magic extraction writes them
* (devices renumbered X0.., internal nets in lower case, ports in their case, the kit's
* fixed-width resistor model, wiring as C elements). X1 and X4 are the two fingers of XMIP1
* (drain and source in the other order in X4); X0 is XMIN1, X2 XRN1, X3 XCB0.
.subckt pll_vco VCTRL B4 B3 B2 B1 B0 EN OUT VDD VSS
X0 a c sn1 VSS sky130_fd_pr__nfet_01v8 ad=0.5525 pd=2.35 as=0.799 ps=4.34 w=1.7 l=0.15
X1 a c VDD VDD sky130_fd_pr__pfet_01v8 ad=0.845 pd=3.25 as=1.222 ps=6.14 w=2.6 l=0.15
X2 sn1 se1 VSS sky130_fd_pr__res_high_po_0p35 l=1.85
X3 a cb0 sky130_fd_pr__cap_mim_m3_1 l=1.725 w=1.725
X4 VDD c a VDD sky130_fd_pr__pfet_01v8 ad=1.222 pd=6.14 as=0.845 ps=3.25 w=2.6 l=0.15
Cw0 B0 a 7.1253e-16
Cw1 a sn1 2.1e-16
.ends pll_vco
