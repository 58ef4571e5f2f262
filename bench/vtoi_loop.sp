* FULCRA V-to-I loop: phase margin with Tian's probe at the vr4/vfb pair
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 {vdd}
Xfix sup vref vref vr4 vfb iout fixture_core r2code=16 r4code=8 range=0

* probe
* Vprobe carries the voltage injection, Iprobe the current injection.
Vprobe vfb vr4 DC 0 AC 1
Iprobe 0 vfb DC 0 AC 0

.control
* operating point from a power-up transient
optran 0 0 0 100n 300u 0
op
let vref_op_v = v(vref)
print vref_op_v

* voltage injection
ac dec 20 100 1g
let tv = -v(vr4)/v(vfb)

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
let phase_margin_deg = 180 + phase_at_unity
let dc_gain_db = loop_db[0]
print phase_margin_deg dc_gain_db
.endc
.end
