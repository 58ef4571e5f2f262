* FULCRA power-up from a 1 us and a 10 us supply ramp, for the datasheet
.include spice/fulcra.sp
.include bench/fixture.sp

.param ramp=1u
Vsupply sup 0 PWL(0 0 {ramp} {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(sup) v(xfix.xbench.xcore.xstartup.kick)

* 1 us ramp
tran 0.1u 200u uic
wrdata ramp_1us.txt v(vref) v(sup) v(xfix.xbench.xcore.xstartup.kick)
meas tran peak_1us_v max v(vref)
meas tran end_1us_v avg v(vref) from=180u to=200u
meas tran kick_1us_v max v(xfix.xbench.xcore.xstartup.kick) from=180u to=200u

* 10 us ramp
alterparam ramp=10u
reset
tran 0.1u 200u uic
wrdata ramp_10us.txt v(vref) v(sup) v(xfix.xbench.xcore.xstartup.kick)
meas tran peak_10us_v max v(vref)
meas tran end_10us_v avg v(vref) from=180u to=200u
meas tran kick_10us_v max v(xfix.xbench.xcore.xstartup.kick) from=180u to=200u
.endc
.end
