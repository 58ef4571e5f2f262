* FULCRA operating-point map: Brokaw loop open at vref/vsns, VREF on a divider replica
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 {vdd}
Xfix sup vref vsns vr4 vr4 iout fixture_core r2code=14 r4code=8 range=0

* loop input and load
* vsns drives the real divider and bases, and VREF sees a second array,
* so its DC load is the one it has with the loop closed.
Vsense vsns 0 0
Xreplica vref replica_vbg replica_e1 replica_e2 0 0 0 0 0 0 brokaw_resistors

.control
save v(vref) v(xfix.xcore.xstartup.kick)
dc vsense 0 1.5 2m
let error = v(vref) - v(vsns)
wrdata opmap.txt v(vref) v(xfix.xcore.xstartup.kick)
.endc
.end
