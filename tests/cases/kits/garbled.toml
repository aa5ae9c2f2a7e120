# A kit table cut off in the middle of a rule
name = "garbled"
grid_um = 0.005
dbu_um = 0.001
[rules]
poly_width = { value = 0.15, cite =
