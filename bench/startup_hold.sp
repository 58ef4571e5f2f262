* FULCRA start-up from a slow supply, from a zero state held at full supply, and the hold's levels
.include spice/fulcra.sp
.include bench/fixture.sp

* The supply rises over 2 ms, then the run restarts from all-zero nodes with
* the supply already at full, as a supply that was held while the core was
* off. Last it sweeps 0 to 3.6 V and back to 0 over 1 ms, slow enough for the
* core to follow, for the hold's release and take-over levels.
.param ramp=2m top={vdd} bottom={vdd}
Vsupply sup 0 PWL(0 0 {ramp} {top} {ramp+500u} {bottom})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
* The slow ramp stops with "timestep too small" at Q1 near 1.5 V of supply
* without a 1 Tohm shunt on every node and a 0.2 us step limit; the held
* start stopped the same way at ff_hot, 125 C with the default current
* tolerance.
option rshunt=1e12 abstol=1e-13
save v(vref) v(xfix.xbench.xcore.xstartup.kick)
tran 1u 2.5m 0 0.2u uic
meas tran slow_vref_v avg v(vref) from=2.45m to=2.5m
meas tran slow_kick_v max v(xfix.xbench.xcore.xstartup.kick) from=2.45m to=2.5m

alterparam ramp=1n
reset
tran 0.1u 300u uic
meas tran held_vref_v avg v(vref) from=280u to=300u
meas tran held_kick_v max v(xfix.xbench.xcore.xstartup.kick) from=280u to=300u

* supply sweep
* Levels are read where the hold's gate crosses half the supply, from 1.2 V
* up (170 us) and on the way down; below about 1 V its logic has no supply.
alterparam ramp=500u
alterparam top=3.6
alterparam bottom=0
reset
save v(vref) v(xfix.xbench.vdd) v(xfix.xbench.xcore.hold)
tran 0.5u 1000u 0 0.05u uic
meas tran hold_release_v find v(xfix.xbench.vdd) when v(xfix.xbench.xcore.hold)=v(xfix.xbench.vdd)*0.5 rise=1 td=170u
meas tran hold_takeover_v find v(xfix.xbench.vdd) when v(xfix.xbench.xcore.hold)=v(xfix.xbench.vdd)*0.5 fall=1 td=500u
meas tran hold_early_v max v(xfix.xbench.xcore.hold) from=170u to=277u
meas tran sweep_vref_peak_v max v(vref) from=0 to=500u
meas tran sweep_vref_top_v avg v(vref) from=490u to=510u
let hold_hysteresis_v = hold_release_v - hold_takeover_v
print hold_hysteresis_v
.endc
.end
