* brokaw_cell: amplifier-free Brokaw core, driver and bias leg
.subckt brokaw_cell vdd vss vref vbg e1 e2 vbp vcp kickb kickn sense hold vdd_hold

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
XMN1 x1 kickb c1 vss sg13_hv_nmos w=4u l=1u ng=1 $ matched to MN5 so that c1 sits at vs
XMN2 y kickb c2 vss sg13_hv_nmos w=4u l=1u ng=1 $ as XMN1, keeps Q2's VCB equal to Q1's

* collector clamps
* While Q1 and Q2 are off, at power-up, under HOLD and until VREF is up, MN1
* and MN2 carry no current, so c1 and c2 rise to within a leakage VGS of
* kickb, up to 1.9 V, past the npn13G2's 1.4 V BVCEO. While run is low the
* clamps draw a few uA through both cascodes, which holds the collectors near
* vs, and XMIS holds the sense low, so the kick still waits for Q1 alone.
* idle falls once VBG clears a long HV NMOS's threshold, where Q1 and Q2 take
* over. XMID watches VBG, the loop side of the VREF/VSNS break, because on
* VREF the clamps closed a loop of their own through MP10. Once run is up,
* XMIF and XMIG latch idle low until HOLD comes back: without the latch the
* kick, which lifts VBG to about a VBE, and XMID's threshold closed a loop
* through XMIS and the sense, and the kick rang at about 4.5 MHz. HOLD does
* not come back on a supply dip to 0.5 or 1 V, so the clamps stay off as the
* supply returns (bench/dip.sp, signoff/pending dip_recovery).
XMIU idle pv vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1 $ a fifth of a leg unit, about 20 nA against XMID
XMIH idle hold vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 $ idle high under HOLD and before the leg runs; weak, since at 0.5/2 um it kept idle up after Y was free and VREF overshot to 1.31 V
XMID idle vbg vss vss sg13_hv_nmos w=0.5u l=10u ng=1 $ long, so it lets go only once the NPNs conduct
XMRP run idle vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 $ weak, so run rises slowly and c1 does not jump as the clamps let go
XMRN run idle vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ inverter
XMIF idle run latch vss sg13_hv_nmos w=0.3u l=1u ng=1 $ smallest; at full gate drive it sinks microamps, far above XMIU's 20 nA
XMIG latch hold vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ smallest; in series with XMIF, opens the latch while hold is low
XMBP clamping run vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 $ smallest; an inverter on run, so XMIS is fully on or off, and it drives XMIS's gate alone
XMBN clamping run vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ as XMBP
XMIS sense clamping vss vss sg13_hv_nmos w=0.5u l=1u ng=1 $ outruns the clamp current's copy on the sense
* Each clamp sits in a well on its own source; on VDD's well the body effect
* let Q1 reach 1.48 V hot. c2's half unit more pulls Y down once HOLD lets go.
XMCL1a vss run c1 c1 sg13_hv_pmos w=0.3u l=1u ng=1 $ small gate, so run's swing couples little into c1
XMCL1b vss run c1 c1 sg13_hv_pmos w=0.3u l=1u ng=1 $ as XMCL1a
XMCL2a vss run c2 c2 sg13_hv_pmos w=0.3u l=1u ng=1 $ as XMCL1a
XMCL2b vss run c2 c2 sg13_hv_pmos w=0.3u l=1u ng=1 $ as XMCL1a
XMCL2c vss run c2 c2 sg13_hv_pmos w=0.3u l=2u ng=1 $ half a unit; a whole one overshot VREF on the ramp at ff_hot

* core mirror
XMP1 a1 x1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1 $ 20 um2 for 0.5 mV threshold sigma
XMP2 x1 vcp a1 vdd sg13_hv_pmos w=4u l=1u ng=1 $ weak inversion, small saturation voltage
XMP3 a2 x1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1 $ as XMP1
XMP4 y vcp a2 vdd sg13_hv_pmos w=4u l=1u ng=1 $ as XMP2

* driver
XMP10a vref y vdd vdd sg13_hv_pmos w=2u l=1u ng=1 $ five 0.76 uA units into the 316 kohm divider
XMP10b vref y vdd vdd sg13_hv_pmos w=2u l=1u ng=1 $ as XMP10a
XMP10c vref y vdd vdd sg13_hv_pmos w=2u l=1u ng=1 $ as XMP10a
XMP10d vref y vdd vdd sg13_hv_pmos w=2u l=1u ng=1 $ as XMP10a
XMP10e vref y vdd vdd sg13_hv_pmos w=2u l=1u ng=1 $ as XMP10a

* indirect compensation
* The loop current enters Y through MN2's source, so Y carries no capacitor
* and MP10's gate follows VDD. Bottom plate on VREF, the node the load holds.
XCC c2 vref cap_cmim w=36.5u l=36.5u $ 2 pF, 71 deg at ff_hot with a 227 kHz crossing

* bias leg
* A copy of Q1's current from the mirror's diode side, so that Y drives MP10
* alone. With MP11 on Y the leg closed a positive loop through VCP and the
* Y-side cascode. The leg is dead until the core runs, and kickn starts it.
XML1 pl x1 vdd vdd sg13_lv_pmos w=0.6u l=3u ng=1 $ XMP1's W/L at a tenth of its area, less gate current on x1
XML2 kickn vcp pl vdd sg13_hv_pmos w=4u l=1u ng=1 $ as XMP2
XMNB kickn kickn vss vss sg13_hv_nmos w=2u l=4u ng=1 $ L 4u for matching with its two copies
XMNB1 vbp kickn vss vss sg13_hv_nmos w=2u l=4u ng=1 $ as XMNB, Q1's current into VBP
XMNB2 vcp kickn vss vss sg13_hv_nmos w=2u l=4u ng=1 $ as XMNB, Q1's current into VCP

* VBP replica
XMPB1 pb vbp vdd vdd sg13_lv_pmos w=2u l=10u ng=1 $ as XMP1, so VBP copies the mirror
XMPB2 vbp vcp pb vdd sg13_hv_pmos w=4u l=1u ng=1 $ as XMP2

* VCP with wide-swing offset
* The drop sets the LV mirror VSD. The leg current is PTAT, so the resistor
* is rhigh, whose falling TC holds the drop steady. rppd would move it from
* 0.22 V cold to 0.38 V hot and take XMP4 out of saturation at ff_hot.
XRC vdd pc vss rhigh w=0.5u l=100u b=0 $ 270 kohm, mirror VSD 0.34 to 0.38 V at the corners
XMPC vcp vcp pc vdd sg13_hv_pmos w=4u l=1u ng=1 $ as XMP2, so its VSG cancels the cascode's

* bias decoupling
XCVCP vdd vcp cap_cmim w=25.8u l=25.8u $ 1 pF, holds the 270 kohm node in the loop band
XCVBP vdd vbp cap_cmim w=25.8u l=25.8u $ 1 pF, as XCVCP

* start-up sense
* A copy of Q1's current from the mirror's diode side, never from a leg that
* the kick feeds.
XMPS1 ps x1 vdd vdd sg13_lv_pmos w=0.3u l=3u ng=1 $ half of XMP1's W/L, 0.5 uA at 27 C, small gate
XMPS2 sense vcp ps vdd sg13_hv_pmos w=2u l=1u ng=1 $ half of XMP2

* latch breaker
* With VREF at the rail both NPNs saturate, the mirror gets no current and
* nothing lifts Y, which is a second DC state. XMND draws on the mirror's
* diode side only when VREF runs 0.6 V or more above vs, so the mirror lifts
* Y and MP10 lets go. In the good state its VGS is -0.16 V or less.
XMND x1 vref vs vss sg13_hv_nmos w=2u l=1u ng=1 $ W/L 2 pulls the latch out at ff_hot, 0.5/10 did not

* cascode gate bias
* kickb sits a VGS above vs, which a delta-VBE leg of its own holds about
* 0.23 to 0.39 V above VBG from -40 to 125 C, so that is Q1's and Q2's VCB.
* Two VBEs fed from Q1's copy fell 0.5 V from cold to hot and left the NPNs
* at the knee at 125 C; a drop fed from Q1's copy would follow VREF and turn
* the compensation round. The leg needs no current from Q1, so kickb is at
* its working level before the core runs. The start-up kicks kickb, which
* pushes current through MN5 into QVA and starts the leg.
* With QVB as one unit RG's drop was 18 delta-VBEs, so the NPNs' area draws
* moved vs, and the hold's release with it, by 87 mV rms at ss_cold. Eight
* units give VT ln 32, seven delta-VBEs in RG and 15 mV.
XMVA pv pv vdd vdd sg13_hv_pmos w=2u l=5u ng=1 $ 10 um2 of gate, so the leg settles in microseconds at -40 C
XMVB1 kickb pv vdd vdd sg13_hv_pmos w=2u l=5u ng=1 $ four units, QVA at 4x QVB's current
XMVB2 kickb pv vdd vdd sg13_hv_pmos w=2u l=5u ng=1 $ as XMVB1
XMVB3 kickb pv vdd vdd sg13_hv_pmos w=2u l=5u ng=1 $ as XMVB1
XMVB4 kickb pv vdd vdd sg13_hv_pmos w=2u l=5u ng=1 $ as XMVB1
XMN5 kickb kickb vs vss sg13_hv_nmos w=1.6u l=1u ng=1 $ XMN1's current density, so c1 and c2 sit near vs
XMNVC pv kickb qvc vss sg13_hv_nmos w=0.5u l=10u ng=1 $ long, so QVB's VCE sits near 1.1 V; at 1.6/1 um it reached 1.52 V on a supply step
XQVBA qvc nv ev vss npn13G2 Nx=1 selft=0 $ eight units at a quarter of QVA's current, delta-VBE VT ln 32
XQVBB qvc nv ev vss npn13G2 Nx=1 selft=0 $ as XQVBA
XQVBC qvc nv ev vss npn13G2 Nx=1 selft=0 $ as XQVBA
XQVBD qvc nv ev vss npn13G2 Nx=1 selft=0 $ as XQVBA
XQVBE qvc nv ev vss npn13G2 Nx=1 selft=0 $ as XQVBA
XQVBF qvc nv ev vss npn13G2 Nx=1 selft=0 $ as XQVBA
XQVBG qvc nv ev vss npn13G2 Nx=1 selft=0 $ as XQVBA
XQVBH qvc nv ev vss npn13G2 Nx=1 selft=0 $ as XQVBA
XRV ev ev2 vss rppd w=0.5u l=690u b=0 $ 360 kohm, the rppd part of the 0.1 uA delta-VBE resistor
XRV2 ev2 vss vss rhigh w=0.5u l=198u b=0 $ 540 kohm, six of RG's 33 um units; the rhigh part tilts RG/RV so vs stays flat
XRG vs nv vss rhigh w=0.5u l=594u b=0 $ 1.62 Mohm, 18 units of RV2's 33 um, PTAT drop near 0.64 V; at 660 um the hold let go at 2.96 V at ss_cold, -40 C
XQVA nv nv vss vss npn13G2 Nx=1 selft=0 $ one unit, the leg's VBE

* power-up hold
* HOLD keeps Y at VDD, so MP10 stays off until the detector below sees
* enough supply for the core to take over. Released, its gate sits at VDD
* and follows it.
XMH y hold vdd vdd sg13_hv_pmos w=1u l=5u ng=1 $ about 10 uA against the Y-side mirror's 1 uA; at 1/1 the take-over stopped ngspice at Q1

* supply hold detector
* hold rises once VDD clears kickb by an LV PMOS VSG, which needs the vs leg
* at its working level and headroom above it. The chain's current is a copy
* of a leg unit and must outrun a sixth of that copy, so a leg that is still
* starting releases nothing. Once hold is up the chain's mirror gains
* fivefold, which is the hysteresis and makes the release snap. hold starts
* at zero on every power-up, and with every current zero the start-up's
* default pull keeps it there. The detector draws from its own pin,
* vdd_hold, so a bench can meter it. The devices on pv sit here, since 14 fF
* of wire to VSS on pv made KICKB jump by 0.2 V on a 1 us supply step.
* The mirror into hold runs at an eighth of the chain and XMHQ gains it back
* eightfold, so the detector draws 0.2 uA at typ (0.36 uA at ff_hot).
XMHR hr pv vdd_hold vdd sg13_hv_pmos w=2u l=5u ng=1 $ one vs leg unit, the chain's current
XMHK hs kickb hr hr sg13_lv_pmos w=10u l=2u ng=1 $ LV VSG is the margin over kickb; at 1 um long it let go under 2.0 V at ff_hot, 125 C
XMHC hn vbg hs vdd sg13_hv_pmos w=1u l=1u ng=1 $ cascode, keeps the LV device's VSD near 1 V
XMHD hn hn vss vss sg13_hv_nmos w=8u l=4u ng=1 $ chain current into a mirror, eight XMHO widths; ratios by width, since 1u/32u against 1u/4u moved the release to 3.2 V
XMHO hm hn vss vss sg13_hv_nmos w=1u l=4u ng=1 $ an eighth of the chain
XMHO2 hw hn vss vss sg13_hv_nmos w=4u l=4u ng=1 $ four more eighths once released, for hysteresis
XMHT hm hold hw vss sg13_hv_nmos w=1u l=1u ng=1 $ switch, on while hold is high
XMHP hm hm vdd_hold vdd sg13_hv_pmos w=1u l=4u ng=1 $ mirror input, XMHO's length
XMHQ hold hm vdd_hold vdd sg13_hv_pmos w=8u l=4u ng=1 $ eight XMHP widths, the chain's current into hold
XMHL hl pv vdd_hold vdd sg13_hv_pmos w=0.5u l=7.5u ng=1 $ a sixth of XMHR's W/L
XMHM hl hl vss vss sg13_hv_nmos w=1u l=4u ng=1 $ mirror input, as XMHD's unit
XMHN2 hold hl vss vss sg13_hv_nmos w=1u l=4u ng=1 $ the sixth out of hold

.ends brokaw_cell
