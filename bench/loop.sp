* FULCRA Brokaw loop: phase margin with Tian's probe at the vref/vsns pair
.include spice/fulcra.sp
.include bench/fixture.sp
.include bench/good_state.sp

Vsupply sup 0 {vdd}
Xfix sup vref vsns vr4 vr4 iout fixture_core r2code=16 r4code=8 range=0

* probe
* Vprobe carries the voltage injection, Iprobe the current injection.
Vprobe vsns vref DC 0 AC 1
Iprobe 0 vsns DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames

* operating point
* Sweep the holding source, take the level where it carries no current, and
* solve there. The figures print only if that is the good state and the
* source carries under 10 nA, 0.3% of the driver current.
dc vhold 1.05 1.35 1m
meas dc vref_free_v when i(vhold)=0
alter vhold dc = vref_free_v
op
let hold_na = i(vhold) * 1e9
let vref_op_v = v(vref)
let kick_op_v = v(xfix.xcore.xstartup.kick)
let good_state = 1
if vref_op_v < 1.1
  let good_state = 0
end
if vref_op_v > 1.3
  let good_state = 0
end
if kick_op_v > 0.01
  let good_state = 0
end
if abs(hold_na) > 10
  let good_state = 0
end
print vref_op_v kick_op_v hold_na good_state

* voltage injection
ac dec 20 0.01 1g
let tv = -v(vref)/v(vsns)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 0.01 1g
let ti = i(vprobe)/(1 - i(vprobe))

* loop gain
* The margin at every 0 dB crossing is taken by the post script.
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im
.endc
.end
