* FULCRA start-up from a dead bias leg at full supply
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 {vdd}
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=0

* dead bias leg
* The operating point holds the leg's diode node at zero, VCP and VBP at VDD,
* so every device they bias is off, with VREF near the rail and the kick on,
* and the transient lets them go. Held at the leg alone, Newton found no
* point at typ. The row runs at 125 C, where Newton finds this point at
* every corner. The supply has been up, so hold is held at VDD, released;
* with hold free Newton failed at typ.
.ic v(xfix.xbench.xcore.kickn)=0 v(xfix.xbench.xcore.vcp)={vdd} v(xfix.xbench.xcore.vbp)={vdd}
+ v(vref)={vdd-0.9} v(xfix.xbench.xcore.xstartup.kick)={vdd} v(xfix.xbench.xcore.hold)={vdd}

.control
save v(vref) v(xfix.xbench.xcore.xstartup.kick) v(xfix.xbench.xcore.vcp) v(xfix.xbench.vdd)
tran 0.1u 300u
meas tran deadleg_start_vref_v find v(vref) at=0
meas tran deadleg_start_kick_v find v(xfix.xbench.xcore.xstartup.kick) at=0
meas tran deadleg_start_vdd_v find v(xfix.xbench.vdd) at=0
meas tran deadleg_start_vcp_v find v(xfix.xbench.xcore.vcp) at=0
meas tran deadleg_vref_v avg v(vref) from=280u to=300u

* the start really was the dead leg
* Should the held operating point fail, ngspice's transient fallback starts
* from some other state, which these two figures show.
let deadleg_start_vcp_drop_v = abs(deadleg_start_vdd_v - deadleg_start_vcp_v)
print deadleg_start_vcp_drop_v
meas tran deadleg_kick_v max v(xfix.xbench.xcore.xstartup.kick) from=280u to=300u
.endc
.end
