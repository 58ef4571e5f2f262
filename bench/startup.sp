* FULCRA start-up: all-zero state, supply ramped from 0 V in 10 us
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 PWL(0 0 10u {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

* reference helper
* Off in the measured run. The reference run pushes 2 uA into VBG and KICKB
* from 2 to 22 us, so the core reaches its good state with or without the
* start-up circuit, which it then must not disturb.
.param help=0
Ihelp_vbg 0 xfix.xbench.xcore.vbg PULSE(0 {help*2u} 2u 100n 100n 20u 1)
Ihelp_kickb 0 xfix.xbench.xcore.kickb PULSE(0 {help*2u} 2u 100n 100n 20u 1)
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xfix.xbench.xcore.xstartup.kick)
tran 0.1u 600u uic
wrdata startup_vref.txt v(vref)

* good state at the same corner and codes
alterparam help=1
reset
tran 0.1u 600u uic
let last = length(time) - 1
let vref_good_v = v(vref)[last]
let kick_good_v = v(xfix.xbench.xcore.xstartup.kick)[last]
print vref_good_v kick_good_v
.endc
.end
