* FULCRA supply rejection: AC from VDD to VREF
.include spice/fulcra.sp
.include bench/fixture.sp
.include bench/powered_state.sp

Vsupply sup 0 DC {vdd} PWL(0 0 10u {vdd}) AC 1
Xfix sup vref vref vr4 vr4 iout fixture_core r2code=16 r4code=8 range=0

.control
* flags in the const plot, since the powered state left a transient plot current
setplot const
let good = 1
let vref_op_v = 0
let kick_op_v = 0
* operating point
* the powered state, held (bench/powered_state.sp)
op
let const.vref_op_v = v(vref)
let const.kick_op_v = v(xfix.xcore.xstartup.kick)
if const.powered = 0 | const.vref_op_v < 1.1 | const.vref_op_v > 1.3 | const.kick_op_v > 0.01
  let const.good = 0
end
print const.vref_op_v const.kick_op_v const.good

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
