* FULCRA Brokaw loop: phase margin with Tian's probe at the vref/vsns pair
.include spice/fulcra.sp
.include bench/fixture.sp
.include bench/good_state.sp

* VREF hold
* Only where the solve misses the good state (with the extracted cell at typ
* it once did): Rhold drops to 1 ohm and the bench holds VREF, through
* 1e15 H, at the level where the hold carries no current. The inductor is
* over 6e13 ohm at the lowest AC frequency, so it leaves the AC alone.
Vhold hold 0 DC 1.2
Lhold hold held 1e15
Rhold held vref 1e15

Vsupply sup 0 {vdd}
Xfix sup vref vsns vr4 vr4 iout fixture_core r2code=16 r4code=8 range=0

* probe
* Vprobe carries the voltage injection, Iprobe the current injection.
Vprobe vsns vref DC 0 AC 1
Iprobe 0 vsns DC 0 AC 0
.nodeset v(vsns)=1.2

.control
set wr_singlescale
set wr_vecnames

* operating point
* Newton from the node sets, with gmin and source stepping, then at most a
* 10 us transient from them. The figures print only from the good state.
let good_state = 1
let tv_re = 0
let tv_im = 0
let vref_op_v = 0
let hold_na = 0
let kick_op_v = 0
optran 1 1 1 100n 10u 0
op
let const.vref_op_v = v(vref)
let const.kick_op_v = v(xfix.xcore.xstartup.kick)
if const.vref_op_v < 1.1 | const.vref_op_v > 1.3 | const.kick_op_v > 0.01
  alter rhold = 1
  dc vhold 1.05 1.35 1m
  meas dc vref_coarse_v when i(vhold)=0
  let fine_from = vref_coarse_v - 2m
  let fine_to = vref_coarse_v + 2m
  dc vhold $&fine_from $&fine_to 10u
  meas dc vref_free_v when i(vhold)=0
  alter vhold dc = vref_free_v
  op
  let const.hold_na = i(vhold) * 1e9
  let const.vref_op_v = v(vref)
  let const.kick_op_v = v(xfix.xcore.xstartup.kick)
end
if const.vref_op_v < 1.1 | const.vref_op_v > 1.3 | const.kick_op_v > 0.01 | abs(const.hold_na) > 10
  let const.good_state = 0
end
print const.vref_op_v const.kick_op_v const.hold_na const.good_state

* voltage injection
ac dec 20 0.01 1g
let const.tv_re = real(-v(vref)/v(vsns))
let const.tv_im = imag(-v(vref)/v(vsns))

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
