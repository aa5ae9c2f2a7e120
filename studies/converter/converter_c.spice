* Hand-written netlist for the converter structure study, candidate C
* ----------------------------------------------------------------------
* converter_c.spice
* Two gain stages, AC coupling, one mirror-loaded stage
* ----------------------------------------------------------------------

.subckt converter_c vdd vss inp inn ibias out

* bias mirror
Xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.500 nf=1

* gain stages with resistor loads
Xgain0_p gain0_n inp gain0_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xgain0_n gain0_p inn gain0_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xgain0_tail gain0_tail ibias vss vss sky130_fd_pr__nfet_01v8 W=10.000 L=0.500 nf=1
XRgain0_p vdd gain0_p vss sky130_fd_pr__res_high_po_0p69 l=6.500
XRgain0_n vdd gain0_n vss sky130_fd_pr__res_high_po_0p69 l=6.500
Xgain1_p gain1_n gain0_p gain1_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xgain1_n gain1_p gain0_n gain1_tail vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.150 nf=1
Xgain1_tail gain1_tail ibias vss vss sky130_fd_pr__nfet_01v8 W=10.000 L=0.500 nf=1
XRgain1_p vdd gain1_p vss sky130_fd_pr__res_high_po_0p69 l=6.500
XRgain1_n vdd gain1_n vss sky130_fd_pr__res_high_po_0p69 l=6.500

* coupling to the stage inputs, biased from the replica
XCcouple_p gain1_p couple_p sky130_fd_pr__cap_mim_m3_1 w=7.000 l=7.000
XCcouple_n gain1_n couple_n sky130_fd_pr__cap_mim_m3_1 w=7.000 l=7.000
XRcouple_p couple_p stage_bias vss sky130_fd_pr__res_high_po_0p35 l=100.000
XRcouple_n couple_n stage_bias vss sky130_fd_pr__res_high_po_0p35 l=100.000

* replica of a stage input, over a source resistor
Xreplica_sink replica_mirror ibias vss vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.500 nf=1
Xreplica_diode replica_mirror replica_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2.000 L=0.500 nf=1
Xreplica_source stage_bias replica_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2.000 L=0.500 nf=1
Xreplica stage_bias stage_bias replica_tail vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.150 nf=1
XRreplica replica_tail vss vss sky130_fd_pr__res_high_po_0p35 l=2.000

* stage with a mirror load, output low when inp is high
Xstage_n mirror couple_n stage_tail vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.150 nf=1
Xstage_p stage couple_p stage_tail vss sky130_fd_pr__nfet_01v8 W=2.000 L=0.150 nf=1
Xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2.000 L=0.150 nf=1
Xload stage mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2.000 L=0.150 nf=1
Xstage_tail stage_tail ibias vss vss sky130_fd_pr__nfet_01v8 W=4.000 L=0.500 nf=1

* squaring inverter and output buffer
Xsquare_n square stage vss vss sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 nf=1
Xsquare_p square stage vdd vdd sky130_fd_pr__pfet_01v8 W=0.840 L=0.150 nf=1
Xbuffer0_n buffer_0 square vss vss sky130_fd_pr__nfet_01v8 W=0.840 L=0.150 nf=1
Xbuffer0_p buffer_0 square vdd vdd sky130_fd_pr__pfet_01v8 W=1.680 L=0.150 nf=1
Xbuffer1_n out buffer_0 vss vss sky130_fd_pr__nfet_01v8 W=3.000 L=0.150 nf=1
Xbuffer1_p out buffer_0 vdd vdd sky130_fd_pr__pfet_01v8 W=6.000 L=0.150 nf=1
.ends converter_c
