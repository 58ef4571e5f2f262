// FULCRA: trimmed Brokaw reference, VREF and IOUT
// VREF = (1 + RA/RB)(VBE1 + (IE1 + IE2) R2) + (IB1 + IB2) RA
// IE2 R1 = n VT ln(8 I1 / I2), with n = NF (1 + TNF dT)
// IOUT = (VREF + offset) / R4, times 5 with RNG high

`include "disciplines.vams"
`include "constants.vams"

module fulcra(vdd, vss, vref, iout, rng, r2_trim0, r2_trim1, r2_trim2, r2_trim3, r2_trim4,
              r4_trim0, r4_trim1, r4_trim2, r4_trim3);
    inout vdd, vss, vref, iout;
    input rng, r2_trim0, r2_trim1, r2_trim2, r2_trim3, r2_trim4, r4_trim0, r4_trim1, r4_trim2, r4_trim3;
    electrical vdd, vss, vref, iout, rng, r2_trim0, r2_trim1, r2_trim2, r2_trim3, r2_trim4,
               r4_trim0, r4_trim1, r4_trim2, r4_trim3;

    // npn13G2 unit
    parameter real nf = 1.02 from (0:inf);
    parameter real tnf = 1.5e-4;
    parameter real is = 1e-17 from (0:inf);
    parameter real ea = 1.06;
    parameter real xis = 2.3;
    parameter real beta1 = 700 from (0:inf);
    parameter real xtb1 = 0;
    parameter real beta2 = 600 from (0:inf);
    parameter real xtb2 = 0;

    // core mirror
    parameter real mirror = 1 from (0:inf);
    parameter real mirror_gate = 0 from [0:inf);
    parameter real mirror_gate_tc1 = 0;
    parameter real mirror_gate_tc2 = 0;

    // rppd unit and R2 trim switches
    parameter real runit = 6880 from (0:inf);
    parameter real rtc1 = 1.7e-4;
    parameter real rtc2 = 0;
    parameter real ron = 30 from [0:inf);
    parameter real ron_tc1 = 0;
    parameter real ron_tc2 = 0;
    parameter real gate = 0;
    parameter real gate_tc1 = 0;
    parameter real leak = 0 from [0:inf);
    parameter real leak_slope = 25 from (0:inf);
    parameter real nsub = 1.3 from (0:inf);

    // mismatch factors
    parameter real area1 = 1 from (0:inf);
    parameter real area2 = 1 from (0:inf);

    // R4 and V-to-I
    parameter real r4fixed = 512e3 from (0:inf);
    parameter real r4fixed_tc1 = 1.7e-4;
    parameter real r4fixed_tc2 = 0;
    parameter real r4unit = 12.5e3 from (0:inf);
    parameter real r4unit_tc1 = 1.7e-4;
    parameter real r4unit_tc2 = 0;
    parameter real r4on = 0;
    parameter real vtoi_offset = 0;

    // pins and supply
    parameter real vlogic = 0.6 from (0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real vdd_on = 2.0;
    parameter real vdd_width = 0.05 from (0:inf);
    parameter real iq = 13e-6 from [0:inf);
    parameter real vcompliance = 0.3 from (0:inf);

    // unit counts
    parameter real r1_units = 8;
    parameter real r2_fixed_units = 19;
    parameter real ra_units = 6;
    parameter real rb_units = 40;
    parameter real r4_trim_units = 15;
    parameter real area_ratio = 8;
    parameter real mirror_gates = 3.5;
    parameter real tnom = 27;

    real t, dt, vt, ratio, n, unit_r, r1, switch_on, switch_gate, switch_leak;
    real b1, b2, gate_current, i1, i2, vbe1, emitters, bases;
    real source, flowing, segment, vds, shunt, r2, vbg, vout, enable;
    real r4, r4_on_count, iout_value, headroom;
    integer r2_code, r4_code, higher, k, j, step;

    analog begin
        // trim pins
        r2_code = (V(r2_trim0, vss) > vlogic) + 2 * (V(r2_trim1, vss) > vlogic)
                + 4 * (V(r2_trim2, vss) > vlogic) + 8 * (V(r2_trim3, vss) > vlogic)
                + 16 * (V(r2_trim4, vss) > vlogic);
        r4_code = (V(r4_trim0, vss) > vlogic) + 2 * (V(r4_trim1, vss) > vlogic)
                + 4 * (V(r4_trim2, vss) > vlogic) + 8 * (V(r4_trim3, vss) > vlogic);

        // temperature
        t = $temperature;
        dt = t - (tnom + `P_CELSIUS0);
        vt = $vt;
        ratio = t / (tnom + `P_CELSIUS0);
        n = nf * (1 + tnf * dt);
        b1 = beta1 * pow(ratio, xtb1);
        b2 = beta2 * pow(ratio, xtb2);

        // resistors
        unit_r = runit * (1 + rtc1 * dt + rtc2 * dt * dt);
        r1 = r1_units * unit_r;
        switch_on = ron * (1 + ron_tc1 * dt + ron_tc2 * dt * dt);
        switch_gate = gate * (1 + gate_tc1 * dt);
        switch_leak = leak * exp(dt / leak_slope);

        // branch currents
        gate_current = mirror_gates * mirror_gate * exp(mirror_gate_tc1 * dt + mirror_gate_tc2 * dt * dt);
        i2 = n * vt * ln(area_ratio) / (r1 * (1 + 1 / b2));
        for (step = 0; step < 4; step = step + 1) begin
            i1 = (i2 + gate_current) / mirror;
            i2 = n * vt * ln(area_ratio * area2 * i1 / (area1 * i2)) / (r1 * (1 + 1 / b2));
        end
        i1 = (i2 + gate_current) / mirror;
        vbe1 = n * vt * ln(i1 / (area1 * is)) + (1 + tnf * dt) * (ea * (1 - ratio) - xis * vt * ln(ratio));
        emitters = i1 * (1 + 1 / b1) + i2 * (1 + 1 / b2);
        bases = i1 / b1 + i2 / b2;

        // R2 trim string, from the grounded end
        source = 0;
        for (k = 0; k < 5; k = k + 1) begin
            higher = 0;
            for (j = k + 1; j < 5; j = j + 1)
                higher = higher + ((r2_code >> j) & 1);
            flowing = emitters + switch_gate * higher;
            if ((r2_code >> k) & 1)
                source = source + flowing * switch_on;
            else begin
                segment = pow(2, k) / 2 * unit_r;
                vds = flowing * segment;
                shunt = switch_leak * exp(-source / (nsub * vt)) * (1 - exp(-vds / vt));
                source = source + (flowing - shunt) * segment;
            end
        end
        r2 = r2_fixed_units * unit_r + source / emitters;

        // VREF
        vbg = vbe1 + emitters * r2;
        enable = 1 / (1 + exp(-(V(vdd, vss) - vdd_on) / vdd_width));
        vout = enable * ((1 + ra_units / rb_units) * vbg + bases * ra_units * unit_r);
        I(vref, vss) <+ (V(vref, vss) - vout) / rout;

        // IOUT from the supply
        r4_on_count = (r4_code & 1) + ((r4_code >> 1) & 1) + ((r4_code >> 2) & 1) + ((r4_code >> 3) & 1);
        r4 = r4fixed * (1 + r4fixed_tc1 * dt + r4fixed_tc2 * dt * dt)
           + r4unit * (1 + r4unit_tc1 * dt + r4unit_tc2 * dt * dt) * (r4_trim_units - r4_code)
           + r4on * r4_on_count;
        iout_value = (vout + enable * vtoi_offset) / r4 * ((V(rng, vss) > vlogic) ? 5 : 1);
        headroom = V(vdd, iout);
        I(vdd, iout) <+ iout_value * (headroom > 0 ? 1 - exp(-headroom / vcompliance) : 0);
        I(vdd, vss) <+ enable * iq;
    end
endmodule
