* converter_copy_amp.spice
* Duty loop sensing out against its inverted copy, amplifier integrator. Written by studies/duty_loop/variants.py from the size table with these [converter.duty_loop] keys
*   sense = copy
*   copy_n_um = 0.42
*   copy_p_um = 0.84
*   load_cap_w_um = 28.3
*   load_cap_l_um = 28.3
* CML-to-CMOS converter schematic, rendered by nagphasecells.netlist from templates/sky130/converter.spice.j2

* ----------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------
.subckt converter_inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 nf=1
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.840 L=0.150 nf=1
.ends converter_inv

.subckt converter_nand2 a b y vdd vss
Xn_a y a stack vss sky130_fd_pr__nfet_01v8 W=0.840 L=0.150 nf=1
Xn_b stack b vss vss sky130_fd_pr__nfet_01v8 W=0.840 L=0.150 nf=1
Xp_a y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.840 L=0.150 nf=1
Xp_b y b vdd vdd sky130_fd_pr__pfet_01v8 W=0.840 L=0.150 nf=1
.ends converter_nand2

* ----------------------------------------------------------------------
* Current-biased stage with a mirror load, output high when inp is high
* ----------------------------------------------------------------------
.subckt converter_stage inp inn out nbias vdd vss
Xin_p mirror inp tail vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.150 nf=1
Xin_n out inn tail vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.150 nf=1
Xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2.000 L=0.150 nf=1
Xload out mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2.000 L=0.150 nf=1
Xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.500 nf=1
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
.subckt converter_copy_amp vdd vss inp inn ibias out

* bias mirror
Xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.500 nf=1

* gain stages with resistor loads
Xgain0_p gain0_n inp gain0_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xgain0_n gain0_p inn gain0_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xgain0_tail gain0_tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8.500 L=0.500 nf=1
XRgain0_p vdd gain0_p vss sky130_fd_pr__res_high_po_0p69 l=7.800
XRgain0_n vdd gain0_n vss sky130_fd_pr__res_high_po_0p69 l=7.800
Xgain1_p gain1_n gain0_p gain1_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xgain1_n gain1_p gain0_n gain1_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xgain1_tail gain1_tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8.500 L=0.500 nf=1
XRgain1_p vdd gain1_p vss sky130_fd_pr__res_high_po_0p69 l=7.800
XRgain1_n vdd gain1_n vss sky130_fd_pr__res_high_po_0p69 l=7.800
Xgain2_p gain2_n gain1_p gain2_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xgain2_n gain2_p gain1_n gain2_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xgain2_tail gain2_tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8.500 L=0.500 nf=1
XRgain2_p vdd gain2_p vss sky130_fd_pr__res_high_po_0p69 l=7.800
XRgain2_n vdd gain2_n vss sky130_fd_pr__res_high_po_0p69 l=7.800
Xgain3_p gain3_n gain2_p gain3_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xgain3_n gain3_p gain2_n gain3_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xgain3_tail gain3_tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8.500 L=0.500 nf=1
XRgain3_p vdd gain3_p vss sky130_fd_pr__res_high_po_0p69 l=7.800
XRgain3_n vdd gain3_n vss sky130_fd_pr__res_high_po_0p69 l=7.800

* The last stage's mean output, filtered far below 400 MHz, steers a pair
* on the first stage's loads, so that offsets and input duty error, which
* the limiting stages would pass to the output duty, are cancelled.
XRfilter_p gain3_p filter_p vss sky130_fd_pr__res_high_po_0p35 l=320.000
XRfilter_n gain3_n filter_n vss sky130_fd_pr__res_high_po_0p35 l=320.000
Xfilter_p vss filter_p vss vss sky130_fd_pr__nfet_01v8 W=3.500 L=3.500 nf=1
Xfilter_n vss filter_n vss vss sky130_fd_pr__nfet_01v8 W=3.500 L=3.500 nf=1
Xoffset_p gain0_p filter_p offset_tail vss sky130_fd_pr__nfet_01v8 W=2.000 L=1.000 nf=1
Xoffset_n gain0_n filter_n offset_tail vss sky130_fd_pr__nfet_01v8 W=2.000 L=1.000 nf=1
Xoffset_tail offset_tail ibias vss vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.500 nf=1

* Duty loop, outside the offset loop. The mean of out is compared with that
* of a matched inverted copy of out. A resistor-loaded pair
* amplifies the difference of the two filtered means, a capacitor between
* its outputs makes the loop's dominant pole, above which the pair
* integrates, and its outputs drive a trim pair.
* The trim pair draws its small tail current from the offset loop's
* filter nodes, so that it moves the mean that the offset loop holds, and
* the offset loop carries the correction to the first stage. The tail
* current clamps the correction.
Xduty_copy_n duty_copy out vss vss sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 nf=1
Xduty_copy_p duty_copy out vdd vdd sky130_fd_pr__pfet_01v8 W=0.840 L=0.150 nf=1
* out's mean on sense_p and its copy's on sense_n, each halved towards
* vdd, so that the pair's inputs sit at three quarters of the supply
XRsense_p out sense_p vss sky130_fd_pr__res_high_po_0p35 l=106.000
XRsense_p_up vdd sense_p vss sky130_fd_pr__res_high_po_0p35 l=106.000
Xsense_p vss sense_p vss vss sky130_fd_pr__nfet_01v8 W=3.000 L=3.000 nf=1
XRsense_n duty_copy sense_n vss sky130_fd_pr__res_high_po_0p35 l=106.000
XRsense_n_up vdd sense_n vss sky130_fd_pr__res_high_po_0p35 l=106.000
Xsense_n vss sense_n vss vss sky130_fd_pr__nfet_01v8 W=3.000 L=3.000 nf=1
* more duty raises duty_p and lowers duty_n
Xduty_in_p duty_n sense_p duty_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=1.000 nf=1
Xduty_in_n duty_p sense_n duty_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=1.000 nf=1
XRduty_p vdd duty_p vss sky130_fd_pr__res_high_po_0p35 l=320.000
XRduty_n vdd duty_n vss sky130_fd_pr__res_high_po_0p35 l=320.000
* the capacitor's series resistor puts a zero near the crossover
XCduty duty_p duty_zero sky130_fd_pr__cap_mim_m3_1 w=28.300 l=28.300
XRduty_zero duty_zero duty_n vss sky130_fd_pr__res_high_po_0p35 l=21.000
Xduty_tail duty_tail ibias vss vss sky130_fd_pr__nfet_01v8 W=0.420 L=1.000 nf=1
Xtrim_p filter_n duty_p trim_tail vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.500 nf=1
Xtrim_n filter_p duty_n trim_tail vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.500 nf=1
Xtrim_tail trim_tail ibias vss vss sky130_fd_pr__nfet_01v8 W=0.420 L=6.000 nf=1
* While the latch's pulses stop, as at the operating point and whenever
* the clocks stop, active decays, idle rises and the hold switches tie
* duty_p to duty_n and sense_p to sense_n, so that the loop starts from no
* correction rather than from its clamp.
Xactive_set active set_pulse vdd vdd sky130_fd_pr__pfet_01v8 W=0.840 L=0.150 nf=1
Xactive_reset active reset_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.840 L=0.150 nf=1
Xactive_sink active ibias vss vss sky130_fd_pr__nfet_01v8 W=0.420 L=8.000 nf=1
Xidle active idle vdd vss converter_inv
Xhold_n duty_p idle duty_n vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
Xhold_p duty_p active duty_n vdd sky130_fd_pr__pfet_01v8 W=1.000 L=0.150 nf=1
Xbalance_n sense_p idle sense_n vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
Xbalance_p sense_p active sense_n vdd sky130_fd_pr__pfet_01v8 W=1.000 L=0.150 nf=1

* coupling to the stage inputs, biased from the replica
XCcouple_p gain3_p couple_p sky130_fd_pr__cap_mim_m3_1 w=10.000 l=10.000
XCcouple_n gain3_n couple_n sky130_fd_pr__cap_mim_m3_1 w=10.000 l=10.000
XRcouple_p couple_p stage_bias vss sky130_fd_pr__res_high_po_0p35 l=160.000
XRcouple_n couple_n stage_bias vss sky130_fd_pr__res_high_po_0p35 l=160.000

* replica of a stage input at half its tail current, over a source resistor
Xreplica_sink replica_mirror ibias vss vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.500 nf=1
Xreplica_diode replica_mirror replica_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2.000 L=0.500 nf=1
Xreplica_source stage_bias replica_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2.000 L=0.500 nf=1
Xreplica stage_bias stage_bias replica_tail vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.150 nf=1
XRreplica replica_tail vss vss sky130_fd_pr__res_high_po_0p35 l=16.000

* set and reset stages, one per output phase
Xstage_set couple_p couple_n stage_set ibias vdd vss converter_stage
Xstage_reset couple_n couple_p stage_reset ibias vdd vss converter_stage
Xsquare_set stage_set square_set_n vdd vss converter_inv
Xsquare_set_2 square_set_n square_set vdd vss converter_inv
Xsquare_reset stage_reset square_reset_n vdd vss converter_inv
Xsquare_reset_2 square_reset_n square_reset vdd vss converter_inv
Xpulse_set square_set set_pulse vdd vss converter_pulse
Xpulse_reset square_reset reset_n vdd vss converter_pulse

* The latch resets through two gates and sets through one, so the set
* pulse passes a transmission gate that stands in for the second gate.
Xmatch_n set_pulse vdd set_n vss sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 nf=1
Xmatch_p set_pulse vss set_n vdd sky130_fd_pr__pfet_01v8 W=0.840 L=0.150 nf=1

* latch and output buffer
Xlatch_q set_n latch_qn latch_q vdd vss converter_nand2
Xlatch_qn reset_n latch_q latch_qn vdd vss converter_nand2
Xbuffer0_n buffer_0 latch_q vss vss sky130_fd_pr__nfet_01v8 W=0.840 L=0.150 nf=1
Xbuffer0_p buffer_0 latch_q vdd vdd sky130_fd_pr__pfet_01v8 W=1.680 L=0.150 nf=1
Xbuffer1_n out buffer_0 vss vss sky130_fd_pr__nfet_01v8 W=3.000 L=0.150 nf=1
Xbuffer1_p out buffer_0 vdd vdd sky130_fd_pr__pfet_01v8 W=6.000 L=0.150 nf=1
.ends converter_copy_amp
