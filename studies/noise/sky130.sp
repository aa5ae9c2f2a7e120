* Channel noise of one device against the 8kT gm/3 rule, SKY130
* ----------------------------------------------------------------------
* sky130.sp
* Drain noise current of the weight DAC unit
* ----------------------------------------------------------------------

* The run folder's setup.inc gives the typical models, the temperature,
* the unit size (unit_w, unit_l, unit_nf) and drain_v.
.include setup.inc

xdut drain gate 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf={unit_nf}
vgate  gate  0 dc 0 ac 1
vdrain drain 0 {drain_v}

* The sense source turns the drain current into a voltage (1 V per A),
* because .noise needs an output node.
hsense sense 0 vdrain 1

.control
* bias at the unit current, 10 uA
dc vgate 0 1.2 0.002
meas dc gate_v find v(gate) when i(vdrain)=-10u
alter vgate dc = $&gate_v

op
let drain_current_a = -i(vdrain)
echo "drain_current_a = $&drain_current_a"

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
