biasdc
.include /tmp/vco-hdr/tt.spice
.include /tmp/vco-work/cells/d2.spice
VDD vdd 0 1.8
VEN en 0 1.8
VC vc 0 0.3
X1 vc 0 0 0 0 0 en out vdd 0 pll_vco
.control
save v(x1.pb) @m.x1.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
dc vc 0.3 1.5 0.1
wrdata bias_tt.txt v(x1.pb) @m.x1.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
quit
.endc
.end
