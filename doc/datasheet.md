# FULCRA datasheet

FULCRA is a trimmed, amplifier-free Brokaw bandgap on IHP SG13G2. It gives a 1.200 V reference (VREF) and a sourced bias current (IOUT) of 2 uA or 10 uA, selected by RNG, from a 3.0 to 3.6 V supply at -40 to 125 C. The trim and range pins take 1.2 V logic, and there is no logic inside.

This document was written by `python3 -m fulcra.datasheet --run /work/ci3/build/signoff/fulcra` at commit 20ab929 with local changes. Its electrical tables come from the sign-off run `signoff run signoff/fulcra.toml` in `/work/ci3/build/signoff/fulcra`, dated 2026-12-25 19:11 UTC by the file time of its report (the report holds no time stamp), at commit 20ab929, with the verdict SIGNOFF PASS.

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
| `function_typical` | VREF of the whole circuit after power-up, trim codes at mid-scale (transistors) | at least 1.176 and at most 1.224 | 1.1848 | 1.1848 | typ | V | met on the schematic |
| `function_corners` | VREF after trim at 27 C, distance from 1.200 V (transistors) | at most 5 | 0.77 | 3.06 | ff_hot temp=27 | mV | met on the schematic |
| `vref_tc` | VREF box-method TC from -40 to 125 C after trim (extracted core) | at most 60 | 9.4949 | 21.869 | ff_hot | ppm/C | met on the schematic |
| `vref_spread` | VREF distance from its trimmed 27 C value over 3.0 to 3.6 V and -40 to 125 C, with mismatch, after trim (schematic) | at most 18 | 2.6 (median) | 8.14 | typ sample 1 | mV | met on the schematic |
| `vref_tc_mismatch` | VREF box-method TC after trim, with mismatch | at most 60 | 16.869 (median) | 58.03 | typ sample 7 | ppm/C | met on the schematic (stretch) |
| `psrr` | VREF supply rejection at 10 kHz (extracted core) | at least 40 | 68.221 | 64.289 | ss_cold | dB | met on the schematic |
| `psrr_stretch` | VREF supply rejection at 10 kHz | at least 55 | 68.221 | 64.289 | ss_cold | dB | met on the schematic (stretch) |
| `iout_low` | IOUT distance from 2 uA with RNG low, after trim at 27 C (transistors) | at most 3 | 0.749 | 0.881 | ff_hot temp=27 | % | met on the schematic |
| `iout_high` | IOUT distance from 10 uA with RNG high, after trim at 27 C (transistors) | at most 3 | 0.749 | 0.8816 | ff_hot temp=27 | % | met on the schematic |
| `iout_ratio` | High-to-low IOUT ratio, distance from 5.00 over -40 to 125 C, with mismatch (transistors) | at most 2 | 0.10861 (median) | 0.445 | ss_cold sample 5 | % | met on the schematic |
| `startup` | VREF settled to 1% after a 10 us supply ramp from 0 V (transistors) | at most 500 | 8.828 to 9.58 | 11.149 | ss_cold temp=-40 | us | met on the schematic |
| `brokaw_stability` | Phase margin of the Brokaw loop with the VREF load (transistors) | at least 45 | 66.716 | 56.375 | ff_hot | deg | met on the schematic |
| `vtoi_stability` | Phase margin of the V-to-I loop (transistors) | at least 45 | 84.443 | 80.207 | ff_hot | deg | met on the schematic |
| `iq` | Supply current less IOUT, at 3.3 V and 27 C, taken from a transient | at most 20 | 13.129 | 13.129 | typ | uA | met on the schematic |
| `model_agreement` | Largest VREF difference over -40 to 125 C between the Verilog-A model and the transistors, at the trimmed code | at most 2 | 0.19 | 0.36 | ff_hot | mV | met on the schematic |

### Design rows

These rows are the project's own, and guard the trim reach, the start-up and the operating points.

| Row | Parameter | Limit | Typical | Worst | Where | Unit | Status |
|---|---|---|---|---|---|---|---|
| `r2_reach_above` | VREF at R2 code 0 above 1.200 V at 27 C: four sigma of the untrimmed spread less its mean shift, plus one step | at least 105.5 | 111.4 | 107.57 | ff_hot temp=27 | mV | met on the schematic |
| `r2_reach_below` | VREF at R2 code 31 below 1.200 V at 27 C: four sigma of the untrimmed spread plus its mean shift, plus one step | at least 123.1 | 133.67 | 127.31 | ss_cold temp=27 | mV | met on the schematic |
| `r4_reach_above` | IOUT at R4 code 15 above 2 uA at 27 C: half the 4.6% mismatch span plus one step | at least 4.4 | 18 | 7.139 | ss_cold temp=27 | % | met on the schematic |
| `r4_reach_below` | IOUT at R4 code 0 below 2 uA at 27 C: half the 4.6% mismatch span plus one step | at least 4.4 | 13.688 | 4.425 | ff_hot temp=27 | % | met on the schematic |
| `startup_slow` | VREF at the end of a 2 ms supply ramp from 0 V, mid-codes (transistors) | at least 1.1 and at most 1.3 | 1.1783 to 1.1867 | 1.1734 | ff_hot temp=125 | V | met on the schematic |
| `startup_slow_kick` | start-up kick at the end of the 2 ms ramp, released | at most 0.01 | 1.1532e-11 to 1.7595e-07 | 4.253e-07 | ff_hot temp=125 | V | met on the schematic |
| `startup_held` | VREF 300 us after a start from all-zero nodes with the supply at full (transistors) | at least 1.1 and at most 1.3 | 1.1783 to 1.1867 | 1.1734 | ff_hot temp=125 | V | met on the schematic |
| `startup_held_kick` | start-up kick 300 us after the held-zero start, released | at most 0.01 | -1.9712e-10 to 1.7594e-07 | 4.2526e-07 | ff_hot temp=125 | V | met on the schematic |
| `opmap_released` | equilibria of the open-loop map with the start-up kick released, most in either direction of the sweep (transistors) | at most 1 | 1 | 1 | typ temp=-40 vdd=3.0 |  | met on the schematic |
| `opmap_good` | equilibria of the open-loop map with the start-up kick released, least in either direction of the sweep (transistors) | at least 1 | 1 | 1 | typ temp=-40 vdd=3.0 |  | met on the schematic |

## Curves

### VREF over temperature

![VREF over temperature](datasheet/vref_temperature.png)

VREF after trim at 27 C, from -40 to 125 C at each corner's supply, at typ, ss_cold and ff_hot, with the box TC of each curve. Transistor simulation, brokaw_cell and brokaw_resistors from the extracted layout and output_mirror, startup and v_to_i from the schematic. Run `build/datasheet/curves`, bench `temperature`.

### VREF with mismatch

![VREF with mismatch](datasheet/vref_mismatch.png)

VREF spread over 3.0 to 3.6 V and -40 to 125 C (left) and box TC (right) of the 30 mismatch samples at typ, after trim. The largest spread is 8.14 mV at sample 1 and the largest TC is 58.03 ppm/C at sample 7. Transistor simulation, listed by the sign-off as on the schematic. Sign-off run `/work/ci3/build/signoff/fulcra`, rows `vref_spread` and `vref_tc_mismatch`.

### PSRR over frequency

![PSRR over frequency](datasheet/psrr.png)

Supply rejection from VDD to VREF at typ, ss_cold and ff_hot, mid-codes, with the 10 kHz point marked. The least rejection at any frequency from 10 Hz to 10 MHz is 17.3 dB. Transistor simulation, brokaw_cell and brokaw_resistors from the extracted layout and output_mirror, startup and v_to_i from the schematic. Run `build/datasheet/curves`, bench `psrr`.

### Start-up

![Start-up](datasheet/startup.png)

VREF and the start-up kick during and after a 10 us supply ramp from 0 V, mid-codes, at typ, ss_cold and ff_hot at -40 C (solid) and 125 C (dashed). VREF peaks at 1.73 V during the ramp, and the slowest case settles to 1% in 11.1 us (ss_cold, -40 C). Transistor simulation, brokaw_cell and brokaw_resistors from the extracted layout and output_mirror, startup and v_to_i from the schematic. Run `build/datasheet/startup`, bench `startup`.

### IOUT over temperature

![IOUT over temperature](datasheet/iout_temperature.png)

IOUT in both ranges after trim at 27 C, from -40 to 125 C, at typ, ss_cold and ff_hot. Over temperature IOUT moves by up to 3.1% of its nominal value. Transistor simulation, brokaw_cell and brokaw_resistors from the extracted layout and output_mirror, startup and v_to_i from the schematic. Run `build/datasheet/curves`, bench `temperature`.

### Brokaw loop gain

![Brokaw loop gain](datasheet/loop.png)

Loop gain and phase of the Brokaw loop, broken with Tian's probe at the VREF/VSNS pair, mid-codes, at typ, ss_cold and ff_hot. The phase margin is 66.7 deg at 172 kHz (typ), 70.5 deg at 147 kHz (ss_cold) and 56.4 deg at 173 kHz (ff_hot). The phase is unwrapped from 0.01 Hz, and the return ratio there is negative at typ, negative at ss_cold and positive at ff_hot. Transistor simulation, brokaw_cell and brokaw_resistors from the extracted layout and output_mirror, startup and v_to_i from the schematic. Run `build/datasheet/curves`, bench `loop`.

### Layout

The blocks brokaw_cell and brokaw_resistors are drawn and simulated extracted in the curves above. The blocks output_mirror, startup and v_to_i are not drawn yet.

| Brokaw cell | Resistor array |
|---|---|
| ![brokaw_cell layout](brokaw_cell_layout.png) | ![brokaw_resistors layout](brokaw_resistors_layout.png) |

## Application notes

### Trim

The benches trim at 27 C at each corner's supply. Set RNG low and step the R2 code from 0 to 31, which moves VREF down by about 7.91 mV a step at typ, and keep the code that brings VREF nearest 1.200 V. With that R2 code, step the R4 code from 0 to 15 in both ranges, which moves IOUT up by about 2.11% a step, and keep the code whose larger error of the two ranges is the smaller.

`make trim CORNER=typ` (or `ss_cold`, `ff_hot`) runs this search in simulation at one corner and prints both codes with the trimmed VREF and IOUT. The datasheet benches found these codes:

| Corner | R2 code | R4 code |
|---|---|---|
| typ | 14 | 8 |
| ss_cold | 15 | 12 |
| ff_hot | 14 | 2 |

### Bench conditions

Every bench powers FULCRA through 10 ohm from the supply and drives the trim and range pins from the logic level through 1 kohm with 10 ns edges. VREF carries 2 pF of MIM capacitance and a comparator input, an HV NMOS gate of W 2 um, L 1 um. IOUT sinks into a diode-connected HV NMOS of W 1.3 um, L 10 um, which holds the pin at 1.18 V at 2 uA and 1.86 V at 10 uA at typ. The supply and the logic level are 3.3 V and 1.2 V at typ, 3.0 V and 1.08 V at ss_cold and 3.6 V and 1.32 V at ff_hot.

The benches draw no DC current from VREF, so a resistive load on VREF is not characterized. IOUT is characterized only at the sink's voltages above.

## Model

`model/fulcra.va` is a Verilog-A model for OpenVAF with the pins of `fulcra`. VREF follows (1 + RA/RB)(VBE1 + (IE1 + IE2) R2) + (IB1 + IB2) RA, with delta-VBE from a unit's two-current fit, the R2 trim string with its switches' on-resistance, gate current and leakage, and the core mirror's gate current. IOUT is (VREF + offset) / R4, times 5 with RNG high. `make model CORNER=typ` fits the parameters from block benches at that corner, compiles the model and writes its model card. The model has no line or load regulation beyond an output resistance, and its supply current is a constant.

![Model against the transistors](datasheet/model.png)

VREF of the Verilog-A model (dashed) and of the transistors (solid) at the trimmed R2 code, from -40 to 125 C, at typ, ss_cold and ff_hot, each model fitted at its own corner. The largest difference is 0.19 mV (typ), 0.22 mV (ss_cold) and 0.36 mV (ff_hot). Model simulated in ngspice, transistors with brokaw_cell and brokaw_resistors from the extracted layout. Sign-off run `/work/ci3/build/signoff/fulcra`, bench `model`.

`make yield` runs 10,000 mismatch-like draws of the model through the trim search; its record is in [yield.md](yield.md).
