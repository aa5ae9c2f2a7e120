* converter_half_pump testbench, written by studies/duty_loop/variants.py from benches/sky130/converter.sp
* ----------------------------------------------------------------------
* bench_half_pump.sp: Duty loop sensing out against half the supply, pump integrator
* ----------------------------------------------------------------------

* Two ideal currents switched by the quadrature clocks, weighted 16 - k
* and k units, feed the core's load pair and integrating capacitors, so
* the converter sees the swing, common mode and shape of code k. The
* unit, the capacitance and the load come from the size table, and a
* pytest case holds these values to it.
.param period  = 2.5n
.param edge    = 20p
.param start   = 1n
.param warm    = 192
.param hold    = 48
.param settle  = 4
.param unit    = 10u
.param input_duty = 0.5
.param core_cap = 2.06p
* a bench-only offset in series with the converter's plus input, which
* the duty loop study sets with --at offset=...
.param offset = 0
.param code_time  = {hold * period}

* The I clock is a quarter period into its high phase at the start, where
* code 0's steady wave crosses zero as the operating point does. Codes
* change an eighth of a period after an I edge, where the waves of
* adjacent codes nearly meet, so a code step leaves little to settle.
.param i_edge     = {start - period / 4}
.param origin     = {i_edge + period / 8}
.param first_code = {origin + warm * period}

* supplies: converter, core load and bias, fan-out-of-four load
vsupply vdd  0 {vdd}
vcore   vddc 0 {vdd}
vload   vddl 0 {vdd}
vground vss  0 0
ireference vddc ibias 20u

* Clocks sit at their mean until the start, so that the operating point
* has both tails split evenly and the coupling capacitors precharged.
vraw_i raw_i 0 pulse(0 1 {i_edge} {edge} {edge} {input_duty * period - edge} {period})
vraw_q raw_q 0 pulse(0 1 {i_edge + period / 4} {edge} {edge} {input_duty * period - edge} {period})
bclock_i clock_i 0 v = time < start ? 0.5 : v(raw_i)
bclock_q clock_q 0 v = time < start ? 0.5 : v(raw_q)
bcode code 0 v = min(15, max(0, floor((time - first_code) / code_time)))

* core replica
bi_p core_p 0 i = unit * (16 - v(code)) * v(clock_i)
bi_n core_n 0 i = unit * (16 - v(code)) * (1 - v(clock_i))
bq_p core_p 0 i = unit * v(code) * v(clock_q)
bq_n core_n 0 i = unit * v(code) * (1 - v(clock_q))
xload vddc core_p vddc core_n vss resistor_pair
ccore_p core_p 0 {core_cap}
ccore_n core_n 0 {core_cap}

* converter and its fan-out of four
voffset core_p dut_p {offset}
xdut vdd vss dut_p core_n ibias out converter_half_pump
xfanout_0 out vss vss vddl vddl fanout_0 sky130_fd_sc_hd__inv_4
xfanout_1 out vss vss vddl vddl fanout_1 sky130_fd_sc_hd__inv_4
xfanout_2 out vss vss vddl vddl fanout_2 sky130_fd_sc_hd__inv_4
xfanout_3 out vss vss vddl vddl fanout_3 sky130_fd_sc_hd__inv_4

* The step is held to 5 ps, because the figures are differences of a few
* ps between edges, which the default step control leaves coarser.
.tran 5p 2400.6875n

.control
set num_threads=1
run
echo "converter_setup period_s=2.5e-09 start_s=6.875e-10 warm_periods=192 hold_periods=48 settle_periods=4 slowest_tau_periods=25"
set wr_singlescale
set wr_vecnames
let diff = v(core_p) - v(core_n)
wrdata converter_wave.txt diff v(out) v(code) i(vsupply) v(vdd) v(xdut.stage_set) v(xdut.stage_reset) v(xdut.duty_int)
.endc

.end
