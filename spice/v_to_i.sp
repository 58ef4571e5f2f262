* V-to-I converter
.subckt v_to_i vdd vss vref vfb vr4 idrain vbp vcp r4_trim0 r4_trim1 r4_trim2 r4_trim3

* tail unit
XMT1 tail_mid vbp vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XMT2 tail vcp tail_mid vdd sg13_hv_pmos w=4u l=1u ng=1

* input pair
XMI1 first_diode vfb tail tail sg13_hv_pmos w=10u l=2u ng=1
XMI2 first_out vref tail tail sg13_hv_pmos w=10u l=2u ng=1

* mirror load
XML1 first_diode first_diode vss vss sg13_hv_nmos w=4u l=2u ng=1
XML2 first_out first_diode vss vss sg13_hv_nmos w=4u l=2u ng=1

* second stage
XMS1 gate first_out vss vss sg13_hv_nmos w=4u l=2u ng=1
XMS2 gate first_out vss vss sg13_hv_nmos w=4u l=2u ng=1
XMB1 load_mid vbp vdd vdd sg13_lv_pmos w=2u l=10u ng=1
XMB2 gate vcp load_mid vdd sg13_hv_pmos w=4u l=1u ng=1

* compensation
XRZ first_out comp_mid vss rppd w=1u l=252.7u b=0
XCC comp_mid gate cap_cmim w=26u l=26u

* follower
XMN idrain gate vr4 vss sg13_hv_nmos w=10u l=1u ng=1

* R4 fixed part
XRF1 vr4 fixed1 vss rppd w=1u l=348.08u b=0
XRF2 fixed1 fixed2 vss rppd w=1u l=348.08u b=0
XRF3 fixed2 fixed3 vss rppd w=1u l=348.08u b=0
XRF4 fixed3 fixed4 vss rppd w=1u l=348.08u b=0
XRF5 fixed4 fixed5 vss rppd w=1u l=348.08u b=0
XRF6 fixed5 seg3 vss rppd w=1u l=348.08u b=0

* R4 trim segments
XR3A seg3 seg3_1 vss rppd w=1u l=34.76u b=0
XR3B seg3_1 seg3_2 vss rppd w=1u l=34.76u b=0
XR3C seg3_2 seg3_3 vss rppd w=1u l=34.76u b=0
XR3D seg3_3 seg3_4 vss rppd w=1u l=34.76u b=0
XR3E seg3_4 seg3_5 vss rppd w=1u l=34.76u b=0
XR3F seg3_5 seg3_6 vss rppd w=1u l=34.76u b=0
XR3G seg3_6 seg3_7 vss rppd w=1u l=34.76u b=0
XR3H seg3_7 seg2 vss rppd w=1u l=34.76u b=0
XR2A seg2 seg2_1 vss rppd w=1u l=34.76u b=0
XR2B seg2_1 seg2_2 vss rppd w=1u l=34.76u b=0
XR2C seg2_2 seg2_3 vss rppd w=1u l=34.76u b=0
XR2D seg2_3 seg1 vss rppd w=1u l=34.76u b=0
XR1A seg1 seg1_1 vss rppd w=1u l=34.76u b=0
XR1B seg1_1 seg0 vss rppd w=1u l=34.76u b=0
XR0A seg0 vss vss rppd w=1u l=34.76u b=0

* trim switches
XSW3 seg3 r4_trim3 seg2 vss sg13_lv_nmos w=8u l=0.13u ng=1
XSW2 seg2 r4_trim2 seg1 vss sg13_lv_nmos w=8u l=0.13u ng=1
XSW1 seg1 r4_trim1 seg0 vss sg13_lv_nmos w=8u l=0.13u ng=1
XSW0 seg0 r4_trim0 vss vss sg13_lv_nmos w=8u l=0.13u ng=1

.ends v_to_i
