* cell, extracted by Magic
.subckt cell vdd vss c b e
X0 c b e vss npn13g2 nx=1
X1 c b vss vss npn13g2 nx=1
X2 a b vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
Cw0 a c 5e-15
.ends cell
