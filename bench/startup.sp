* FULCRA start-up: all-zero state, supply ramped from 0 V in 10 us
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 PWL(0 0 10u {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xfix.xbench.xcore.xstartup.kick)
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
.endc
.end
