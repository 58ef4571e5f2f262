* FULCRA start-up from a slow supply and from a zero state held at full supply
.include spice/fulcra.sp
.include bench/fixture.sp

* The supply rises over 2 ms, then the run restarts from all-zero nodes with
* the supply already at full, as a supply that was held while the core was off.
.param slow=1
Vsupply sup 0 PWL(0 0 {2m*slow+1n} {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

* KLU, the sign-off's solver, took three times as long on the 2 ms ramp,
* with the same figures.
.option sparse

.control
* The slow ramp stops with "timestep too small" at Q1 near 1.5 V of supply
* without a 1 Tohm shunt on every node and a 0.2 us step limit.
option rshunt=1e12
save v(vref) v(xfix.xbench.xcore.xstartup.kick)
+ v(xfix.xbench.xcore.vbg) v(xfix.xbench.xcore.e1) v(xfix.xbench.xcore.e2)
+ v(xfix.xbench.xcore.xcell.c1) v(xfix.xbench.xcore.xcell.c2)
+ v(xfix.xbench.xcore.xcell.qvc) v(xfix.xbench.xcore.xcell.ev)
+ v(xfix.xbench.xcore.xcell.nv) v(xfix.xbench.xcore.xstartup.qc)
tran 1u 2.5m 0 0.2u uic
meas tran slow_vref_v avg v(vref) from=2.45m to=2.5m
meas tran slow_kick_v max v(xfix.xbench.xcore.xstartup.kick) from=2.45m to=2.5m

* NPN collector-emitter voltages on the slow ramp
* The ground dummies sit at zero; QVA and QC are diodes.
let vce_q1 = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.e1)
let vce_q2 = v(xfix.xbench.xcore.xcell.c2) - v(xfix.xbench.xcore.e2)
let vce_dummy = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.vbg)
let vce_qvb = v(xfix.xbench.xcore.xcell.qvc) - v(xfix.xbench.xcore.xcell.ev)
let vce_qva = v(xfix.xbench.xcore.xcell.nv)
let vce_qc = v(xfix.xbench.xcore.xstartup.qc)
meas tran slow_q1_vce_v max vce_q1
meas tran slow_q2_vce_v max vce_q2
meas tran slow_dummy_vce_v max vce_dummy
meas tran slow_qvb_vce_v max vce_qvb
meas tran slow_qva_vce_v max vce_qva
meas tran slow_qc_vce_v max vce_qc
let slow_core_vce_v = max(max(slow_q1_vce_v, slow_q2_vce_v), slow_dummy_vce_v)
let slow_leg_vce_v = max(max(slow_qvb_vce_v, slow_qva_vce_v), slow_qc_vce_v)
let slow_npn_vce_v = max(slow_core_vce_v, slow_leg_vce_v)
print slow_npn_vce_v

alterparam slow=0
reset
tran 0.1u 300u uic
meas tran held_vref_v avg v(vref) from=280u to=300u
meas tran held_kick_v max v(xfix.xbench.xcore.xstartup.kick) from=280u to=300u
.endc
.end
