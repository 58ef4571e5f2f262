* startup: kicks VBG, the cascode gates and the bias leg until Q1 carries current
.subckt startup vdd vss sense vbg kickb kickn hold

* release reference
XMPR pr vss vdd vdd sg13_hv_pmos w=0.5u l=200u ng=1 $ 0.23 uA at typ, the reference's whole current asleep
XRR pr nr vss rhigh w=0.5u l=368u b=0 $ 1 Mohm, less supply dependence
XMNR nr nr vss vss sg13_hv_nmos w=1u l=4u ng=1 $ mirror input
XMNR2 sense nr vss vss sg13_hv_nmos w=1u l=6.7u ng=1 $ 0.14 uA, releases at about 0.3 uA of Q1 current

* release inverter
XMPI kick sense vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 $ small, drives three gates and 1 Mohm
XMNI kick sense vss vss sg13_hv_nmos w=0.5u l=1u ng=1 $ as XMPI

* VBG kick limit
* The follower's gate sits one replica VGS and one VBE above ground, so the
* kick lifts VBG to about a VBE, short of the good state, where Q2's eight
* units outrun Q1 and Y falls.
XRK kick clamp vss rhigh w=0.5u l=368u b=0 $ 1 Mohm, about 1.5 uA at typ while kicking
XMKC clamp clamp qc vss sg13_hv_nmos w=0.5u l=2u ng=1 $ replica of XMK1
XQC qc qc vss vss npn13G2 Nx=1 selft=0 $ one unit, as Q1

* kicks
XMK1 vdd clamp vbg vss sg13_hv_nmos w=0.5u l=2u ng=1 $ as XMKC, so their VGS cancel
XMK2 vdd kick kickb vss sg13_hv_nmos w=0.5u l=4u ng=1 $ lifts the cascode gates clear of VBG while kicking
XMK3 vdd kick kickn vss sg13_hv_nmos w=0.5u l=4u ng=1 $ as XMK2, starts the bias leg

* hold's default pull
* hold is the hold detector's output in the Brokaw cell. XCH keeps it at VSS
* while the supply rises, and a small sink from the reference keeps it there
* once the reference runs, so HOLD stays on until the detector's own current
* outruns both. Without the two hold rose with the supply to about 1 V in
* the cold and HOLD let go early.
XCH hold vss cap_cmim w=12u l=12u $ 0.2 pF; also slows HOLD's edges, without which ngspice stopped at Q1 as HOLD let go
XMHN hold nr vss vss sg13_hv_nmos w=1u l=160u ng=1 $ about 6 nA at typ, present without the vs leg

.ends startup
