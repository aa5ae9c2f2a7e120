* Channel noise against the 8kT gm/3 rule, SKY130 lengths
* ----------------------------------------------------------------------
* sky130_lengths.sp
* Drain noise current of one NMOS of any size and current
* ----------------------------------------------------------------------

* The run folder's setup.inc gives the typical models, the temperature,
* the device size (device_w, device_l, device_nf), drain_v and
* device_current.
.include setup.inc
.csparam device_current = {device_current}

xdut drain gate 0 0 sky130_fd_pr__nfet_01v8 w={device_w} l={device_l} nf={device_nf}
vgate  gate  0 dc 0 ac 1
vdrain drain 0 {drain_v}

* The sense source turns the drain current into a voltage (1 V per A),
* because .noise needs an output node.
hsense sense 0 vdrain 1

.control
* bias at the device current
let target_a = -device_current
dc vgate 0 1.8 0.002
meas dc gate_v find v(gate) when i(vdrain)=$&target_a
alter vgate dc = $&gate_v

* operating point
op
let drain_current_a = -i(vdrain)
let threshold_v = @m.xdut.msky130_fd_pr__nfet_01v8[vth]
let saturation_v = @m.xdut.msky130_fd_pr__nfet_01v8[vdsat]
echo "drain_current_a = $&drain_current_a"
echo "threshold_v = $&threshold_v"
echo "saturation_v = $&saturation_v"

* transconductance at low frequency
ac lin 1 1k 1k
let gm_s = mag(v(sense))
echo "gm_s = $&gm_s"

* noise with one summary of every source
noise v(sense) vgate lin 1 10meg 10meg 1
setplot noise1
print all
.endc

.end
