* v_to_i: V-to-I converter with trimmed R4
.subckt v_to_i vdd vss vref vfb vr4 idrain vbp vcp r4_trim0 r4_trim1 r4_trim2 r4_trim3

* tail unit
XMT1 tail_mid vbp vdd vdd sg13_lv_pmos w=2u l=10u ng=1 $ bias unit, 1 uA
XMT2 tail vcp tail_mid vdd sg13_hv_pmos w=4u l=1u ng=1 $ bias unit cascode, 1 V of headroom left at ss_cold

* input pair
XMI1 first_diode vfb tail tail sg13_hv_pmos w=10u l=2u ng=1 $ weak inversion for gm, 20 um2 for offset
XMI2 first_out vref tail tail sg13_hv_pmos w=10u l=2u ng=1 $ same as XMI1

* mirror load
XML1 first_diode first_diode vss vss sg13_hv_nmos w=4u l=2u ng=1 $ W/L 2 at 0.5 uA, 0.3 V or more above VDSsat
XML2 first_out first_diode vss vss sg13_hv_nmos w=4u l=2u ng=1 $ same as XML1

* second stage
XMS1 gate first_out vss vss sg13_hv_nmos w=4u l=2u ng=1 $ two XML units at twice the current, no systematic offset
XMS2 gate first_out vss vss sg13_hv_nmos w=4u l=2u ng=1 $ second half of the pair
XMB1 load_mid vbp vdd vdd sg13_lv_pmos w=2u l=10u ng=1 $ bias unit, 1 uA
XMB2 gate vcp load_mid vdd sg13_hv_pmos w=4u l=1u ng=1 $ bias unit cascode

* compensation
XRZ first_out comp_mid vss rppd w=1u l=252.7u b=0 $ 65k, near 1/gm of the second stage at typ
XCC comp_mid gate cap_cmim w=26u l=26u $ 1 pF, unity gain near 1 MHz

* follower
XMN idrain gate vr4 vss sg13_hv_nmos w=10u l=1u ng=1 $ weak inversion, VGS stays near 1 V at ss_cold

* R4 fixed part
XRF1 vr4 fixed1 vss rppd w=1u l=332.9u b=0 $ 86.2k, six make 517k
XRF2 fixed1 fixed2 vss rppd w=1u l=332.9u b=0 $ 86.2k
XRF3 fixed2 fixed3 vss rppd w=1u l=332.9u b=0 $ 86.2k
XRF4 fixed3 fixed4 vss rppd w=1u l=332.9u b=0 $ 86.2k
XRF5 fixed4 fixed5 vss rppd w=1u l=332.9u b=0 $ 86.2k
XRF6 fixed5 seg3 vss rppd w=1u l=332.9u b=0 $ 86.2k

* R4 trim segments
* The segments sit at the grounded end, so no trim switch sees more than 0.36 V.
* Each is built from 12.5k units (one LSB, 2.1% of 600k) to keep the binary weights.
XR3A seg3 seg3_1 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR3B seg3_1 seg3_2 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR3C seg3_2 seg3_3 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR3D seg3_3 seg3_4 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR3E seg3_4 seg3_5 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR3F seg3_5 seg3_6 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR3G seg3_6 seg3_7 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR3H seg3_7 seg2 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR2A seg2 seg2_1 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR2B seg2_1 seg2_2 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR2C seg2_2 seg2_3 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR2D seg2_3 seg1 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR1A seg1 seg1_1 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR1B seg1_1 seg0 vss rppd w=1u l=48.28u b=0 $ 12.5k unit
XR0A seg0 vss vss rppd w=1u l=48.28u b=0 $ 12.5k unit

* trim switches
XSW3 seg3 r4_trim3 seg2 vss sg13_lv_nmos w=8u l=0.13u ng=1 $ 121 ohm at ss_cold, minimum L for low on-resistance
XSW2 seg2 r4_trim2 seg1 vss sg13_lv_nmos w=8u l=0.13u ng=1 $ same as XSW3
XSW1 seg1 r4_trim1 seg0 vss sg13_lv_nmos w=8u l=0.13u ng=1 $ same as XSW3
XSW0 seg0 r4_trim0 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 $ same as XSW3

.ends v_to_i
