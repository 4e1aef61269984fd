* a cell for tests/test_datasheet.py: one MIM, one resistor, two MOS (known device areas)
.subckt tcell A B VDD VSS
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=5 m=2
XR1 A B VSS sky130_fd_pr__res_high_po w=1 l=20
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1
XM2 A B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=3
.ends tcell
