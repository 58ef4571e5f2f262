* small extracted cell, capacitances in three notations
.subckt small vdd vss y out
X0 out y vdd vdd sg13_hv_pmos w=2u l=1u
X1 y y vss vss sg13_hv_nmos w=2u l=4u
Cw0 y vdd 2.5e-15
Cw1 out y 1.5f
Cw2 vss y 0.25e-15
Cw3 y out
+ 0.75e-15
Cw4 out vss 9e-15
.ends small
