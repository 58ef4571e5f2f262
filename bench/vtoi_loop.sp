* FULCRA V-to-I loop: phase margin with Tian's probe at the vr4/vfb pair
.include spice/fulcra.sp
.include bench/fixture.sp
.include bench/powered_state.sp

Vsupply sup 0 DC {vdd} PWL(0 0 10u {vdd})
Xfix sup vref vref vr4 vfb iout fixture_core r2code=16 r4code=8 range=0

* probe
* Vprobe carries the voltage injection, Iprobe the current injection.
Vprobe vfb vr4 DC 0 AC 1
Iprobe 0 vfb DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames

* flags in the const plot, since the powered state left a transient plot current
setplot const
let good_state = 1
let tv_re = 0
let tv_im = 0
let vref_op_v = 0
let kick_op_v = 0
* operating point
* the powered state, held (bench/powered_state.sp)
op
let const.vref_op_v = v(vref)
let const.kick_op_v = v(xfix.xcore.xstartup.kick)
if const.powered = 0 | const.vref_op_v < 1.1 | const.vref_op_v > 1.3 | const.kick_op_v > 0.01
  let const.good_state = 0
end
print const.vref_op_v const.kick_op_v const.good_state

* voltage injection
ac dec 20 0.01 1g
let const.tv_re = real(-v(vr4)/v(vfb))
let const.tv_im = imag(-v(vr4)/v(vfb))

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 0.01 1g
let ti = i(vprobe)/(1 - i(vprobe))

* loop gain
* The margin at every 0 dB crossing is taken by the post script.
let tv = const.tv_re + j(const.tv_im)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im
.endc
.end
