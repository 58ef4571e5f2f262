* FULCRA good-state node sets for the AC benches, fixture_core as Xfix
* Newton from ngspice's default start failed at scattered corners and at the
* leg fault, and the failing points moved with any change of netlist or
* option. The values come from the operating point at the three corners,
* VDD-relative where the node follows VDD, and only start Newton near it.
.nodeset v(xfix.xcore.e1)=0.38 v(xfix.xcore.e2)=0.44 v(xfix.xcore.idrain)={vdd-1.44}
+ v(xfix.xcore.kickb)=2.33 v(xfix.xcore.kickn)=0.79 v(xfix.xcore.sense)={vdd-0.04}
+ v(xfix.xcore.vbg)=1.03 v(xfix.xcore.vbp)={vdd-0.70} v(xfix.xcore.vcp)={vdd-1.23}
+ v(xfix.xcore.xcell.a1)={vdd-0.34} v(xfix.xcore.xcell.a2)={vdd-0.34} v(xfix.xcore.xcell.c1)=1.41
+ v(xfix.xcore.xcell.c2)=1.41 v(xfix.xcore.xcell.pb)={vdd-0.34} v(xfix.xcore.xcell.pc)={vdd-0.34}
+ v(xfix.xcore.xcell.pl)={vdd-0.34}
+ v(xfix.xcore.xcell.ps)={vdd-0.04} v(xfix.xcore.xcell.nv)=0.57 v(xfix.xcore.xcell.vs)=1.41
+ v(xfix.xcore.xcell.pv)={vdd-0.72} v(xfix.xcore.xcell.qvc)=1.47 v(xfix.xcore.xcell.ev)=0.04
+ v(xfix.xcore.xcell.ev2)=0.02
+ v(xfix.xcore.xcell.x1)={vdd-0.68} v(xfix.xcore.xcell.y)={vdd-0.76}
+ v(xfix.xcore.xmirror.in_gate)={vdd-1.15} v(xfix.xcore.xmirror.in_source)={vdd-0.51}
+ v(xfix.xcore.xmirror.out1_source)={vdd-0.51} v(xfix.xcore.xmirror.out1_drain)=1.54
+ v(xfix.xcore.xstartup.nr)=0.69 v(xfix.xcore.xstartup.pr)=0.96 v(xfix.xcore.xstartup.kick)=0.00
+ v(xfix.xcore.xstartup.clamp)=0.00 v(xfix.xcore.xvtoi.first_diode)=0.61
+ v(xfix.xcore.xvtoi.first_out)=0.61 v(xfix.xcore.xvtoi.comp_mid)=0.61 v(xfix.xcore.xvtoi.gate)=2.09
+ v(xfix.xcore.xvtoi.tail)=1.86 v(xfix.xcore.xvtoi.tail_mid)={vdd-0.34}
+ v(xfix.xcore.xvtoi.load_mid)={vdd-0.34}
