* duty loop operating point on the core replica, SKY130
* ----------------------------------------------------------------------
* op.sp
* Small-signal figures of the offset and duty loops for the hand
* calculation of their gains (the converter study, section 9)
* ----------------------------------------------------------------------

* The core replica of the converter bench drives the chosen converter
* with the clocks at their mean. The latch's pulses rest there, so the
* duty loop's hold ties its pair's inputs together and its outputs
* together, which is the loop's balanced point, and the gain stages sit
* balanced by the offset loop.
.param period   = 2.5n
.param unit     = 10u
.param core_cap = 2.06p

* supplies: converter, core load and bias, fan-out-of-four load
vsupply vdd  0 {vdd}
vcore   vddc 0 {vdd}
vload   vddl 0 {vdd}
vground vss  0 0
ireference vddc ibias 20u

* core replica at the mean of the clocks: eight units on each node
icore_p core_p 0 {8 * unit}
icore_n core_n 0 {8 * unit}
xload vddc core_p vddc core_n vss resistor_pair
ccore_p core_p 0 {core_cap}
ccore_n core_n 0 {core_cap}

* converter and its fan-out of four
xdut vdd vss core_p core_n ibias out converter
xfanout_0 out vss vss vddl vddl fanout_0 sky130_fd_sc_hd__inv_4
xfanout_1 out vss vss vddl vddl fanout_1 sky130_fd_sc_hd__inv_4
xfanout_2 out vss vss vddl vddl fanout_2 sky130_fd_sc_hd__inv_4
xfanout_3 out vss vss vddl vddl fanout_3 sky130_fd_sc_hd__inv_4

.control
set num_threads=1
op

* duty loop's pair, its loads' levels and its tail
let duty_pair_gm_us  = @m.xdut.xduty_in_p.msky130_fd_pr__nfet_01v8[gm] * 1e6
let duty_pair_gds_us = @m.xdut.xduty_in_p.msky130_fd_pr__nfet_01v8[gds] * 1e6
let duty_tail_ua     = @m.xdut.xduty_tail.msky130_fd_pr__nfet_01v8[id] * 1e6
let duty_load_v      = (v(xdut.duty_p) + v(xdut.duty_n)) / 2
let sense_p_v        = v(xdut.sense_p)
let sense_n_v        = v(xdut.sense_n)
echo "duty_pair_gm_us = $&duty_pair_gm_us"
echo "duty_pair_gds_us = $&duty_pair_gds_us"
echo "duty_tail_ua = $&duty_tail_ua"
echo "duty_load_v = $&duty_load_v"
echo "sense_p_v = $&sense_p_v"
echo "sense_n_v = $&sense_n_v"

* trim pair, which draws from the offset loop's filter nodes
let trim_gm_us   = @m.xdut.xtrim_p.msky130_fd_pr__nfet_01v8[gm] * 1e6
let trim_tail_ua = @m.xdut.xtrim_tail.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "trim_gm_us = $&trim_gm_us"
echo "trim_tail_ua = $&trim_tail_ua"

* offset loop's pair and the first gain stage's pair
let offset_gm_us = @m.xdut.xoffset_p.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gain0_gm_us  = @m.xdut.xgain0_p.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gain3_tail_ua = @m.xdut.xgain3_tail.msky130_fd_pr__nfet_01v8[id] * 1e6
let gain3_common_v = (v(xdut.gain3_p) + v(xdut.gain3_n)) / 2
echo "offset_gm_us = $&offset_gm_us"
echo "gain0_gm_us = $&gain0_gm_us"
echo "gain3_tail_ua = $&gain3_tail_ua"
echo "gain3_common_v = $&gain3_common_v"
.endc

.end
