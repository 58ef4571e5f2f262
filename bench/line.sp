* FULCRA line step: VDD stepped from 3.0 to 3.6 V and back with 1 us edges
.include spice/fulcra.sp
.include bench/fixture.sp

* The supply levels are the product's own range, not the corner's {vdd}.
Vsupply sup 0 PWL(0 0 10u 3.0 200u 3.0 201u 3.6 350u 3.6 351u 3.0)
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(sup) v(xfix.xbench.xcore.xstartup.kick)
+ v(xfix.xbench.xcore.vbg) v(xfix.xbench.xcore.e1) v(xfix.xbench.xcore.e2)
+ v(xfix.xbench.xcore.xcell.c1) v(xfix.xbench.xcore.xcell.c2)
+ v(xfix.xbench.xcore.xcell.qvc) v(xfix.xbench.xcore.xcell.ev)
+ v(xfix.xbench.xcore.xcell.nv) v(xfix.xbench.xcore.xstartup.qc)
tran 0.1u 500u uic
wrdata line_vref.txt v(vref) v(sup) v(xfix.xbench.xcore.xstartup.kick)

* NPN collector-emitter voltages over both steps
* The ground dummies sit at zero; QVA and QC are diodes.
let vce_q1 = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.e1)
let vce_q2 = v(xfix.xbench.xcore.xcell.c2) - v(xfix.xbench.xcore.e2)
let vce_dummy = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.vbg)
let vce_qvb = v(xfix.xbench.xcore.xcell.qvc) - v(xfix.xbench.xcore.xcell.ev)
let vce_qva = v(xfix.xbench.xcore.xcell.nv)
let vce_qc = v(xfix.xbench.xcore.xstartup.qc)
meas tran q1_vce_peak_v max vce_q1 from=190u to=500u
meas tran q2_vce_peak_v max vce_q2 from=190u to=500u
meas tran dummy_vce_peak_v max vce_dummy from=190u to=500u
meas tran qvb_vce_peak_v max vce_qvb from=190u to=500u
meas tran qva_vce_peak_v max vce_qva from=190u to=500u
meas tran qc_vce_peak_v max vce_qc from=190u to=500u
let core_vce_peak_v = max(max(q1_vce_peak_v, q2_vce_peak_v), dummy_vce_peak_v)
let leg_vce_peak_v = max(max(qvb_vce_peak_v, qva_vce_peak_v), qc_vce_peak_v)
let npn_vce_peak_v = max(core_vce_peak_v, leg_vce_peak_v)
print npn_vce_peak_v
.endc
.end
