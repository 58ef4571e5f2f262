* FULCRA range ratio: IOUT high over IOUT low across temperature
.include spice/fulcra.sp
.include bench/fixture.sp

.param range=0
Vsupply sup 0 {vdd}
Xfix sup vref iout fixture r2code=16 r4code=8 range={range} edge=0

.control
optran 0 0 0 100n 300u 0
let temps = vector(12) * 15 - 40
let low = vector(12)
let high = vector(12)
let vref_low = vector(12)
let k = 0
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$t
  alterparam range=0
  reset
  op
  let low[k] = i(v.xfix.xbench.vmeter)
  let vref_low[k] = v(vref)
  alterparam range=1
  reset
  op
  let high[k] = i(v.xfix.xbench.vmeter)
  let k = k + 1
end

* figures
let ratio = high / low
let ratio_error = abs(ratio / 5 - 1) * 100
let ratio_error_pct = maximum(ratio_error)
let vref_lowest_v = minimum(vref_low)
let vref_highest_v = maximum(vref_low)
print vref_lowest_v vref_highest_v

* A ratio from a state outside the good VREF window is no result.
if vref_lowest_v > 1.1
  if vref_highest_v < 1.3
    print ratio_error_pct
  end
end
.endc
.end
