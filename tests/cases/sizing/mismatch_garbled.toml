# A results file cut off in the middle of a run table
kit  = "sky130"
kind = "mismatch"

[run]
generator = "studies/run.py (make study)"
date = 2026-12-25
[[mismatch]
device = "nmos
