signoff sim signoff/metxpll.toml acquire --corner tt --at n=16,20 -j 2
