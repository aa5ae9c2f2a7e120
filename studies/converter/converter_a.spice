* Hand-written netlist for the converter structure study, candidate A
* ----------------------------------------------------------------------
* converter_a.spice
* Preamplifier, AC coupling, self-biased inverters
* ----------------------------------------------------------------------

.subckt converter_a vdd vss inp inn ibias out

* bias mirror
Xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.500 nf=1

* preamplifier with resistor loads
Xpre_p pre_n inp pre_tail vss sky130_fd_pr__nfet_01v8 W=6.000 L=0.150 nf=1
Xpre_n pre_p inn pre_tail vss sky130_fd_pr__nfet_01v8 W=6.000 L=0.150 nf=1
Xpre_tail pre_tail ibias vss vss sky130_fd_pr__nfet_01v8 W=20.500 L=0.500 nf=1
XRpre_p vdd pre_p vss sky130_fd_pr__res_high_po_0p69 l=11.600
XRpre_n vdd pre_n vss sky130_fd_pr__res_high_po_0p69 l=11.600

* coupling into self-biased inverters, one per preamplifier output
XCcouple_n pre_n couple_n sky130_fd_pr__cap_mim_m3_1 w=14.000 l=14.000
XCcouple_p pre_p couple_p sky130_fd_pr__cap_mim_m3_1 w=14.000 l=14.000
Xsquare_n_n square_n couple_n vss vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
Xsquare_n_p square_n couple_n vdd vdd sky130_fd_pr__pfet_01v8 W=2.200 L=0.150 nf=1
XRfeedback_n square_n couple_n vss sky130_fd_pr__res_high_po_0p35 l=350.000
Xsquare_p_n square_p couple_p vss vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
Xsquare_p_p square_p couple_p vdd vdd sky130_fd_pr__pfet_01v8 W=2.200 L=0.150 nf=1
XRfeedback_p square_p couple_p vss sky130_fd_pr__res_high_po_0p35 l=350.000

* The square_p side drives only a copy of the chain's second inverter,
* so that both self-biased inverters see the same load.
Xdrive_n drive square_n vss vss sky130_fd_pr__nfet_01v8 W=1.500 L=0.150 nf=1
Xdrive_p drive square_n vdd vdd sky130_fd_pr__pfet_01v8 W=3.300 L=0.150 nf=1
Xdrive_load_n drive_load square_p vss vss sky130_fd_pr__nfet_01v8 W=1.500 L=0.150 nf=1
Xdrive_load_p drive_load square_p vdd vdd sky130_fd_pr__pfet_01v8 W=3.300 L=0.150 nf=1

* output inverter
Xout_n out drive vss vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xout_p out drive vdd vdd sky130_fd_pr__pfet_01v8 W=8.800 L=0.150 nf=1
.ends converter_a
