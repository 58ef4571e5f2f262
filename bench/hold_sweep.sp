* FULCRA hold: supply swept 0 to 3.6 V and back to 0 over 1 ms, release and take-over levels
.include spice/fulcra.sp
.include bench/fixture.sp

* The supply levels are the sweep's own, not the corner's {vdd}. 1 ms each
* way is slow enough for the core to follow.
Vsupply sup 0 PWL(0 0 500u 3.6 1000u 0)
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
* Without the 1 Tohm shunt and the 0.1 pA current tolerance ngspice stopped
* at Q1 as HOLD let go or took over. With the power-ups' truncation
* tolerance a 0.2 us step limit gives the levels of a 50 ns one within
* 0.2 mV, in a quarter of the time.
option rshunt=1e12 abstol=1e-13 trtol=1
set wr_singlescale
set wr_vecnames
save v(vref) v(xfix.xbench.vdd) v(xfix.xbench.xcore.hold)
tran 0.5u 1000u 0 0.2u uic
wrdata hold_sweep.txt v(xfix.xbench.vdd) v(vref) v(xfix.xbench.xcore.hold)

* levels
* Read where the hold's gate crosses half the supply, from 1.2 V up (170 us)
* and on the way down; below about 1 V its logic has no supply. hold_early_v
* is the gate's highest level while VDD rises from 1.2 to 2.0 V, where HOLD
* must stay on.
meas tran hold_release_v find v(xfix.xbench.vdd) when v(xfix.xbench.xcore.hold)=v(xfix.xbench.vdd)*0.5 rise=1 td=170u
meas tran hold_takeover_v find v(xfix.xbench.vdd) when v(xfix.xbench.xcore.hold)=v(xfix.xbench.vdd)*0.5 fall=1 td=500u
meas tran hold_early_v max v(xfix.xbench.xcore.hold) from=170u to=277u
meas tran sweep_vref_peak_v max v(vref) from=0 to=500u
meas tran sweep_vref_top_v avg v(vref) from=490u to=510u
let hold_hysteresis_v = hold_release_v - hold_takeover_v
print hold_hysteresis_v
.endc
.end
