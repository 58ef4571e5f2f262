* FULCRA range ratio: IOUT high over IOUT low from -40 to 125 C
.include spice/fulcra.sp
.include bench/fixture.sp

* RNG low until 140 us, then high (the fixture's sweep, two states)
Vsupply sup 0 PWL(0 0 50u {vdd})
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1 sweep=2 slot=40u start=100u

.control
* as the TC bench's power-ups: 1 Tohm shunt, 0.1 pA current tolerance
option rshunt=1e12 abstol=1e-13
save v(vref) i(v.xfix.xbench.vmeter) v(xfix.xbench.xcore.xstartup.kick)
let worst = 0
let bad = 0
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$t
  tran 0.5u 180u 0 0.2u uic
  meas tran low avg i(v.xfix.xbench.vmeter) from=138u to=140u
  meas tran high avg i(v.xfix.xbench.vmeter) from=178u to=180u
  meas tran vref_level avg v(vref) from=138u to=140u
  meas tran kick max v(xfix.xbench.xcore.xstartup.kick) from=138u to=180u
  let error = abs(high / low / 5 - 1) * 100
  echo "at $t C: low $&low A, high $&high A, ratio error $&error %"
  if error > const.worst
    let const.worst = error
  end

  * good state only
  if vref_level < 1.1
    let const.bad = const.bad + 1
  end
  if vref_level > 1.3
    let const.bad = const.bad + 1
  end
  if kick > 0.01
    let const.bad = const.bad + 1
  end
end

* figures
* The ratio is printed only if every temperature reached the good state.
setplot const
let bad_states = bad
print bad_states
if bad_states = 0
  let ratio_error_pct = worst
  print ratio_error_pct
end
.endc
.end
