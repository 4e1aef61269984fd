signoff sim signoff/metxpll.toml loop --corner ff_rc_high --at n=16,17,18,19,20,21,22 -j 2
