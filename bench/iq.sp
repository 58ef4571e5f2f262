* FULCRA quiescent current: supply current less IOUT, from a transient
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 PWL(0 0 10u {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
save i(vsupply) i(v.xfix.xbench.vmeter) i(v.xfix.xbench.vhold_meter) v(vref) v(xfix.xbench.xcore.xstartup.kick)
+ @n.xfix.xbench.xcore.xstartup.xmpr.nsg13_hv_pmos[ids] @n.xfix.xbench.xcore.xstartup.xmpi.nsg13_hv_pmos[ids] @n.xfix.xbench.xcore.xstartup.xmk1.nsg13_hv_nmos[ids] @n.xfix.xbench.xcore.xstartup.xmk2.nsg13_hv_nmos[ids]
+ @n.xfix.xbench.xcore.xstartup.xmk3.nsg13_hv_nmos[ids]
tran 0.1u 300u uic
meas tran supply_a avg i(vsupply) from=250u to=300u
meas tran iout_a avg i(v.xfix.xbench.vmeter) from=250u to=300u
meas tran detector_a avg i(v.xfix.xbench.vhold_meter) from=250u to=300u
meas tran vref_level avg v(vref) from=250u to=300u
meas tran kick max v(xfix.xbench.xcore.xstartup.kick) from=250u to=300u

* start-up asleep
* Its supply current is the drain current of its five devices on VDD.
meas tran xmpr_a avg @n.xfix.xbench.xcore.xstartup.xmpr.nsg13_hv_pmos[ids] from=250u to=300u
meas tran xmpi_a avg @n.xfix.xbench.xcore.xstartup.xmpi.nsg13_hv_pmos[ids] from=250u to=300u
meas tran xmk1_a avg @n.xfix.xbench.xcore.xstartup.xmk1.nsg13_hv_nmos[ids] from=250u to=300u
meas tran xmk2_a avg @n.xfix.xbench.xcore.xstartup.xmk2.nsg13_hv_nmos[ids] from=250u to=300u
meas tran xmk3_a avg @n.xfix.xbench.xcore.xstartup.xmk3.nsg13_hv_nmos[ids] from=250u to=300u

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
  let startup_sleep_ua = (xmpr_a + xmpi_a + xmk1_a + xmk2_a + xmk3_a) * 1e6
  print startup_sleep_ua

  * hold detector, from its own supply pin
  let detector_ua = detector_a * 1e6
  print detector_ua
end
.endc
.end
