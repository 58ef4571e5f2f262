* FULCRA start-up: all-zero state, supply ramped from 0 V in 10 us
.include spice/fulcra.sp
.include bench/fixture.sp

.param edge=1
Vsupply sup 0 PWL(0 {vdd*(1-edge)} 10u {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge={edge}

.control
set wr_singlescale
set wr_vecnames
save v(vref)
tran 0.1u 600u uic
wrdata startup_vref.txt v(vref)

* good state at the same corner and codes
* With edge=0 the supply and pins sit at their final levels from the start,
* and the operating point comes from a transient of its own.
alterparam edge=0
reset
optran 0 0 0 100n 300u 0
op
let vref_good_v = v(vref)
print vref_good_v
.endc
.end
