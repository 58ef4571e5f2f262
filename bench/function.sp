* FULCRA function: power-up at mid-codes, VREF, IOUT and headroom margins
.include spice/fulcra.sp
.include bench/fixture.sp

Vsupply sup 0 PWL(0 0 10u {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
save v(vref) v(iout) i(vsupply) i(v.xfix.xbench.vmeter) v(xfix.xbench.vdd)
+ v(xfix.xbench.xcore.vbg) v(xfix.xbench.xcore.e1) v(xfix.xbench.xcore.e2)
+ v(xfix.xbench.xcore.xcell.c1) v(xfix.xbench.xcore.xcell.c2) v(xfix.xbench.xcore.xcell.y)
+ v(xfix.xbench.xcore.xcell.a1) v(xfix.xbench.xcore.xcell.a2)
+ v(xfix.xbench.xcore.xcell.pb) v(xfix.xbench.xcore.xcell.ps) v(xfix.xbench.xcore.xcell.vs)
+ v(xfix.xbench.xcore.kickb)
tran 0.1u 300u uic

* settled state
let last = length(time) - 1
let vdd_in = v(xfix.xbench.vdd)[last]
let vbg = v(xfix.xbench.xcore.vbg)[last]
let e1 = v(xfix.xbench.xcore.e1)[last]
let e2 = v(xfix.xbench.xcore.e2)[last]
let c1 = v(xfix.xbench.xcore.xcell.c1)[last]
let c2 = v(xfix.xbench.xcore.xcell.c2)[last]
let y = v(xfix.xbench.xcore.xcell.y)[last]
let a2 = v(xfix.xbench.xcore.xcell.a2)[last]

* main figures
let vref_v = v(vref)[last]
let iout_ua = i(v.xfix.xbench.vmeter)[last] * 1e6
let iout_pin_v = v(iout)[last]
let supply_ua = -i(vsupply)[last] * 1e6
print vref_v iout_ua iout_pin_v supply_ua

* NPN margins
let q1_vcb_v = c1 - vbg
let q2_vcb_v = c2 - vbg
let q1_vce_v = c1 - e1
let q2_vce_v = c2 - e2
print q1_vcb_v q2_vcb_v q1_vce_v q2_vce_v
let npn_vcb_min_v = min(q1_vcb_v, q2_vcb_v)
let npn_vcb_max_v = max(q1_vcb_v, q2_vcb_v)
print npn_vcb_min_v npn_vcb_max_v

* cascode level
let vs_v = v(xfix.xbench.xcore.xcell.vs)[last]
let kickb_v = v(xfix.xbench.xcore.kickb)[last]
print vs_v kickb_v

* Y against its two saturation edges (cascode VDS below, VSD above)
let y_low_margin_v = y - c2
let y_high_margin_v = a2 - y
print y_low_margin_v y_high_margin_v

* LV device VSD
let mp1_vsd_v = vdd_in - v(xfix.xbench.xcore.xcell.a1)[last]
let mp3_vsd_v = vdd_in - a2
let mpb1_vsd_v = vdd_in - v(xfix.xbench.xcore.xcell.pb)[last]
let mps1_vsd_v = vdd_in - v(xfix.xbench.xcore.xcell.ps)[last]
print mp1_vsd_v mp3_vsd_v mpb1_vsd_v mps1_vsd_v
.endc
.end
