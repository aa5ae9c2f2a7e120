* Hand-written for the converter structure study, not rendered from a template
* ----------------------------------------------------------------------
* converter.spice
* CML-to-CMOS converter schematic, SG13G2
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------
.subckt converter_inv a y vdd vss
Xn y a vss vss sg13_lv_nmos w=0.500u l=0.130u ng=1
Xp y a vdd vdd sg13_lv_pmos w=1.000u l=0.130u ng=1
.ends converter_inv

* Only rising stage edges are timed, so the first squaring inverter is
* skewed for a fast fall and the second for a fast rise.
.subckt converter_inv_fall a y vdd vss
Xn y a vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1
Xp y a vdd vdd sg13_lv_pmos w=0.500u l=0.130u ng=1
.ends converter_inv_fall

.subckt converter_inv_rise a y vdd vss
Xn y a vss vss sg13_lv_nmos w=0.500u l=0.130u ng=1
Xp y a vdd vdd sg13_lv_pmos w=1.500u l=0.130u ng=1
.ends converter_inv_rise

.subckt converter_nand2 a b y vdd vss
Xn_a y a stack vss sg13_lv_nmos w=1.000u l=0.130u ng=1
Xn_b stack b vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1
Xp_a y a vdd vdd sg13_lv_pmos w=1.000u l=0.130u ng=1
Xp_b y b vdd vdd sg13_lv_pmos w=1.000u l=0.130u ng=1
.ends converter_nand2

* ----------------------------------------------------------------------
* Current-biased stage with a mirror load, output high when inp is high
* ----------------------------------------------------------------------
.subckt converter_stage inp inn out nbias vdd vss
Xin_p mirror inp tail vss sg13_lv_nmos w=4.000u l=0.130u ng=1
Xin_n out inn tail vss sg13_lv_nmos w=4.000u l=0.130u ng=1
Xload_diode mirror mirror vdd vdd sg13_lv_pmos w=4.000u l=0.130u ng=1
Xload out mirror vdd vdd sg13_lv_pmos w=4.000u l=0.130u ng=1
Xtail tail nbias vss vss sg13_lv_nmos w=8.000u l=1.000u ng=1 m=2
.ends converter_stage

* ----------------------------------------------------------------------
* Rising-edge pulse, low for the delay of the inverter chain
* ----------------------------------------------------------------------
.subckt converter_pulse a pulse vdd vss
Xdelay_0 a delay_0 vdd vss converter_inv
Xdelay_1 delay_0 delay_1 vdd vss converter_inv
Xdelay_2 delay_1 delay_2 vdd vss converter_inv
Xdelay_3 delay_2 delay_3 vdd vss converter_inv
Xdelay_4 delay_3 delay_4 vdd vss converter_inv
Xgate a delay_4 pulse vdd vss converter_nand2
.ends converter_pulse

* ----------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------
.subckt converter_sg13g2 vdd vss inp inn ibias out

* bias mirror
Xbias_diode ibias ibias vss vss sg13_lv_nmos w=8.000u l=1.000u ng=1

* Four gain stages with resistor loads. Each load drops about 0.2 V, which
* leaves the next tail 0.16 V above its saturation voltage at ss_cold.
Xgain0_p gain0_n inp gain0_tail vss sg13_lv_nmos w=4.000u l=0.130u ng=1
Xgain0_n gain0_p inn gain0_tail vss sg13_lv_nmos w=4.000u l=0.130u ng=1
Xgain0_tail gain0_tail ibias vss vss sg13_lv_nmos w=8.000u l=1.000u ng=1 m=3
XRgain0_p vdd gain0_p vss rppd w=1.000u l=22.200u b=0
XRgain0_n vdd gain0_n vss rppd w=1.000u l=22.200u b=0
Xgain1_p gain1_n gain0_p gain1_tail vss sg13_lv_nmos w=4.000u l=0.130u ng=1
Xgain1_n gain1_p gain0_n gain1_tail vss sg13_lv_nmos w=4.000u l=0.130u ng=1
Xgain1_tail gain1_tail ibias vss vss sg13_lv_nmos w=8.000u l=1.000u ng=1 m=3
XRgain1_p vdd gain1_p vss rppd w=1.000u l=22.200u b=0
XRgain1_n vdd gain1_n vss rppd w=1.000u l=22.200u b=0
Xgain2_p gain2_n gain1_p gain2_tail vss sg13_lv_nmos w=4.000u l=0.130u ng=1
Xgain2_n gain2_p gain1_n gain2_tail vss sg13_lv_nmos w=4.000u l=0.130u ng=1
Xgain2_tail gain2_tail ibias vss vss sg13_lv_nmos w=8.000u l=1.000u ng=1 m=3
XRgain2_p vdd gain2_p vss rppd w=1.000u l=22.200u b=0
XRgain2_n vdd gain2_n vss rppd w=1.000u l=22.200u b=0
Xgain3_p gain3_n gain2_p gain3_tail vss sg13_lv_nmos w=4.000u l=0.130u ng=1
Xgain3_n gain3_p gain2_n gain3_tail vss sg13_lv_nmos w=4.000u l=0.130u ng=1
Xgain3_tail gain3_tail ibias vss vss sg13_lv_nmos w=8.000u l=1.000u ng=1 m=3
XRgain3_p vdd gain3_p vss rppd w=1.000u l=22.200u b=0
XRgain3_n vdd gain3_n vss rppd w=1.000u l=22.200u b=0

* coupling to the stage inputs, biased from the replica
* 99 kOhm and 296 fF, 12 periods at 400 MHz
XCcouple_p couple_p gain3_p cap_cmim w=14.000u l=14.000u
XCcouple_n couple_n gain3_n cap_cmim w=14.000u l=14.000u
XRcouple_p couple_p stage_bias vss rppd w=0.500u l=195.000u b=0
XRcouple_n couple_n stage_bias vss rppd w=0.500u l=195.000u b=0

* replica of a stage input at half its tail current, over a source resistor
Xreplica_sink replica_mirror ibias vss vss sg13_lv_nmos w=8.000u l=1.000u ng=1
Xreplica_diode replica_mirror replica_mirror vdd vdd sg13_lv_pmos w=16.000u l=0.500u ng=2
Xreplica_source stage_bias replica_mirror vdd vdd sg13_lv_pmos w=16.000u l=0.500u ng=2
Xreplica stage_bias stage_bias replica_tail vss sg13_lv_nmos w=4.000u l=0.130u ng=1
XRreplica replica_tail vss vss rppd w=0.500u l=24.400u b=0

* set and reset stages, one per output phase
Xstage_set couple_p couple_n stage_set ibias vdd vss converter_stage
Xstage_reset couple_n couple_p stage_reset ibias vdd vss converter_stage
Xsquare_set stage_set square_set_n vdd vss converter_inv_fall
Xsquare_set_2 square_set_n square_set vdd vss converter_inv_rise
Xsquare_reset stage_reset square_reset_n vdd vss converter_inv_fall
Xsquare_reset_2 square_reset_n square_reset vdd vss converter_inv_rise
Xpulse_set square_set set_pulse vdd vss converter_pulse
Xpulse_reset square_reset reset_n vdd vss converter_pulse

* The latch resets through two gates and sets through one, so the set
* pulse passes a transmission gate that stands in for the second gate.
* Narrowed from 0.5/1.0 um to 0.22/0.44 um, it moved the set-to-reset
* difference at ss_cold from -17.7 ps to -8.7 ps.
Xmatch_n set_pulse vdd set_n vss sg13_lv_nmos w=0.220u l=0.130u ng=1
Xmatch_p set_pulse vss set_n vdd sg13_lv_pmos w=0.440u l=0.130u ng=1

* latch and output buffer
Xlatch_q set_n latch_qn latch_q vdd vss converter_nand2
Xlatch_qn reset_n latch_q latch_qn vdd vss converter_nand2
Xbuffer0_n buffer_0 latch_q vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1
Xbuffer0_p buffer_0 latch_q vdd vdd sg13_lv_pmos w=1.500u l=0.130u ng=1
Xbuffer1_n out buffer_0 vss vss sg13_lv_nmos w=3.000u l=0.130u ng=1
Xbuffer1_p out buffer_0 vdd vdd sg13_lv_pmos w=4.500u l=0.130u ng=1
.ends converter_sg13g2
