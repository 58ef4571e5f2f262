* FULCRA operating-point map: Brokaw loop open at vref/vsns, VREF on a divider replica
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 PWL(0 0 1u {vdd})
Xfix sup vref vsns vr4 vr4 iout fixture_core r2code=16 r4code=8 range=0

* loop input and load
* vsns drives the real divider and bases, and VREF sees a second array, so
* its DC load is the one it has with the loop closed. A DC sweep stops with
* "timestep too small" where VREF falls by a volt within 0.1 mV of input, so
* the input is swept up and down again in a slow transient instead.
Vsense vsns 0 PWL(0 0 0.75m 1.5 1.5m 0)
Xreplica vref replica_vbg replica_e1 replica_e2 0 0 0 0 0 0 brokaw_resistors

.control
set wr_singlescale
set wr_vecnames
option rshunt=1e12 abstol=1e-13 trtol=1
save v(vref) v(vsns) v(xfix.xcore.xstartup.kick)
* The sweep starts from all-zero nodes as the supply steps up in 1 us, so
* from a dead bias leg too.
tran 1u 1.5m 0 0.5u uic
wrdata opmap.txt v(vsns) v(vref) v(xfix.xcore.xstartup.kick)
.endc
.end
