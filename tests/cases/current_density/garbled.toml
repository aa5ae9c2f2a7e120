# A strap table cut off in the middle of a strap
cell = "weight_dac"
kit  = "sky130"

[[strap]]
net        = "ibias"
layer      = "metal2"
box_nm     = [0, 14470, 43510
