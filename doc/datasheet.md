# FULCRA datasheet

FULCRA is a trimmed, amplifier-free Brokaw bandgap on IHP SG13G2. It gives a 1.200 V reference (VREF) and a sourced bias current (IOUT) of 2 uA or 10 uA, selected by RNG, from a 3.0 to 3.6 V supply at -40 to 125 C. The trim and range pins take 1.2 V logic, and there is no logic inside.

This datasheet was written on 2026-12-27 at commit aa8be94 by `python3 -m fulcra.datasheet`. Its curves come from the benches of `bench/datasheet.toml`, run at that commit, and its electrical tables from a finished `signoff run signoff/fulcra.toml` with the verdict SIGNOFF PASS, whose inputs match this commit.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V supply |
| vss | ground | ground and substrate |
| vref | output | 1.200 V reference after trim |
| iout | output | sourced bias current, 2 uA with RNG low and 10 uA with RNG high, after trim |
| rng | input | IOUT range, 1.2 V logic |
| r2_trim0 to r2_trim4 | input | VREF trim code (R2), bit 0 first, 1.2 V logic |
| r4_trim0 to r4_trim3 | input | IOUT trim code (R4), bit 0 first, 1.2 V logic |

## Electrical characteristics

Every row is judged at the three corners: typ (tt, 3.3 V, 27 C), ss_cold (ss with worst-case passives, 3.0 V, -40 C) and ff_hot (ff with best-case passives, 3.6 V, 125 C), unless it names fewer. Typical is the typ corner's value. Where the typ corner has several temperatures or supplies the column gives their span, and for mismatch rows it gives the median of the typ samples. Worst is the sign-off's own figure, nearest its limit, at the corner named under Where.

### Specification

| Row | Parameter | Limit | Typical | Worst | Where | Unit | Status |
|---|---|---|---|---|---|---|---|
| `function_typical` | VREF of the whole circuit after power-up, trim codes at mid-scale (transistors) | at least 1.176 and at most 1.224 | 1.1852 | 1.1852 | typ | V | met on the schematic |
| `function_corners` | VREF after trim at 27 C, distance from 1.200 V (transistors) | at most 5 | 1.44 | 2.59 | ff_hot temp=27 | mV | met on the schematic |
| `vref_tc` | VREF box-method TC from -40 to 125 C after trim (extracted core) | at most 60 | 11.077 | 11.077 | typ | ppm/C | met on the schematic |
| `vref_spread` | VREF distance from its trimmed 27 C value over 3.0 to 3.6 V and -40 to 125 C, with mismatch, after trim (schematic) | at most 18 | 2.2035 (median) | 3.7117 | typ sample 18 | mV | met on the schematic |
| `vref_tc_mismatch` | VREF box-method TC after trim, with mismatch | at most 60 | 11.571 (median) | 22.525 | typ sample 19 | ppm/C | met on the schematic (stretch) |
| `psrr` | VREF supply rejection at 10 kHz (extracted core) | at least 40 | 59.502 | 55.167 | ss_cold | dB | met on the schematic |
| `psrr_stretch` | VREF supply rejection at 10 kHz | at least 55 | 59.502 | 55.167 | ss_cold | dB | met on the schematic (stretch) |
| `iout_low` | IOUT distance from 2 uA with RNG low, after trim at 27 C (transistors) | at most 3 | 0.0475 | 0.986 | ss_cold temp=27 | % | met on the schematic |
| `iout_high` | IOUT distance from 10 uA with RNG high, after trim at 27 C (transistors) | at most 3 | 0.0478 | 0.9864 | ss_cold temp=27 | % | met on the schematic |
| `iout_ratio` | High-to-low IOUT ratio, distance from 5.00 over -40 to 125 C, with mismatch (transistors) | at most 2 | 0.2344 (median) | 0.4225 | ss_cold sample 8 | % | met on the schematic |
| `startup` | VREF settled to 1% after a 10 us supply ramp from 0 V (transistors) | at most 500 | 12.913 to 21.863 | 30.3 | ss_cold temp=-40 | us | met on the schematic |
| `brokaw_stability` | Phase margin of the Brokaw loop with the VREF load (transistors) | at least 45 | 91.127 | 90.276 | ff_hot | deg | met on the schematic |
| `vtoi_stability` | Phase margin of the V-to-I loop (transistors) | at least 45 | 89.024 | 88.117 | ff_hot | deg | met on the schematic |
| `iq` | Supply current less IOUT, at 3.3 V and 27 C, taken from a transient | at most 20 | 14.007 | 14.007 | typ | uA | met on the schematic |
| `model_agreement` | Largest VREF difference over -40 to 125 C between the Verilog-A model and the transistors, at the trimmed code | at most 2 | 0.11 | 0.13 | ff_hot | mV | met on the schematic |

### Design rows

These rows are the project's own, and guard the trim reach, the start-up and the operating points.

| Row | Parameter | Limit | Typical | Worst | Where | Unit | Status |
|---|---|---|---|---|---|---|---|
| `r2_reach_above` | VREF at R2 code 0 above 1.200 V at 27 C: four sigma of the untrimmed spread less its mean shift, plus one step | at least 105.5 | 111.49 | 107.62 | ff_hot temp=27 | mV | met on the schematic |
| `r2_reach_below` | VREF at R2 code 31 below 1.200 V at 27 C: four sigma of the untrimmed spread plus its mean shift, plus one step | at least 123.1 | 132.64 | 125.69 | ss_cold temp=27 | mV | met on the schematic |
| `r4_reach_above` | IOUT at R4 code 15 above 2 uA at 27 C: half the 4.6% mismatch span plus one step | at least 4.4 | 16.897 | 6.194 | ss_cold temp=27 | % | met on the schematic |
| `r4_reach_below` | IOUT at R4 code 0 below 2 uA at 27 C: half the 4.6% mismatch span plus one step | at least 4.4 | 14.267 | 5.082 | ff_hot temp=27 | % | met on the schematic |
| `startup_slow` | VREF at the end of a 2 ms supply ramp from 0 V, mid-codes (transistors) | at least 1.1 and at most 1.3 | 1.1786 to 1.187 | 1.1735 | ff_hot temp=125 | V | met on the schematic |
| `startup_slow_kick` | start-up kick at the end of the 2 ms ramp, released | at most 0.01 | -7.3344e-11 to 1.6659e-07 | 3.9285e-07 | ff_hot temp=125 | V | met on the schematic |
| `startup_held` | VREF 300 us after a start from all-zero nodes with the supply at full (transistors) | at least 1.1 and at most 1.3 | 1.1786 to 1.187 | 1.1735 | ff_hot temp=125 | V | met on the schematic |
| `startup_held_kick` | start-up kick 300 us after the held-zero start, released | at most 0.01 | -1.982e-10 to 1.6659e-07 | 3.9283e-07 | ff_hot temp=125 | V | met on the schematic |
| `startup_deadleg` | VREF 300 us after a start from the dead bias leg at full supply, mid-codes (transistors) | at least 1.1 and at most 1.3 | 1.1786 | 1.1735 | ff_hot temp=125 | V | met on the schematic |
| `startup_deadleg_kick` | start-up kick 300 us after the dead-leg start, released | at most 0.01 | 1.6658e-07 | 3.9283e-07 | ff_hot temp=125 | V | met on the schematic |
| `startup_deadleg_start_kick` | start-up kick at the start of the dead-leg run, on, so the run starts from the dead leg | at least 2.5 | 3.3 | 3 | ss_cold temp=125 | V | met on the schematic |
| `startup_deadleg_start_vcp` | distance of VCP from VDD at the start of the dead-leg run, near zero, so the leg's cascodes start off | at most 0.05 | 0.002501 | 0.003086 | ff_hot temp=125 | V | met on the schematic |
| `startup_peak` | VREF's largest value during and after the 10 us supply ramp from 0 V (transistors) | at most 1.32 | 1.1786 to 1.187 | 1.2227 | ff_hot temp=-40 | V | met on the schematic |
| `npn_vcb_low` | smaller of Q1's and Q2's collector-base voltage after power-up, mid-codes (transistors) | at least 0.2 | 0.25776 to 0.35066 | 0.23355 | ff_hot temp=-40 | V | met on the schematic |
| `npn_vcb_high` | larger of Q1's and Q2's collector-base voltage after power-up, mid-codes (transistors) | at most 0.6 | 0.25932 to 0.35121 | 0.38288 | ss_cold temp=125 | V | met on the schematic |
| `npn_vce_startup` | largest collector-emitter voltage of any NPN (Q1, Q2, ring dummies, QVA, QVB, QC) during and after the 10 us supply ramp (transistors) | at most 1.4 | 1.2495 to 1.2814 | 1.3443 | ss_cold temp=125 | V | met on the schematic |
| `npn_vce_line` | largest collector-emitter voltage of any NPN (Q1, Q2, ring dummies, QVA, QVB, QC) over the 1 us supply steps from 3.0 to 3.6 V and back (transistors) | at most 1.4 | 1.1844 to 1.2672 | 1.3344 | ss_cold temp=-40 | V | met on the schematic |
| `npn_vce_slow` | largest collector-emitter voltage of any NPN during and after the 2 ms supply ramp from 0 V (transistors) | at most 1.4 | 1.1985 to 1.2025 | 1.2695 | ss_cold temp=125 | V | met on the schematic |
| `hold_release` | supply at which HOLD lets go on a 1 ms sweep from 0 to 3.6 V (transistors) | at most 2.9 | 2.488 to 2.6954 | 2.8439 | ss_cold temp=-40 | V | met on the schematic |
| `hold_hysteresis` | release level less the level at which HOLD takes over again on the sweep back down (transistors) | at least 0.1 | 0.36406 to 0.8976 | 0.29659 | ff_hot temp=-40 | V | met on the schematic |
| `hold_early` | highest level of HOLD's gate while the supply rises from 1.2 to 2.0 V, where HOLD must be on (transistors) | at most 0.5 | 0.012745 to 0.17437 | 0.18047 | ff_hot temp=-40 | V | met on the schematic |
| `brokaw_dc_return` | Brokaw loop's signed return ratio at 0.01 Hz, real part (transistors) | at least 1000 | 1.42e+05 | 2492 | ff_hot |  | met on the schematic |
| `line_recovery` | VREF back within 1 mV of its final value after a 1 us supply step from 3.0 to 3.6 V or back, the longer of the two (transistors) | at most 50 | 5.712 | 7.09 | ss_cold | us | met on the schematic |
| `opmap_released` | equilibria of the open-loop map with the start-up kick released, most in either direction of the sweep (transistors) | at most 1 | 1 | 1 | typ temp=-40 vdd=3.0 |  | met on the schematic |
| `opmap_good` | equilibria of the open-loop map with the start-up kick released, least in either direction of the sweep (transistors) | at least 1 | 1 | 1 | typ temp=-40 vdd=3.0 |  | met on the schematic |

## Curves

### VREF over temperature

![VREF over temperature](datasheet/vref_temperature.png)

VREF after trim at 27 C, from -40 to 125 C at each corner's supply, at typ, ss_cold and ff_hot, with the box TC of each curve. Transistor simulation, brokaw_cell and brokaw_resistors from the extracted layout and output_mirror, startup and v_to_i from the schematic. Bench `temperature` of `bench/datasheet.toml`.

### VREF with mismatch

![VREF with mismatch](datasheet/vref_mismatch.png)

VREF spread over 3.0 to 3.6 V and -40 to 125 C (left) and box TC (right) of the 30 mismatch samples at typ, after trim. The largest spread is 3.7117 mV at sample 18 and the largest TC is 22.525 ppm/C at sample 19. Transistor simulation, listed by the sign-off as on the schematic. Sign-off rows `vref_spread` and `vref_tc_mismatch`.

### PSRR over frequency

![PSRR over frequency](datasheet/psrr.png)

Supply rejection from VDD to VREF at typ, ss_cold and ff_hot, mid-codes, with the 10 kHz point marked. The least rejection at any frequency from 10 Hz to 10 MHz is 3.0 dB. Transistor simulation, brokaw_cell and brokaw_resistors from the extracted layout and output_mirror, startup and v_to_i from the schematic. Bench `psrr` of `bench/datasheet.toml`.

### Line step

![Line step](datasheet/line.png)

VREF while VDD steps from 3.0 to 3.6 V (left) and back (right) with 1 us edges, mid-codes, at typ, ss_cold and ff_hot, as its change from the level it held at the start of the edge. VREF is back within 1 mV of its final value at most 7.1 us after the start of an edge (ss_cold), and moves by at most 146.4 mV (ss_cold). Its settled levels at 3.0 and 3.6 V differ by at most 7 uV. Transistor simulation, brokaw_cell and brokaw_resistors from the extracted layout and output_mirror, startup and v_to_i from the schematic. Bench `line` of `bench/datasheet.toml`.

### Start-up

![Start-up](datasheet/startup.png)

VREF and the start-up kick during and after a 10 us supply ramp from 0 V, mid-codes, at typ, ss_cold and ff_hot at -40 C (solid) and 125 C (dashed). VREF peaks at 1.22 V during the ramp, and the slowest case settles to 1% in 30.4 us (ss_cold, -40 C). Transistor simulation, brokaw_cell and brokaw_resistors from the extracted layout and output_mirror, startup and v_to_i from the schematic. Bench `startup` of `bench/datasheet.toml`.

### Power-up ramps

![Power-up ramps](datasheet/ramps.png)

VREF during and after a supply ramp from 0 V to the corner's supply in 1 us (solid) and 10 us (dashed), mid-codes, at typ, ss_cold and ff_hot, each at the corner's own temperature. Every run ends with the kick released and VREF in the good state. Transistor simulation, brokaw_cell and brokaw_resistors from the extracted layout and output_mirror, startup and v_to_i from the schematic. Bench `ramps` of `bench/datasheet.toml`.

| Corner | Peak, 1 us ramp (V) | Peak, 10 us ramp (V) |
|---|---|---|
| typ | 1.185 | 1.185 |
| ss_cold | 1.192 | 1.192 |
| ff_hot | 1.230 | 1.174 |

### Power-up hold

![Power-up hold](datasheet/hold_sweep.png)

VREF (top) and hold, the hold detector's output (bottom, VDD dotted), while VDD sweeps from 0 to 3.6 V in 0.5 ms and back to 0 V in 0.5 ms, mid-codes, at the process and passives of typ, ss_cold and ff_hot, each at -40 C (solid) and 125 C (dashed). hold follows VDD once HOLD lets go. The table gives the supply at which hold crosses half of VDD on the way up (release) and on the way down (take-over), and VREF's highest level on the way up. HOLD lets go between 2.19 and 2.84 V and takes over again between 1.33 and 2.40 V. Transistor simulation, brokaw_cell and brokaw_resistors from the extracted layout and output_mirror, startup and v_to_i from the schematic. Bench `hold_sweep` of `bench/datasheet.toml`.

| Corner | Temperature (C) | Release (V) | Take-over (V) | VREF peak, rising (V) |
|---|---|---|---|---|
| typ | -40 | 2.695 | 2.331 | 1.187 |
| typ | 125 | 2.488 | 1.590 | 1.179 |
| ss_cold | -40 | 2.844 | 2.400 | 1.192 |
| ss_cold | 125 | 2.664 | 2.010 | 1.188 |
| ff_hot | -40 | 2.539 | 2.242 | 1.184 |
| ff_hot | 125 | 2.194 | 1.331 | 1.177 |

### IOUT over temperature

![IOUT over temperature](datasheet/iout_temperature.png)

IOUT in both ranges after trim at 27 C, from -40 to 125 C, at typ, ss_cold and ff_hot. Over temperature IOUT moves by up to 2.9% of its nominal value. Transistor simulation, brokaw_cell and brokaw_resistors from the extracted layout and output_mirror, startup and v_to_i from the schematic. Bench `temperature` of `bench/datasheet.toml`.

### Brokaw loop gain

![Brokaw loop gain](datasheet/loop.png)

Loop gain and phase of the Brokaw loop, broken with Tian's probe at the VREF/VSNS pair, mid-codes, at typ, ss_cold and ff_hot. The phase margin is 91.1 deg at 174 kHz (typ), 92.2 deg at 145 kHz (ss_cold) and 90.3 deg at 221 kHz (ff_hot). The phase is unwrapped from 0.01 Hz, and the return ratio there is positive at typ, positive at ss_cold and positive at ff_hot. Transistor simulation, brokaw_cell and brokaw_resistors from the extracted layout and output_mirror, startup and v_to_i from the schematic. Bench `loop` of `bench/datasheet.toml`.

### Layout

The blocks brokaw_cell and brokaw_resistors are drawn and simulated extracted in the curves above. The blocks output_mirror, startup and v_to_i are not drawn yet.

| Brokaw cell | Resistor array |
|---|---|
| ![brokaw_cell layout](brokaw_cell_layout.png) | ![brokaw_resistors layout](brokaw_resistors_layout.png) |

## Application notes

### Trim

The benches trim at 27 C at each corner's supply. Set RNG low and step the R2 code from 0 to 31, which moves VREF down by about 7.88 mV a step at typ, and keep the code that brings VREF nearest 1.200 V. With that R2 code, step the R4 code from 0 to 15 in both ranges, which moves IOUT up by about 2.08% a step, and keep the code whose larger error of the two ranges is the smaller.

`make trim CORNER=typ` (or `ss_cold`, `ff_hot`) runs this search in simulation at one corner and prints both codes with the trimmed VREF and IOUT. The datasheet benches found these codes:

| Corner | R2 code | R4 code |
|---|---|---|
| typ | 14 | 8 |
| ss_cold | 15 | 12 |
| ff_hot | 14 | 3 |

### Bench conditions

Every bench powers FULCRA through 10 ohm from the supply and drives the trim and range pins from the logic level through 1 kohm with 10 ns edges. VREF carries 2 pF of MIM capacitance and a comparator input, an HV NMOS gate of W 2 um, L 1 um. IOUT sinks into a diode-connected HV NMOS of W 1.3 um, L 10 um, which holds the pin at 1.18 V at 2 uA and 1.86 V at 10 uA at typ. The supply and the logic level are 3.3 V and 1.2 V at typ, 3.0 V and 1.08 V at ss_cold and 3.6 V and 1.32 V at ff_hot.

The benches draw no DC current from VREF, so a resistive load on VREF is not characterized. IOUT is characterized only at the sink's voltages above.

## Model

`model/fulcra.va` is a Verilog-A model for OpenVAF with the pins of `fulcra`. VREF follows (1 + RA/RB)(VBE1 + (IE1 + IE2) R2) + (IB1 + IB2) RA, with delta-VBE from a unit's two-current fit, the R2 trim string with its switches' on-resistance, gate current and leakage, and the core mirror's gate current. IOUT is (VREF + offset) / R4, times 5 with RNG high. `make model CORNER=typ` fits the parameters from block benches at that corner, compiles the model and writes its model card. The model has no line or load regulation beyond an output resistance, and its supply current is a constant.

![Model against the transistors](datasheet/model.png)

VREF of the Verilog-A model (dashed) and of the transistors (solid) at the trimmed R2 code, from -40 to 125 C, at typ, ss_cold and ff_hot, each model fitted at its own corner. The largest difference is 0.11 mV (typ), 0.08 mV (ss_cold) and 0.13 mV (ff_hot). Model simulated in ngspice, transistors with brokaw_cell and brokaw_resistors from the extracted layout. Sign-off bench `model`.

`make yield` runs 10,000 mismatch-like draws of the model through the trim search; its record is in [yield.md](yield.md).
