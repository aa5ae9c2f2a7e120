* weight_dac tail mismatch testbench, SG13G2
* ----------------------------------------------------------------------
* tail.sp
* LSB unit current against the array's mean unit current
* ----------------------------------------------------------------------

* The outputs are held at the unit drain voltage of the tightest stack,
* which is ss_hot (sizing study, headroom table): the input common mode sits
* 0.13 V under vdd, the pair VGS at its peak current is 0.614 V and the
* steering switch takes 0.05 V, so 0.286 V at 1.08 V.
.param vhold = {vdd - 0.794}
.param ibias = 20u

vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias {ibias}

vb0  out_b0  0 {vhold}
vb1  out_b1  0 {vhold}
vb2  out_b2  0 {vhold}
vb3  out_b3  0 {vhold}
vfix out_fix 0 {vhold}

xdut ibias out_b0 out_b1 out_b2 out_b3 out_fix vss weight_dac

.control
set num_threads=1
op
let lsb = -i(vb0)
let total = -(i(vb0) + i(vb1) + i(vb2) + i(vb3) + i(vfix))
let mean_unit = total / 16
let deviation = 100 * (lsb / mean_unit - 1)
echo "unit_deviation_pct = $&deviation"
let mean_unit_ua = mean_unit * 1e6
echo "mean_unit_ua = $&mean_unit_ua"
.endc

.end
