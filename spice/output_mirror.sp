* IOUT output mirror
.subckt output_mirror vdd vss idrain iout rng vbp vcp

* input unit
XMIN in_source in_gate vdd vdd sg13_hv_pmos w=6u l=10u ng=1
XCIN in_gate idrain in_source vdd sg13_hv_pmos w=10u l=1u ng=1
XRB in_gate idrain vss rppd w=1u l=583.6u b=0

* fixed output unit
XMO1 out1_source in_gate vdd vdd sg13_hv_pmos w=6u l=10u ng=1
XCO1 out1_drain idrain out1_source vdd sg13_hv_pmos w=10u l=1u ng=1
XSO1 iout vss out1_drain vdd sg13_hv_pmos w=2u l=1u ng=1

* switched output units
XMO2 out2_source in_gate vdd vdd sg13_hv_pmos w=6u l=10u ng=1
XCO2 out2_drain idrain out2_source vdd sg13_hv_pmos w=10u l=1u ng=1
XSO2 iout switch_gate out2_drain vdd sg13_hv_pmos w=2u l=1u ng=1
XMO3 out3_source in_gate vdd vdd sg13_hv_pmos w=6u l=10u ng=1
XCO3 out3_drain idrain out3_source vdd sg13_hv_pmos w=10u l=1u ng=1
XSO3 iout switch_gate out3_drain vdd sg13_hv_pmos w=2u l=1u ng=1
XMO4 out4_source in_gate vdd vdd sg13_hv_pmos w=6u l=10u ng=1
XCO4 out4_drain idrain out4_source vdd sg13_hv_pmos w=10u l=1u ng=1
XSO4 iout switch_gate out4_drain vdd sg13_hv_pmos w=2u l=1u ng=1
XMO5 out5_source in_gate vdd vdd sg13_hv_pmos w=6u l=10u ng=1
XCO5 out5_drain idrain out5_source vdd sg13_hv_pmos w=10u l=1u ng=1
XSO5 iout switch_gate out5_drain vdd sg13_hv_pmos w=2u l=1u ng=1

* RNG level shifter
XLU1 shift_mid vbp vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XLU2 shift_out vcp shift_mid vdd sg13_hv_pmos w=4u l=1u ng=1
XLN shift_out rng vss vss sg13_hv_nmos w=4u l=1u ng=1

* switch gate drive
XIP1 range_high shift_out vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XIN1 range_high shift_out vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XIP2 switch_gate range_high vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XIN2 switch_gate range_high vss vss sg13_hv_nmos w=1u l=0.5u ng=1

.ends output_mirror
