# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix we kept. Figures are from the schematic unless an entry says otherwise.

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
| kept | Miller 0.45 pF, 39 kohm zero | 57.3 deg | 36.8 dB |

Indirect compensation (a cap from VREF into the C2 cascode node) hung the operating point and was not finished. The supply reaches VREF through MP10's VSG above the loop's dominant pole, so PSRR follows UGF over 10 kHz, and the Miller cap trades it against phase margin. The psrr row stays pending with 36.8 dB until indirect compensation is built.

**R4 range at the resistor corners.** The R4 search picks code 0 at ff_hot (IOUT 0.6% low) and code 14 at ss_cold, so the 16 codes only just span the rppd corners. The rows pass, but a mismatch sample at ff_hot can fall off the end of the range. Not fixed yet.

**Start-up sleep current.** The start-up's reference leg and sense draw about 0.75 uA in the powered state, against 0.3 uA in the current budget. The iq row passes (13.8 uA at typ) and the excess is not fixed yet.

## Simulation

**Newton lands on the wrong state.** A plain operating point lands on one of the unstable states between off and on (VREF near 0.47 V) or on a latch with VREF high, and gmin and source stepping do not help reliably. A `.dc temp` sweep jumps between states too. Every figure that needs the powered state now comes from a transient that powers FULCRA up from zero.

**Trim search by operating points.** Thirty-two `alterparam` and `op` pairs took over 10 minutes, and one failed point left NaN in every point after it. The search is now one transient that steps the pins through every code, one 20 us slot each, and reads the last 2 us of each slot (VREF settles in under 10 us after a step). A second window 6 us earlier must agree within 0.2 mV, so a slot that has not settled fails the run.

**Coincident breakpoints in the sweep.** The R4 sweep stopped at 200 us with "timestep too small". Zero-amplitude pulse sources of the other trim put breakpoints a rounding error away from the active ones. Each pin's edges now lag by their own 50 ns.

**Power-up failures with mismatch.** Five of 30 mismatch samples stopped near 2.5 us into the supply ramp with "timestep too small" at Q1. A charge tolerance of 1e-16 (default 1e-14) passed all 60 power-ups of the same 30 samples at 27 C and -40 C and is now in the sign-off options.

**Temperature in a control loop.** `option temp=` followed by `reset` is ignored, because the reset restores the header's `.temp`. The TC bench sets the temperature and runs its transient without a reset.

**Start-up reference.** The start-up bench needs VREF of the good state at the same corner as its reference. The transient operating point (`optran`) gave 1.017 V at typ and -40 C, with the start-up half on (its kick at 0.18 V), a plain `op` failed at four of six corner and temperature pairs, and node sets broke the `uic` transient because ngspice applies them there too. The reference is now a second power-up in which the bench pushes 2 uA into VBG and KICKB for 20 us, so it reaches the good state whether or not the start-up circuit works. The sweeps of the trim and TC benches also reject a sample whose kick is above 10 mV, which the half-on state is.

**Supply steps in the cold.** A power-up with a supply edge of 1 ns or 100 ns at typ and -40 C did not finish 300 us of simulation in 300 s. A 1 us edge and the 10 us ramp both start cleanly. The specification's ramp is 10 us, and faster edges were not followed further.
