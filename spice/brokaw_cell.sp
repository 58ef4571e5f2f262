* brokaw_cell: amplifier-free Brokaw core, driver and bias leg
.subckt brokaw_cell vdd vss vref vbg e1 e2 vbp vcp kickb

* bipolar pair
* Self-heating is off: a unit dissipates under 1 uW, and the thermal node
* stalls the operating point in the cold.
XQ1 c1 vbg e1 vss npn13G2 Nx=1 selft=0 $ one unit, the 1 of the 1:8 pair
XQ2a c2 vbg e2 vss npn13G2 Nx=1 selft=0 $ eight units for VT ln 8
XQ2b c2 vbg e2 vss npn13G2 Nx=1 selft=0 $ as XQ2a
XQ2c c2 vbg e2 vss npn13G2 Nx=1 selft=0 $ as XQ2a
XQ2d c2 vbg e2 vss npn13G2 Nx=1 selft=0 $ as XQ2a
XQ2e c2 vbg e2 vss npn13G2 Nx=1 selft=0 $ as XQ2a
XQ2f c2 vbg e2 vss npn13G2 Nx=1 selft=0 $ as XQ2a
XQ2g c2 vbg e2 vss npn13G2 Nx=1 selft=0 $ as XQ2a
XQ2h c2 vbg e2 vss npn13G2 Nx=1 selft=0 $ as XQ2a

* ring dummies on Q1 collector
* Seven units give Q1's collector the same junction area as Q2's eight, so the
* collector-substrate leakage stays balanced when hot.
XD1 c1 vbg vbg vss npn13G2 Nx=1 selft=0 $ unit dummy
XD2 c1 vbg vbg vss npn13G2 Nx=1 selft=0 $ unit dummy
XD3 c1 vbg vbg vss npn13G2 Nx=1 selft=0 $ unit dummy
XD4 c1 vbg vbg vss npn13G2 Nx=1 selft=0 $ unit dummy
XD5 c1 vbg vbg vss npn13G2 Nx=1 selft=0 $ unit dummy
XD6 c1 vbg vbg vss npn13G2 Nx=1 selft=0 $ unit dummy
XD7 c1 vbg vbg vss npn13G2 Nx=1 selft=0 $ unit dummy

* ring dummies on ground
XD8 vss vss vss vss npn13G2 Nx=1 selft=0 $ unit dummy
XD9 vss vss vss vss npn13G2 Nx=1 selft=0 $ unit dummy
XD10 vss vss vss vss npn13G2 Nx=1 selft=0 $ unit dummy
XD11 vss vss vss vss npn13G2 Nx=1 selft=0 $ unit dummy
XD12 vss vss vss vss npn13G2 Nx=1 selft=0 $ unit dummy
XD13 vss vss vss vss npn13G2 Nx=1 selft=0 $ unit dummy
XD14 vss vss vss vss npn13G2 Nx=1 selft=0 $ unit dummy
XD15 vss vss vss vss npn13G2 Nx=1 selft=0 $ unit dummy
XD16 vss vss vss vss npn13G2 Nx=1 selft=0 $ unit dummy

* collector cascodes
XMN1 x1 vcn c1 vss sg13_hv_nmos w=4u l=1u ng=1 $ matched to MN5 so that c1 sits at VREF
XMN2 y vcn c2 vss sg13_hv_nmos w=4u l=1u ng=1 $ as XMN1, keeps Q2's VCB equal to Q1's

* core mirror
XMP1 a1 x1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1 $ 20 um2 for 0.5 mV threshold sigma
XMP2 x1 vcp a1 vdd sg13_hv_pmos w=4u l=1u ng=1 $ weak inversion, small saturation voltage
XMP3 a2 x1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1 $ as XMP1
XMP4 y vcp a2 vdd sg13_hv_pmos w=4u l=1u ng=1 $ as XMP2

* driver
XMP10a vref y vdd vdd sg13_hv_pmos w=2u l=1u ng=1 $ five 1 uA units, VSG 0.65 V at ff_hot
XMP10b vref y vdd vdd sg13_hv_pmos w=2u l=1u ng=1 $ as XMP10a
XMP10c vref y vdd vdd sg13_hv_pmos w=2u l=1u ng=1 $ as XMP10a
XMP10d vref y vdd vdd sg13_hv_pmos w=2u l=1u ng=1 $ as XMP10a
XMP10e vref y vdd vdd sg13_hv_pmos w=2u l=1u ng=1 $ as XMP10a

* Miller compensation
XCC y zc cap_cmim w=19.2u l=19.2u $ 0.55 pF, 50 deg at ff_hot
XRZ zc vref vss rppd w=1u l=310u b=0 $ 80 kohm puts the zero in the left half-plane

* bias leg
XMP11 kickb y vdd vdd sg13_hv_pmos w=2u l=1u ng=1 $ copy of one driver unit
XMNB kickb kickb vss vss sg13_hv_nmos w=2u l=4u ng=1 $ L 4u for matching with its two copies
XMNB1 vbp kickb vss vss sg13_hv_nmos w=2u l=4u ng=1 $ as XMNB, one driver unit into VBP
XMNB2 vcp kickb vss vss sg13_hv_nmos w=2u l=4u ng=1 $ as XMNB, one driver unit into VCP

* VBP replica
XMPB1 pb vbp vdd vdd sg13_lv_pmos w=2u l=10u ng=1 $ as XMP1, so VBP copies the mirror
XMPB2 vbp vcp pb vdd sg13_hv_pmos w=4u l=1u ng=1 $ as XMP2

* VCP with wide-swing offset
* The resistor drop sets the LV mirror VSD to about 0.3 V, which keeps
* the LV pair saturated and the Y node at high impedance. It is rppd like the
* divider that sets the leg current, so the drop holds over corners and
* temperature. With rhigh it fell to 0.17 V at ff_hot.
XRC vdd pc vss rppd w=0.5u l=705u b=0 $ 358 kohm, VSD 0.28 to 0.31 V at the corners
XMPC vcp vcp pc vdd sg13_hv_pmos w=4u l=1u ng=1 $ as XMP2, so its VSG cancels the cascode's

* bias decoupling
XCVCP vdd vcp cap_cmim w=25.8u l=25.8u $ 1 pF, holds the 358 kohm node in the loop band
XCVBP vdd vbp cap_cmim w=25.8u l=25.8u $ 1 pF, as XCVCP

* cascode gate bias
XMPN1 pn vbp vdd vdd sg13_lv_pmos w=2u l=10u ng=1 $ as XMP1, one unit into the VCN leg
XMPN2 vcn vcp pn vdd sg13_hv_pmos w=4u l=1u ng=1 $ as XMP2
XMN5 vcn vcn vref vss sg13_hv_nmos w=4u l=1u ng=1 $ as XMN1
* same size and source level as MN1, so VCB of Q1 is VREF - VBG

.ends brokaw_cell
