* fixture: FULCRA in its application load, used by every bench
* The loop benches use fixture_core, which brings both loop-break pairs out.

.subckt fixture_core sup vref vsns vr4 vfb iout params: r2code=16 r4code=8 range=0 edge=0
+ sweep=0 slot=20u start=60u

* trim code bits
.param b2_0={floor(r2code/1)-2*floor(r2code/2)}
.param b2_1={floor(r2code/2)-2*floor(r2code/4)}
.param b2_2={floor(r2code/4)-2*floor(r2code/8)}
.param b2_3={floor(r2code/8)-2*floor(r2code/16)}
.param b2_4={floor(r2code/16)-2*floor(r2code/32)}
.param b4_0={floor(r4code/1)-2*floor(r4code/2)}
.param b4_1={floor(r4code/2)-2*floor(r4code/4)}
.param b4_2={floor(r4code/4)-2*floor(r4code/8)}
.param b4_3={floor(r4code/8)-2*floor(r4code/16)}

* supply and pin drivers
* With edge=1 the pins rise 1 us into a transient with 10 ns edges, and with
* edge=0 they hold their levels from the start, which the operating point by
* transient needs. A pulse source in series with each pin steps a trim
* through all its codes in one transient, one code each slot from start:
* sweep=1 counts R2 from 0 to 31, sweep=2 counts RNG as the low bit and
* R4 above it, 32 states. The fixed codes of the swept pins must be 0.
* Each pin's edges lag by its own 50 ns step, so that no two sources put
* their breakpoints a rounding error apart.
Rsupply sup vdd 10
Vr2_0 fixed_r2_0 0 PWL(0 {b2_0*vdd_logic*(1-edge)} 1u {b2_0*vdd_logic*(1-edge)} 1.01u {b2_0*vdd_logic})
Vr2_0_sweep drive_r2_0 fixed_r2_0 PULSE(0 {(sweep==1)*vdd_logic} {start+1*slot} 10n 10n {1*slot-10n} {2*slot})
Rr2_0 drive_r2_0 r2_trim0 1k
Vr2_1 fixed_r2_1 0 PWL(0 {b2_1*vdd_logic*(1-edge)} 1u {b2_1*vdd_logic*(1-edge)} 1.01u {b2_1*vdd_logic})
Vr2_1_sweep drive_r2_1 fixed_r2_1 PULSE(0 {(sweep==1)*vdd_logic} {start+2*slot+50n} 10n 10n {2*slot-10n} {4*slot})
Rr2_1 drive_r2_1 r2_trim1 1k
Vr2_2 fixed_r2_2 0 PWL(0 {b2_2*vdd_logic*(1-edge)} 1u {b2_2*vdd_logic*(1-edge)} 1.01u {b2_2*vdd_logic})
Vr2_2_sweep drive_r2_2 fixed_r2_2 PULSE(0 {(sweep==1)*vdd_logic} {start+4*slot+100n} 10n 10n {4*slot-10n} {8*slot})
Rr2_2 drive_r2_2 r2_trim2 1k
Vr2_3 fixed_r2_3 0 PWL(0 {b2_3*vdd_logic*(1-edge)} 1u {b2_3*vdd_logic*(1-edge)} 1.01u {b2_3*vdd_logic})
Vr2_3_sweep drive_r2_3 fixed_r2_3 PULSE(0 {(sweep==1)*vdd_logic} {start+8*slot+150n} 10n 10n {8*slot-10n} {16*slot})
Rr2_3 drive_r2_3 r2_trim3 1k
Vr2_4 fixed_r2_4 0 PWL(0 {b2_4*vdd_logic*(1-edge)} 1u {b2_4*vdd_logic*(1-edge)} 1.01u {b2_4*vdd_logic})
Vr2_4_sweep drive_r2_4 fixed_r2_4 PULSE(0 {(sweep==1)*vdd_logic} {start+16*slot+200n} 10n 10n {16*slot-10n} {32*slot})
Rr2_4 drive_r2_4 r2_trim4 1k
Vr4_0 fixed_r4_0 0 PWL(0 {b4_0*vdd_logic*(1-edge)} 1u {b4_0*vdd_logic*(1-edge)} 1.01u {b4_0*vdd_logic})
Vr4_0_sweep drive_r4_0 fixed_r4_0 PULSE(0 {(sweep==2)*vdd_logic} {start+2*slot+350n} 10n 10n {2*slot-10n} {4*slot})
Rr4_0 drive_r4_0 r4_trim0 1k
Vr4_1 fixed_r4_1 0 PWL(0 {b4_1*vdd_logic*(1-edge)} 1u {b4_1*vdd_logic*(1-edge)} 1.01u {b4_1*vdd_logic})
Vr4_1_sweep drive_r4_1 fixed_r4_1 PULSE(0 {(sweep==2)*vdd_logic} {start+4*slot+400n} 10n 10n {4*slot-10n} {8*slot})
Rr4_1 drive_r4_1 r4_trim1 1k
Vr4_2 fixed_r4_2 0 PWL(0 {b4_2*vdd_logic*(1-edge)} 1u {b4_2*vdd_logic*(1-edge)} 1.01u {b4_2*vdd_logic})
Vr4_2_sweep drive_r4_2 fixed_r4_2 PULSE(0 {(sweep==2)*vdd_logic} {start+8*slot+450n} 10n 10n {8*slot-10n} {16*slot})
Rr4_2 drive_r4_2 r4_trim2 1k
Vr4_3 fixed_r4_3 0 PWL(0 {b4_3*vdd_logic*(1-edge)} 1u {b4_3*vdd_logic*(1-edge)} 1.01u {b4_3*vdd_logic})
Vr4_3_sweep drive_r4_3 fixed_r4_3 PULSE(0 {(sweep==2)*vdd_logic} {start+16*slot+500n} 10n 10n {16*slot-10n} {32*slot})
Rr4_3 drive_r4_3 r4_trim3 1k
Vrange fixed_range 0 PWL(0 {range*vdd_logic*(1-edge)} 1u {range*vdd_logic*(1-edge)} 1.01u {range*vdd_logic})
Vrange_sweep drive_range fixed_range PULSE(0 {(sweep==2)*vdd_logic} {start+1*slot+300n} 10n 10n {1*slot-10n} {2*slot})
Rrange drive_range rng 1k

* product
* The hold detector's own supply pin, joined to VDD in the product, comes in
* through a meter.
Vhold_meter vdd vdd_hold 0
Xcore vdd 0 vref vsns vr4 vfb iout rng vdd_hold r2_trim0 r2_trim1 r2_trim2 r2_trim3 r2_trim4
+ r4_trim0 r4_trim1 r4_trim2 r4_trim3 fulcra_core

* loads
XCload vref 0 cap_cmim w=36.5u l=36.5u $ 2 pF
XMcomparator 0 vref 0 0 sg13_hv_nmos w=2u l=1u ng=1 $ comparator input gate
Vmeter iout sink 0
XMsink sink sink 0 0 sg13_hv_nmos w=1.3u l=10u ng=1 $ 1.18 V at 2 uA and 1.86 V at 10 uA at typ, astride 1.5 V
.ends fixture_core

* product top in the same load, both loops closed
.subckt fixture sup vref iout params: r2code=16 r4code=8 range=0 edge=0
+ sweep=0 slot=20u start=60u
Xbench sup vref vref vr4 vr4 iout fixture_core r2code={r2code} r4code={r4code} range={range} edge={edge}
+ sweep={sweep} slot={slot} start={start}
.ends fixture
