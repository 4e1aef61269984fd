signoff sim signoff/metxpll.toml acquire --corner ss --at n=19,22 -j 2
