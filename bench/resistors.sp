* Resistor array alone: divider gain and R2 trim step at code 14
.param code=14
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

Xdut vsns vbg e1 e2 0 r2_trim0 r2_trim1 r2_trim2 r2_trim3 r2_trim4 brokaw_resistors

* VREF on the divider, the two branches' 2 uA through R1 and R2
Vsns vsns 0 1.2
Ibranch 0 e2 2u

* trim pins through 1 kohm
Vbit0 drive0 0 {bit0*vdd_logic}
Rbit0 drive0 r2_trim0 1k
Vbit1 drive1 0 {bit1*vdd_logic}
Rbit1 drive1 r2_trim1 1k
Vbit2 drive2 0 {bit2*vdd_logic}
Rbit2 drive2 r2_trim2 1k
Vbit3 drive3 0 {bit3*vdd_logic}
Rbit3 drive3 r2_trim3 1k
Vbit4 drive4 0 {bit4*vdd_logic}
Rbit4 drive4 r2_trim4 1k

.control
let gain = 0
let r2_code14 = 0
let r2_code15 = 0
op
let const.gain = v(vsns) / v(vbg)
let const.r2_code14 = v(e1) / 2u

* one code up shorts the half-unit LSB
let logic = v(drive1)
alter vbit0 dc = $&logic
op
let const.r2_code15 = v(e1) / 2u

* figures
setplot const
let gain_error_pct = (gain / 1.15 - 1) * 100
let r2_step_pct = (r2_code14 - r2_code15) / r2_code14 * 100
print gain_error_pct
print r2_step_pct
.endc
.end
