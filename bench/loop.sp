* FULCRA Brokaw loop: phase margin with Tian's probe at the vref/vsns pair
.include spice/fulcra.sp
.include bench/fixture.sp
.include bench/good_state.sp
.include bench/hold_tie.sp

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
* Newton from the good-state node sets, then ngspice's own gmin and source
* stepping and transient fallback. The figures print only from the good
* state.
let good_state = 1
let tv_re = 0
let tv_im = 0
let vref_op_v = 0
let kick_op_v = 0
* gmin 1e-11 and the default relative tolerance for the operating point let
* Newton reach the state at every corner; settings found by trial, since
* which ones converge moves with the netlist.
* Without them ngspice fell back to its transient operating point, whose end
* state gave PSRR 41 to 53 dB at ff_hot where a transient ripple run gives
* 65 dB, so the post script fails a run that needed the fallback.
option gmin=1e-11 reltol=1e-3
op
let const.vref_op_v = v(vref)
let const.kick_op_v = v(xfix.xcore.xstartup.kick)
if const.vref_op_v < 1.1 | const.vref_op_v > 1.3 | const.kick_op_v > 0.01
  let const.good_state = 0
end
print const.vref_op_v const.kick_op_v const.good_state

* state without the tie
* The tie opens 1 us in, and the state must stand for 100 us without it:
* VREF within 0.5 mV of the operating point, hold within 0.1 V of VDD and
* the kick released.
tran 0.1u 100u 0 0.1u
meas tran vref_untied_v avg v(vref) from=90u to=100u
let hold_drop = v(xfix.vdd) - v(xfix.xcore.hold)
meas tran hold_drop_v max hold_drop from=1.2u to=100u
meas tran kick_untied_v max v(xfix.xcore.xstartup.kick) from=1.2u to=100u
let untied_drift_mv = (vref_untied_v - const.vref_op_v) * 1000
if abs(untied_drift_mv) > 0.5 | hold_drop_v > 0.1 | kick_untied_v > 0.01
  let const.good_state = 0
end
print untied_drift_mv hold_drop_v kick_untied_v const.good_state

* voltage injection
ac dec 20 0.01 1g
let const.tv_re = real(-v(vref)/v(vsns))
let const.tv_im = imag(-v(vref)/v(vsns))

* c2 per volt of VREF
* c2 must stay still while VREF moves, or the compensation capacitor carries
* current of the wrong sign. The post script reads it at the crossing.
let c2_per_vref = abs(v(xfix.xcore.xcell.c2)/v(vref))
meas ac c2_per_vref_1k find c2_per_vref at=1k
wrdata c2.txt c2_per_vref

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
