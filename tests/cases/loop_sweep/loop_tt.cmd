signoff sim signoff/metxpll.toml loop --corner tt --at n=16,20 -j 2
