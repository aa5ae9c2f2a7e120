* Written by studies/core/variants.py for the core study variant 'step_15p'.
* The size table's core with the transient step held to 15 ps. Run the script again rather than edit.
* cross_quad_nmos.spice
* Cross-quad pair schematic, rendered by nagphasecells.netlist from templates/sky130/cross_quad_pair.spice.j2

.subckt cross_quad_nmos gate_a gate_b drain_a drain_b source vss
XMA_0 drain_a gate_a source vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
XMA_1 drain_a gate_a source vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
XMA_2 drain_a gate_a source vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
XMA_3 drain_a gate_a source vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
XMB_0 drain_b gate_b source vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
XMB_1 drain_b gate_b source vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
XMB_2 drain_b gate_b source vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
XMB_3 drain_b gate_b source vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
XMdummy_0 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
XMdummy_1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
XMdummy_2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
XMdummy_3 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 nf=1
.ends cross_quad_nmos
