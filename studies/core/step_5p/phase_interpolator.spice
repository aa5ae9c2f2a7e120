* Written by studies/core/variants.py for the core study variant 'step_5p'.
* The size table's core with the transient step held to 5 ps. Run the script again rather than edit.
* phase_interpolator.spice
* Phase interpolator schematic, rendered by nagphasecells.netlist from templates/sky130/phase_interpolator.spice.j2

* ----------------------------------------------------------------------
* Code inverter
* ----------------------------------------------------------------------
.subckt phase_interpolator_inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 nf=1
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.840 L=0.150 nf=1
.ends phase_interpolator_inv

* ----------------------------------------------------------------------
* CML input buffer, outp high when inp is high
* ----------------------------------------------------------------------
.subckt phase_interpolator_buffer inp inn outp outn nbias vdd vss
Xin_p outn inp tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xin_n outp inn tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 W=16.000 L=0.500 nf=1
Xload vdd outp vdd outn vss resistor_pair
* gate capacitors that set the edge time at the core's pair gates
Xedge_p vss outp vss vss sky130_fd_pr__nfet_01v8 W=3.000 L=2.000 nf=1
Xedge_n vss outn vss vss sky130_fd_pr__nfet_01v8 W=3.000 L=2.000 nf=1
.ends phase_interpolator_buffer

* ----------------------------------------------------------------------
* Phase interpolator
* ----------------------------------------------------------------------
.subckt phase_interpolator vdd vss ip in qp qn code_3 code_2 code_1 code_0 ibias out

* bias mirror: ibias sets every tail, the weight DAC and the converter
Xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.500 nf=1
Xbias_sink bias_p ibias vss vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.500 nf=1
Xbias_p_diode bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=4.000 L=0.500 nf=1
Xbias_dac dac_bias bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=4.000 L=0.500 nf=1
Xbias_converter converter_bias bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=4.000 L=0.500 nf=1

* input buffers
Xbuffer_i ip in drive_i_p drive_i_n ibias vdd vss phase_interpolator_buffer
Xbuffer_q qp qn drive_q_p drive_q_n ibias vdd vss phase_interpolator_buffer

* core: both pairs pull core_n down while their phase is high
Xpair_i drive_i_p drive_i_n core_n core_p tail_i vss cross_quad_nmos
Xpair_q drive_q_p drive_q_n core_n core_p tail_q vss cross_quad_nmos
Xload vdd core_p vdd core_n vss resistor_pair
XCcore_p core_p vss sky130_fd_pr__cap_mim_m3_1 w=34.300 l=34.300
XCcore_n core_n vss sky130_fd_pr__cap_mim_m3_1 w=34.300 l=34.300

* weight DAC
Xdac dac_bias dac_b0 dac_b1 dac_b2 dac_b3 dac_fixed vss weight_dac

* switch pairs, to Q when the bit is 1 and to I when it is 0
Xselect_n0 code_0 select_n0 vdd vss phase_interpolator_inv
Xselect0 select_n0 select0 vdd vss phase_interpolator_inv
Xswitch0_q tail_q select0 dac_b0 vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
Xswitch0_i tail_i select_n0 dac_b0 vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
Xselect_n1 code_1 select_n1 vdd vss phase_interpolator_inv
Xselect1 select_n1 select1 vdd vss phase_interpolator_inv
Xswitch1_q tail_q select1 dac_b1 vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.150 nf=1
Xswitch1_i tail_i select_n1 dac_b1 vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.150 nf=1
Xselect_n2 code_2 select_n2 vdd vss phase_interpolator_inv
Xselect2 select_n2 select2 vdd vss phase_interpolator_inv
Xswitch2_q tail_q select2 dac_b2 vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xswitch2_i tail_i select_n2 dac_b2 vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xselect_n3 code_3 select_n3 vdd vss phase_interpolator_inv
Xselect3 select_n3 select3 vdd vss phase_interpolator_inv
Xswitch3_q tail_q select3 dac_b3 vss sky130_fd_pr__nfet_01v8 W=8.000 L=0.150 nf=1
Xswitch3_i tail_i select_n3 dac_b3 vss sky130_fd_pr__nfet_01v8 W=8.000 L=0.150 nf=1
* The fixed unit passes an always-on switch, so that its drain sits
* where the steered units' drains sit.
Xswitch_fixed tail_i vdd dac_fixed vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1

* converter and output buffer
Xconverter vdd vss core_p core_n converter_bias out converter
.ends phase_interpolator
