* phase interpolator headroom of the weight DAC units, SKY130
* ----------------------------------------------------------------------
* headroom.sp
* Unit drain and tail voltages at one static code
* ----------------------------------------------------------------------

* The clocks of the sweep bench run at a static code for 20 periods, and
* the lowest drain voltage of each unit group and tail over the last
* period is printed, with the time that the I pair's gate drive takes to
* pass from -0.15 V to +0.15 V.
.param period     = 2.5n
.param drive_edge = 50p
.param swing      = 0.4
.param start      = 1n
.param code       = 0
.param bit_0      = {floor(code / 1) - 2 * floor(code / 2)}
.param bit_1      = {floor(code / 2) - 2 * floor(code / 4)}
.param bit_2      = {floor(code / 4) - 2 * floor(code / 8)}
.param bit_3      = {floor(code / 8) - 2 * floor(code / 16)}
.param i_edge     = {start - period / 4}
.param window_start = {start + 19 * period}
.param window_end   = {start + 20 * period}
.param window_edge  = {i_edge + 20 * period - period / 8}

vsupply vdd  0 {vdd}
vload   vddl 0 {vdd}
vbias   vddb 0 {vdd}
vground vss  0 0
ireference vddb ibias 20u

vraw_i raw_i 0 pulse(0 1 {i_edge} {drive_edge} {drive_edge} {period / 2 - drive_edge} {period})
vraw_q raw_q 0 pulse(0 1 {i_edge + period / 4} {drive_edge} {drive_edge} {period / 2 - drive_edge} {period})
bip ip 0 v = time < start ? vdd - swing / 2 : vdd - swing * (1 - v(raw_i))
bin in 0 v = time < start ? vdd - swing / 2 : vdd - swing * v(raw_i)
bqp qp 0 v = time < start ? vdd - swing / 2 : vdd - swing * (1 - v(raw_q))
bqn qn 0 v = time < start ? vdd - swing / 2 : vdd - swing * v(raw_q)
vcode_0 code_0 0 {vdd * bit_0}
vcode_1 code_1 0 {vdd * bit_1}
vcode_2 code_2 0 {vdd * bit_2}
vcode_3 code_3 0 {vdd * bit_3}

xdut vdd vss ip in qp qn code_3 code_2 code_1 code_0 ibias out phase_interpolator
bgate_i gate_i 0 v = v(xdut.drive_i_p) - v(xdut.drive_i_n)
xfanout_0 out vss vss vddl vddl fanout_0 sky130_fd_sc_hd__inv_4
xfanout_1 out vss vss vddl vddl fanout_1 sky130_fd_sc_hd__inv_4
xfanout_2 out vss vss vddl vddl fanout_2 sky130_fd_sc_hd__inv_4
xfanout_3 out vss vss vddl vddl fanout_3 sky130_fd_sc_hd__inv_4

.tran 5p {window_end + period}

.meas tran unit_b0_v  min v(xdut.dac_b0)    from={window_start} to={window_end}
.meas tran unit_b1_v  min v(xdut.dac_b1)    from={window_start} to={window_end}
.meas tran unit_b2_v  min v(xdut.dac_b2)    from={window_start} to={window_end}
.meas tran unit_b3_v  min v(xdut.dac_b3)    from={window_start} to={window_end}
.meas tran unit_fix_v min v(xdut.dac_fixed) from={window_start} to={window_end}
.meas tran tail_i_v   min v(xdut.tail_i)    from={window_start} to={window_end}
.meas tran tail_q_v   min v(xdut.tail_q)    from={window_start} to={window_end}
.meas tran dac_gate_v avg v(xdut.dac_bias)  from={window_start} to={window_end}
.meas tran gate_edge  trig v(gate_i) val=-0.15 rise=1 td={window_edge}
+                     targ v(gate_i) val=0.15  rise=1 td={window_edge}

.control
set num_threads=1
run
.endc

.end
