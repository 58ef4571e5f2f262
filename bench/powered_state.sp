* FULCRA powered state for the AC benches, fixture_core as Xfix
* The control block below powers FULCRA up from zero as the start-up bench
* does, then sets each forcing source to its net's last level. Each net is
* held there through 1e15 H, a short for the operating point and open for AC,
* so the deck's operating point is the powered state and the AC analysis sees
* the free circuit. With the supply hold in, Newton from node sets found no
* operating point at some corner for every setting tried, and the corners
* that failed moved with each change of netlist.
* powered is 1 only if the state at the end is the good one and settled:
* VREF in its window and within 50 uV of its level 40 us earlier, the kick
* released and hold within 0.1 V of VDD.

* forcing
Lforce_vref vref force_vref 1e15
Vforce_vref force_vref 0 DC 0
Lforce_vr4 vr4 force_vr4 1e15
Vforce_vr4 force_vr4 0 DC 0
Lforce_vbg xfix.xcore.vbg force_vbg 1e15
Vforce_vbg force_vbg 0 DC 0
Lforce_e1 xfix.xcore.e1 force_e1 1e15
Vforce_e1 force_e1 0 DC 0
Lforce_e2 xfix.xcore.e2 force_e2 1e15
Vforce_e2 force_e2 0 DC 0
Lforce_vbp xfix.xcore.vbp force_vbp 1e15
Vforce_vbp force_vbp 0 DC 0
Lforce_vcp xfix.xcore.vcp force_vcp 1e15
Vforce_vcp force_vcp 0 DC 0
Lforce_kickb xfix.xcore.kickb force_kickb 1e15
Vforce_kickb force_kickb 0 DC 0
Lforce_kickn xfix.xcore.kickn force_kickn 1e15
Vforce_kickn force_kickn 0 DC 0
Lforce_sense xfix.xcore.sense force_sense 1e15
Vforce_sense force_sense 0 DC 0
Lforce_hold xfix.xcore.hold force_hold 1e15
Vforce_hold force_hold 0 DC 0
Lforce_idrain xfix.xcore.idrain force_idrain 1e15
Vforce_idrain force_idrain 0 DC 0
Lforce_cell_a1 xfix.xcore.xcell.a1 force_cell_a1 1e15
Vforce_cell_a1 force_cell_a1 0 DC 0
Lforce_cell_a2 xfix.xcore.xcell.a2 force_cell_a2 1e15
Vforce_cell_a2 force_cell_a2 0 DC 0
Lforce_cell_c1 xfix.xcore.xcell.c1 force_cell_c1 1e15
Vforce_cell_c1 force_cell_c1 0 DC 0
Lforce_cell_c2 xfix.xcore.xcell.c2 force_cell_c2 1e15
Vforce_cell_c2 force_cell_c2 0 DC 0
Lforce_cell_pb xfix.xcore.xcell.pb force_cell_pb 1e15
Vforce_cell_pb force_cell_pb 0 DC 0
Lforce_cell_pc xfix.xcore.xcell.pc force_cell_pc 1e15
Vforce_cell_pc force_cell_pc 0 DC 0
Lforce_cell_pl xfix.xcore.xcell.pl force_cell_pl 1e15
Vforce_cell_pl force_cell_pl 0 DC 0
Lforce_cell_ps xfix.xcore.xcell.ps force_cell_ps 1e15
Vforce_cell_ps force_cell_ps 0 DC 0
Lforce_cell_nv xfix.xcore.xcell.nv force_cell_nv 1e15
Vforce_cell_nv force_cell_nv 0 DC 0
Lforce_cell_vs xfix.xcore.xcell.vs force_cell_vs 1e15
Vforce_cell_vs force_cell_vs 0 DC 0
Lforce_cell_pv xfix.xcore.xcell.pv force_cell_pv 1e15
Vforce_cell_pv force_cell_pv 0 DC 0
Lforce_cell_qvc xfix.xcore.xcell.qvc force_cell_qvc 1e15
Vforce_cell_qvc force_cell_qvc 0 DC 0
Lforce_cell_ev xfix.xcore.xcell.ev force_cell_ev 1e15
Vforce_cell_ev force_cell_ev 0 DC 0
Lforce_cell_ev2 xfix.xcore.xcell.ev2 force_cell_ev2 1e15
Vforce_cell_ev2 force_cell_ev2 0 DC 0
Lforce_cell_x1 xfix.xcore.xcell.x1 force_cell_x1 1e15
Vforce_cell_x1 force_cell_x1 0 DC 0
Lforce_cell_y xfix.xcore.xcell.y force_cell_y 1e15
Vforce_cell_y force_cell_y 0 DC 0
Lforce_cell_hm xfix.xcore.xcell.hm force_cell_hm 1e15
Vforce_cell_hm force_cell_hm 0 DC 0
Lforce_cell_hn xfix.xcore.xcell.hn force_cell_hn 1e15
Vforce_cell_hn force_cell_hn 0 DC 0
Lforce_cell_hr xfix.xcore.xcell.hr force_cell_hr 1e15
Vforce_cell_hr force_cell_hr 0 DC 0
Lforce_cell_hs xfix.xcore.xcell.hs force_cell_hs 1e15
Vforce_cell_hs force_cell_hs 0 DC 0
Lforce_cell_hw xfix.xcore.xcell.hw force_cell_hw 1e15
Vforce_cell_hw force_cell_hw 0 DC 0
Lforce_cell_hl xfix.xcore.xcell.hl force_cell_hl 1e15
Vforce_cell_hl force_cell_hl 0 DC 0
Lforce_mirror_in_gate xfix.xcore.xmirror.in_gate force_mirror_in_gate 1e15
Vforce_mirror_in_gate force_mirror_in_gate 0 DC 0
Lforce_mirror_in_source xfix.xcore.xmirror.in_source force_mirror_in_source 1e15
Vforce_mirror_in_source force_mirror_in_source 0 DC 0
Lforce_mirror_out1_source xfix.xcore.xmirror.out1_source force_mirror_out1_source 1e15
Vforce_mirror_out1_source force_mirror_out1_source 0 DC 0
Lforce_mirror_out1_drain xfix.xcore.xmirror.out1_drain force_mirror_out1_drain 1e15
Vforce_mirror_out1_drain force_mirror_out1_drain 0 DC 0
Lforce_startup_nr xfix.xcore.xstartup.nr force_startup_nr 1e15
Vforce_startup_nr force_startup_nr 0 DC 0
Lforce_startup_pr xfix.xcore.xstartup.pr force_startup_pr 1e15
Vforce_startup_pr force_startup_pr 0 DC 0
Lforce_startup_kick xfix.xcore.xstartup.kick force_startup_kick 1e15
Vforce_startup_kick force_startup_kick 0 DC 0
Lforce_startup_clamp xfix.xcore.xstartup.clamp force_startup_clamp 1e15
Vforce_startup_clamp force_startup_clamp 0 DC 0
Lforce_vtoi_first_diode xfix.xcore.xvtoi.first_diode force_vtoi_first_diode 1e15
Vforce_vtoi_first_diode force_vtoi_first_diode 0 DC 0
Lforce_vtoi_first_out xfix.xcore.xvtoi.first_out force_vtoi_first_out 1e15
Vforce_vtoi_first_out force_vtoi_first_out 0 DC 0
Lforce_vtoi_comp_mid xfix.xcore.xvtoi.comp_mid force_vtoi_comp_mid 1e15
Vforce_vtoi_comp_mid force_vtoi_comp_mid 0 DC 0
Lforce_vtoi_gate xfix.xcore.xvtoi.gate force_vtoi_gate 1e15
Vforce_vtoi_gate force_vtoi_gate 0 DC 0
Lforce_vtoi_tail xfix.xcore.xvtoi.tail force_vtoi_tail 1e15
Vforce_vtoi_tail force_vtoi_tail 0 DC 0
Lforce_vtoi_tail_mid xfix.xcore.xvtoi.tail_mid force_vtoi_tail_mid 1e15
Vforce_vtoi_tail_mid force_vtoi_tail_mid 0 DC 0
Lforce_vtoi_load_mid xfix.xcore.xvtoi.load_mid force_vtoi_load_mid 1e15
Vforce_vtoi_load_mid force_vtoi_load_mid 0 DC 0

.control
let powered = 1
option rshunt=1e12 abstol=1e-13 trtol=1
tran 0.1u 300u 0 0.05u uic
meas tran vref_end_v avg v(vref) from=280u to=300u
meas tran vref_before_v avg v(vref) from=240u to=260u
meas tran kick_end_v max v(xfix.xcore.xstartup.kick) from=280u to=300u
let hold_drop = v(xfix.vdd) - v(xfix.xcore.hold)
meas tran hold_drop_v max hold_drop from=280u to=300u
let settle_drift_uv = (vref_end_v - vref_before_v) * 1e6
if vref_end_v < 1.1 | vref_end_v > 1.3 | abs(settle_drift_uv) > 50 | kick_end_v > 0.01 | hold_drop_v > 0.1
  let const.powered = 0
end
print settle_drift_uv hold_drop_v

* forcing levels
let last = length(time) - 1
alter vforce_vref dc = v(vref)[last]
alter vforce_vr4 dc = v(vr4)[last]
alter vforce_vbg dc = v(xfix.xcore.vbg)[last]
alter vforce_e1 dc = v(xfix.xcore.e1)[last]
alter vforce_e2 dc = v(xfix.xcore.e2)[last]
alter vforce_vbp dc = v(xfix.xcore.vbp)[last]
alter vforce_vcp dc = v(xfix.xcore.vcp)[last]
alter vforce_kickb dc = v(xfix.xcore.kickb)[last]
alter vforce_kickn dc = v(xfix.xcore.kickn)[last]
alter vforce_sense dc = v(xfix.xcore.sense)[last]
alter vforce_hold dc = v(xfix.xcore.hold)[last]
alter vforce_idrain dc = v(xfix.xcore.idrain)[last]
alter vforce_cell_a1 dc = v(xfix.xcore.xcell.a1)[last]
alter vforce_cell_a2 dc = v(xfix.xcore.xcell.a2)[last]
alter vforce_cell_c1 dc = v(xfix.xcore.xcell.c1)[last]
alter vforce_cell_c2 dc = v(xfix.xcore.xcell.c2)[last]
alter vforce_cell_pb dc = v(xfix.xcore.xcell.pb)[last]
alter vforce_cell_pc dc = v(xfix.xcore.xcell.pc)[last]
alter vforce_cell_pl dc = v(xfix.xcore.xcell.pl)[last]
alter vforce_cell_ps dc = v(xfix.xcore.xcell.ps)[last]
alter vforce_cell_nv dc = v(xfix.xcore.xcell.nv)[last]
alter vforce_cell_vs dc = v(xfix.xcore.xcell.vs)[last]
alter vforce_cell_pv dc = v(xfix.xcore.xcell.pv)[last]
alter vforce_cell_qvc dc = v(xfix.xcore.xcell.qvc)[last]
alter vforce_cell_ev dc = v(xfix.xcore.xcell.ev)[last]
alter vforce_cell_ev2 dc = v(xfix.xcore.xcell.ev2)[last]
alter vforce_cell_x1 dc = v(xfix.xcore.xcell.x1)[last]
alter vforce_cell_y dc = v(xfix.xcore.xcell.y)[last]
alter vforce_cell_hm dc = v(xfix.xcore.xcell.hm)[last]
alter vforce_cell_hn dc = v(xfix.xcore.xcell.hn)[last]
alter vforce_cell_hr dc = v(xfix.xcore.xcell.hr)[last]
alter vforce_cell_hs dc = v(xfix.xcore.xcell.hs)[last]
alter vforce_cell_hw dc = v(xfix.xcore.xcell.hw)[last]
alter vforce_cell_hl dc = v(xfix.xcore.xcell.hl)[last]
alter vforce_mirror_in_gate dc = v(xfix.xcore.xmirror.in_gate)[last]
alter vforce_mirror_in_source dc = v(xfix.xcore.xmirror.in_source)[last]
alter vforce_mirror_out1_source dc = v(xfix.xcore.xmirror.out1_source)[last]
alter vforce_mirror_out1_drain dc = v(xfix.xcore.xmirror.out1_drain)[last]
alter vforce_startup_nr dc = v(xfix.xcore.xstartup.nr)[last]
alter vforce_startup_pr dc = v(xfix.xcore.xstartup.pr)[last]
alter vforce_startup_kick dc = v(xfix.xcore.xstartup.kick)[last]
alter vforce_startup_clamp dc = v(xfix.xcore.xstartup.clamp)[last]
alter vforce_vtoi_first_diode dc = v(xfix.xcore.xvtoi.first_diode)[last]
alter vforce_vtoi_first_out dc = v(xfix.xcore.xvtoi.first_out)[last]
alter vforce_vtoi_comp_mid dc = v(xfix.xcore.xvtoi.comp_mid)[last]
alter vforce_vtoi_gate dc = v(xfix.xcore.xvtoi.gate)[last]
alter vforce_vtoi_tail dc = v(xfix.xcore.xvtoi.tail)[last]
alter vforce_vtoi_tail_mid dc = v(xfix.xcore.xvtoi.tail_mid)[last]
alter vforce_vtoi_load_mid dc = v(xfix.xcore.xvtoi.load_mid)[last]
.endc
