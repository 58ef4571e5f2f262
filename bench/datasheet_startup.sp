* FULCRA start-up waveform after a 10 us supply ramp, for the datasheet
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 PWL(0 0 10u {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xfix.xbench.xcore.xstartup.kick) v(xfix.xbench.vdd)
tran 0.1u 300u uic
wrdata startup_vref.txt v(vref) v(xfix.xbench.xcore.xstartup.kick) v(xfix.xbench.vdd)

* end state, as in the sign-off's start-up bench
meas tran vref_end_v avg v(vref) from=280u to=300u
meas tran vref_early_v avg v(vref) from=180u to=200u
meas tran kick_end_v max v(xfix.xbench.xcore.xstartup.kick) from=280u to=300u
meas tran vref_peak_v max v(vref)
.endc
.end
