* startup: kicks VBG and the bias leg until the core carries current
.subckt startup vdd vss vbp vcp vbg kickb

* core current sense
XMS1 ps vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 $ half a bias unit
XMS2 sense vcp ps vdd sg13_hv_pmos w=2u l=1u ng=1

* active-plus-rhigh reference
XMPR pr vss vdd vdd sg13_hv_pmos w=0.5u l=100u ng=1 $ 0.45 uA at every corner
XRR pr nr vss rhigh w=0.5u l=368u b=0 $ 1 Mohm
XMNR nr nr vss vss sg13_hv_nmos w=1u l=4u ng=1
XMNR2 sense nr vss vss sg13_hv_nmos w=1u l=12u ng=1 $ 0.15 uA, release at 30% of the sense current

* release inverter
XMPI kick sense vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
XMNI kick sense vss vss sg13_hv_nmos w=0.5u l=1u ng=1

* kicks
XMK1 vdd kick vbg vss sg13_hv_nmos w=0.5u l=2u ng=1
XMK2 vdd kick kickb vss sg13_hv_nmos w=0.5u l=40u ng=1

.ends startup
