# rc_wrdata.txt: how it was made

`rc_wrdata.txt` is a waveform file written by ngspice 45 itself, so that the
tests of `benches/pllmeas.py` read the real `wrdata` format (header line of
vector names, fixed-width numbers, trailing blanks) rather than a file typed
by hand.

It was made by running the deck beside it, from this folder:

    ngspice -b rc_wrdata.sp

The deck sets `wr_singlescale` and `wr_vecnames`, as every bench of the
project does, and writes `time v(in) v(out) i(vin)`: 337 rows, 0 to 50 ns.

What the tests expect from it (known from the deck, not from the file):

- `v(in)` is a 0 to 1.8 V pulse with 150 ps linear ramps, a 10 ns period,
  first rise starting at 1 ns, and 2.85 ns flat top. Its 0.9 V rising
  crossings are at 1.075 ns + k * 10 ns, its falling ones at
  4.075 ns + k * 10 ns: 100 MHz and 30 % duty.
- `v(out)` is the same pulse through a 1 kohm, 1 pF low-pass (tau = 1 ns).
- `i(vin)` is the current into the source's + terminal (ngspice's
  convention: negative while the source charges the capacitor), so
  the integral of `i(vin)` from 0 to T equals -1 pF * v(out)(T).

The deck uses an ideal resistor and capacitor on purpose: it is a sample of
the file format, not a circuit of the IP. Regenerating it should give the
same file byte for byte with ngspice 45.
