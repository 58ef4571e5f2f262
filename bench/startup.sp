* FULCRA start-up: all-zero state, supply ramped from 0 V in 10 us
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 PWL(0 0 10u {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xfix.xbench.xcore.xstartup.kick)
+ v(xfix.xbench.xcore.vbg) v(xfix.xbench.xcore.e1) v(xfix.xbench.xcore.e2)
+ v(xfix.xbench.xcore.xcell.c1) v(xfix.xbench.xcore.xcell.c2)
+ v(xfix.xbench.xcore.xcell.qvc) v(xfix.xbench.xcore.xcell.ev)
+ v(xfix.xbench.xcore.xcell.nv) v(xfix.xbench.xcore.xstartup.qc)
* The 1 Tohm shunt, the 0.1 pA current tolerance and the 50 ns step limit
* keep ngspice from stopping at Q1 with "timestep too small" as the core
* takes hold, which the supply hold tried in this revision met at typ, 125 C.
option rshunt=1e12 abstol=1e-13
tran 0.1u 300u 0 0.05u uic
wrdata startup_vref.txt v(vref)

* end state, the reference for settling
* Two windows 100 us apart must agree, so a core still moving is no reference.
meas tran vref_end_v avg v(vref) from=280u to=300u
meas tran vref_early_v avg v(vref) from=180u to=200u
meas tran kick_end_v max v(xfix.xbench.xcore.xstartup.kick) from=280u to=300u
meas tran vref_peak_v max v(vref)

* NPN collector-emitter voltages
* The ground dummies sit at zero; QVA and QC are diodes.
let vce_q1 = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.e1)
let vce_q2 = v(xfix.xbench.xcore.xcell.c2) - v(xfix.xbench.xcore.e2)
let vce_dummy = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.vbg)
let vce_qvb = v(xfix.xbench.xcore.xcell.qvc) - v(xfix.xbench.xcore.xcell.ev)
let vce_qva = v(xfix.xbench.xcore.xcell.nv)
let vce_qc = v(xfix.xbench.xcore.xstartup.qc)
meas tran q1_vce_peak_v max vce_q1
meas tran q2_vce_peak_v max vce_q2
meas tran dummy_vce_peak_v max vce_dummy
meas tran qvb_vce_peak_v max vce_qvb
meas tran qva_vce_peak_v max vce_qva
meas tran qc_vce_peak_v max vce_qc
let core_vce_peak_v = max(max(q1_vce_peak_v, q2_vce_peak_v), dummy_vce_peak_v)
let leg_vce_peak_v = max(max(qvb_vce_peak_v, qva_vce_peak_v), qc_vce_peak_v)
let npn_vce_peak_v = max(core_vce_peak_v, leg_vce_peak_v)
print npn_vce_peak_v
.endc
.end
