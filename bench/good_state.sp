* FULCRA good state for the AC benches, fixture_core as Xfix
* The latch with VREF at the rail and the NPNs saturated is also a DC
* solution, and Newton finds it at ff_hot whatever the node sets. There the
* bench holds VREF, through 1e15 H, at the level where the holding source
* carries no current. Rhold is 1e15 ohm until the bench needs the hold. The
* inductor is over 6e13 ohm at the lowest AC frequency, so it leaves the AC
* alone.
Vhold hold 0 DC 1.2
Lhold hold held 1e15
Rhold held vref 1e15

.nodeset v(xfix.xcore.vbg)=1.045 v(xfix.xcore.e1)=0.38 v(xfix.xcore.e2)=0.43
+ v(xfix.xcore.kickb)=2.2 v(xfix.xcore.xcell.vs)=1.3 v(xfix.xcore.xcell.c1)=1.3
+ v(xfix.xcore.xcell.c2)=1.3 v(xfix.xcore.xcell.y)={vdd-0.75} v(xfix.xcore.xcell.x1)={vdd-0.7}
+ v(xfix.xcore.vbp)={vdd-0.65} v(xfix.xcore.vcp)={vdd-1.1} v(xfix.xcore.sense)={vdd-0.05}
+ v(xfix.xcore.xcell.nbias)=0.75 v(xfix.xcore.xstartup.kick)=0 v(xfix.xcore.xstartup.clamp)=0
