# FULCRA

FULCRA is a trimmed, amplifier-free Brokaw bandgap on IHP SG13G2. It gives a sensor-interface ASIC a 1.200 V reference (VREF) and a sourced bias current (IOUT) of 2 uA or 10 uA, selected by RNG, from a 3.0 to 3.6 V supply at -40 to 125 C. Trim and range bits are pins (1.2 V logic), and there is no logic inside.

```
 VDD ──┬──────────────┬─────────────────────┬────────────────┐
   startup       brokaw_cell            v_to_i ── IDRAIN ─► output_mirror ──► IOUT
   (kick ─► VBG,  (Q1, Q2, mirror, MP10  (op-amp, MN,        (1:1 / 1:5,
    KICKB,         ─► VREF, bias leg      R4 trim)            RNG level shift)
    ◄ SENSE)       ─► VBP, VCP)
                    │  ▲
                    ▼  │ E1, E2, VBG, VSNS
               brokaw_resistors (R1, trimmed R2, RA/RB)
```

The Brokaw loop has no op-amp. Q1 (one npn13G2 unit) and Q2 (eight units) carry equal collector currents through a cascoded PMOS mirror, and Q2's collector node (Y) drives the PMOS driver MP10, whose drain is VREF. The bases sit on the RA/RB tap (VBG), with VREF = VBG (1 + RA/RB) and a gain of 1.150 taken from the kit's VBE over temperature (`make tables`). The V-to-I converter forces VREF across R4, and the output mirror copies that current 1:1 or 1:5 into IOUT.

The loop is compensated indirectly: 2 pF from VREF into c2, the source of Q2's collector cascode, with no capacitor on Y. MP10's gate then follows VDD, which gives 64 dB or more of supply rejection at 10 kHz. For that to work the cascode gates (KICKB) must not follow VREF, so they sit on MN5 over two diode-connected npn13G2 units, fed with a copy of Q1's current. The start-up senses Q1's current through a copy from the mirror's diode side (SENSE), kicks VBG to about a VBE through a clamped follower and lifts the cascode gates through KICKB. A small NMOS (XMND) pulls the mirror's diode side only when VREF runs far above its value, which removes a second DC state with VREF at the rail and both NPNs saturated. `doc/notes.md` tells how each of these came about.

## Results

Run: `.ci/run` from a clean clone with an empty HOME on 2026-12-25 at commit 20ab929, whose `make test` ran `signoff run` on every configuration in `signoff/` and ended SIGNOFF PASS for all three. Earlier runs at commits ac713c3 and 3c5f298, with the same circuits, gave the same figures. `brokaw_cell` and `brokaw_resistors` are drawn and every row simulates their extracted netlists (capacitance only). `startup`, `v_to_i` and `output_mirror` are schematic, with estimated wire loads on the nets between blocks. The sign-off reports each row as "on the schematic" because three blocks are not drawn. Mismatch rows use 30 fixed-seed samples at typ (10 at each corner for the ratio).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical, VREF at mid-codes | 1.176 to 1.224 V | 1.1848 V | typ | met |
| function_corners, VREF after trim | at most 5 mV | 3.06 mV | ff_hot, 27 C | met |
| vref_tc, box TC after trim | at most 60 ppm/C | 21.9 ppm/C | ff_hot | met |
| vref_spread, with mismatch | at most 18 mV | 8.14 mV | typ sample 1 | met |
| vref_tc_mismatch (stretch) | at most 60 ppm/C | 58.0 ppm/C | typ sample 7 | met |
| psrr at 10 kHz | at least 40 dB | 64.3 dB | ss_cold | met |
| psrr_stretch | at least 55 dB | 64.3 dB | ss_cold | met |
| iout_low after trim | at most 3% | 0.88% | ff_hot, 27 C | met |
| iout_high after trim | at most 3% | 0.88% | ff_hot, 27 C | met |
| iout_ratio, with mismatch | at most 2% | 0.45% | ss_cold sample 5 | met |
| startup, settled to 1% | at most 500 us | 11.1 us | ss_cold, -40 C | met |
| brokaw_stability | at least 45 deg | 56.4 deg | ff_hot | met |
| vtoi_stability | at least 45 deg | 80.2 deg | ff_hot | met |
| iq | at most 20 uA | 13.1 uA | typ | met |
| model_agreement, Verilog-A model against the transistors | at most 2 mV | 0.36 mV | ff_hot, 125 C | met |

The project's own rows, in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| r2_reach_above, VREF at R2 code 0 | at least 105.5 mV above 1.200 V | 107.6 mV | ff_hot | met |
| r2_reach_below, VREF at R2 code 31 | at least 123.1 mV below 1.200 V | 127.3 mV | ss_cold | met |
| r4_reach_above, IOUT at R4 code 15 | at least 4.4% above 2 uA | 7.1% | ss_cold | met |
| r4_reach_below, IOUT at R4 code 0 | at least 4.4% below 2 uA | 4.43% | ff_hot | met |
| startup_slow, VREF after a 2 ms ramp | 1.1 to 1.3 V, kick released | 1.1734 V | ff_hot, 125 C | met |
| startup_held, VREF from a zero state at full supply | 1.1 to 1.3 V, kick released | 1.1734 V | ff_hot, 125 C | met |
| opmap_released and opmap_good, equilibria with the kick released | exactly one in each sweep direction | 1 | every corner, both temperature ends, 3.0 and 3.6 V | met |

The reach limits follow the trim rule: four sigma of the untrimmed spread (the first cut's 30-sample run, 26.6 mV sigma and a mean 8.8 mV above nominal) and one step for R2, half of the 4.6% IOUT mismatch span and one step for R4. In the same run the Brokaw loop crosses 0 dB once at every corner, at 147 to 173 kHz, with 49 to 89 dB of loop gain at DC. PSRR is at least 17.3 dB at any frequency from 10 Hz to 10 MHz. VREF peaks at 1.73 V during the 10 us ramp, and the start-up draws 0.46 uA asleep.

The drawn blocks pass DRC (the kit's KLayout deck) and LVS in their own configurations, `signoff/brokaw_cell.toml` (area 11984 um2, wiring capacitance of Y to nets other than VDD 10.6 fF against the 150 fF budget; the row reads the extracted wiring only, so the device capacitance at Y is not in it) and `signoff/brokaw_resistors.toml` (area 9765 um2, divider gain and R2 step rows met at every corner). The planted faults are caught: a Q1 collector dummy drawn on VSS fails LVS, a misnamed start-up inverter net fails the held-zero start-up row, and R2 trim bits 0 and 1 swapped at the top level fail the model row (10.7 mV at ff_hot), which no transistor row sees because the trim search only finds the same values in another order. What is not met or not built is listed in `signoff/pending`, with its reason.

The model row compares `model/fulcra.va`, fitted at each corner from block benches, with the transistors at the trimmed R2 code over -40 to 125 C: 0.19, 0.22 and 0.36 mV at typ, ss_cold and ff_hot. On the model, `make yield` trimmed 9995 of 10,000 mismatch-like draws within 5 mV of 1.200 V, with a median TC of 12.4 ppm/C and 99.99% of draws at or below 60 ppm/C, failures included (`doc/yield.md`, from the same run). The datasheet, `doc/datasheet.md`, comes from the same run and its own curve benches.

| Brokaw cell | Resistor array |
|---|---|
| ![brokaw_cell layout](doc/brokaw_cell_layout.png) | ![brokaw_resistors layout](doc/brokaw_resistors_layout.png) |

## Use

```
make sim CORNER=typ     # the whole IP powered up at one corner (typ, ss_cold, ff_hot)
make test               # pytest, then signoff run on every configuration, then the pending list
```

Both make their own Python venv (numpy, scipy, matplotlib, pytest, gdstk) in `.venv` on first use. `make layout` draws both blocks into `build/gds`, `make tables` writes the gm/ID, current-density and npn13G2 VBE tables to `build/tables`, `make trim CORNER=typ` prints both trim codes with the trimmed VREF and IOUT, and `make crossings` runs each block's shortest bench at six crossing corners outside CI.

```
make model CORNER=typ                      # fit, compile and check the Verilog-A model at one corner
make yield RUN=build/signoff/fulcra        # 10,000-draw trim yield on the model, into doc/yield.md
make datasheet RUN=build/signoff/fulcra    # doc/datasheet.md and its plots, from a whole sign-off run
```

`make model` runs the model bench: block benches at the corner (an npn13G2 unit at two currents over temperature, one LV PMOS unit's gate current, `brokaw_resistors` at seven R2 codes and `v_to_i` at every R4 code), the fit, OpenVAF, and the comparison with the transistors. The model card lands in `build/model/CORNER/spec/model/CORNER/fulcra_model.lib`; instance the model as `N1 vdd vss vref iout rng r2_trim0 ... r4_trim3 fulcra_model` after loading `openvaf/fulcra.osdi` from the same folder with ngspice's `osdi` command. `make yield` and `make datasheet` read a finished `signoff run signoff/fulcra.toml` (RUN), and the datasheet also runs its own curve benches (`bench/datasheet.toml`, about 10 CPU-minutes) and names the run and commit that it comes from.

The project needs `signoff`, the machine's sign-off command, together with ngspice, OpenVAF, KLayout, Magic and netgen and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` checks for the tools and runs `make test`. On this machine (8 cores) the whole of `.ci/run` from a clean clone took 18 minutes 44 seconds of wall time and 121 CPU-minutes (run at commit 20ab929, the run of the table above; the commits after it change only the README, the datasheet and the yield record). An earlier clean-clone run at 3c5f298 took 95 CPU-minutes; the cause of the difference was not looked into. A machine with 2 cores would need about 61 minutes.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and `fulcra.sp` with `fulcra_core` and the product top `fulcra` |
| `layout/` | one gdstk script per drawn block, and the script that draws the layout pictures |
| `bench/` | ngspice decks, the fixture every bench shares, the command benches and post scripts, and the crossing configuration |
| `model/` | the Verilog-A model, `fulcra.va` |
| `fulcra/` | measurement code: ngspice runs, trim search, box TC, settling, loop margin, operating-point map, node capacitance, tables, the model's fit and equations, the trim yield, the datasheet |
| `tests/` | pytest, with our own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet and its plots, trim yield, design review table, design notes and layout pictures |

## Benches

Every bench powers FULCRA through 10 ohm, drives the pins from `vdd_logic` through 1 kohm with 10 ns edges, loads VREF with 2 pF of cap_cmim and a comparator gate, and sinks IOUT into a diode-connected HV NMOS.

| Bench | What it does |
|---|---|
| `function` | power-up at mid-codes, VREF, IOUT and the headroom margins |
| `trim` | R2 sweep, then R4 and RNG sweep, at 27 C, in one transient each; the codes, the trimmed figures and each range's reach |
| `tc` | trim, then a power-up at 13 temperatures with the supply stepped 3.3, 3.0 and 3.6 V; fails if the trimmed VREF is more than 5 mV off |
| `ratio` | IOUT in both ranges at 12 temperatures |
| `psrr`, `loop`, `vtoi_loop` | AC around the good state from node sets; the loops are broken with Tian's probe at their pair in `fulcra_core`, and the margin is taken at every 0 dB crossing |
| `startup` | `uic` power-up with a 10 us ramp, settling against the run's own settled end state, and VREF's peak |
| `startup_hold` | power-up from a 2 ms ramp, and from all-zero nodes with the supply at full |
| `opmap` | the Brokaw loop open at its pair, VREF on a replica of the divider, the loop input swept up and down; counts the equilibria with the kick released |
| `iq` | supply current less IOUT from a transient, and the start-up's own current asleep |
| `model` | block benches, the model's fit, OpenVAF, the model in ngspice and the transistors at the trimmed R2 code over -40 to 125 C; the largest VREF difference |
