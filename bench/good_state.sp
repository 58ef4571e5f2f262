* FULCRA good-state node sets for the AC benches, fixture_core as Xfix
* Values from the powered state at the three corners, VDD-relative where the
* node follows VDD.
.nodeset v(xfix.xcore.vbg)=1.045 v(xfix.xcore.e1)=0.38 v(xfix.xcore.e2)=0.43
+ v(xfix.xcore.kickb)=2.2 v(xfix.xcore.xcell.vs)=1.3 v(xfix.xcore.xcell.c1)=1.3
+ v(xfix.xcore.xcell.c2)=1.3 v(xfix.xcore.xcell.y)={vdd-0.75} v(xfix.xcore.xcell.x1)={vdd-0.7}
+ v(xfix.xcore.vbp)={vdd-0.65} v(xfix.xcore.vcp)={vdd-1.1} v(xfix.xcore.sense)={vdd-0.05}
+ v(xfix.xcore.xcell.nbias)=0.75 v(xfix.xcore.xstartup.kick)=0 v(xfix.xcore.xstartup.clamp)=0
