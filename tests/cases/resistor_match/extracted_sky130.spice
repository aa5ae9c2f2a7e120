* SKY130 resistor pair in the form that signoff extract writes, devices only
.subckt resistor_pair a_0 a_1 b_0 b_1 vss
X0 net_6_12_7_43 b_0 vss sky130_fd_pr__res_high_po_2p85 l=7.51
X1 net_3_06_7_43 a_1 vss sky130_fd_pr__res_high_po_2p85 l=7.51
X2 net_3_06_7_43 a_0 vss sky130_fd_pr__res_high_po_2p85 l=7.51
X3 net_6_12_7_43 b_1 vss sky130_fd_pr__res_high_po_2p85 l=7.51
X4 vss vss vss sky130_fd_pr__res_high_po_2p85 l=7.51
X5 vss vss vss sky130_fd_pr__res_high_po_2p85 l=7.51
.ends resistor_pair
