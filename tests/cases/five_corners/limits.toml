# A test input: the five corners of the locked limits and three of its rows, for the docs'
# generators (tests/test_datasheet.py, tests/test_docs_corners.py).
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.71
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "loop_bandwidth"
figure = "model.bw_mhz"
min = 1
max = 4
unit = "MHz"

[[spec]]
name = "phase_margin"
figure = "model.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 20
unit = "us"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 9
unit = "mW"
corners = ["tt"]
reason = "the specification states power at the typical corner"
