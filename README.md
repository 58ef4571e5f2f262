# FULCRA

FULCRA is a trimmed, amplifier-free Brokaw bandgap on IHP SG13G2. It gives a sensor-interface ASIC a 1.200 V reference (VREF) and a sourced bias current (IOUT) of 2 uA or 10 uA, selected by RNG, from a 3.0 to 3.6 V supply at -40 to 125 C. Trim and range bits are pins (1.2 V logic), and there is no logic inside.

```
 VDD ──┬──────────────┬────────────┬────────────────┐
   startup       brokaw_cell    v_to_i ── IDRAIN ─► output_mirror ──► IOUT
   (kick ─► VBG,  (VREF, VBP,    (op-amp, MN,        (1:1 / 1:5,
    KICKB)         VCP)           R4 trim)            RNG level shift)
                    │  ▲
                    ▼  │ E1, E2, VBG, VSNS
               brokaw_resistors (R1, trimmed R2, RA/RB)
```

The Brokaw loop has no op-amp. Q1 (one npn13G2 unit) and Q2 (eight units) carry equal collector currents through a cascoded PMOS mirror, and Q2's collector node drives the PMOS driver MP10, whose drain is VREF. The bases sit on the RA/RB tap (VBG), with VREF = VBG (1 + RA/RB) and a gain of 1.150 taken from the kit's VBE over temperature (`make tables`). The V-to-I converter forces VREF across R4, and the output mirror copies that current 1:1 or 1:5 into IOUT.

## Results

Run `signoff run signoff/fulcra.toml` on 2026-12-25, at commit a2c91fc. Every figure is from the schematic (no layout is drawn yet), with the kit's corner models and estimated wire loads. Mismatch rows use 30 fixed-seed samples at typ (10 at each corner for the ratio).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical, VREF at mid-codes | 1.176 to 1.224 V | 1.1996 V | typ | met |
| function_corners, VREF after trim | at most 5 mV | 2.7 mV | ff_hot, 27 C | met |
| vref_tc, box TC after trim | at most 60 ppm/C | 17.1 ppm/C | ff_hot | met (schematic, not the extracted core) |
| vref_spread, with mismatch | at most 18 mV | 4.6 mV | typ sample 28 | met |
| vref_tc_mismatch (stretch) | at most 60 ppm/C | 29.2 ppm/C | typ sample 1 | met |
| psrr at 10 kHz | at least 40 dB | 33.4 dB | ss_cold | missed, pending |
| psrr_stretch | at least 55 dB | 33.4 dB | ss_cold | missed (stretch) |
| iout_low after trim | at most 3% | 0.59% | ff_hot, 27 C | met |
| iout_high after trim | at most 3% | 0.59% | ff_hot, 27 C | met |
| iout_ratio, with mismatch | at most 2% | 0.55% | ss_cold sample 7 | met |
| startup, settled to 1% | at most 500 us | 10.6 us | ff_hot, 125 C | met |
| brokaw_stability | at least 45 deg | 50.0 deg | ff_hot | met |
| vtoi_stability | at least 45 deg | 81.6 deg | ff_hot | met |
| iq | at most 20 uA | 13.8 uA | typ | met |
| model_agreement | at most 2 mV | none | | no model yet, pending |

The whole run took 774 s of wall time on this machine (8 cores). What is not met or not built is listed in `signoff/pending`, with its best figure and reason.

## Use

```
make sim CORNER=typ     # the whole IP powered up at one corner (typ, ss_cold, ff_hot)
make test               # pytest, then signoff run, then the pending list
```

`make tables` writes the gm/ID, current-density and npn13G2 VBE tables to `build/tables`, and `make trim CORNER=typ` prints both trim codes with the trimmed VREF and IOUT.

The project needs `signoff`, the machine's sign-off command, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` makes the Python venv (numpy, scipy, matplotlib, pytest, gdstk) and runs `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and `fulcra.sp` with `fulcra_core` and the product top `fulcra` |
| `bench/` | ngspice decks, the fixture every bench shares, and the trim and TC command benches |
| `fulcra/` | measurement code: ngspice runs, trim search, box TC, settling, tables |
| `tests/` | pytest, with our own inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |

## Benches

Every bench powers FULCRA through 10 ohm, drives the pins from `vdd_logic` through 1 kohm with 10 ns edges, loads VREF with 2 pF of cap_cmim and a comparator gate, and sinks IOUT into a diode-connected HV NMOS. The operating points come from power-up transients, because a plain Newton solve lands on the unstable states between off and on (see `doc/notes.md`).

| Bench | What it does |
|---|---|
| `function` | power-up at mid-codes, VREF, IOUT and the headroom margins |
| `trim` | R2 sweep, then R4 and RNG sweep, at 27 C, in one transient each |
| `tc` | trim, then a power-up at 13 temperatures with the supply stepped 3.3, 3.0 and 3.6 V; fails if the trimmed VREF is more than 5 mV off |
| `ratio` | IOUT in both ranges at 12 temperatures |
| `psrr`, `loop`, `vtoi_loop` | AC around the powered state; the loops are broken with Tian's probe at their pair in `fulcra_core` |
| `startup` | `uic` power-up, settling against a second, helped power-up at the same corner |
| `iq` | supply current less IOUT, from a transient |
