* phase interpolator code-sweep testbench, SKY130
* Written by studies/core/variants.py from benches/sky130/sweep.sp, each code held 40 periods, the step held to 20p.
* ----------------------------------------------------------------------
* sweep.sp
* Phase of out over the sixteen codes
* ----------------------------------------------------------------------

* Ideal CML clocks swing from vdd down by swing on each side, I leading
* Q by a quarter period, and the code steps from 0 to 15, each held for
* hold periods.
.param period     = 2.5n
.param drive_edge = 50p
.param code_edge  = 50p
.param swing      = 0.4
.param start      = 1n
.param warm       = 64
.param hold       = 40
.param code_time  = {hold * period}

* The I clock is a quarter period into its high phase at the start, where
* code 0's steady wave crosses zero as the operating point does. Codes
* change an eighth of a period after an I edge, where the waves of
* adjacent codes nearly meet, so a code step leaves little to settle.
.param i_edge     = {start - period / 4}
.param origin     = {i_edge + period / 8}
.param first_code = {origin + warm * period}

* supplies: block, fan-out-of-four load, bias reference and code drivers
vsupply vdd  0 {vdd}
vload   vddl 0 {vdd}
vbias   vddb 0 {vdd}
vground vss  0 0
ireference vddb ibias 20u

* Clocks sit at their mean until the start, so that the operating point
* has both tails split evenly and the coupling capacitors precharged.
vraw_i raw_i 0 pulse(0 1 {i_edge} {drive_edge} {drive_edge} {period / 2 - drive_edge} {period})
vraw_q raw_q 0 pulse(0 1 {i_edge + period / 4} {drive_edge} {drive_edge} {period / 2 - drive_edge} {period})
bip ip 0 v = time < start ? vdd - swing / 2 : vdd - swing * (1 - v(raw_i))
bin in 0 v = time < start ? vdd - swing / 2 : vdd - swing * v(raw_i)
bqp qp 0 v = time < start ? vdd - swing / 2 : vdd - swing * (1 - v(raw_q))
bqn qn 0 v = time < start ? vdd - swing / 2 : vdd - swing * v(raw_q)

* code bits, bit k high for 2^k codes in every 2^(k+1)
vcode_0 code_0 0 pulse(0 {vdd} {first_code + 1 * code_time} {code_edge} {code_edge} {1 * code_time - code_edge} {2 * code_time})
vcode_1 code_1 0 pulse(0 {vdd} {first_code + 2 * code_time} {code_edge} {code_edge} {2 * code_time - code_edge} {4 * code_time})
vcode_2 code_2 0 pulse(0 {vdd} {first_code + 4 * code_time} {code_edge} {code_edge} {4 * code_time - code_edge} {8 * code_time})
vcode_3 code_3 0 pulse(0 {vdd} {first_code + 8 * code_time} {code_edge} {code_edge} {8 * code_time - code_edge} {16 * code_time})
bcode code 0 v = min(15, max(0, floor((time - first_code) / code_time)))

* block and its fan-out of four
xdut vdd vss ip in qp qn code_3 code_2 code_1 code_0 ibias out phase_interpolator
xfanout_0 out vss vss vddl vddl fanout_0 sky130_fd_sc_hd__inv_4
xfanout_1 out vss vss vddl vddl fanout_1 sky130_fd_sc_hd__inv_4
xfanout_2 out vss vss vddl vddl fanout_2 sky130_fd_sc_hd__inv_4
xfanout_3 out vss vss vddl vddl fanout_3 sky130_fd_sc_hd__inv_4

* The step is held to 20 ps, because the figures are differences of a few
* ps between edges, which the default step control leaves coarser. The
* core study, section 3, gives the error and the saving of each step tried.
.tran 20p 1760.6875n

.control
set num_threads=1
run
echo "sweep_setup period_s=2.5e-09 start_s=6.875e-10 warm_periods=64 hold_periods=40 settle_periods=4 slowest_tau_periods=25"
set wr_singlescale
set wr_vecnames
let clock = v(ip) - v(in)
let core = v(xdut.core_p) - v(xdut.core_n)
wrdata sweep_wave.txt clock v(out) v(code) i(vsupply) v(vdd) core
.endc

.end
