* extracted cell cut short by a full disk
.subckt small vdd vss y out
X0 out y vdd vdd sg13_hv_pmos w=2u l=1u
Cw0 y vdd 2.5e-15
Cw1 out y 1.5f
