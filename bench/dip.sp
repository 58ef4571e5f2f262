* FULCRA supply dip: powered up, the supply down to a low level for 100 us and back up in 10 us
* Run by hand (bench/crossings.toml); no row reads it. It prints, for each
* low level, the largest VCE of every NPN and VREF's largest value from the
* start of the dip on, and VREF and the kick at the end.
.include spice/fulcra.sp
.include bench/fixture.sp

.param low=0.5
Vsupply sup 0 PWL(0 0 10u {vdd} 200u {vdd} 210u {low} 310u {low} 320u {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
save v(vref) v(xfix.xbench.xcore.xstartup.kick) v(xfix.xbench.xcore.hold)
+ v(xfix.xbench.xcore.vbg) v(xfix.xbench.xcore.e1) v(xfix.xbench.xcore.e2)
+ v(xfix.xbench.xcore.xcell.c1) v(xfix.xbench.xcore.xcell.c2)
+ v(xfix.xbench.xcore.xcell.qvc) v(xfix.xbench.xcore.xcell.ev)
+ v(xfix.xbench.xcore.xcell.nv) v(xfix.xbench.xcore.xstartup.qc)
option rshunt=1e12 abstol=1e-13
foreach level 0.5 1.0 1.5 2.0
  alterparam low=$level
  reset
  tran 0.1u 600u 0 0.05u uic
  * NPN collector-emitter voltages, as in the start-up bench
  let vce_q1 = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.e1)
  let vce_q2 = v(xfix.xbench.xcore.xcell.c2) - v(xfix.xbench.xcore.e2)
  let vce_dummy = v(xfix.xbench.xcore.xcell.c1) - v(xfix.xbench.xcore.vbg)
  let vce_qvb = v(xfix.xbench.xcore.xcell.qvc) - v(xfix.xbench.xcore.xcell.ev)
  let vce_qva = v(xfix.xbench.xcore.xcell.nv)
  let vce_qc = v(xfix.xbench.xcore.xstartup.qc)
  meas tran q1 max vce_q1 from=200u
  meas tran q2 max vce_q2 from=200u
  meas tran dummy max vce_dummy from=200u
  meas tran qvb max vce_qvb from=200u
  meas tran qva max vce_qva from=200u
  meas tran qc max vce_qc from=200u
  meas tran hold_low min v(xfix.xbench.xcore.hold) from=300u to=310u
  meas tran peak max v(vref) from=200u
  meas tran final avg v(vref) from=580u to=600u
  meas tran kick max v(xfix.xbench.xcore.xstartup.kick) from=580u to=600u
  let npn = max(max(max(q1, q2), dummy), max(max(qvb, qva), qc))
  echo "dip $level: npn_vce_peak_v $&npn vref_peak_v $&peak vref_final_v $&final kick_v $&kick hold_low_v $&hold_low"
end
.endc
.end
