* FULCRA supply rejection: AC from VDD to VREF
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 DC {vdd} AC 1
Xfix sup vref iout fixture r2code=16 r4code=8 range=0

.control
* operating point from a power-up transient
optran 0 0 0 100n 300u 0
op
let vref_op_v = v(vref)
print vref_op_v

ac dec 20 10 100meg
let rejection_db = -db(v(vref))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_1meg_db find rejection_db at=1meg
.endc
.end
