* Behavioural stand-ins for pll_vco and the phase detector of pll_pfdcp: a bench-only file, never in
* a signed-off bench.
*
* They were used to close the loop before the transistor oscillator and phase detector existed
* (choosing Cp, the filter, the band preset and the loop bench's run length), with every other
* block as its transistor cell. scripts/standin_loop.sh runs the loop bench on them at tt.
* Same names and ports as the cells they stand for, so a netlist takes one or the other.
*
* pll_vco stand-in: an ideal phase integrator. f = (F0 + KV*(VCTRL - 0.9)) / (1 + 0.04*code),
*   code = B4..B0 read as a binary number (B high above VDD/2); the phase node integrates f, and
*   OUT is a full-swing square wave of that phase (low at phase zero, so the operating point has
*   OUT at VSS) through 200 ohm (the oscillator's output stage).
*   F0 = 1.6 GHz and KV = 0.9 GHz/V stand for the transistor ring's fastest band; 0.04 per code step
*   for the band bank. EN low stops it with OUT low.
* pll_pfdcp stand-in: the phase detector is behavioural, the pump is the cell's own transistors.
*   Detector: two XSPICE D flip-flops with D = 1, reset by their AND through a 250 ps delay; UP
*   and DN are driven from 0/VDD bridges with 60 ps edges; UPB and DNB are their complements,
*   delayed 50 ps on the edge that turns a pump switch on, so the pump sees break-before-make (the
*   earlier detector's order, not the make-before-break of the transistor one).
*   Pump: the lines XS1..XS4 and XCP of analog/pll_pfdcp.spice, copied unchanged;
*   scripts/standin_loop.sh stops if they differ from the cell's.
*
.subckt pll_vco VCTRL B4 B3 B2 B1 B0 EN OUT VDD VSS
.param F0=1.6e9 KV=0.9e9
Bcode code VSS v = (v(B4,VSS) > v(VDD,VSS)/2)*16 + (v(B3,VSS) > v(VDD,VSS)/2)*8
+ + (v(B2,VSS) > v(VDD,VSS)/2)*4 + (v(B1,VSS) > v(VDD,VSS)/2)*2 + (v(B0,VSS) > v(VDD,VSS)/2)
Bf f VSS v = (v(EN,VSS) > v(VDD,VSS)/2) * max(F0 + KV*(v(VCTRL,VSS) - 0.9), 1e8) / (1 + 0.04*v(code,VSS)) * 1e-9
* phase in cycles: 1 nF integrates f*1e-9 A; the phase starts at zero
Bphi VSS phi i = v(f,VSS) * (time > 0)
Cphi phi VSS 1n
Bout o VSS v = v(VDD,VSS) * (v(EN,VSS) > v(VDD,VSS)/2) * (0.5 - 0.5*tanh(8*cos(6.283185307*v(phi,VSS))))
Rout o OUT 200
.ends pll_vco

.subckt pll_pfdcp REF FB EN VCTRL VDD VSS
.model sopfd_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model sopfd_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=10p fall_delay=10p)
.model sopfd_and d_and(rise_delay=250p fall_delay=20p)
.model sopfd_inv d_inverter(rise_delay=10p fall_delay=10p)
.model sopfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=60p t_fall=60p)
.model sopfd_one d_pullup(load=0)
.model sopfd_zero d_pulldown(load=0)
Aad [REF FB EN] [dref dfb den] sopfd_adc
Aone one sopfd_one
Azero zero sopfd_zero
Aenb den denb sopfd_inv
Arst [dup ddn] drst sopfd_and
Aor [drst denb] dclr sopfd_or
.model sopfd_or d_or(rise_delay=1p fall_delay=1p)
Aup one dref zero dclr dup dupn sopfd_dff
Adn one dfb zero dclr ddn ddnn sopfd_dff
* break-before-make: every edge that turns a pump switch on comes 50 ps late. UP and UPB both fall
* late (S1 and S3 are pfets); DN and DNB both rise late (S4 and S2 are nfets).
.model sopfd_late d_buffer(rise_delay=60p fall_delay=10p)
.model sopfd_early d_buffer(rise_delay=10p fall_delay=60p)
Aupl dup dupd sopfd_early
Aupbl dupn dupnd sopfd_early
Adnl ddn ddnd sopfd_late
Adnbl ddnn ddnnd sopfd_late
Ada [dupd dupnd ddnd ddnnd] [UP UPB DN DNB] sopfd_dac
* ---- pump: copied from analog/pll_pfdcp.spice
XS1 A UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 A UPB VCTRL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 B DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 B DN VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP A B sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends pll_pfdcp
