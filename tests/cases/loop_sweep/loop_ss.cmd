signoff sim signoff/metxpll.toml loop --corner ss --at n=19,22 -j 2
