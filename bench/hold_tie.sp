* FULCRA hold tie for the AC benches, fixture_core as Xfix
* With HOLD's gate live, Newton, gmin and source stepping found no operating
* point at any corner: the detector's hysteresis folds every continuation
* path, and where it lets go the whole core jumps from held to running. The
* switch ties hold to VDD for the operating point and the AC analyses, which
* is where the released detector holds it (about 10 mV below VDD, following
* VDD to about 2 MHz). It opens 1 us into the transient that each AC bench
* runs last from the same operating point, and the figures print only if
* VREF, hold and the kick then stay where the tie left them, so a tied
* state that the detector would not keep fails the bench.
Vtie tie_control 0 DC 1 PWL(0 1 1u 1 1.1u 0)
Stie xfix.vdd xfix.xcore.hold tie_control 0 hold_tie
.model hold_tie sw vt=0.5 vh=0 ron=1 roff=1e15
