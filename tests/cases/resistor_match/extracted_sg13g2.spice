* SG13G2 resistor pair in the form that signoff extract writes, devices only
.subckt resistor_pair a_0 a_1 b_0 b_1 vss
X0 net_2_82_5_78 a_0 vss rppd l=5.78u w=2u
X1 net_2_82_5_78 a_1 vss rppd l=5.78u w=2u
X2 vss vss vss rppd l=5.78u w=2u
X3 net_5_64_5_78 b_1 vss rppd l=5.78u w=2u
X4 net_5_64_5_78 b_0 vss rppd l=5.78u w=2u
X5 vss vss vss rppd l=5.78u w=2u
.ends resistor_pair
