signoff sim signoff/metxpll.toml loop --corner ss_rc_low --at n=19,22 -j 2
