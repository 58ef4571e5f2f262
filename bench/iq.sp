* FULCRA quiescent current: supply current less IOUT, from a transient
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 PWL(0 0 10u {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
save i(vsupply) i(v.xfix.xbench.vmeter)
tran 0.1u 300u uic
meas tran supply_a avg i(vsupply) from=250u to=300u
meas tran iout_a avg i(v.xfix.xbench.vmeter) from=250u to=300u
let iq_ua = (-supply_a - iout_a) * 1e6
print iq_ua
.endc
.end
