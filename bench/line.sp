* FULCRA line step: VDD stepped from 3.0 to 3.6 V and back with 1 us edges
.include spice/fulcra.sp
.include bench/fixture.sp

* The supply levels are the product's own range, not the corner's {vdd}.
Vsupply sup 0 PWL(0 0 10u 3.0 200u 3.0 201u 3.6 350u 3.6 351u 3.0)
Xfix sup vref iout fixture r2code=16 r4code=8 range=0 edge=1

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(sup) v(xfix.xbench.xcore.xstartup.kick)
tran 0.1u 500u uic
wrdata line_vref.txt v(vref) v(sup) v(xfix.xbench.xcore.xstartup.kick)
.endc
.end
