* FULCRA good state for the AC benches, fixture_core as Xfix
* The latch with VREF at the rail and the NPNs saturated is also a DC
* solution, and Newton finds it at ff_hot whatever the node sets. So the
* operating point is taken with VREF held, through 1e15 H, at the level where
* the holding source carries no current. The inductor is a short at DC and
* over 6e13 ohm at the lowest AC frequency, so it leaves the AC alone.
Lhold vref hold 1e15
Vhold hold 0 DC 1.2

.nodeset v(xfix.xcore.vbg)=1.045 v(xfix.xcore.e1)=0.38 v(xfix.xcore.e2)=0.43
+ v(xfix.xcore.kickb)=2.2 v(xfix.xcore.xcell.vs)=1.3 v(xfix.xcore.xcell.c1)=1.3
+ v(xfix.xcore.xcell.c2)=1.3 v(xfix.xcore.xcell.y)={vdd-0.75} v(xfix.xcore.xcell.x1)={vdd-0.7}
+ v(xfix.xcore.vbp)={vdd-0.65} v(xfix.xcore.vcp)={vdd-1.1} v(xfix.xcore.sense)={vdd-0.05}
+ v(xfix.xcore.xcell.nbias)=0.75 v(xfix.xcore.xstartup.kick)=0 v(xfix.xcore.xstartup.clamp)=0
