* converter operating point on the core replica, SKY130
* ----------------------------------------------------------------------
* op.sp
* Converter bias, stage levels and small-signal gain
* ----------------------------------------------------------------------

* The core replica of the converter bench drives the converter. With the
* clocks at their mean both core nodes carry eight units, whatever the
* code, so the operating point and the .ac run see the core's mean.
.param period   = 2.5n
.param edge     = 20p
.param start    = 1n
.param unit     = 10u
.param core_cap = 2.06p

* The transient runs eight periods of code 0 and eight of code 8, the
* largest and the smallest swing. The code changes an eighth of a period
* after an I edge, as in the converter bench.
.param code_periods = 8
.param i_edge       = {start - period / 4}
.param origin       = {i_edge + period / 8}
.param code_change  = {origin + code_periods * period}
.param stop         = {origin + 2 * code_periods * period}
.csparam period      = {period}
.csparam code_change = {code_change}
.csparam stop        = {stop}

* supplies: converter, core load and bias, fan-out-of-four load
vsupply vdd  0 {vdd}
vcore   vddc 0 {vdd}
vload   vddl 0 {vdd}
vground vss  0 0
ireference vddc ibias 20u

* clocks at their mean until the start
vraw_i raw_i 0 pulse(0 1 {i_edge} {edge} {edge} {period / 2 - edge} {period})
vraw_q raw_q 0 pulse(0 1 {i_edge + period / 4} {edge} {edge} {period / 2 - edge} {period})
bclock_i clock_i 0 v = time < start ? 0.5 : v(raw_i)
bclock_q clock_q 0 v = time < start ? 0.5 : v(raw_q)
bcode code 0 v = time < code_change ? 0 : 8

* core replica
bi_p core_p 0 i = unit * (16 - v(code)) * v(clock_i)
bi_n core_n 0 i = unit * (16 - v(code)) * (1 - v(clock_i))
bq_p core_p 0 i = unit * v(code) * v(clock_q)
bq_n core_n 0 i = unit * v(code) * (1 - v(clock_q))
xload vddc core_p vddc core_n vss resistor_pair
ccore_p core_p 0 {core_cap}
ccore_n core_n 0 {core_cap}

* differential test source in series with the core nodes, zero but in .ac
vtest_p drive_p core_p dc 0 ac 0.5
vtest_n drive_n core_n dc 0 ac 0.5 180

* converter and its fan-out of four
xdut vdd vss drive_p drive_n ibias out converter
xfanout_0 out vss vss vddl vddl fanout_0 sky130_fd_sc_hd__inv_4
xfanout_1 out vss vss vddl vddl fanout_1 sky130_fd_sc_hd__inv_4
xfanout_2 out vss vss vddl vddl fanout_2 sky130_fd_sc_hd__inv_4
xfanout_3 out vss vss vddl vddl fanout_3 sky130_fd_sc_hd__inv_4

* Each of the outputs gain0_p to gain7_p has a 1 TOhm probe to -1 V, so
* that a stage the converter lacks reads -1 V where the control section
* looks for it, in place of an ngspice error. A stage that is present
* gives its probe less than 3 pA.
vabsent absent 0 -1
rprobe_0 xdut.gain0_p absent 1e12
rprobe_1 xdut.gain1_p absent 1e12
rprobe_2 xdut.gain2_p absent 1e12
rprobe_3 xdut.gain3_p absent 1e12
rprobe_4 xdut.gain4_p absent 1e12
rprobe_5 xdut.gain5_p absent 1e12
rprobe_6 xdut.gain6_p absent 1e12
rprobe_7 xdut.gain7_p absent 1e12

.control
set num_threads=1

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------
op

* Gain stages are counted up to the first output at -1 V. A stage on the
* last probe may have more behind it, so that case and a converter with
* no stage print an error line, which fails the run.
let gain_stages = 0
let probing = 1
while probing
  set node = xdut.gain{$&gain_stages}_p
  if v($node) > -0.5
    let gain_stages = gain_stages + 1
    if gain_stages = 8
      let probing = 0
    end
  else
    let probing = 0
  end
end
if gain_stages = 0
  echo "Error: op.sp found no gain stage output xdut.gain0_p"
end
if gain_stages = 8
  echo "Error: op.sp found a stage on its last probe, xdut.gain7_p"
end
echo "gain_stages = $&gain_stages"
set stages = $&gain_stages

* tail currents
let index = 0
while index < $stages
  set device = @m.xdut.xgain{$&index}_tail.msky130_fd_pr__nfet_01v8[id]
  let tail_ua = $device * 1e6
  echo "gain{$&index}_tail_ua = $&tail_ua"
  let index = index + 1
end
let stage_set_tail_ua = @m.xdut.xstage_set.xtail.msky130_fd_pr__nfet_01v8[id] * 1e6
let stage_reset_tail_ua = @m.xdut.xstage_reset.xtail.msky130_fd_pr__nfet_01v8[id] * 1e6
let replica_ua = @m.xdut.xreplica.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "stage_set_tail_ua = $&stage_set_tail_ua"
echo "stage_reset_tail_ua = $&stage_reset_tail_ua"
echo "replica_ua = $&replica_ua"

* offset loop
* A converter without the loop lacks this device and these nodes, and the
* error lines that ngspice prints for them fail the run.
let offset_tail_ua = @m.xdut.xoffset_tail.msky130_fd_pr__nfet_01v8[id] * 1e6
let filter_common_v = (v(xdut.filter_p) + v(xdut.filter_n)) / 2
let filter_difference_mv = (v(xdut.filter_p) - v(xdut.filter_n)) * 1e3
echo "offset_tail_ua = $&offset_tail_ua"
echo "filter_common_v = $&filter_common_v"
echo "filter_difference_mv = $&filter_difference_mv"

* bias and common-mode levels
let stage_bias_v = v(xdut.stage_bias)
let couple_p_v = v(xdut.couple_p)
let couple_n_v = v(xdut.couple_n)
echo "stage_bias_v = $&stage_bias_v"
echo "couple_p_v = $&couple_p_v"
echo "couple_n_v = $&couple_n_v"
let index = 0
while index < $stages
  set node_p = xdut.gain{$&index}_p
  set node_n = xdut.gain{$&index}_n
  let common_v = (v($node_p) + v($node_n)) / 2
  echo "gain{$&index}_common_v = $&common_v"
  let index = index + 1
end

* ----------------------------------------------------------------------
* Differential gain at 400 MHz
* ----------------------------------------------------------------------
ac lin 1 400meg 400meg
let input = v(drive_p) - v(drive_n)
let index = 0
while index < $stages
  set node_p = xdut.gain{$&index}_p
  set node_n = xdut.gain{$&index}_n
  let stage_gain = mag((v($node_p) - v($node_n)) / input)
  echo "gain{$&index}_ac_gain = $&stage_gain"
  let index = index + 1
end
let couple_ac_gain = mag((v(xdut.couple_p) - v(xdut.couple_n)) / input)
echo "couple_ac_gain = $&couple_ac_gain"

* ----------------------------------------------------------------------
* Stage output levels over the last period of each code
* ----------------------------------------------------------------------
* Samples outside the window are moved past the rails, so that vecmin
* and vecmax see only the window.
tran 5p $&stop
let code0_window = (time ge code_change - period) * (time le code_change)
let code8_window = (time ge stop - period) * (time le stop)
let stage_set_low_code0_v = vecmin(v(xdut.stage_set) + 10 * (1 - code0_window))
let stage_set_high_code0_v = vecmax(v(xdut.stage_set) - 10 * (1 - code0_window))
let stage_reset_low_code0_v = vecmin(v(xdut.stage_reset) + 10 * (1 - code0_window))
let stage_reset_high_code0_v = vecmax(v(xdut.stage_reset) - 10 * (1 - code0_window))
let stage_set_low_code8_v = vecmin(v(xdut.stage_set) + 10 * (1 - code8_window))
let stage_set_high_code8_v = vecmax(v(xdut.stage_set) - 10 * (1 - code8_window))
let stage_reset_low_code8_v = vecmin(v(xdut.stage_reset) + 10 * (1 - code8_window))
let stage_reset_high_code8_v = vecmax(v(xdut.stage_reset) - 10 * (1 - code8_window))
echo "stage_set_low_code0_v = $&stage_set_low_code0_v"
echo "stage_set_high_code0_v = $&stage_set_high_code0_v"
echo "stage_reset_low_code0_v = $&stage_reset_low_code0_v"
echo "stage_reset_high_code0_v = $&stage_reset_high_code0_v"
echo "stage_set_low_code8_v = $&stage_set_low_code8_v"
echo "stage_set_high_code8_v = $&stage_set_high_code8_v"
echo "stage_reset_low_code8_v = $&stage_reset_low_code8_v"
echo "stage_reset_high_code8_v = $&stage_reset_high_code8_v"
.endc

.end
