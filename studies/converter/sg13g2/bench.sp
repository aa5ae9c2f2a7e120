* converter testbench on the core's own waveform, SG13G2 structure study
* ----------------------------------------------------------------------
* bench.sp
* Converter delay and duty over the sixteen codes, SG13G2
* ----------------------------------------------------------------------

* Two ideal currents switched by the quadrature clocks, weighted 16 - k
* and k units, feed the SG13G2 core's load pair and integrating
* capacitors, so the converter sees the swing, common mode and shape of
* code k. The load pair (1.56 kOhm) and 2.64 pF give the 4.12 ns time
* constant of the SKY130 bench.
.param period  = 2.5n
.param edge    = 20p
.param start   = 1n
.param warm    = 24
.param hold    = 32
.param settle  = 4
.param unit    = 10u
.param core_cap = 2.64p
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
vraw_i raw_i 0 pulse(0 1 {i_edge} {edge} {edge} {period / 2 - edge} {period})
vraw_q raw_q 0 pulse(0 1 {i_edge + period / 4} {edge} {edge} {period / 2 - edge} {period})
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
xdut vdd vss core_p core_n ibias out converter_sg13g2
xfanout_0 fanout_0 out vddl vss sg13g2_inv_4
xfanout_1 fanout_1 out vddl vss sg13g2_inv_4
xfanout_2 fanout_2 out vddl vss sg13g2_inv_4
xfanout_3 fanout_3 out vddl vss sg13g2_inv_4

* The step is held to 5 ps because the figures are differences of a few
* ps between edges, and the default step control moved them by up to 3 ps.
.tran 5p 1340.6875n

.control
set num_threads=1
run
echo "converter_setup period_s=2.5e-09 start_s=6.875e-10 warm_periods=24 hold_periods=32 settle_periods=4 slowest_tau_periods=25"
set wr_singlescale
set wr_vecnames
let diff = v(core_p) - v(core_n)
wrdata converter_wave.txt diff v(out) v(code) i(vsupply) v(vdd) v(xdut.stage_set) v(xdut.stage_reset)
.endc

.end
