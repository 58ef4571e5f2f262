* FULCRA supply rejection: AC from VDD to VREF
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 DC {vdd} AC 1
Xfix sup vref iout fixture r2code=16 r4code=8 range=0

* good state
* Node sets from the powered state at the three corners steer the operating
* point away from the unstable states between off and on. The figures below print only if it is the good state.
.nodeset v(vref)=1.2 v(xfix.xbench.xcore.vbg)=1.045 v(xfix.xbench.xcore.kickb)=0.75 v(xfix.xbench.xcore.xstartup.kick)=0
+ v(xfix.xbench.xcore.xcell.y)={vdd-0.75} v(xfix.xbench.xcore.xcell.x1)={vdd-0.7} v(xfix.xbench.xcore.vbp)={vdd-0.67}
+ v(xfix.xbench.xcore.vcp)={vdd-1.15} v(xfix.xbench.xcore.xstartup.sense)={vdd-0.05}

.control
* operating point near the good state
* A failed Newton solve falls back to a transient of its own, 600 us long
* with 50 ns steps, which the ff_hot point needs.
let good = 1
optran 0 0 0 50n 600u 0
op
let vref_op_v = v(vref)
let kick_op_v = v(xfix.xbench.xcore.xstartup.kick)
print vref_op_v kick_op_v
if vref_op_v < 1.1
  let const.good = 0
end
if vref_op_v > 1.3
  let const.good = 0
end
if kick_op_v > 0.01
  let const.good = 0
end

ac dec 20 10 100meg
let rejection_db = -db(v(vref))
meas ac rejection_10k find rejection_db at=10k
meas ac rejection_1meg find rejection_db at=1meg
if const.good = 1
  let psrr_10k_db = rejection_10k
  let psrr_1meg_db = rejection_1meg
  print psrr_10k_db psrr_1meg_db
end
.endc
.end
