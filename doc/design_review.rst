Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand
calculation only (R1 to R8). A second reading of the plan added two cases on
the benches (C1, C2), which we checked by simulation. The revision after the
first cut was reviewed again (R9 to R15), and the revision after the drawn
core a third time (R16 to R27), and the revision with the bias leg off Y a
fourth time (R28 to R34). R35 comes from a check of the fifth revision's
power-up. The table gives each
failing case, its severity, the fix and the test or run that covers it. Where
a figure is quoted it comes from the schematic in the sign-off run named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The npn13G2 scales its emission coefficient with temperature, so the
       zero-TC base voltage sits near 1.044 V. A divider gain of 1.100
       trimmed to 1.200 V gives about 150 ppm/C.
     - serious
     - Gain from our own VBE table with a PTAT collector current: 1.148,
       built as RA:RB = 6:40 units (1.150).
     - ``make tables``; vref_tc at every corner; vref_tc_mismatch
   * - R2
     - With MP10 near 1 uA, PSRR of 40 dB at 10 kHz and 45 degrees of
       phase margin cannot both hold.
     - serious
     - MP10 as five units, bias leg for VBP and VCP, decoupled to VDD, and
       indirect compensation (R11), which replaced the first cut's Miller
       capacitor.
     - brokaw_stability and psrr at every corner
   * - R3
     - A kick on VBG alone leaves the collector cascodes unbiased at
       ss_cold, so the core never starts.
     - serious
     - The start-up kicks VBG and KICKB and releases both from one sense.
     - startup at every corner, -40 C and 125 C, from ``uic``, and the
       planted fault ``kick_open``, which the startup row catches at -40 C
   * - R4
     - Delta-VBE as VT ln 8 misses the model agreement row by up to 8.5 mV.
     - moderate
     - The model takes n(T) = NF (1 + TNF dT) from a unit's delta-VBE at two
       currents, simulated at each corner by the model bench, so delta-VBE is
       n(T) VT ln 8 with the fitted TNF.
     - model_agreement at every corner (the model bench, on the extracted
       core), and the planted fault ``trim_bits_swapped``, which it catches
   * - R5
     - The Y-side mirror pair has no headroom budget and can leave
       saturation at the temperature ends.
     - moderate
     - Wide-swing cascode bias, MP10 units sized for VSG of at least 0.5 V
       at ff_hot. The offset resistor is rppd, so the LV VSD stays at 0.28
       to 0.31 V at the three corners (rhigh let it fall to 0.17 V at
       ff_hot).
     - function bench margins (printed at typ in the sign-off run, and run
       by hand at ss_cold and ff_hot)
   * - R6
     - A 50 um2 output unit in weak inversion gives about 2.2% ratio sigma.
     - moderate
     - Output units at 6u/10u in strong inversion, with cascodes.
     - iout_ratio, 10 samples at each corner
   * - R7
     - The R2 range covered 3.6 sigma, not 4 sigma plus corners.
     - moderate
     - LSB 7.5 mV, range +120 mV and -113 mV about mid-code at typ.
     - function_corners; vref_spread and the per-sample trim check (C2)
   * - R8
     - The loop benches left out the wire loads between blocks.
     - moderate
     - ``fulcra_core`` carries the blocks and wire loads with both
       loop-break pairs as pins, and the loop benches use it.
     - brokaw_stability and vtoi_stability
   * - C1
     - The start-up run measured settling against its own last value, so a
       core that never started (VREF at 0 V) or latched near VDD read as
       settled in about 10 us.
     - serious
     - Settling is measured against the run's own end state, which must lie
       in 1.1 to 1.3 V with the kick released and move under 0.5 mV over its
       last 100 us. The first cut's helped second power-up put ideal sources
       on VBG and KICKB and was removed (R9). The trim and TC sweeps also
       reject any sample whose kick is not released.
     - startup at every corner and both temperatures (settle 10.3 to
       10.6 us)
   * - C2
     - No row saw a mismatch sample that the R2 range cannot bring to
       1.200 V. vref_spread measures from the trimmed value, wherever it is.
     - moderate
     - The TC bench trims each sample and fails the run if the trimmed
       27 C VREF is more than 5 mV from 1.200 V. The range itself is now a
       row of our own at every corner (R10).
     - tc bench, 30 samples (trim error at most 3.5 mV)
   * - R9
     - The start-up sensed VBP, which the kick itself feeds, so the kick
       could hold itself half on with VREF near 1.02 V.
     - serious
     - The sense is a copy of Q1's current from the mirror's diode side
       (``sense`` port). The VBG kick is a follower whose gate sits a replica
       VGS and a VBE above ground, so it lifts VBG only to about a VBE. The
       second kick feeds the collector-cascode gate leg. A latch with VREF at
       the rail and both NPNs saturated, found on the way, is removed by
       XMND, which draws on the mirror's diode side when VREF runs high.
     - startup at both temperature ends; own rows startup_slow and
       startup_held with their kick rows at every corner and both
       temperature ends; the operating-point map (R13); fault
       ``kick_open``, caught by startup_held
   * - R10
     - Four sigma plus the corners and a 4 mV step bound cannot both hold in
       five bits.
     - serious
     - R2's segments are built of the array's one 6.88 kohm unit, two in
       parallel for the half-unit LSB, a step of 7.9 mV. The nominal part
       trims at code 14, so the range sits on the mismatch run's mean.
     - own rows r2_reach_above and r2_reach_below at every corner;
       function_corners; the per-sample trim check of the tc bench
   * - R11
     - PSRR is set by Y's capacitance to nodes that do not follow VDD, and
       the Miller capacitor was one of them.
     - moderate
     - 2 pF from VREF into c2, nothing on Y. The cascode gate moved off VREF
       onto two diode-connected units, because with the gate on VREF c2
       followed VREF and the capacitor did nothing. Y's wiring coupling to
       nets other than VDD is 10.6 fF in the drawn cell. PSRR at 10 kHz is
       64.3 dB at ss_cold.
     - psrr and psrr_stretch at every corner on the extracted cell;
       y_coupling in the cell's own configuration; brokaw_stability
   * - R12
     - The R4 range did not span its own rule, and ff_hot trimmed to code 0.
     - moderate
     - R4 step 12.5 kohm (2.1%), fixed part 512 kohm.
     - own rows r4_reach_above and r4_reach_below; iout_low and iout_high
   * - R13
     - The open-loop sweep of the operating points left VREF without its DC
       load.
     - moderate
     - The map loads VREF with a second resistor array. A DC sweep does not
       converge where VREF falls by a volt within 0.1 mV of input, so the
       loop input is swept up and down in a 3 ms transient. Exactly one
       equilibrium in each direction has the kick released; at -40 C two
       more have it held on.
     - own rows opmap_released and opmap_good at every corner, both
       temperature ends, 3.0 and 3.6 V
   * - R14
     - A large capacitor on Y slows start-up.
     - moderate
     - None needed: Y carries no capacitor.
     - startup (settles in 8.2 to 11.1 us)
   * - R15
     - The Brokaw loop's DC gain was only 25 to 29 dB.
     - moderate
     - The cascode gate followed VREF through MN5, which fed VREF back into
       both collectors. With the gate on its own diode leg the loop gain at
       DC is 49 to 89 dB.
     - loop bench, dc_gain_db at every corner
   * - R16
     - MP11 fed the bias leg from Y, and the leg's VCP biases the cascodes
       that load Y, a positive loop of gain near one; the opened Brokaw loop
       had a negative DC return ratio on the extracted cell and Newton needed
       node sets.
     - serious
     - Bias leg fed by XML1, a copy of Q1's current from the mirror's diode
       side. The AC benches kept node sets until the supply hold came in;
       they now hold 49 nets at the end of a power-up through 1e15 H
       (``bench/powered_state.sp``), since with HOLD live no node set or
       option reached Newton's point at every corner. The operating-point
       map shows one state with the kick released, so the powered state is
       the good one.
     - own row brokaw_dc_return (at least 1000) at every corner on the
       extracted cell; planted fault leg_gate_on_y
   * - R17
     - A leg fed from Q1's copy has a dead state that KICKB cannot lift, and
       its PTAT current moves an rppd drop from 0.22 to 0.38 V.
     - serious
     - KICKN, a third start-up follower into the leg's diode node, released
       by the same sense; the drop resistor in rhigh.
     - own rows startup_deadleg and startup_deadleg_kick (125 C); the
       operating-point map from all-zero nodes; function bench margins
   * - R18
     - VREF fell 4.3 mV from 27 to 125 C at ff_hot, so vref_tc there was
       twice typ's.
     - moderate
     - R2 switches in HV NMOS (40/0.45 um, four fingers), chosen by VREF's
       change to 125 C at ff_hot; the copies of Q1's current LV at a tenth
       of MP1's area.
     - vref_tc at every corner (README gives each)
   * - R19
     - An HV PMOS cannot copy the LV diode.
     - serious
     - The copies stay LV and small.
     - function bench, sense and leg working at every corner; startup rows
   * - R20
     - VREF peaked at 1.58 to 1.82 V on fast power-up ramps and 1.40 to
       1.46 V on slow ones in the cold.
     - serious
     - Not met. A HOLD with a supply-level detector, a capacitor from Y to
       VDD and a capacitor on kickb were tried and not kept (design notes).
       In the cold the peak comes from c2's rise through the compensation
       capacitor as the core takes hold.
     - own row startup_peak (pending, 1.32 V); ramps of 1 us, 1 ms and
       3 ms in the crossing runs
   * - R21
     - The worst mismatch sample had 58 ppm/C after trim.
     - moderate
     - With the leg off Y the worst of 30 samples is 25.2 ppm/C in the
       clean-clone run. The largest term is the R2 step's residue, then the
       LV mirror's offset; a mirror of four times the area was tried and not
       kept.
     - vref_tc_mismatch, vref_spread; the group table in the design notes
   * - R22
     - The AC benches found no operating point at 125 C and 3.0 V.
     - moderate
     - R16, and the AC benches' operating point at the powered state, held
       through 1e15 H, with which every AC bench solves at the three corners
       and the six crossings.
     - the crossing table in the design notes
   * - R23
     - No bench stepped the supply.
     - moderate
     - Line bench, 3.0 to 3.6 V and back with 1 us edges.
     - own row line_recovery (at most 50 us), excursion printed
   * - R24
     - The sign-off used 135 of its 150 CPU-minutes.
     - moderate
     - The TC and ratio benches power up once at 27 C and sweep the
       temperature in DC from the held state, failing on any jump; the
       map's sweep was halved.
     - the README's clean-clone CI time
   * - R25
     - The start-up drew 0.46 uA asleep.
     - minor
     - One 200 um reference PMOS, 0.23 uA at typ.
     - iq bench, startup_sleep_ua
   * - R26
     - The curvature-corrected variant's divider gain must change.
     - serious
     - Belongs to the curvature-corrected variant, not built yet.
     - signoff/pending
   * - R27
     - The variant's 10 ppm/C row is out of reach with this trim step and
       rhigh.
     - serious
     - Belongs to the curvature-corrected variant, not built yet.
     - signoff/pending
   * - R28
     - vs was two diode-connected units, so it fell 0.5 V from -40 to 125 C
       and Q1 and Q2 ran at VCB of 0.05 V when hot; the DC return ratio was
       65 at ss, 3.0 V, 125 C and PSRR 46 dB at a hot crossing.
     - serious
     - vs from a delta-VBE leg of its own (XQVA, XQVB, a 4:1 PMOS mirror,
       RV in rppd and rhigh, RG in rhigh). The README gives VCB at the three
       corners and both temperature ends from the sign-off run; on the
       schematic it was 0.30 to 0.51 V at the six crossings.
     - own rows npn_vcb_low and npn_vcb_high at every corner, -40 and
       125 C; brokaw_dc_return; the crossing table in the design notes
   * - R29
     - A vs made from a copy of Q1's current turns the compensation round.
     - serious
     - The leg takes no current from Q1 and MN5 carries the leg's own
       current, so c2 moves about 0.14 V per volt of VREF at the 0 dB
       crossing (the README has the sign-off run's figures).
     - loop bench figure c2_per_vref_unity; brokaw_stability
   * - R30
     - A supply threshold that falls with temperature cannot fit the hold's
       window.
     - serious
     - HOLD on Y, released by a detector that compares a copy of a vs leg
       unit through an LV PMOS referred to kickb against a sixth of another
       copy, with a fivefold mirror gain once released. It lets go at 2.1 to
       2.9 V with at least 0.28 V of hysteresis (the README gives the run).
       With mismatch the release at ss_cold, -40 C spreads by 54 mV rms
       about 2.85 V, and one of 30 schematic samples let go only at 3.03 V.
     - own rows hold_release, hold_hysteresis and hold_early at every
       corner, -40 and 125 C; startup_peak; signoff/pending
       (hold_release_mismatch)
   * - R31
     - The kick follower cannot bring KICKB to its working level in the
       cold.
     - moderate
     - KICKB now comes from the vs leg, which runs without Q1, so the cold
       peak no longer steps with KICKB, and HOLD keeps Y high until the
       core can take over. The 10 us ramp's peak is VREF's final value at
       every corner and temperature end, and the 1 us, 1 ms and 3 ms ramps
       stay within 3 mV of it at the six crossings.
     - startup_peak at every corner, -40 and 125 C; the ramps in
       ``make crossings``
   * - R32
     - A resistive detector divider is as large as the rest of the IP.
     - moderate
     - The detector uses device drops and MOS only, and draws 0.20 uA at
       typ (0.36 uA at ff_hot).
     - iq bench, detector_ua
   * - R33
     - A detector whose released state is the default releases at 0 V when
       hot.
     - moderate
     - A capacitor and a sink from the start-up reference hold the
       detector's output at VSS with every current zero, so HOLD is on.
       Without them hold rises to about 1 V under 2 V of supply in the
       cold; when hot the detector's own NMOS leakage keeps it low.
     - planted fault hold_pull_removed, caught by hold_early at -40 C
   * - R34
     - VREF's noise is not given.
     - moderate
     - Belongs to the noise work, not built yet.
     - signoff/pending
   * - R35
     - NPN VCE reached 1.8 V with Q1 and Q2 off at power-up, and 1.52 V at
       QVB on supply steps, past the 1.4 V BVCEO.
     - serious
     - Clamps on c1 and c2 while VBG is low; longer MNVC.
     - npn_vce_startup, npn_vce_line, npn_vce_slow
