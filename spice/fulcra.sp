* fulcra: core with wire loads, and the product top

.subckt fulcra_core vdd vss vref vsns vr4 vfb iout rng vdd_hold
+ r2_trim0 r2_trim1 r2_trim2 r2_trim3 r2_trim4 r4_trim0 r4_trim1 r4_trim2 r4_trim3

* blocks
Xcell vdd vss vref vbg e1 e2 vbp vcp kickb kickn sense hold vdd_hold brokaw_cell
Xresistors vsns vbg e1 e2 vss r2_trim0 r2_trim1 r2_trim2 r2_trim3 r2_trim4 brokaw_resistors
Xstartup vdd vss sense vbg kickb kickn hold startup
Xvtoi vdd vss vref vfb vr4 idrain vbp vcp r4_trim0 r4_trim1 r4_trim2 r4_trim3 v_to_i
Xmirror vdd vss idrain iout rng vbp vcp output_mirror

* estimated wire loads
* Each net is taken as its route length at 0.1 fF/um over substrate, drawn
* as the kit's MIM capacitor to VSS so the corners move it.
XCwire_vref vref vss cap_cmim w=12.2u l=12.2u $ 1.5 mm, to the V-to-I input and the pin
XCwire_vsns vsns vss cap_cmim w=4u l=4u $ 250 um
XCwire_vbg vbg vss cap_cmim w=4u l=4u
XCwire_e1 e1 vss cap_cmim w=3u l=3u
XCwire_e2 e2 vss cap_cmim w=3u l=3u
XCwire_vbp vbp vss cap_cmim w=8.2u l=8.2u $ 1 mm, to three blocks
XCwire_vcp vcp vss cap_cmim w=8.2u l=8.2u
XCwire_kickb kickb vss cap_cmim w=3u l=3u
XCwire_sense sense vss cap_cmim w=3u l=3u
XCwire_kickn kickn vss cap_cmim w=3u l=3u
XCwire_hold hold vss cap_cmim w=3u l=3u
XCwire_idrain idrain vss cap_cmim w=5.8u l=5.8u $ 500 um
XCwire_vr4 vr4 vss cap_cmim w=3u l=3u
.ends fulcra_core

.subckt fulcra vdd vss vref iout rng
+ r2_trim0 r2_trim1 r2_trim2 r2_trim3 r2_trim4 r4_trim0 r4_trim1 r4_trim2 r4_trim3
Xcore vdd vss vref vref vr4 vr4 iout rng vdd
+ r2_trim0 r2_trim1 r2_trim2 r2_trim3 r2_trim4 r4_trim0 r4_trim1 r4_trim2 r4_trim3 fulcra_core
.ends fulcra
