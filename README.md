# FULCRA

FULCRA is a trimmed, amplifier-free Brokaw bandgap on IHP SG13G2. It gives a sensor-interface ASIC a 1.200 V reference (VREF) and a sourced bias current (IOUT) of 2 uA or 10 uA, selected by RNG, from a 3.0 to 3.6 V supply at -40 to 125 C. Trim and range bits are pins (1.2 V logic), and there is no logic inside.

```
 VDD ──┬──────────────┬──────────────────────┬────────────────┐
   startup       brokaw_cell             v_to_i ── IDRAIN ─► output_mirror ──► IOUT
   (kicks ─► VBG, (Q1, Q2, mirror, MP10   (op-amp, MN,        (1:1 / 1:5,
    KICKB, KICKN,  ─► VREF, bias leg       R4 trim)            RNG level shift)
    ◄ SENSE,       from Q1 ─► VBP, VCP,
    HOLD's default vs leg ─► KICKB,
    pull)          hold detector ─► HOLD,
        ▲          HOLD holds Y at VDD,
        │          clamps on c1, c2 while
        │          VBG is low ─► SENSE low)
        └── HOLD ───┘  │  ▲
                       ▼  │ E1, E2, VBG, VSNS
               brokaw_resistors (R1, trimmed R2 with HV switches, RA/RB)
```

The Brokaw loop has no op-amp. Q1 (one npn13G2 unit) and Q2 (eight units) carry equal collector currents through a cascoded PMOS mirror, and Q2's collector node (Y) drives only the PMOS driver MP10, whose drain is VREF. The bases sit on the RA/RB tap (VBG), with VREF = VBG (1 + RA/RB) and a gain of 1.150 taken from the kit's VBE over temperature (`make tables`). The V-to-I converter forces VREF across R4, and the output mirror copies that current 1:1 or 1:5 into IOUT.

The loop is compensated indirectly: 2 pF from VREF into c2, the source of Q2's collector cascode, with no capacitor on Y, so MP10's gate follows VDD. The cascode gates (KICKB) sit a VGS above vs, which a delta-VBE leg of its own holds near VBG + 0.3 V at every temperature: QVA (one unit) carries four times the current of QVB (eight units) through a 4:1 PMOS mirror, RV sets the current and RG adds a PTAT drop to QVA's VBE, with 360 of RV's 900 kohm in rppd so that RG/RV falls with temperature and vs stays flat. Q1 and Q2 therefore keep their collector-base voltage between 0.2 and 0.6 V from -40 to 125 C, off the knee where the third revision ran them when hot. The leg takes no current from Q1, so c2 stays still while VREF moves and KICKB is at its level before the core runs. The bias leg that makes VBP and VCP for the other blocks is a copy of Q1's current (XML1), so Y closes no second loop. The start-up senses Q1's current through a copy from the mirror's diode side (SENSE) and, until Q1 runs, kicks VBG to about a VBE through a clamped follower and lifts the cascode gates (KICKB) and the bias leg's diode node (KICKN). A small NMOS (XMND) pulls the mirror's diode side only when VREF runs far above its value, which removes a second DC state with VREF at the rail. While the supply rises, HOLD, a small PMOS from VDD to Y, keeps MP10 off, so VREF cannot follow VDD before the core takes hold. Its detector lets go once VDD clears KICKB by an LV PMOS VSG with a copy of the vs leg's current to spare, with hysteresis, and a capacitor and a small sink in the start-up keep HOLD on while every current in the detector is zero. While Q1 and Q2 are off (at power-up, under HOLD and until VBG clears an HV NMOS threshold where they take over) five small PMOS clamps draw a few microamps from their collectors through the cascodes, so c1 and c2 stay near vs instead of floating up towards KICKB, and every NPN keeps its collector-emitter voltage under the npn13G2's 1.4 V BVCEO. The same detector holds the start-up's sense low meanwhile, so the kick still waits for Q1's own current, and once the clamps let go it latches them off until HOLD comes back, which a supply dip to 1 V or less does not bring about (`signoff/pending`, dip_recovery). The vs leg's QVB sits under a long cascode (MNVC), which keeps its VCE near 1.1 V. R2's five trim switches are thick-oxide NMOS, which keeps their gate current and leakage off the string when hot. `doc/notes.md` tells how each of these came about.

## Results

Run: `.ci/run` from a clean clone with an empty HOME on 2026-12-27 at commit ac06be6, whose `make test` ran `signoff run` on every configuration in `signoff/`. It ended SIGNOFF PASS for `brokaw_cell`, `brokaw_resistors` and `fulcra`. `brokaw_cell` and `brokaw_resistors` are drawn and every row simulates their extracted netlists (capacitance only, the NPNs with self-heating off as in the schematic). `startup`, `v_to_i` and `output_mirror` are schematic, with estimated wire loads on the nets between blocks, so the sign-off reports each row as "on the schematic". Mismatch rows use 30 fixed-seed samples at typ (10 at each corner for the ratio).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical, VREF at mid-codes | 1.176 to 1.224 V | 1.1852 V | typ | met |
| function_corners, VREF after trim | at most 5 mV | 2.59 mV | ff_hot, 27 C | met |
| vref_tc, box TC after trim | at most 60 ppm/C | 11.08 ppm/C | typ | met |
| vref_spread, with mismatch | at most 18 mV | 3.71 mV | typ sample 18 | met |
| vref_tc_mismatch (stretch) | at most 60 ppm/C | 22.5 ppm/C | typ sample 19 | met |
| psrr at 10 kHz | at least 40 dB | 55.2 dB | ss_cold | met |
| psrr_stretch | at least 55 dB | 55.2 dB | ss_cold | met |
| iout_low after trim | at most 3% | 0.99% | ss_cold, 27 C | met |
| iout_high after trim | at most 3% | 0.99% | ss_cold, 27 C | met |
| iout_ratio, with mismatch | at most 2% | 0.42% | ss_cold sample 8 | met |
| startup, settled to 1% | at most 500 us | 30.3 us | ss_cold, -40 C | met |
| brokaw_stability | at least 45 deg | 90.2 deg | ff_hot | met |
| vtoi_stability | at least 45 deg | 88.1 deg | ff_hot | met |
| iq | at most 20 uA | 14.0 uA | typ | met |
| model_agreement, Verilog-A model against the transistors | at most 2 mV | 0.13 mV | ff_hot | met |

vref_tc at each corner: 11.08 ppm/C at typ, 10.08 at ss_cold and 9.70 at ff_hot. PSRR at 10 kHz: 59.5 dB at typ, 55.2 at ss_cold and 64.8 at ff_hot.

The project's own rows, in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| startup_peak, VREF's largest value on the 10 us ramp | at most 1.32 V | 1.223 V, 39 mV over its final value | ff_hot, -40 C | met |
| npn_vce_startup, any NPN's largest VCE on the 10 us ramp | at most 1.4 V | 1.344 V, Q1 | ss_cold, 125 C | met |
| npn_vce_line, any NPN's largest VCE over the 1 us steps 3.0 to 3.6 V and back | at most 1.4 V | 1.334 V, QVB | ss_cold, -40 C | met |
| npn_vce_slow, any NPN's largest VCE on the 2 ms ramp | at most 1.4 V | 1.270 V | ss_cold, 125 C | met |
| hold_release, supply at which HOLD lets go on a 1 ms sweep | at most 2.9 V | 2.844 V | ss_cold, -40 C | met |
| hold_hysteresis, release less take-over | at least 0.1 V | 0.297 V | ff_hot, -40 C | met |
| hold_early, HOLD's gate while the supply rises from 1.2 to 2.0 V | at most 0.5 V | 0.180 V | ff_hot, -40 C | met |
| npn_vcb_low and npn_vcb_high, Q1's and Q2's VCB | 0.2 to 0.6 V | 0.234 to 0.383 V | ff_hot, -40 C and ss_cold, 125 C | met |
| brokaw_dc_return, the opened loop's signed return ratio at 0.01 Hz | at least 1000 | 2492 | ff_hot | met |
| line_recovery, VREF within 1 mV after a 1 us step 3.0 to 3.6 V and back | at most 50 us | 7.1 us | ss_cold | met |
| r2_reach_above, VREF at R2 code 0 | at least 105.5 mV above 1.200 V | 107.6 mV | ff_hot | met |
| r2_reach_below, VREF at R2 code 31 | at least 123.1 mV below 1.200 V | 125.7 mV | ss_cold | met |
| r4_reach_above, IOUT at R4 code 15 | at least 4.4% above 2 uA | 6.19% | ss_cold | met |
| r4_reach_below, IOUT at R4 code 0 | at least 4.4% below 2 uA | 5.08% | ff_hot | met |
| startup_slow, VREF after a 2 ms ramp | 1.1 to 1.3 V, kick released | 1.1735 V | ff_hot, 125 C | met |
| startup_held, VREF from a zero state at full supply | 1.1 to 1.3 V, kick released | 1.1735 V | ff_hot, 125 C | met |
| startup_deadleg, VREF from a dead bias leg at full supply | 1.1 to 1.3 V, kick released | 1.1735 V | ff_hot, 125 C | met |
| startup_deadleg_start_kick and _start_vcp, that run starts with the kick on and VCP at VDD | kick at least 2.5 V, VCP within 0.05 V of VDD | 3.0 V, 3.1 mV | ss_cold and ff_hot, 125 C | met |
| opmap_released and opmap_good, equilibria with the kick released | exactly one in each sweep direction | 1 | every corner, both temperature ends, 3.0 and 3.6 V | met |

HOLD's release and take-over levels on the 1 ms sweep:

| Corner | Release, -40 C | Take-over, -40 C | Release, 125 C | Take-over, 125 C |
|---|---|---|---|---|
| typ | 2.695 V | 2.331 V | 2.488 V | 1.590 V |
| ss_cold | 2.844 V | 2.400 V | 2.664 V | 2.010 V |
| ff_hot | 2.539 V | 2.242 V | 2.194 V | 1.331 V |

Q1's and Q2's VCB at -40 and 125 C: 0.26 and 0.35 V at typ, 0.27 and 0.38 V at ss_cold, 0.23 and 0.30 V at ff_hot. The DC return limit of 1000 keeps the collector currents' error from finite loop gain under about 0.2 mV of VREF. The reach limits follow the trim rule: four sigma of the untrimmed spread and its mean shift plus one step for R2, half of the 4.6% IOUT mismatch span plus one step for R4. In the same run the Brokaw loop crosses 0 dB once at every corner, at 145 to 221 kHz, with 68 to 116 dB of loop gain at DC, and c2 moves 0.14 V per volt of VREF at the crossing. KICKB follows VDD by 12 to 27 mV/V at 10 kHz, against an aim of 1 mV/V, and a 1 us supply step moves VREF by 59 to 146 mV for a few microseconds, against an aim of 30 mV. Over the start-up bench's 10 us ramp the largest NPN VCE is 1.20 to 1.34 V at the three corners and both temperature ends, over the 1 us line steps 1.08 to 1.33 V and on the 2 ms ramp 1.06 to 1.27 V. The start-up draws 0.23 uA asleep and the hold detector 0.19 uA at typ. The AC benches take their operating point from a power-up with 49 nets held at its end through 1e15 H, and fail any run whose operating point needed ngspice's transient fallback.

The drawn blocks pass DRC (the kit's KLayout deck) and LVS in their own configurations: `signoff/brokaw_cell.toml` (area 14615 um2 with the hold detector, the collector clamps and eight QVB units, wiring capacitance of Y to nets other than VDD 10.3 fF against the 150 fF budget, wiring only) and `signoff/brokaw_resistors.toml` (area 9901 um2, divider gain and R2 step rows met at every corner). All five planted faults are caught: a Q1 collector dummy drawn on VSS fails LVS; a misnamed start-up inverter net fails the held-zero start; the bias leg's gate put back on Y fails the DC return row; the hold's default pull left out fails the early-hold row at -40 C; R2 trim bits 0 and 1 swapped at the top level fail the model row, which no transistor row sees.

The crossing table in `doc/notes.md` gives every bench of `make crossings` at the six crossings on the extracted core, run by hand at ac06be6: every row is met there too, with VCB of 0.225 V or more, a DC return ratio of 2508 or more, the largest NPN VCE at 1.34 V or less on every ramp and line step, and VREF's peak 53 mV over its final value on the 1 us ramp at ff, 3.6 V, 125 C with slow passives, the largest overshoot. With mismatch the hold's release at ss_cold, -40 C spreads by 54 mV rms about 2.85 V, and one of 30 schematic samples let go only at 3.03 V, above the 3.0 V supply (`signoff/pending`, hold_release_mismatch). Every open item is in `signoff/pending`.

The datasheet (`doc/datasheet.md`) was made from the ac06be6 run by `make datasheet RUN=...` at commit aa8be94, after the run, with its own curve benches on the same extracted core; aa8be94 changes only documents and the pending list, which CI does not run. On the model, `make yield` (`doc/yield.md`) is still that of the third revision's run at 1b393ab and was not rerun.

| Brokaw cell | Resistor array |
|---|---|
| ![brokaw_cell layout](doc/brokaw_cell_layout.png) | ![brokaw_resistors layout](doc/brokaw_resistors_layout.png) |

## Use

```
make sim CORNER=typ     # the whole IP powered up at one corner (typ, ss_cold, ff_hot)
make test               # pytest, then signoff run on every configuration, then the pending list
```

Both make their own Python venv (numpy, scipy, matplotlib, pytest, gdstk) in `.venv` on first use. `make layout` draws both blocks into `build/gds` and writes the Brokaw cell's extracted netlist with the NPNs' self-heating off into `build/extracted`, `make tables` writes the gm/ID, current-density and npn13G2 VBE tables to `build/tables`, `make trim CORNER=typ` prints both trim codes with the trimmed VREF and IOUT, and `make crossings` runs each block's benches, the line step and power-up ramps of 1 us, 1 ms and 3 ms at six crossing corners outside CI.

```
make model CORNER=typ                      # fit, compile and check the Verilog-A model at one corner
make yield RUN=build/signoff/fulcra        # 10,000-draw trim yield on the model, into doc/yield.md
make datasheet RUN=build/signoff/fulcra    # doc/datasheet.md and its plots, from a whole sign-off run
```

`make model` runs the model bench: block benches at the corner (an npn13G2 unit at two currents over temperature, one LV PMOS unit's gate current, `brokaw_resistors` at seven R2 codes and `v_to_i` at every R4 code), the fit, OpenVAF, and the comparison with the transistors. The model card lands in `build/model/CORNER/spec/model/CORNER/fulcra_model.lib`; instance the model as `N1 vdd vss vref iout rng r2_trim0 ... r4_trim3 fulcra_model` after loading `openvaf/fulcra.osdi` from the same folder with ngspice's `osdi` command. `make yield` and `make datasheet` read a finished `signoff run signoff/fulcra.toml` (RUN), and the datasheet also runs its own curve benches (`bench/datasheet.toml`, about 10 CPU-minutes) and names the run and commit that it comes from.

The project needs `signoff`, the machine's sign-off command, together with ngspice, OpenVAF, KLayout, Magic and netgen and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` checks for the tools and runs `make test`. On this machine (8 cores) the whole of `.ci/run` from a clean clone with an empty HOME took 46 minutes 52 seconds of wall time and 271 CPU-minutes (16113 s user and 157 s system) at commit ac06be6, the run of the tables above. That is over CI's 150 CPU-minutes and the 100 we aim at, and a machine with 2 cores would need about 140 minutes, over CI's 120 (`signoff/pending`, ci_time). The same configuration took 116 CPU-minutes at c43a31b on an earlier day; on the day of the ac06be6 run the circuit before the collector clamps took 102 s for the TC bench at typ and 107 s for one operating-point map, against 122 s and 117 s with the clamps, so most of the rise is this machine's speed from one day to the next. The TC bench's R2 sweep, 33 runs of 164 s in that run, is the largest part.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and `fulcra.sp` with `fulcra_core` and the product top `fulcra` |
| `layout/` | one gdstk script per drawn block, the module with the layer table and the PCell call, and the script that draws the layout pictures |
| `bench/` | ngspice decks, the fixture every bench shares, the command benches and post scripts, and the crossing configuration |
| `model/` | the Verilog-A model, `fulcra.va` |
| `fulcra/` | measurement code: ngspice runs, trim search, box TC, settling and line recovery, loop margin, operating-point map, node capacitance, the extracted cell's self-heating setting, tables, the model's fit and equations, the trim yield, the datasheet |
| `tests/` | pytest, with our own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet and its plots, trim yield, design review table, design notes and layout pictures |

## Benches

Every bench powers FULCRA through 10 ohm, drives the pins from `vdd_logic` through 1 kohm with 10 ns edges, loads VREF with 2 pF of cap_cmim and a comparator gate, and sinks IOUT into a diode-connected HV NMOS.

| Bench | What it does |
|---|---|
| `function` | power-up at mid-codes, VREF, IOUT, the headroom margins and Q1's and Q2's VCB (at -40 and 125 C for the VCB rows) |
| `trim` | R2 sweep, then R4 and RNG sweep, at 27 C, in one transient each; the codes, the trimmed figures and each range's reach |
| `tc` | trim, then a power-up at 27 C with the supply stepped 3.3, 3.0 and 3.6 V and, at each level, DC sweeps from the held state up to 125 C and down to -40 C; fails if the trimmed VREF is more than 5 mV off or any point leaves the good state |
| `ratio` | IOUT in both ranges at 12 temperatures, from a power-up at 27 C and DC sweeps from the held state in each range |
| `psrr`, `loop`, `vtoi_loop` | AC at the powered state: a power-up from zero, then the operating point with 49 nets held at their last level through 1e15 H (`bench/powered_state.sp`); the figures print only from a settled good state, and a run whose operating point needed ngspice's transient fallback fails; the loops are broken with Tian's probe at their pair in `fulcra_core`, the margin is taken at every 0 dB crossing, the loop bench prints the signed DC return ratio and c2's movement per volt of VREF, and the PSRR bench KICKB's movement per volt of VDD |
| `startup` | `uic` power-up with a 10 us ramp, settling against the run's own settled end state, and VREF's peak |
| `startup_hold` | power-up from a 2 ms ramp, and from all-zero nodes with the supply at full |
| `startup_deadleg` | start from an operating point with the bias leg dead, VCP at VDD and the kick on |
| `hold_sweep` | VDD swept from 0 to 3.6 V and back over 1 ms at both temperature ends; HOLD's release and take-over levels, its gate while VDD is under 2 V, and VREF's peak |
| `line` | VDD stepped 3.0 to 3.6 V and back with 1 us edges; recovery to 1 mV and the excursion |
| `opmap` | the Brokaw loop open at its pair, VREF on a replica of the divider, from all-zero nodes, the loop input swept up and down; counts the equilibria with the kick released |
| `iq` | supply current less IOUT from a transient, the start-up's own current asleep and the hold detector's, from its own supply pin |
| `model` | block benches, the model's fit, OpenVAF, the model in ngspice and the transistors at the trimmed R2 code over -40 to 125 C; the largest VREF difference |
