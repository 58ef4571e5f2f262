* FULCRA Brokaw loop: phase margin with Tian's probe at the vref/vsns pair
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 {vdd}
Xfix sup vref vsns vr4 vr4 iout fixture_core r2code=16 r4code=8 range=0

* probe
* Vprobe carries the voltage injection, Iprobe the current injection.
Vprobe vsns vref DC 0 AC 1
Iprobe 0 vsns DC 0 AC 0

* good state
* Node sets from the powered state at the three corners steer the operating
* point away from the unstable states between off and on. The figures below print only if it is the good state.
.nodeset v(vref)=1.2 v(xfix.xcore.vbg)=1.045 v(xfix.xcore.kickb)=0.75 v(xfix.xcore.xstartup.kick)=0
+ v(xfix.xcore.xcell.y)={vdd-0.75} v(xfix.xcore.xcell.x1)={vdd-0.7} v(xfix.xcore.vbp)={vdd-0.67}
+ v(xfix.xcore.vcp)={vdd-1.15} v(xfix.xcore.xstartup.sense)={vdd-0.05}

.control
* operating point near the good state
* A failed Newton solve falls back to a transient of its own, 600 us long
* with 50 ns steps, which the ff_hot point needs.
let good = 1
optran 0 0 0 50n 600u 0
op
let vref_op_v = v(vref)
let kick_op_v = v(xfix.xcore.xstartup.kick)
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

* voltage injection
ac dec 20 100 1g
let tv = -v(vref)/v(vsns)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 100 1g
let ti = i(vprobe)/(1 - i(vprobe))

* loop gain and margin
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity_hz
* The continuous phase can start a turn off at DC, so the crossing phase is
* folded into -360 to 0 degrees first.
let phase_folded = phase_at_unity - 360 * ceil(phase_at_unity / 360)
let phase_margin_deg = 180 + phase_folded
let dc_gain_db = loop_db[0]
if const.good = 1
  print phase_margin_deg dc_gain_db
end
.endc
.end
