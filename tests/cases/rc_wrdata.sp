* Test input for tests/test_pllmeas.py: an ngspice wrdata file.
* A 100 MHz, 30 % duty pulse (0 to 1.8 V, 150 ps edges, high 2.85 ns
* between ramps) drives a 1 kohm, 1 pF low-pass. This is a sample of the
* wrdata file format, not a circuit of the IP: ideal R and C keep the
* known answers exact.
* Regenerate from this folder with:  ngspice -b rc_wrdata.sp
Vin in 0 PULSE(0 1.8 1n 150p 150p 2.85n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 50n 0 0.2n
wrdata rc_wrdata.txt v(in) v(out) i(vin)
.endc
.end
