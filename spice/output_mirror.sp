* output_mirror: IOUT mirror with the RNG range switch
.subckt output_mirror vdd vss idrain iout rng vbp vcp

* input unit
* The input current crosses XRB, so the cascode gates sit 0.3 V below the mirror
* gate and every mirror device stays about 0.16 V above VDSsat. XRB is rppd like
* R4, so its drop holds over trim codes, process and temperature.
XMIN in_source in_gate vdd vdd sg13_hv_pmos w=6u l=10u ng=1 $ 60 um2, gm/ID 4.4 at ss_cold
XCIN in_gate idrain in_source vdd sg13_hv_pmos w=10u l=1u ng=1 $ weak inversion, VDSsat near 0.1 V
XRB in_gate idrain vss rppd w=1u l=583.6u b=0 $ 150k, 0.3 V at 2 uA

* fixed output unit
* The switches sit below the cascodes, so their drop never reaches the mirror
* devices. The dummy keeps the fixed unit identical to the switched ones.
XMO1 out1_source in_gate vdd vdd sg13_hv_pmos w=6u l=10u ng=1 $ as XMIN
XCO1 out1_drain idrain out1_source vdd sg13_hv_pmos w=10u l=1u ng=1 $ as XCIN
XSO1 iout vss out1_drain vdd sg13_hv_pmos w=2u l=1u ng=1 $ always-on dummy, as the switches

* switched output units
XMO2 out2_source in_gate vdd vdd sg13_hv_pmos w=6u l=10u ng=1 $ as XMIN
XCO2 out2_drain idrain out2_source vdd sg13_hv_pmos w=10u l=1u ng=1 $ as XCIN
XSO2 iout switch_gate out2_drain vdd sg13_hv_pmos w=2u l=1u ng=1 $ L 1u keeps off-leakage near 60 pA at 125 C
XMO3 out3_source in_gate vdd vdd sg13_hv_pmos w=6u l=10u ng=1 $ as XMIN
XCO3 out3_drain idrain out3_source vdd sg13_hv_pmos w=10u l=1u ng=1 $ as XCIN
XSO3 iout switch_gate out3_drain vdd sg13_hv_pmos w=2u l=1u ng=1 $ as XSO2
XMO4 out4_source in_gate vdd vdd sg13_hv_pmos w=6u l=10u ng=1 $ as XMIN
XCO4 out4_drain idrain out4_source vdd sg13_hv_pmos w=10u l=1u ng=1 $ as XCIN
XSO4 iout switch_gate out4_drain vdd sg13_hv_pmos w=2u l=1u ng=1 $ as XSO2
XMO5 out5_source in_gate vdd vdd sg13_hv_pmos w=6u l=10u ng=1 $ as XMIN
XCO5 out5_drain idrain out5_source vdd sg13_hv_pmos w=10u l=1u ng=1 $ as XCIN
XSO5 iout switch_gate out5_drain vdd sg13_hv_pmos w=2u l=1u ng=1 $ as XSO2

* RNG level shifter
* shift_out is low when RNG is high. The unit draws its 1 uA only in that state.
XLU1 shift_mid vbp vdd vdd sg13_lv_pmos w=2u l=10u ng=1 $ bias unit, 1 uA
XLU2 shift_out vcp shift_mid vdd sg13_hv_pmos w=4u l=1u ng=1 $ bias unit cascode, takes the full swing
XLN shift_out rng vss vss sg13_hv_nmos w=4u l=1u ng=1 $ holds shift_out under 5 mV at 1.08 V and -40 C

* switch gate drive
XIP1 range_high shift_out vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 $ small, gate drive only
XIN1 range_high shift_out vss vss sg13_hv_nmos w=1u l=0.5u ng=1 $ small, gate drive only
XIP2 switch_gate range_high vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 $ small, four switch gates
XIN2 switch_gate range_high vss vss sg13_hv_nmos w=1u l=0.5u ng=1 $ small, four switch gates

.ends output_mirror
