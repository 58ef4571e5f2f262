* FULCRA quiescent current: supply current less IOUT, from a transient
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 PWL(0 0 10u {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
save i(vsupply) i(v.xfix.xbench.vmeter) v(vref) v(xfix.xbench.xcore.xstartup.kick)
tran 0.1u 300u uic
meas tran supply_a avg i(vsupply) from=250u to=300u
meas tran iout_a avg i(v.xfix.xbench.vmeter) from=250u to=300u
meas tran vref_level avg v(vref) from=250u to=300u
meas tran kick max v(xfix.xbench.xcore.xstartup.kick) from=250u to=300u

* A core that never started draws little, so the figure prints only from
* the good state.
let good = 1
if vref_level < 1.1
  let good = 0
end
if vref_level > 1.3
  let good = 0
end
if kick > 0.01
  let good = 0
end
if good = 1
  let iq_ua = (-supply_a - iout_a) * 1e6
  print iq_ua
end
.endc
.end
