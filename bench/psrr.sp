* FULCRA supply rejection: AC from VDD to VREF
.include spice/fulcra.sp
.include bench/fixture.sp
.include bench/good_state.sp
.include bench/hold_tie.sp

Vsupply sup 0 DC {vdd} AC 1
Xfix sup vref vref vr4 vr4 iout fixture_core r2code=16 r4code=8 range=0

.control
* operating point
* Newton from the good-state node sets, then ngspice's own gmin and source
* stepping and transient fallback. The figures print only from the good
* state.
* The flag lives in the const plot, so the AC plot can read it.
let good = 1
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
  let const.good = 0
end
print const.vref_op_v const.kick_op_v const.good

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
  let const.good = 0
end
print untied_drift_mv hold_drop_v kick_untied_v const.good

ac dec 20 10 10meg
let rejection_db = -db(v(vref))
meas ac rejection_10k find rejection_db at=10k
meas ac rejection_1meg find rejection_db at=1meg
let kickb_per_vdd = abs(v(xfix.xcore.kickb))
meas ac kickb_10k find kickb_per_vdd at=10k
if const.good = 1
  let psrr_10k_db = rejection_10k
  let psrr_1meg_db = rejection_1meg
  let psrr_worst_db = vecmin(rejection_db)
  let kickb_per_vdd_mv = kickb_10k * 1000
  print psrr_10k_db psrr_1meg_db psrr_worst_db kickb_per_vdd_mv
end
.endc
.end
