# A ring list cut off in the middle of a cell table
[check]
contact_reach_um = 1.0

[cells.weight_dac
rings = ["substrate"
