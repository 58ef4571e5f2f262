* FULCRA power-up peak from 1 us, 1 ms and 3 ms supply ramps, for the crossing runs
.include spice/fulcra.sp
.include bench/fixture.sp

.param ramp=1u
Vsupply sup 0 PWL(0 0 {ramp} {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
* The slow ramps take the shunt and step limit of the slow start-up bench.
option rshunt=1e12
* VREF's peak and the VCE of Q1, Q2, the ring dummies and QVB on each ramp
save v(vref) v(xfix.xbench.xcore.xstartup.kick)
+ v(xfix.xbench.xcore.vbg) v(xfix.xbench.xcore.e1) v(xfix.xbench.xcore.e2)
+ v(xfix.xbench.xcore.xcell.c1) v(xfix.xbench.xcore.xcell.c2)
+ v(xfix.xbench.xcore.xcell.qvc) v(xfix.xbench.xcore.xcell.ev)

tran 0.1u 200u uic
meas tran peak_1us_v max v(vref)
meas tran end_1us_v avg v(vref) from=180u to=200u
meas tran kick_1us_v max v(xfix.xbench.xcore.xstartup.kick) from=180u to=200u
let vce_q1 = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.e1)
let vce_q2 = v(xfix.xbench.xcore.xcell.c2) - v(xfix.xbench.xcore.e2)
let vce_dummy = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.vbg)
let vce_qvb = v(xfix.xbench.xcore.xcell.qvc) - v(xfix.xbench.xcore.xcell.ev)
meas tran q1_vce_1us_v max vce_q1
meas tran q2_vce_1us_v max vce_q2
meas tran dummy_vce_1us_v max vce_dummy
meas tran qvb_vce_1us_v max vce_qvb

alterparam ramp=1m
reset
tran 1u 1.2m 0 0.2u uic
meas tran peak_1ms_v max v(vref)
meas tran end_1ms_v avg v(vref) from=1.15m to=1.2m
meas tran kick_1ms_v max v(xfix.xbench.xcore.xstartup.kick) from=1.15m to=1.2m
let vce_q1 = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.e1)
let vce_q2 = v(xfix.xbench.xcore.xcell.c2) - v(xfix.xbench.xcore.e2)
let vce_dummy = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.vbg)
let vce_qvb = v(xfix.xbench.xcore.xcell.qvc) - v(xfix.xbench.xcore.xcell.ev)
meas tran q1_vce_1ms_v max vce_q1
meas tran q2_vce_1ms_v max vce_q2
meas tran dummy_vce_1ms_v max vce_dummy
meas tran qvb_vce_1ms_v max vce_qvb

alterparam ramp=3m
reset
tran 1u 3.2m 0 0.2u uic
meas tran peak_3ms_v max v(vref)
meas tran end_3ms_v avg v(vref) from=3.15m to=3.2m
meas tran kick_3ms_v max v(xfix.xbench.xcore.xstartup.kick) from=3.15m to=3.2m
let vce_q1 = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.e1)
let vce_q2 = v(xfix.xbench.xcore.xcell.c2) - v(xfix.xbench.xcore.e2)
let vce_dummy = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.vbg)
let vce_qvb = v(xfix.xbench.xcore.xcell.qvc) - v(xfix.xbench.xcore.xcell.ev)
meas tran q1_vce_3ms_v max vce_q1
meas tran q2_vce_3ms_v max vce_q2
meas tran dummy_vce_3ms_v max vce_dummy
meas tran qvb_vce_3ms_v max vce_qvb
.endc
.end
