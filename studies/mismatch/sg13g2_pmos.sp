* Two-device Monte Carlo for C1, sg13g2 sg13_lv_pmos
* ----------------------------------------------------------------------
* sg13g2_pmos.sp
* Threshold and current mismatch of device pairs
* ----------------------------------------------------------------------

* The run folder's setup.inc gives the models with mismatch, the
* temperature and the device size (size_w, size_l, size_nf).
.include setup.inc

* ----------------------------------------------------------------------
* Pairs
* ----------------------------------------------------------------------
* Each device has its own drain sense source, so its current can be read
* from the sweep. Every instance draws its own mismatch.
.subckt pair g d w=1 l=1 fingers=1
vsense_a d drain_a 0
vsense_b d drain_b 0
xa drain_a g 0 0 sg13_lv_pmos w={w} l={l} ng={fingers}
xb drain_b g 0 0 sg13_lv_pmos w={w} l={l} ng={fingers}
.ends

.subckt bank10 g d w=1 l=1 fingers=1
xp0 g d pair w={w} l={l} fingers={fingers}
xp1 g d pair w={w} l={l} fingers={fingers}
xp2 g d pair w={w} l={l} fingers={fingers}
xp3 g d pair w={w} l={l} fingers={fingers}
xp4 g d pair w={w} l={l} fingers={fingers}
xp5 g d pair w={w} l={l} fingers={fingers}
xp6 g d pair w={w} l={l} fingers={fingers}
xp7 g d pair w={w} l={l} fingers={fingers}
xp8 g d pair w={w} l={l} fingers={fingers}
xp9 g d pair w={w} l={l} fingers={fingers}
.ends

.subckt bank100 g d w=1 l=1 fingers=1
xb0 g d bank10 w={w} l={l} fingers={fingers}
xb1 g d bank10 w={w} l={l} fingers={fingers}
xb2 g d bank10 w={w} l={l} fingers={fingers}
xb3 g d bank10 w={w} l={l} fingers={fingers}
xb4 g d bank10 w={w} l={l} fingers={fingers}
xb5 g d bank10 w={w} l={l} fingers={fingers}
xb6 g d bank10 w={w} l={l} fingers={fingers}
xb7 g d bank10 w={w} l={l} fingers={fingers}
xb8 g d bank10 w={w} l={l} fingers={fingers}
xb9 g d bank10 w={w} l={l} fingers={fingers}
.ends

.subckt bank300 g d w=1 l=1 fingers=1
xc0 g d bank100 w={w} l={l} fingers={fingers}
xc1 g d bank100 w={w} l={l} fingers={fingers}
xc2 g d bank100 w={w} l={l} fingers={fingers}
.ends

* ----------------------------------------------------------------------
* Pairs of one size
* ----------------------------------------------------------------------
xpairs g d bank300 w={size_w} l={size_l} fingers={size_nf}

vgate  g 0 0
vdrain d 0 -0.4

.control
set filetype=binary
dc vgate 0 -0.9 -0.005
write mismatch.raw
.endc

.end
