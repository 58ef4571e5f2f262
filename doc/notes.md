# Design notes

Each entry is a failure we met, with its cause and the fix we kept. The first part is from the first cut, the second from the revision that brought indirect compensation, the new start-up sense, the trim rule and the layouts, and the last from the third revision, which took the bias leg off Y. Figures are from the schematic, run with `signoff sim` at one corner, unless an entry says otherwise.

## Circuit

**Divider gain from a constant-current table.** The first VBE table held the collector current constant over temperature and gave a divider gain of 1.122. In the cell the collector current is PTAT, so VBE falls faster. The table now sweeps a PTAT current (`make tables`) and gives 1.148, close to the planned 1.150 (RA 6 units, RB 40 units).

**HBT self-heating stalls the operating point.** With the npn13G2 thermal node on, the operating point stalled in the cold. A unit dissipates under 1 uW, so every NPN runs with `selft=0`.

**First start-up stuck at ss_cold.** An inverter on the sense node with a weak pull-up left a stuck half-on state at ss_cold. The start-up now compares a copy of the core current with a reference leg (active device plus rhigh) and releases both kicks from that one sense.

**Bias leg from the core current.** Driving the cascode-bias leg from a copy of the core current instead of one driver unit (MP11) broke start-up, because the leg then had no current until the core had started. We went back to MP11 on the Y node.

**PSRR at 10 kHz below 40 dB.** Three compensations were tried at typ, each with the loop bench and the PSRR bench:

| attempt | compensation | phase margin | PSRR at 10 kHz |
|---|---|---|---|
| 1 | Miller 0.3 pF, 21 kohm zero | 27.6 deg | 40.6 dB |
| 2 | Miller 0.3 pF, LV VSD 0.3 V | 39 deg | 40.5 dB |
| 3 | Miller 0.6 pF | 51 deg | 34 dB |

Indirect compensation (a cap from VREF into the C2 cascode node) hung the operating point and was not finished. The supply reaches VREF through MP10's VSG above the loop's dominant pole, so PSRR follows UGF over 10 kHz, and the Miller cap trades it against phase margin. The psrr row stays pending until indirect compensation is built.

**Brokaw loop at ff_hot.** With rhigh in the VCP offset the LV mirror VSD fell to 0.17 V at ff_hot, because rhigh loses 22% at 125 C while the leg current follows rppd. The Y node then lost gain, and the loop showed 5.4 degrees (Tian's probe) and rang for several cycles after a 0.5 uA step on VREF. The steps we took, each measured with the loop bench at the three corners:

| step | change | phase margin ff_hot / typ / ss_cold | PSRR 10 kHz (worst) |
|---|---|---|---|
| start | rhigh offset, Miller 0.45 pF, 39 kohm | 5.4 / 57.0 / 64.4 deg | 35.5 dB |
| 1 | offset resistor in rppd (VSD 0.28 to 0.31 V) | 37.8 / 57.1 / 67.8 deg | 35.0 dB |
| 2 | nulling resistor 80 kohm, 1 pF from VDD to VBP and to VCP | 43.8 / 62.7 / 70.4 deg | 35.0 dB |
| 3 | Miller 0.55 pF | 49.9 / 70.4 / 87.5 deg | 32.5 dB |

Step 3 is kept. With the IOUT sink raised later the sign-off run reads 50.0 degrees at ff_hot and 33.4 dB at ss_cold. A 0.5 uA step on VREF at ff_hot now settles without undershoot. A Miller cap of 0.50 pF gave -43 degrees at ff_hot from a crossing far below the others, so the loop gain at ff_hot has more than one 0 dB crossing and its figure should be watched when the compensation changes.

**R2 range with mismatch.** Over 30 samples at typ the untrimmed VREF has a sigma of 26.6 mV and a mean 8.8 mV above the nominal 1.1996 V. The range reaches 113 mV below mid-code, while 4 sigma plus the mean shift plus ss_cold (+6.4 mV) needs about 121 mV, so a 4-sigma high sample at ss_cold would trim to about 8 mV high. No sample of the 30 came near (the highest needed 57 mV). Not fixed yet.

**R4 range at the resistor corners.** The R4 search picks code 0 at ff_hot (IOUT 0.6% low) and code 14 at ss_cold, so the 16 codes only just span the rppd corners. The rows pass, but a mismatch sample at ff_hot can fall off the end of the range. Not fixed yet.

**Start-up sleep current.** The start-up's reference leg draws 0.46 uA at typ (iq bench), against 0.3 uA in the current budget, and is not mended. First attempt: two of the 100 um long PMOS in series gave 0.23 uA, but the held-zero start at ss and 125 C stopped at "timestep too small" 1 ns in, at the cascode-gate leg's npn. Second attempt: one PMOS of 200 um, with XMNR2 at 6.7 um instead of 12 um to keep the release sink near 0.14 uA, gave 0.23 uA, and the start-up, both startup_hold starts and the operating-point map met their rows at every corner in runs by hand. In the clean-clone CI run that followed, the loop bench at typ found no operating point (Newton, gmin and source stepping failed, and the transient fallback stopped at "timestep too small" after about 30 minutes). With node sets added for the two start-up reference nodes the loop bench passed at every corner, but then the PSRR bench at typ found no operating point and the V-to-I loop bench at typ was still in its transient fallback after 10 minutes. The change was reverted, so the start-up is as in the sign-off runs of this revision. A third attempt needs an operating-point solve for the AC benches that does not hang on the node sets.

**Start-up kick not exercised.** With both kick devices (XMK1, XMK2) deleted from a copy of the netlist, the core still reached its good state in the start-up bench's 10 us ramp at typ, ss_cold and ff_hot, at -40 C and 125 C. The ramp itself starts the core, so the startup row cannot show that the kick works. The transient operating point with the supply switched on at once found VREF near 0 V at ff_hot, so a zero state may exist where the kick is needed. A bench that starts from that state is still to be written.

## Simulation

**Newton lands on the wrong state.** A plain operating point lands on one of the unstable states between off and on (VREF near 0.47 V) or on a latch with VREF high, and gmin and source stepping do not help reliably. A `.dc temp` sweep jumps between states too. Every figure that needs the powered state now comes from a transient that powers FULCRA up from zero.

**Trim search by operating points.** Thirty-two `alterparam` and `op` pairs took over 10 minutes, and one failed point left NaN in every point after it. The search is now one transient that steps the pins through every code, one 20 us slot each, and reads the last 2 us of each slot (VREF settles in under 10 us after a step). A second window 6 us earlier must agree within 0.2 mV, so a slot that has not settled fails the run.

**Coincident breakpoints in the sweep.** The R4 sweep stopped at 200 us with "timestep too small". Zero-amplitude pulse sources of the other trim put breakpoints a rounding error away from the active ones. Each pin's edges now lag by their own 50 ns.

**Power-up failures with mismatch.** Five of 30 mismatch samples stopped near 2.5 us into the supply ramp with "timestep too small" at Q1. A charge tolerance of 1e-16 (default 1e-14) passed all 60 power-ups of the same 30 samples at 27 C and -40 C and is now in the sign-off options.

**Temperature in a control loop.** `option temp=` followed by `reset` is ignored, because the reset restores the header's `.temp`. The model bench sets the temperature and runs its transients without a reset.

**Start-up reference.** The start-up bench needs VREF of the good state at the same corner as its reference. The transient operating point (`optran`) gave 1.017 V at typ and -40 C, with the start-up half on (its kick at 0.18 V), a plain `op` failed at four of six corner and temperature pairs, and node sets broke the `uic` transient because ngspice applies them there too. The reference is now a second power-up in which the bench pushes 2 uA into VBG and KICKB for 20 us, so it reaches the good state whether or not the start-up circuit works. The sweeps of the trim and TC benches also reject a sample whose kick is above 10 mV, which the half-on state is.

**AC operating point.** The AC benches first used the transient operating point with the supply switched on at once, which gave VREF near 1.02 V at typ and -40 C, and near 0 V at ff_hot with the rppd offset. Node sets from the powered state at the three corners (VDD-relative where the node follows VDD) now steer the Newton solve, and ngspice's transient fallback runs 600 us with 50 ns steps. Setting every external node to its value at the end of a power-up transient did not converge at ff_hot, because the devices' internal nodes cannot take node sets. Each AC bench prints its figures only if VREF lies within 1.1 to 1.3 V and the kick is released.

**IOUT sink too low.** The fixture's diode (1.5u/8u) rested at 1.08 V at 2 uA, well under the 1.5 V the benches call for. It is now 1.3u/10u, at 1.18 V (2 uA) and 1.86 V (10 uA) at typ. With the higher sink the RNG edge in the R4 sweep stopped with "timestep too small" at 560 us. A 50 ns step limit in the sweeps and the ratio bench lets them pass.

**Supply steps in the cold.** A power-up with a supply edge of 1 ns or 100 ns at typ and -40 C did not finish 300 us of simulation in 300 s. A 1 us edge and the 10 us ramp both start cleanly, and so does a 1 ms ramp at ff_hot and 125 C, where the transient operating point had found VREF near 0 V. The specification's ramp is 10 us, and faster edges were not followed further.

## Revision: indirect compensation, start-up and trim

**Indirect compensation did nothing with the cascode gates on VREF.** With the Miller capacitor replaced by 1 pF from VREF into c2, the power-up at typ rang between 0.5 and 1.7 V and never settled. The cascode gate (then `vcn`) was MN5's diode on VREF, so c2 followed VREF through two followers and the capacitor saw almost no voltage. The loop gain showed a flat 21 to 24 dB shelf from 300 kHz to 1 MHz and a phase jump through -180 degrees near 2 MHz. The same path is what held the first cut's DC loop gain near 29 dB (design review R15): with the gate back on VREF for a trial, the loop bench read 29 dB again, and with the gate off VREF it reads 84 to 87 dB.

**A resistor-referenced cascode gate latched Y.** Moving MN5's source to a VBE plus a 720 kohm rppd drop, fed from the bias leg, gave the bias leg a local loop through Y, MP11, the drop and Q2's Early effect, and the open-loop sweep of VREF against the loop input jumped by 1 V. Feeding the leg from a copy of Q1's current removed the jump, but then the drop followed Q1's current, and the compensation capacitor fed c2's movement forward into VREF (the loop gain had a positive real part of about 4 between 3 kHz and 300 kHz). A 2 pF capacitor on the gate fixed the AC but slowed the gate at power-up, so at ff_hot VBG overtook c1, Q1 saturated and the core latched with VREF at the rail. The gate now sits on MN5 over two diode-connected units (vs about 1.0 V hot to 1.5 V cold, 2/gm about 70 kohm). The loop crosses once at 290 to 330 kHz with 45 to 62 degrees, and PSRR at 10 kHz is 69 to 80 dB.

**Latch with VREF at the rail.** With the cascode gate fixed, a second DC state existed: VREF at the rail, VBG above c1, both NPNs saturated, no current into the mirror, so Y has no pull-up and MP10 stays on. The 10 us ramp avoids it at every corner and temperature end. A start from all-zero nodes with the supply already at full reaches it, and so does Newton at ff_hot. Three attempts are recorded:

| attempt | change | result |
|---|---|---|
| 1 | NMOS follower from VREF lifting vs when VREF runs high | no effect, the follower drops 1.3 V at the latch |
| 2 | weak PMOS from VDD to Y and to the bias leg, gated by the sense node | held-zero start fixed at ff_hot, slow ramp stuck with the kick on at every corner (VBG kicked to 0.61 V gives Q1 only 30 nA, under the release) |
| 3 | a fortieth of a bias unit from VDD into Y (XMPL, 19 nA) | held-zero and slow starts fixed at typ and ss_cold, but the 10 us ramp then latched at 125 C at every corner, so it was taken out |

The fourth attempt is kept (in the netlist as XMND): XMND, an HV NMOS from the mirror's diode side to vs with its gate on VREF, conducts only when VREF runs 0.6 V or more above vs. It then draws current through the mirror, which lifts Y, and MP10 lets go. At W/L 0.5/10 it left the latch at ff_hot, at W/L 2 it removes it. In the good state its VGS is under 0.15 V, and VREF moves by under 10 uV with it in place. The held-zero and slow starts then reach the good state at every corner, and Newton finds the good state from the node sets at every corner too.

**AC operating point.** The first cut took it from ngspice's transient fallback, which crawls in the cold. While the latch existed, Newton, gmin stepping and the transient fallback all landed on it at ff_hot, even with node sets at the exact good-state values. A bench that held VREF through 1e15 H at the level where the holding source carried no current did reach the good state, and was dropped once XMND removed the latch. Node sets alone now serve at every sign-off corner. At the crossing with ss, 3.6 V and -40 C the Newton solve took gmin stepping and about 6 minutes to reach the good state.

**Compensation capacitor at ff_hot.** With 1 pF into c2 the phase margin at ff_hot was 45.0 degrees (typ 56, ss_cold 62), on the limit. 1.5 pF gave 51.7 and 2 pF gives 56.0, with PSRR at 10 kHz still 64 to 79 dB, so the capacitor is 2 pF.

**Slow ramp stops in the solver.** The 2 ms supply ramp stopped with "timestep too small" at Q1 near 1.5 V of supply (0.93 ms), where the NPNs begin to conduct while saturated. A 0.5 us step limit alone did not help at typ. A 1 Tohm shunt on every node (`rshunt`) lets all three corners finish, and draws 1 pA at 1 V.

**CPU time of the sign-off.** The first full run of this revision had used 155 CPU-minutes before it reached the ratio bench. The TC bench's temperature runs were the bulk, about 7 minutes a mismatch sample with a 0.1 us step, and 4 of the 30 samples stopped at "timestep too small" near 9 us into the 10 us supply ramp. The trim, TC and ratio benches now ramp the supply over 50 us (the start-up bench keeps the specification's 10 us), step at 0.5 us (the R4 sweep keeps its 50 ns limit for the RNG edges) and shunt every node with 1 Tohm. A TC sample then takes about 38 CPU-seconds, and all 31 runs at typ pass. Operating points over temperature were tried as a cheaper route: single `op` runs failed at one of 15 points at ff_hot, and a nested DC sweep of supply and temperature stopped partway.

**Start-up kick too weak for the cascode leg.** With the kick into the new cascode-gate leg through the first cut's 40 um long device, the leg could not lift c1 above VBG during the ramp at ff_hot. The kick device is now 4 um long.

**Open-loop operating-point map.** The DC sweep of the loop input with VREF on a divider replica stopped with "timestep too small" at the good state, where VREF falls by over 1 V within 0.1 mV of input. A 2 mV step, a 1 mV step and a reversed sweep all failed. The map now sweeps the input up and down again in a 3 ms transient. The loop's slow open-loop response makes the crossings lag (1.225 V rising and 1.141 V falling at typ, for a 1.185 V equilibrium), so the map counts the equilibria and reads the kick at each, and takes no voltage from it. At -40 C the rising sweep meets VREF three times, twice with the kick held on, once released. The first version of the row asked for one equilibrium in all and failed there, so it now asks for exactly one with the kick released.

**Planted kick fault aimed at the wrong row.** With the start-up inverter's pull-up on a misnamed net, the core never starts at -40 C. Aimed at the startup row, the fault was not caught: the settling script stops on a reference outside 1.1 to 1.3 V and prints no figure, and a crash is no catch. The fault now aims at startup_held, whose VREF figure is printed whatever the state (0.015 V with the fault at typ and -40 C, in a run by hand). The sign-off run reports it caught.

**Trim ranges.** R2's segments are now built of the array's one unit (6.88 kohm, two in parallel for the half-unit LSB), so the step is 7.9 mV at every corner, and the nominal part trims at code 14 so that the range is centred on the mismatch run's mean. R4's step went from 9 kohm to 12 kohm, which left ff_hot 3.6% from its end of the range, and then to 12.5 kohm (2.1%), with the fixed part at 512 kohm.

## Third revision: bias leg off Y, hot leakage, power-up peak

Figures here are from `signoff sim` at one corner, schematic unless an entry says extracted, except where the sign-off run is named.

**Bias leg on Y.** MP11 fed the bias leg from Y, and the leg's VCP sets the core mirror's cascodes, so Y closed a positive loop through its own load. The leg is now XML1 (LV, 0.6/3 um, a tenth of MP1's area at its W/L) under an HV cascode on VCP, a copy of Q1's current from the mirror's diode side. The loop bench then reached the good state from a plain operating point at every corner, with 72 to 75 degrees, one 0 dB crossing and a signed DC return ratio of 2.3e3 (ff_hot) to 6.5e5 (ss_cold), where the second revision's was negative at typ and ss_cold on the extracted cell.

**Dead bias leg.** A leg that copies Q1 is dead until Q1 runs. KICKN, a third follower in the start-up (XMK3, as XMK2) released by the same sense, lifts the leg's diode node. A start from an operating point with the leg's diode node held at zero and VCP and VBP at VDD (VREF near 2.1 to 2.7 V, kick on) reaches 1.17 to 1.19 V with the kick released at every corner (own row startup_deadleg, 125 C). Held at the leg alone, Newton found no point at typ, and at -40 C it found none at typ and ff_hot even with VREF held too, so the row runs at 125 C. The operating-point map now starts from all-zero nodes as the supply steps up in 1 us, so its sweep begins with a dead leg too, and still shows one state with the kick released in every direction.

**Drop resistor for a PTAT leg.** With the leg current PTAT, the rppd drop of the second revision would run from 0.22 V cold to 0.38 V hot. XRC is now rhigh (0.5 x 100 um), whose falling TC holds the mirror's VSD at 0.34 to 0.38 V over the three corners, with Y at least 0.28 V clear of XMP4's drain.

**Extracted NPNs self-heat.** Magic writes npn13G2 instances without `selft=0`, so the extracted cell carried the kit's thermal nodes while the schematic did not. With them Newton stopped on a NaN in the HBT's temperature limit at typ. `make layout` now writes the extracted netlist with `selft=0` added to every NPN (`fulcra.extracted`, with tests), and `fulcra.toml` points the cell's `extracted` key at it. The second revision's sign-off ran its extracted cell with self-heating on.

**Newton on the extracted cells, and the node sets that stay.** Even with the bias leg off Y and the NPNs as in the schematic, ngspice's operating point from its own start (Newton, gmin and source stepping, transient fallback) failed at some corners and not at their neighbours, and which ones moved with any change: the redrawn resistor array, a 1 Tohm shunt, a gmin of 1e-13, even the order in which the OSDI models are loaded. In a whole sign-off run with gmin at 1e-13 the V-to-I loop at ss_cold and PSRR ran into the transient fallback, and at the crossings the loop at ss, 3.6 V, -40 C and the V-to-I loop there failed. The AC benches therefore keep node sets (`bench/good_state.sp`), taken from the operating point at the three corners and VDD-relative where the node follows VDD. They only start Newton near the state: with them every AC bench solved at the three corners, the six crossings and under the leg fault, in seconds. The solution is unique (the operating-point map finds one state with the kick released everywhere), so the node sets choose no state. Operating points over temperature failed at 12 of 39 points at typ in the same way, so the TC and ratio benches sweep the temperature from a held power-up state (see DC temperature sweeps).

**Power-ups with mismatch.** In the first sign-off run of this revision 10 of 30 TC samples at typ stopped at "timestep too small" at Q1 about 20 us into the 50 us ramp, and a 30-sample run by hand lost 17. A current tolerance of 0.1 pA (default 1 pA) or a 0.2 us step limit each let all 21 failed power-ups of that run finish. The trim sweep, the TC and ratio benches and the model bench's power-ups now use the tighter tolerance. The operating-point map at -40 C and 3.6 V stopped the same way with a 1 us step and finishes with 0.5 us.

**Hot leakage through R2's switches.** VREF fell 4.9 mV from 27 to 125 C at ff_hot at code 14 with the LV switches (20/0.13 um, ng 4). Longer LV switches made it worse (0.5 um: 23 mV, 40/1 um: 55 mV), because a closed switch's gate current grows with its area and flows down every segment below it. An HV switch, 40/0.45 um with four fingers, leaves 1.8 mV and still turns on from 1.08 V, since every segment sits under 0.25 V. vref_tc at ff_hot went from 25.3 to 9.2 ppm/C (typ 10.3 to 11.3, ss_cold 9.6 to 10.3), inside the aim of 1.5 times typ's. The array was redrawn with a column of HV switches.

**R4 reach below at ff_hot.** With the new leg the trim bench read 4.39% of IOUT reach below 2 uA at ff_hot against the own row's 4.4%. R4's fixed part went from 512 to 517 kohm.

**Power-up peak.** The second revision's peak was 1.73 V on the 10 us ramp. With the leg off Y it is 1.42 to 1.95 V on the schematic, and 1.40 to 1.74 V for a 1 us ramp, while 1 ms and 3 ms ramps peak at 1.19 V at typ, 1.35 and 1.28 V at ss_cold and 1.58 V at ff_hot (125 C). Three attempts are recorded, and none was kept:

| attempt | change | 10 us ramp peak, three corners at -40 and 125 C |
|---|---|---|
| 1 | HOLD, a PMOS from VDD to Y, released by a detector (a PMOS VSG and two VBEs against a copy of the start-up reference, a VBE shorted for hysteresis) | 1.42 to 1.92 V; the detector released at 1.1 to 2.2 V on the ramp and, at 125 C, at about 0 V in a slow sweep, because its PMOS copy's leakage outran the sink before the reference leg woke; it drew 0.2 to 0.5 uA on top of the start-up's own |
| 2 | 0.6 pF cap_cmim from Y (top plate) to VDD, so Y follows a fast ramp | 1.18 to 1.48 V; 1.35 pF gave 1.54 and 1.99 V at 125 C, and 3 pF left VREF at 0.65 V 65 us into the ramp at ss_cold |
| 3 | 1 pF from kickb to VSS, to slow c2's rise | 1.49 to 1.84 V |

With attempt 1's detector replaced by an ideal release at a fixed supply level (a scratch copy only), a release at 2.0 to 2.4 V held the peak to 1.18 to 1.31 V at 125 C, but at -40 C the peak stayed at 1.46 to 1.62 V for any level from 2.0 to 2.8 V. In the cold the peak is not set by Y starting low. As the core takes hold, kickb and with it c1 and c2 rise by about 0.7 V within a microsecond, and c2 lifts VREF through the 2 pF compensation capacitor, while the loop can pull VREF back only at the Q1 and Q2 current difference over that capacitor, about 0.2 V/us. The row startup_peak stays in `signoff/pending`.

**DC temperature sweeps.** The TC and ratio benches power FULCRA up once at 27 C and then sweep the temperature with ngspice's `dc temp` in 1 C steps, from 27 C up to 125 C and from 27 C down to -40 C, at each supply level of the TC bench and in each range of the ratio bench, so that each point starts from the one before it. ngspice solves the first point of each sweep afresh, and three attempts at that start failed. With node sets on VREF and every net of the core, taken at the end of the power-up, Newton never converged, and the dynamic gmin stepping after it failed at ff_hot and 3.6 V and, in the ratio bench, with RNG high on both samples tried at typ ("Warning: source stepping failed", then "Error: The operating point could not be simulated successfully."). Gmin steps of at most 3x instead of 10x moved the failures to typ at 3.0 V, ff_hot at 3.3 V and 18 of the 30 samples, 20 of the TC bench's 79 sweep decks in all. With ngspice's transient operating point left on as the last fallback, the sweeps at ff_hot and 3.6 V ran, but the cold one started 45 mV low and the hot one stayed 0.13 to 0.14 mV above the power-ups from its first step on. The fix kept holds the state instead. Each sweep begins one step before 27 C, where 0.1 S conductances tie VREF and every net of the core to the power-up's values, and they let go at 27 C; then all 318 starts of both benches at the three corners and on every sample went through. A sweep fails its bench if any point has the kick above 10 mV or VREF outside its window, if VREF's step changes by more than 20 uV from one degree to the next (under 1 uV along the good state), if any point needs a fresh operating point, or if its 27 C point does not repeat the power-up within 0.3 mV. Against the power-ups, at typ, ss_cold and ff_hot and on the 30 samples at typ, tc_ppm agrees within 0.05 ppm/C and spread_mv within 0.01 mV, and the ratio error on its 30 samples within 0.0001%.

**CPU time.** The sign-off's time was mostly power-up transients, one per temperature in the TC bench (30 samples at typ and the three corners) and the ratio bench (10 samples at each corner). Cheaper power-ups saved 15% at most or stopped some samples at Q1, and restarting each temperature from the 27 C state with `.ic` saved nothing. With the DC temperature sweeps above (commit 1394c52), `signoff sim signoff/fulcra.toml tc` and `... ratio` on 2 cores took 1187 CPU-seconds for the TC bench's 33 runs against 2410 before (36 against 73 a run) and 379 for the ratio bench's 30 samples against 1761 before (12.6 against 59 a sample). The trim sweep, kept as it was, is now about 20 of a TC run's 36 seconds. `make layout`, pytest and `signoff run` on the three configurations with `-j 2`, in a work tree at commit c957fe9 rather than a clean clone, took 3817 CPU-seconds (64 CPU-minutes) with the same verdicts, against 109 CPU-minutes for the clean-clone `.ci/run` at 1b393ab. The operating-point map's sweep was halved to 1.5 ms earlier (with a 0.5 us step, which it needs at -40 C and 3.6 V), and the AC benches no longer fall back to ngspice's transient operating point. The whole `.ci/run` is recorded in the README.

**Start-up asleep.** The start-up reference is now one 200 um PMOS (the second revision's attempt 2), with the release sink at 6.7 um. It draws 0.23 uA asleep at typ (budget 0.3 uA), and the AC benches solve without node sets, which is what had failed that attempt before. There is no supply-level detector, so nothing else draws current asleep.

## Fourth revision: cascode level from a leg of its own

Figures here are from `signoff sim ... --schematic` at one corner, run by hand on 2026-12-26, unless an entry names the sign-off run.

**NPNs at the knee when hot.** vs was two diode-connected units fed from Q1's copy, so it fell from 1.5 V at -40 C to 1.0 V at 125 C and Q1 and Q2 ran at VCB near 0.05 V at every hot corner. vs now comes from a delta-VBE leg of its own: QVA (diode) carries four times QVB's current through a 4:1 HV PMOS mirror, QVB's emitter resistor RV sets the current, and RG lifts vs a PTAT drop above QVA's VBE. MN5 carries the leg's own current, so KICKB no longer needs Q1 to run. On the schematic VCB was then 0.31 to 0.50 V at the three corners and both temperature ends (own rows npn_vcb_low and npn_vcb_high) and 0.30 to 0.51 V at the six crossings; the README gives the sign-off run's figures on the extracted cell.

**A VBE plus a PTAT drop is not flat at 1.4 V.** With RV and RG both in rhigh, vs rose by 1.6 mV/K, because the zero-TC sum of a VBE and a PTAT drop lies near 1.0 V for this model, and the level we need (VBG + 0.35 V) sits well above it. Half of RV in rppd makes RG/RV fall with temperature by about 0.1%/K, which flattens vs to within 0.14 V from -40 to 125 C at each corner. The resistor corners then move vs the right way at the sign-off corners (wcs lifts it in the cold, bcs lowers it when hot).

**QVB on the Early slope.** With QVB's collector on the mirror's diode node its VCE was about 2.4 V, past the model's 1.6 V, and KICKB moved 120 mV per volt of VDD. MNVC, an HV NMOS with its gate on KICKB, now holds QVB's collector near 1.45 V. A 4 um wide single PMOS for the 4:1 side gave another ratio than four 1 um units, so the mirror is built of units.

**Leg speed against its supply rejection.** With the mirror at 1/20 um the leg took 20 us to settle after the kick released in the cold, and an ideal hold released at 2.7 V still left 2.1 V of peak at typ, -40 C. At 0.5/5 um it settles in microseconds and the same ideal hold gave 1.18 to 1.31 V at every corner and both temperature ends, but KICKB then moved up to 77 mV per volt of VDD at ff, 3.0 V, 125 C. At 2/10 um the first clean-clone CI run of this revision (commit 51fcfd7) failed: the model bench's power-up at -40 C and the start-up at ss_cold, -40 C were still moving when read, because the leg was still settling. The mirror is now 2/5 um, which settles in time (start-up 11 to 18 us to 1% on the extracted core) and leaves KICKB moving 15 to 33 mV per volt of VDD at 10 kHz.

**Latch breaker on vs.** XMND's source stays on vs. Moved to c1 it left a second state near 1.02 to 1.15 V at -40 C with the kick released, and with XMND removed VREF latched at the rail at every corner on every start.

**AC operating points.** With the leg in, Newton from the node sets failed at ff_hot and the AC benches ran on ngspice's transient fallback. Its end state gave PSRR at ff_hot anywhere from 41 to 53 dB depending on the fallback's time settings, where a transient run with 10 mV of 10 kHz ripple on VDD gives 65 dB, and the DC return ratio at ff_hot read 1823 from the fallback, where Newton gives 1403 with a 1 Tohm shunt on every node and 2498 without it. Which settings let Newton through moved with every netlist change, so they were found by trial at the three corners on the extracted core: gmin 1e-11 and a relative tolerance of 1e-3 for the operating point in the loop and PSRR benches, the same with a 1 Tohm shunt in the V-to-I loop bench. The loop benches' post script and a new post script on the PSRR bench now fail any run whose operating point needed the fallback, so an AC figure is never read from it.

**Power-up hold, attempt 4.** With the leg the cold peak no longer comes from KICKB stepping, but Y still starts low, so the 10 us ramp peaks at 1.35 to 2.90 V (extracted core). With an ideal release on VDD (a scratch copy only) the window was 2.7 to 2.9 V at -40 C and 2.5 to 2.9 V at 125 C. A plain stack of device drops against VDD drifted from 2.39 to 3.0 V over the corners, and VDD against KICKB plus an LV PMOS VSG fitted (2.50 to 2.90 V) but released at about 1.3 V at ff_hot, 125 C while the leg was still starting. The detector that was built compares the two currents instead: a copy of the leg's current through an LV PMOS whose gate is on KICKB must outrun a quarter of another copy before hold rises, so a leg that is starting releases nothing, and a fivefold mirror gain once hold is up gives the hysteresis. A capacitor and a small sink from the start-up reference keep hold at VSS while the supply rises. On the schematic it released at 2.10 to 2.85 V with 0.23 to 1.07 V of hysteresis, the 10 us ramp and a 1 ms sweep never took VREF above its final value at any corner or temperature end, and a patch that left out the capacitor raised hold to 1.3 to 1.5 V under 2 V of supply at 125 C, which an early-hold row caught. Four things failed on the way, each recorded here because the next attempt will meet them: a chain-side hysteresis and a switched sink moved the ss_cold, -40 C release to 2.89 to 3.0 V or released early at ff_hot; 14 fF of estimated wire from the leg's mirror gate to VSS, when the detector sat in the start-up, made KICKB jump 0.2 V on a 1 us supply step, so the detector moved into the cell; the detector's output starting at zero meant released until an inverter was taken out; and ngspice stopped at Q1 with "timestep too small" as HOLD let go or took over, which a 0.2 pF capacitor on hold and a truncation tolerance of 1 in the power-ups cured. It was taken out because with HOLD on Y no AC bench reached a Newton operating point at any corner, even with HOLD's gate driven through a buffer or the detector's nodes set near their values, while with HOLD's gate tied to VDD the same decks solved at once. The fivefold mirror also drew 0.67 uA against the detector's 0.2 uA budget. startup_peak and the hold stay in `signoff/pending`.

**KICKB's supply rejection and node impedance.** KICKB sits on MN5 over RG (1.8 Mohm), so its node impedance is about 2 Mohm, not the 100 kohm we aimed at. VREF's PSRR at 10 kHz is 53 to 62 dB at the three corners on the extracted core, under the 60 dB aim at typ and ss_cold, and the stretch row's 55 dB is missed at ss_cold. Both are in `signoff/pending`.

**Hot DC sweep held at 27 C.** The TC and ratio sweeps hold the powered state at the point one step before 27 C and let go there. The hold's switch sat at 27.5 C on both sides, so the hot sweep (26 to 125 C) was still held at 27 C, and its check that 27 C repeats the power-up could not fail; only the cold sweep's was real. The switch now sits halfway to the held point on each side (26.5 C for the hot sweep, 27.5 C for the cold), so both sweeps solve 27 C and both checks compare. `python3 bench/tc.py` and `python3 bench/ratio.py` at typ on the schematic, run by hand on 2026-12-26 at commit 9d2fb8a, passed with every sweep point on the good state (TC 11.08 ppm/K, ratio error 0.0076%).

**Operating-point check on an empty log.** The PSRR bench's post script passed a run whose log held no analysis at all, since it only looked for the transient fallback. It now also fails a log with no finished analysis.

## Fifth revision: supply hold in, AC operating point at the powered state

Figures here are from `signoff sim signoff/fulcra.toml BENCH --corner CORNER --schematic`, run by hand on 2026-12-26, unless an entry names the sign-off run.

**Newton with HOLD live.** With the detector's output on HOLD's gate, Newton, gmin stepping and source stepping failed at every corner again, while the same deck solved with HOLD's gate tied to VDD. The detector's hysteresis folds every continuation path: source stepping meets the release as a jump, and gmin stepping starts with hold pulled to VSS, HOLD on and the core held, so when the detector lets go the whole core jumps from held to running. A first fix tied hold to VDD through a switch for the operating point and AC, and a transient from that point with the switch open checked that the state stood. It worked at typ and ss_cold, and a patch with the detector's chain dead showed the check's use: tied, its AC figures looked normal (61.5 dB), untied, hold fell and VREF dropped by 0.58 V. At ff_hot it still needed gmin 1e-10 or a 1 Tohm shunt, and after RG changed from 660 to 600 um the same settings failed at ff_hot in all three AC benches.

**AC operating point at the powered state.** The AC benches now power FULCRA up from zero as the start-up bench does, then hold 49 nets (every net between the blocks and the named nets inside the cell, the start-up, the V-to-I converter and the mirror) at their last level through 1e15 H each, a short for the operating point and open for AC (`bench/powered_state.sp`). Newton then converges at every corner and at all six crossings with ngspice's default options, and the benches print their figures only if VREF is in its window and within 50 uV of its level 40 us earlier, the kick released and hold within 0.1 V of VDD. Where Newton also found the point by itself the two agree: PSRR at 10 kHz 62.18 against 62.23 dB at typ and 58.97 against 59.02 dB at ss_cold, phase margin within 0.01 degree, V-to-I DC return equal. The Brokaw loop's DC return ratio, 1.6e5 to 6e5 there, moves by up to 10% with gmin, and 1e18 H instead of 1e15 H changed nothing.

**ngspice's transient operating point.** `optran` with a 100 us supply ramp reached the right node voltages (VREF within 0.02 uV of a power-up), but PSRR from it read 49.7 dB with one step setting and 64.1 dB with another at typ, against 61.7 dB from Newton, with every node voltage the same to 1e-8 V but one floating start-up node. A supply ramp by PWL in the fallback left the supply at 0 V. The benches therefore still refuse an operating point from the fallback.

**Detector current.** The detector of the fourth revision drew 0.67 uA against its 0.2 uA, most of it in the fivefold mirror into hold. Scaled to a quarter, it released at 2.97 to 2.99 V at ss_cold, -40 C and did not take over on the way down at 125 C, where hold followed VDD down to 0.3 V; scaled to a half, it released at 2.94 V. The kept version copies a whole leg unit, runs the mirror into hold at an eighth of the chain (XMHO) and gains it back eightfold in XMHQ, 0.20 uA at typ and ss_cold 0.12 uA, ff_hot 0.36 uA. A first version set the mirror ratios by length (XMHO at 0.5u/32u against XMHD's 1u/4u), which moved the ratios and raised the release to 3.17 to 3.27 V at ss_cold; the ratios are now by width.

**Release window.** With RG at 660 um the release was 2.19 to 2.96 V. A wider LV PMOS margin device (XMHK) at the same length raised the cold release, a shorter one lowered both ends but put ff_hot, 125 C under 2.0 V, where the early row fails, and the sink's share (a quarter to an eighth) moved it by 30 mV. RG at 594 um, 18 units of RV2's 33 um, lowers vs and with it the release to 2.11 to 2.87 V, and Q1's and Q2's VCB to 0.235 V at ff_hot, -40 C.

**No release with mismatch.** In the first whole sign-off run with the hold, sample 10 of the ratio bench at ss_cold never started: HOLD stayed on, the kick stayed on and KICKB sat at 2.74 V against 2.44 V in the nominal run, so the chain's LV PMOS had 0.26 V of VSG at 3.0 V. The leg ran 29% above its nominal current. A hold sweep of 30 mismatch samples at ss_cold, -40 C gave a release of 2.85 V mean and 73 mV rms, up to 2.99 V. With mismatch on one device kind at a time, the NPNs alone gave 87 mV rms, because RG's drop was 18 delta-VBEs of a one-unit pair, the MOS alone 38 mV and the resistors 5 mV. QVB is now eight units (VT ln 32, seven delta-VBEs in RG), and the NPNs alone give 15 mV. What remains comes from the detector's own mirrors, which run at nanoamps in weak inversion (52 mV rms with them alone). Quadrupling the leg mirror and MN5 changed nothing. The detector's mirrors at 16 times their area and the same W/L slowed the detector at nanoamps so much that the 1 ms sweep released at 3.5 V at ss_cold and the start-up took 169 us, and the spread was still 42 mV, so they were not kept. With eight QVB units the 30 samples gave 2.85 V mean and 54 mV rms, one at 3.03 V, above the 3.0 V supply, where FULCRA would stay held. This stays on the pending list.

**Operating-point map at 3.0 V.** With the hold released close to 3.0 V at ss_cold, -40 C, the map's start stopped at Q1 with "timestep too small" as HOLD let go. The power-ups' options (0.1 pA current tolerance, truncation tolerance 1) cured it.

**Dead-leg start.** The dead-leg start solves an operating point with the leg's nodes held. With hold free, Newton found none at typ once QVB was eight units. The supply has been up in that case, so hold is now held at VDD too, as released.

**Default-pull fault.** With only XCH left out, hold rose to 0.53 to 0.56 V under 2 V of supply at -40 C at typ and ss_cold, over the early row's 0.5 V, and stayed under 0.02 V at 125 C. The planted fault now leaves out XCH and XMHN, the whole default pull, and hold rises to 0.93 to 1.03 V at -40 C, where the early and hysteresis rows catch it. When hot the detector's own NMOS leakage keeps hold low with no default pull at all, so no 125 C row can catch it.

**CPU time.** The hold, eight QVB units and the powered-state starts raised the `fulcra` sign-off to 134 CPU-minutes on 8 cores (8039 s user), most of it in the TC bench, whose R2 sweep took 47 s a run against about 20 before. KLU instead of ngspice's default solver took a trim run at typ from 110 to 81 s with the same figures, and every other bench at the three corners gave the same figures too, but the Brokaw loop's DC return ratio (4 to 14% higher, 1.7e5 to 6.8e5 at typ and ss_cold). The hold sweep runs at a 0.2 us step limit with the power-ups' truncation tolerance, whose levels agree with the 50 ns ones within 0.2 mV. The clean-clone `.ci/run` at b4a571e then took 114 CPU-minutes (6774 s user and 82 s system), the supply-hold start bench alone 17 of them: KLU took 256 CPU-seconds for its two runs at typ where the default solver takes 77, with the same figures, so that bench sets `.option sparse`, and so does its planted kick fault's rerun. The clean-clone run at c43a31b then took 116 CPU-minutes (6851 s user and 93 s system): that bench fell to 7 CPU-minutes, and the TC, ratio, map, trim and model benches took about as much more as in the run before, with the same figures, which is the spread from one run to the next on this machine. The TC bench's R2 sweep, about 45 of a TC run's 66 seconds, is the largest part left.

**Datasheet benches on the self-heating netlist.** The datasheet's configuration took Magic's netlist of the cell with the kit's thermal nodes, where the sign-off takes the one with selft=0 on every NPN, and its loop bench found no operating point at typ. It now names the sign-off's netlist.

**VREF on the way down.** On the hold sweep's way down at typ, 125 C, VREF rises to about 1.35 V near 1.4 V of supply, as the core loses its headroom before HOLD takes over. No row covers the way down.

## Sixth revision: collector clamps

Figures here are from `signoff sim signoff/fulcra.toml BENCH --corner CORNER --at temp=T --schematic`, run by hand on 2026-12-27, unless an entry says extracted or names the sign-off run.

**NPN collector-emitter voltage past breakdown.** The npn13G2's BVCEO is 1.4 V at least. On the start-up bench's 10 us ramp Q1 reached 1.82 V at typ, 125 C (extracted cell, at commit 2ab1f73), and on the line bench's 1 us steps QVB reached 1.52 V at ss_cold, 125 C. No bench read a VCE while the supply moved, so the start-up and line benches now print the largest VCE of every NPN and own rows hold it to 1.4 V at both temperature ends. While Q1 and Q2 carry no current, under HOLD, before HOLD and until the core takes over, MN1 and MN2 carry none either, so c1 and c2 float up to within a leakage VGS of KICKB, 1.7 to 1.9 V, with e1 and e2 at 0 V. After HOLD let go, VREF's rise also pushed c2 up through the 2 pF compensation capacitor before Q2 could hold it. On a supply step KICKB moves with VDD and MNVC passed it to QVB's collector, which sat near 1.3 to 1.38 V.

The fix kept has two parts. Five small HV PMOS clamps, two on c1 and two and a half on c2, each in a well on its own source, pull c1 and c2 toward VSS through the cascodes while a node idle is high. idle is high under HOLD and while VBG is under a long HV NMOS's threshold, which falls with temperature as the NPNs' VBE does, so it lets go near where Q1 and Q2 take over. XMIS holds the sense low while the clamps are on, so the kick still waits for Q1's own current (XMIS is now driven through an inverter, and idle is latched low once the clamps let go; see "The map rang at the detector's threshold"). MNVC is 0.5/10 um instead of 1.6/1 um, which lowers QVB's collector by about 0.25 V. On the schematic the largest VCE is then 1.17 to 1.31 V on the 10 us ramp, 1.06 to 1.27 V on the 2 ms ramp and 1.01 to 1.19 V over the line steps, at the three corners and both temperature ends, and VREF's peak is its final value but at ff_hot, -40 C, where it is 1.217 V. The line step now moves VREF by 15 to 38 mV, where it moved 60 to 150 mV on the extracted core before.

The attempts on the way, each run at the three corners and both temperature ends:

| attempt | change | result |
|---|---|---|
| 1 | PMOS clamps from c1 and c2 to their emitters, gate on VREF | Q1 and Q2 under 1.3 V hot; at ss_cold, -40 C Q1 1.51 V, since the kick holds VREF at 0.65 V in the cold, under the clamps' threshold |
| 2 | clamps gated by hold, and clamps gated by the sense on c2 or on both collectors | with c2's alone VREF peaked at up to 1.90 V, since it pulled Y down hard once HOLD let go; with equal clamps on both the start stuck at 0.65 to 0.70 V at typ and ss_cold, -40 C, Y balanced between them; either way Q1 reached 1.6 to 1.9 V hot just after HOLD let go |
| 3 | hold- and VREF-gated clamps into the emitters, and the KICKB kick limited by a diode in the start-up | Q2 1.41 V at ss_cold, -40 C: the kick came back after HOLD let go, lifted VREF and with it c2, and Y stalled at VDD for 6 us |
| 4 | clamps from a VREF detector and an inverter, drains on the emitters | in the cold the emitters sat above VBG less a VBE when the clamps let go, so Q1 could not take over and c1 rose 0.3 V in 50 ns (1.55 V); clamps of 1 x 4 um coupled run's 3 V swing into c1 and took Q1 to 2.66 V hot |
| 5 | as 4, drains on VSS, small gates, a weak inverter pull-up | every case under 1.39 V, but the clamps' current reached the sense, so the kick let go under HOLD and the operating-point map counted HOLD's rest as an equilibrium with the kick released (3 at typ and ss_cold, -40 C, 3.0 V); on VREF the detector closed a loop of its own through MP10, and the map at ss_cold and ff_hot, -40 C, 3.6 V had not finished after 30 minutes |

The kept circuit is attempt 5 with XMIS on the sense and the detector's gate on VBG, on the loop side of the VREF/VSNS break, and the map shows one released state everywhere again. Three changes were tried on the way and not kept, since the figures were the same without them once the clamps were final: the KICKB kick limit of attempt 3, a four times wider VBG kick follower, and clamps from hold into the emitters beside the detector's. Clamps with their wells on VDD let Q1 reach 1.48 V hot from the body effect.

**HOLD's pull on idle.** XMIH, the PMOS that holds idle high under HOLD, was first 0.5/2 um, as strong as XMH on Y. While hold rose, XMH let go of Y before XMIH let go of idle, so the clamps and the kick went on pulling Y down after the core had taken over, and VREF peaked at 1.315 V on a 1 us ramp and 1.266 V on a 1 ms ramp at ff, 3.6 V, 125 C with slow passives (extracted, `bench/crossings.toml` ramps at commit b15203a). At 0.3/10 um it lets go first, and on the schematic every ramp's peak is then its final value. On the extracted cell the fast ramps still overshoot: 1.225 V on the 10 us ramp at ff_hot, -40 C and 1.236 V on the 1 us ramp at ff, 3.6 V, 125 C with slow passives, where idle falls about 0.25 us after VBG clears its threshold while VREF rises at 2 V/us. Both are under the 1.32 V design target; before the clamps every peak was the final value.

**Clamps on the extracted cell.** With `brokaw_cell` redrawn (the clamps and their detector right of MNVC, `layout/brokaw_clamps.py`), `signoff sim` by hand at commit 76eacfe on the extracted cell gives the largest VCE at the three corners and both temperature ends: 1.196 to 1.344 V on the 10 us ramp (Q1 at ss_cold, 125 C), 1.19 to 1.31 V on a 1 us ramp and 1.06 to 1.27 V on the 2 ms ramp. Over the line steps, at commit b15203a, it is 1.07 to 1.33 V, QVB's at ss_cold, -40 C. The line step moves VREF by 58 to 143 mV on the extracted cell, about as before; the schematic's 15 to 38 mV does not carry over.

**The map rang at the detector's threshold.** The clean-clone run at commit 76eacfe took 1 hour 3 minutes and about 350 CPU-minutes on 8 cores, and the operating-point map alone 88 CPU-minutes of it. Its sweep crossed XMID's threshold with the kick on: the kick lifts VBG to about a VBE, which at -40 C is where XMID lets go, idle sat near 1 V with XMIS half on, and idle, the sense, the kick and VBG made a loop in which the kick rang at about 4.5 MHz (a 0.22 us period) for 100 us of the sweep. One map at typ, -40 C, 3.0 V took 363 s on the schematic, where the circuit before the clamps took 107 s on the same day. Attempts, each with the map at that point and the ramps at the three corners and both temperature ends:

| attempt | change | result |
|---|---|---|
| 1 | hysteresis on idle from run, XMID at 0.5/1.25 um | map 139 s, but Q1 reached 1.63 V on a 1 us ramp at ff_hot, -40 C |
| 2 | XMIS as a PMOS gated by hold | map 105 s, VCE at most 1.37 V, but the map counted two released states, VREF rising through a near-zero input as HOLD let go |
| 3 | XMIS driven from run through an inverter | VCE as before, but the map took 350 s: the inverter only sharpened the loop |
| 4 | as 3, and once run is up XMIF and XMIG latch idle low until HOLD comes back | map 117 s with the same crossings and one released state; ramps as before |

Attempt 4 is kept. On the schematic it meets every start-up, hold, VCE, line and map row at the three corners and both temperature ends (`signoff sim signoff/fulcra.toml startup line hold_sweep startup_hold startup_deadleg opmap function --schematic`, 2362 CPU-seconds, where the map's twelve runs took 757 s). On the extracted cell the largest VCE is 1.19 to 1.31 V on a 1 us ramp and 1.06 to 1.27 V on the 2 ms ramp, and VREF peaks at 1.230 V on the 1 us ramp at ff_hot, 125 C.

The clean-clone run at commit ac06be6 ended SIGNOFF PASS for all three configurations in 46 minutes 52 seconds and 271 CPU-minutes on 8 cores, the map's twelve runs taking 1479 s. That is still over CI's 150 CPU-minutes. On the same day the circuit before the clamps took 102 s for the TC bench at typ and 107 s for one map, against 122 s and 117 s with the clamps and the latch, so most of the rise from the 116 CPU-minutes of the c43a31b run is this machine's speed from one day to the next; the TC bench's 33 runs took 164 s each in the CI run, against about 45 s when that figure was taken.

**Supply dips after the latch.** Reading the change again, the latch opens only under HOLD, and nothing had checked that HOLD comes back on a supply dip. `bench/dip.sp` (by hand, extracted, at ac06be6, with the sign-off's three corners at both temperature ends and `signoff sim bench/crossings.toml dip` at the six crossings) powers up, drops the supply to 0.5, 1.0, 1.5 or 2.0 V for 100 us and brings it back in 10 us. On dips to 0.5 and 1.0 V hold stays near the supply instead of going low, the latch holds, the clamps stay off, and on one of the two the largest VCE passes 1.4 V at every corner and temperature end, up to 1.81 V (QVB at ff_hot, 125 C, after a dip to 0.5 V); VREF follows the returning supply to 2.9 to 3.35 V at 125 C after a dip to 0.5 V. Dips to 1.5 and 2.0 V stay at 1.32 V or less, with VREF's peak up to 1.40 V. The same deck at commit 76eacfe, without the latch, kept Q1, Q2 and QVB at 1.34 V or less on every dip at the three corners, with VREF up to 2.35 V; at f2ecdf8, before the clamps, VREF reached 3.34 V and QVB 2.1 V at 125 C. So HOLD's gap on dips is older than the clamps, and the latch adds the VCE. Not mended: it wants a latch that opens on the dip (for instance from VBG through a wider NMOS than XMID, a hysteresis wider than the kick's 40 mV lift of VBG) or a HOLD that comes back on it, with the layout and a clean-clone run; it stands on the pending list as dip_recovery.

**Ratio bench's good-state window.** The same clean-clone run failed iout_ratio: two of 30 mismatch runs gave no value, since the ratio bench took the good state as VREF within 1.1 to 1.3 V, and its sweeps run untrimmed at R2 code 16, where sample 5 sits at 1.12 V at 27 C and 1.10 V at 113 C, smoothly and with the kick released. The new devices moved the draws. The bench now takes the project's good window of 0.9 to 1.5 V, which the TC bench and the power-ups already use.

## Model

The model bench fits the Verilog-A model from block benches at the sign-off's corner and compares it with the transistors at the trimmed R2 code over -40 to 125 C. The runs below were made by hand with `signoff sim ... model`, on the extracted core.

**Resistor array as units and one switch resistance.** The first fit took R2 as whole units, code/2 units shorted, plus one on-resistance a closed switch. The model stayed within 0.17 mV of the transistors at typ and ss_cold, but was 1.62 mV above them at ff_hot and 125 C. At that point R2 itself was 0.4% lower in the circuit than in the fit (173.0 against 173.7 kohm at code 14), while VBE1 and delta-VBE matched to 0.1 mV. The cause is the LV trim switches: an open one leaks past its segment at fast and hot corners, and a closed one sends gate tunnelling current (about 3.5 nA at ff_hot) down every segment below it. The second effect made the one-hot codes read up to 66 ohm high even at -40 C, which no per-bit resistance can fit; a fit with a resistance and a leakage for each bit left 330 ohm at code 31. The model now walks the string from its grounded end, with one on-resistance, one gate current and one subthreshold leakage law (falling with the switch's source voltage) for the five identical switches. R2 at the bench's seven codes then fits within 12 ohm at ff_hot.

**Mirror gate current.** With R2 right, the model was 0.91 mV below the transistors at ff_hot and 125 C. Device currents in that run showed Q2 running 0.21% below Q1. The thin-oxide LV PMOS gates on the mirror's diode node (MP1, MP3, MPN1 and MPS1) send 2.1 nA into it, so the cascode passes that much less to the mirror, and the mirror's own ratio error from the drain voltages adds another 1 nA. The model now takes one LV PMOS unit's gate current over temperature from a device bench, times the 3.5 units on the node. The mirror's ratio error is not modelled.

| Model, by hand on the extracted core | typ | ss_cold | ff_hot |
|---|---|---|---|
| units and one switch resistance | 0.17 mV | 0.16 mV | 1.62 mV |
| switch string, no mirror gate current | 0.45 mV | 0.17 mV | 0.91 mV |
| switch string and mirror gate current | 0.19 mV | 0.22 mV | 0.36 mV |

The switch gate current and leakage are the circuit's, and the transistors' rows include them. The mirror's gate current raises VREF at hot by about 0.6 mV at ff_hot, which is part of the vref_tc figure there.

## Crossing runs

With the collector clamps and their latch, `brokaw_cell` and `brokaw_resistors` extracted, `signoff sim bench/crossings.toml BENCH --corner CORNER` on 2026-12-27 at commit ac06be6, every bench of `make crossings` at the six crossings. Every run solved and every row met its limit. The trim runs at 27 C whatever the corner's temperature. The largest VCE is of Q1, Q2, the ring dummies and QVB on the ramps, and of every NPN on the 10 us ramp and the line step. VREF's peak on the 1 us ramp now exceeds its final value by 53 mV at ff, 3.6 V, 125 C with slow passives, and the 10 us and 1 us peaks by 39 mV at ff, 3.6 V, -40 C; before the clamps every peak was within 3 mV of its final value.

| Corner | VREF, VCB | trim error, R2 reach above, below | R4 reach above, below | loop margin, DC return | V-to-I margin | PSRR 10 kHz, KICKB per V | settle | line recovery, excursion | peak 1 us, 10 us, 1 ms, 3 ms | largest VCE 1 us, 10 us, 1 ms, 3 ms, line |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 3.6 V, -40 C, wcs | 1.192 V, 0.278 V | 0.04 mV, 117.8, 126.5 mV | 6.2, 22.1% | 92.1 deg, 6.4e5 | 89.1 deg | 55.5 dB, 27 mV | 26.0 us | 7.1 us, 146 mV | 1.193, 1.193, 1.192, 1.192 V | 1.262, 1.314, 1.233, 1.232, 1.334 V |
| ss, 3.0 V, 125 C, wcs | 1.188 V, 0.382 V | 0.59 mV, 117.8, 125.7 mV | 6.2, 22.1% | 91.9 deg, 17160 | 89.4 deg | 56.5 dB, 21 mV | 15.6 us | 6.6 us, 105 mV | 1.188, 1.188, 1.188, 1.188 V | 1.259, 1.344, 1.271, 1.269, 1.272 V |
| ff, 3.0 V, 125 C, bcs | 1.174 V, 0.291 V | 2.29 mV, 107.6, 136.3 mV | 29.4, 5.1% | 90.3 deg, 2508 | 88.0 deg | 63.5 dB, 13 mV | 11.9 us | 4.6 us, 59 mV | 1.174, 1.174, 1.175, 1.174 V | 1.112, 1.193, 1.067, 1.056, 1.076 V |
| ff, 3.6 V, -40 C, bcs | 1.184 V, 0.234 V | 2.59 mV, 107.6, 136.8 mV | 29.4, 5.1% | 90.2 deg, 1.8e5 | 87.5 deg | 62.5 dB, 16 mV | 14.7 us | 4.8 us, 81 mV | 1.223, 1.223, 1.184, 1.184 V | 1.313, 1.317, 1.166, 1.166, 1.184 V |
| ss, 3.0 V, -40 C, bcs | 1.184 V, 0.225 V | 1.88 mV, 107.5, 135.6 mV | 29.5, 5.0% | 90.9 deg, 1.4e5 | 86.3 deg | 62.0 dB, 17 mV | 21.6 us | 4.9 us, 80 mV | 1.184, 1.184, 1.184, 1.184 V | 1.194, 1.194, 1.194, 1.193, 1.178 V |
| ff, 3.6 V, 125 C, wcs | 1.187 V, 0.393 V | 0.18 mV, 117.9, 126.7 mV | 6.1, 22.1% | 91.4 deg, 3279 | 90.4 deg | 57.7 dB, 19 mV | 13.0 us | 6.6 us, 106 mV | 1.240, 1.187, 1.190, 1.188 V | 1.321, 1.284, 1.138, 1.137, 1.282 V |

The earlier crossing runs of this page follow.

With the supply hold, eight QVB units and the AC benches' powered-state start, `brokaw_cell` and `brokaw_resistors` extracted, `signoff sim bench/crossings.toml BENCH --corner CORNER` on 2026-12-26 at commit ce70af8, every bench of `make crossings` at the six crossings. Every run solved and every row met its limit. The trim runs at 27 C whatever the corner's temperature.

| Corner | VREF, VCB | trim error, R2 reach above, below | R4 reach above, below | loop margin, DC return | V-to-I margin | PSRR 10 kHz, KICKB per V | settle | line recovery, excursion | peak 1 us, 10 us, 1 ms, 3 ms |
|---|---|---|---|---|---|---|---|---|---|
| ss, 3.6 V, -40 C, wcs | 1.1918 V, 0.278 V | 0.04 mV, 117.8, 126.5 mV | 6.2, 22.1% | 91.9 deg, 6.4e5 | 89.1 deg | 55.6 dB, 26 mV | 34.0 us | 7.0 us, 150 mV | 1.192, 1.192, 1.192, 1.192 V |
| ss, 3.0 V, 125 C, wcs | 1.1875 V, 0.386 V | 0.59 mV, 117.8, 125.7 mV | 6.2, 22.1% | 91.8 deg, 17160 | 89.4 deg | 56.1 dB, 21 mV | 22.9 us | 6.6 us, 107 mV | 1.188, 1.188, 1.188, 1.188 V |
| ff, 3.0 V, 125 C, bcs | 1.1738 V, 0.293 V | 2.29 mV, 107.6, 136.3 mV | 29.4, 5.1% | 90.3 deg, 2508 | 88.0 deg | 62.8 dB, 12 mV | 17.6 us | 4.6 us, 60 mV | 1.174, 1.174, 1.175, 1.174 V |
| ff, 3.6 V, -40 C, bcs | 1.1839 V, 0.234 V | 2.59 mV, 107.6, 136.8 mV | 29.4, 5.1% | 90.0 deg, 1.8e5 | 87.5 deg | 62.3 dB, 16 mV | 20.1 us | 4.8 us, 82 mV | 1.184, 1.184, 1.184, 1.184 V |
| ss, 3.0 V, -40 C, bcs | 1.1842 V, 0.225 V | 1.88 mV, 107.5, 135.6 mV | 29.5, 5.0% | 90.7 deg, 1.4e5 | 86.3 deg | 61.7 dB, 16 mV | 27.8 us | 4.8 us, 81 mV | 1.184, 1.184, 1.184, 1.184 V |
| ff, 3.6 V, 125 C, wcs | 1.1871 V, 0.397 V | 0.18 mV, 117.9, 126.7 mV | 6.1, 22.1% | 91.4 deg, 3280 | 90.4 deg | 57.4 dB, 19 mV | 18.7 us | 6.5 us, 107 mV | 1.187, 1.187, 1.190, 1.188 V |

The earlier crossing runs of this page follow.

With the final circuit (vs leg mirror at 2/5 um, no hold), `brokaw_cell` and `brokaw_resistors` extracted, `signoff sim bench/crossings.toml BENCH --corner CORNER` on 2026-12-26 at commit 6b6b365, the function, loop and PSRR benches at the six crossings. "fallback" means ngspice reached the operating point only by its transient fallback, which the benches now refuse, so no figure was taken; at ff, 3.0 V, 125 C the PSRR bench's fallback itself stopped at "timestep too small". The other crossing benches were not rerun in this revision.

| Corner | VREF | Q1/Q2 VCB | loop margin | DC return | c2 per V of VREF at crossing | PSRR 10 kHz | KICKB per V of VDD |
|---|---|---|---|---|---|---|---|
| ss, 3.6 V, -40 C, wcs | 1.1918 V | 0.379 to 0.380 V | 92.6 deg | 6.5e5 | 0.143 | 53.8 dB | 32 mV |
| ss, 3.0 V, 125 C, wcs | 1.1875 V | 0.494 to 0.495 V | fallback | fallback | fallback | fallback | fallback |
| ff, 3.0 V, 125 C, bcs | 1.1738 V | 0.359 to 0.360 V | fallback | fallback | fallback | stopped | stopped |
| ff, 3.6 V, -40 C, bcs | 1.1839 V | 0.306 to 0.308 V | 90.6 deg | 1.9e5 | 0.148 | 60.8 dB | 19 mV |
| ss, 3.0 V, -40 C, bcs | 1.1842 V | 0.296 to 0.298 V | 91.3 deg | 1.4e5 | 0.154 | fallback | fallback |
| ff, 3.6 V, 125 C, wcs | 1.1870 V | 0.509 V | 91.7 deg | 3280 | 0.132 | 55.4 dB | 24 mV |

Before the final sizing, with the mirror at 2/10 um and the circuit as schematic, the same three benches gave the table below.

With the vs leg, its mirror then at 2/10 um (the final mirror is 2/5 um and was not run here), schematic of every block, `signoff sim bench/crossings.toml BENCH --corner CORNER --schematic` on 2026-12-26, the function, loop and PSRR benches at the six crossings. The other crossing benches (trim, V-to-I loop, start-up, line step, ramps) were not rerun with the leg; their figures below are from the third revision. Passives are res, cap and hbt together. Where ngspice's operating point came from its transient fallback the figure is marked (t), which at ff_hot gave PSRR 12 to 24 dB off a transient ripple run, so those two figures are not trusted.

| Corner | VREF | Q1/Q2 VCB | loop margin | DC return | c2 per V of VREF at crossing | PSRR 10 kHz | KICKB per V of VDD |
|---|---|---|---|---|---|---|---|
| ss, 3.6 V, -40 C, wcs | 1.1918 V | 0.379 to 0.381 V | 93.3 deg | 6.0e5 | 0.147 | 61.4 dB | 7.8 mV |
| ss, 3.0 V, 125 C, wcs | 1.1875 V | 0.496 V | 92.8 deg | 16500 | 0.139 | 56.4 dB (t) | 15 mV (t) |
| ff, 3.0 V, 125 C, bcs | 1.1739 V | 0.359 to 0.360 V | 90.7 deg (t) | 681 (t) | 0.096 (t) | 64.9 dB (t) | 20 mV (t) |
| ff, 3.6 V, -40 C, bcs | 1.1839 V | 0.306 to 0.308 V | 91.3 deg | 2.5e5 | 0.151 | 66.1 dB | 4.9 mV |
| ss, 3.0 V, -40 C, bcs | 1.1842 V | 0.297 to 0.299 V | 92.1 deg | 1.8e5 | 0.157 | 64.0 dB | 6.6 mV |
| ff, 3.6 V, 125 C, wcs | 1.1871 V | 0.508 to 0.509 V | 92.3 deg | 2105 | 0.134 | 60.4 dB | 7.5 mV |

The ss hot crossing's DC return ratio rose from 65 to 16500. At ff, 3.0 V, 125 C the loop bench's operating point came from the transient fallback and read 681; the same bench read 1078 and 1368 with other leg mirror sizes, so this figure is not settled and stays on the pending list.

The third revision's crossing runs follow.

Each bench of `bench/crossings.toml` at its six crossing corners (the `make crossings` list: function, trim, loop, V-to-I loop, PSRR, start-up, line step and power-up ramps), with `brokaw_cell` and `brokaw_resistors` extracted, run once outside CI with `signoff sim` on 2026-12-26 at commit 38dc1a7 (circuit as at 1b393ab). Passives are res, cap and hbt together. Every run finished and every operating point solved from the good-state node sets.

| Corner | function VREF, Q1 VCB | trim error, codes | R2 reach above, below | R4 reach above, below | loop margin, DC return | V-to-I margin | PSRR 10 kHz | settle | line recovery, excursion | peak 1 us, 10 us, 1 ms, 3 ms |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 3.6 V, -40 C, wcs | 1.1918 V, 0.48 V | 0.04 mV, 15 and 12 | 117.8, 126.5 mV | 6.2, 22.1% | 74.6 deg, 1.4e4 | 89.1 deg | 65.3 dB | 10.7 us | 1.9 us, 4.6 mV | 1.68, 1.69, 1.36, 1.30 V |
| ss, 3.0 V, 125 C, wcs | 1.1876 V, 0.05 V | 0.59 mV, 15 and 12 | 117.8, 125.7 mV | 6.2, 22.1% | 104.9 deg, 65 | 89.4 deg | 64.1 dB | 9.5 us | 1.7 us, 3.5 mV | 1.54, 1.47, 1.87, 1.87 V |
| ff, 3.0 V, 125 C, bcs | 1.1739 V, 0.04 V | 2.29 mV, 14 and 3 | 107.6, 136.3 mV | 29.4, 5.1% | 71.5 deg, 1844 | 88.0 deg | 70.4 dB | 9.7 us | 2.2 us, 1.7 mV | 1.41, 1.98, 1.54, 1.54 V |
| ff, 3.6 V, -40 C, bcs | 1.1839 V, 0.48 V | 2.59 mV, 14 and 3 | 107.6, 136.8 mV | 29.4, 5.1% | 71.5 deg, 1.9e5 | 87.5 deg | 68.8 dB | 8.9 us | 1.4 us, 3.4 mV | 1.87, 1.62, 1.25, 1.19 V |
| ss, 3.0 V, -40 C, bcs | 1.1842 V, 0.47 V | 1.88 mV, 14 and 3 | 107.5, 135.6 mV | 29.5, 5.0% | 72.0 deg, 1.4e5 | 86.3 deg | 67.1 dB | 11.0 us | 1.4 us, 3.4 mV | 1.86, 1.67, 1.38, 1.32 V |
| ff, 3.6 V, 125 C, wcs | 1.1871 V, 0.06 V | 0.17 mV, 15 and 12 | 117.9, 126.7 mV | 6.1, 22.1% | 73.7 deg, 3144 | 90.4 deg | 66.4 dB | 8.1 us | 1.7 us, 3.6 mV | 1.59, 1.47, 1.38, 1.38 V |

The trim runs at 27 C whatever the corner's temperature. Every row meets its limit at every crossing but two. The Brokaw loop's DC return ratio at ss, 3.0 V and 125 C is 65 against the own row's 1000: at 125 C Q1 and Q2 run with VCB near 0.05 V, since the cascode gates' two VBEs fall with temperature while VBG stays near 1.03 V, so the NPNs' output resistance and with it the loop gain fall, most at the slow corner. VREF's power-up peak misses its 1.32 V at every crossing, as at the sign-off corners. Both stand in `signoff/pending`.

## Mismatch

The worst of the 30 fixed-seed samples at typ was 25.2 ppm/C after trim (sample 18, spread 4.83 mV) in the clean-clone CI run at 1b393ab, against a design aim of 40; the second revision had 58.0. A run by hand before the current tolerance was tightened let 13 of 30 samples finish, and its worst, sample 28 at 20.8 ppm/C, was rerun with mismatch on one device group at a time. Each device kept the draw it has in the whole sample: a quiet device takes `mm_ok=0`, and an unconnected copy takes its draw, since ngspice draws nothing for a zero sigma and every later device's draw would shift. "Exact trim" interpolates between the trimmed code and its neighbour to exactly 1.200 V at 27 C, which takes out the R2 step's residue.

| Group with mismatch | TC at its code | spread | R2 code | VREF 27 to -40 C | VREF 27 to 125 C | TC at exact trim |
|---|---|---|---|---|---|---|
| all (the sample) | 20.76 ppm/C | 3.94 mV | 21 | -0.28 mV | -3.93 mV | 13.93 ppm/C |
| NPNs | 14.39 | 2.45 | 20 | -2.46 | -0.37 | 8.70 |
| LV mirror | 11.41 | 2.22 | 14 | -1.74 | -2.21 | 17.06 |
| HV cascodes | 11.11 | 2.15 | 14 | -1.76 | -2.14 | 12.47 |
| resistors | 10.96 | 2.13 | 14 | -1.68 | -2.13 | 11.88 |
| bias leg, switches, other blocks | 10.30 to 10.40 | 2.0 | 14 | -1.78 | -1.97 to -1.99 | not run |
| none | 10.30 | 1.98 | 14 | -1.78 | -1.98 | 11.71 |

Most of the excess is the R2 step's residue: the sample trims to 3.3 mV below 1.200 V, nearly half a step, and that residue is PTAT, 20.8 against 13.9 ppm/C at an exact trim. The NPNs' area draws move the untrimmed VREF by 54 mV and so decide where the sample falls between codes. The largest term that no trim removes is the LV mirror's: MP1 and MP3 drew 0.93 mV of threshold difference, which adds a nearly constant ΔVth/n to the delta-VBE instead of a PTAT term, so the 27 C trim leaves a slope. A mirror of four times the area (4/20 um) cut that sample to 10.7 ppm/C at an exact trim and typ to 10.1, but raised ff_hot by about 1 ppm/C through the larger gate current on the diode node and needs a redraw. With the worst sample well inside the aim it was not kept.
