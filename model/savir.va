// SAVIR behavioural model

// The model leaves out start-up (it always runs), power-down dynamics (PD switches the
// outputs at once), quiescent supply current, noise, mismatch, supply rejection above DC
// and the copy errors of the output bank, whose outputs are exact copies of the core current.

// Keep to continuous-time constructs. OpenVAF compiles cross, timer, transition, idtmod and
// absdelay without an error and simulates them wrongly.

`include "constants.vams"
`include "disciplines.vams"

module savir(VDD, VSS, PD, ISNK0, ISNK1, ISNK2, ISNK3, ISRC0, ISRC1, VGM, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4);
    inout VDD, VSS, PD, ISNK0, ISNK1, ISNK2, ISNK3, ISRC0, ISRC1, VGM, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
    electrical VDD, VSS, PD, ISNK0, ISNK1, ISNK2, ISNK3, ISRC0, ISRC1, VGM, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;

    // core pair
    parameter real k = 8 from (1:inf);
    parameter real tnom_nm = 27;
    parameter real n0 = 1.42 from (1:inf);
    parameter real n_tc1 = 0;
    parameter real n_tc2 = 0;
    parameter real m0 = 1.27 from (1:inf);
    parameter real m_tc1 = 0;
    parameter real m_tc2 = 0;

    // change of n and m per unit of ln(I/I_0), I_0 the untrimmed current, and its change per K
    parameter real n_level = 0;
    parameter real n_level_t = 0;
    parameter real m_level = 0;
    parameter real m_level_t = 0;

    // R1 from ns to nr, res_high_po
    parameter real r1 = 64.7e3 from [0:inf);
    parameter real r1_tc1 = 0;
    parameter real r1_tc2 = 0;
    parameter real r1_tnom = 30;

    // R2 and the ladder at code 00000, from nr to VSS
    parameter real r2 = 3.5e3 from [0:inf);
    parameter real r2_tc1 = 0;
    parameter real r2_tc2 = 0;
    parameter real r2_tnom = 27;

    // trim ladder, change of R per bit as a fraction of R1, TRIM4 negative
    // Each bit has its own TCs against R1's, which its switch's on-resistance sets.
    parameter real rtrim0 = 0;
    parameter real rtrim0_tc1 = 0;
    parameter real rtrim0_tc2 = 0;
    parameter real rtrim1 = 0;
    parameter real rtrim1_tc1 = 0;
    parameter real rtrim1_tc2 = 0;
    parameter real rtrim2 = 0;
    parameter real rtrim2_tc1 = 0;
    parameter real rtrim2_tc2 = 0;
    parameter real rtrim3 = 0;
    parameter real rtrim3_tc1 = 0;
    parameter real rtrim3_tc2 = 0;
    parameter real rtrim4 = 0;
    parameter real rtrim4_tc1 = 0;
    parameter real rtrim4_tc2 = 0;

    // junction leakage on VBP and the M2 cascode node
    parameter real ileak = 0 from [0:inf);
    parameter real ileak_temp = 125;
    parameter real ileak_double = 10 from (0:inf);

    // supply term
    parameter real vdd_ref = 1.8 from (0:inf);
    parameter real ksup = 0;
    parameter real ksup_tc = 0;

    // replica gate voltage at I_out
    parameter real vgm0 = 0.35;
    parameter real vgm_tc1 = 0;
    parameter real vgm_tc2 = 0;

    // pins
    parameter real vknee = 0.05 from (0:inf);
    parameter real vpd_width = 0.02 from (0:inf);
    parameter real vtrim_width = 0.02 from (0:inf);

    real temp_c, ut, dt, dt1, n, m, level, half, b0, b1, b2, b3, b4, w0, w1, w2, w3, w4, trim, rr1, rr2, rr0, rr, leak, vr0, icore, vr, supply, iout, gm, vgm, on;

    analog begin
        temp_c = $temperature - `P_CELSIUS0;
        ut = $vt;
        dt = temp_c - tnom_nm;

        // trim bits, above half the supply is 1
        half = 0.5 * V(VDD, VSS);
        b0 = 1 / (1 + limexp(-(V(TRIM0, VSS) - half) / vtrim_width));
        b1 = 1 / (1 + limexp(-(V(TRIM1, VSS) - half) / vtrim_width));
        b2 = 1 / (1 + limexp(-(V(TRIM2, VSS) - half) / vtrim_width));
        b3 = 1 / (1 + limexp(-(V(TRIM3, VSS) - half) / vtrim_width));
        b4 = 1 / (1 + limexp(-(V(TRIM4, VSS) - half) / vtrim_width));

        // bit weights
        dt1 = temp_c - r1_tnom;
        w0 = rtrim0 * (1 + rtrim0_tc1 * dt1 + rtrim0_tc2 * dt1 * dt1);
        w1 = rtrim1 * (1 + rtrim1_tc1 * dt1 + rtrim1_tc2 * dt1 * dt1);
        w2 = rtrim2 * (1 + rtrim2_tc1 * dt1 + rtrim2_tc2 * dt1 * dt1);
        w3 = rtrim3 * (1 + rtrim3_tc1 * dt1 + rtrim3_tc2 * dt1 * dt1);
        w4 = rtrim4 * (1 + rtrim4_tc1 * dt1 + rtrim4_tc2 * dt1 * dt1);
        trim = w0 * b0 + w1 * b1 + w2 * b2 + w3 * b3 + w4 * b4;

        // composite resistor, the ladder built of R1's segments
        rr1 = r1 * (1 + r1_tc1 * dt1 + r1_tc2 * dt1 * dt1);
        rr2 = r2 * (1 + r2_tc1 * (temp_c - r2_tnom) + r2_tc2 * (temp_c - r2_tnom) * (temp_c - r2_tnom));
        rr0 = rr1 + rr2;
        rr = rr1 * (1 + trim) + rr2;

        // slope factors at the trimmed current level, I/I_0 taken as R(00000)/R
        level = ln(rr0 / rr);
        n = n0 * (1 + n_tc1 * dt + n_tc2 * dt * dt) * (1 + (n_level + n_level_t * dt) * level);
        m = m0 * (1 + m_tc1 * dt + m_tc2 * dt * dt) * (1 + (m_level + m_level_t * dt) * level);

        // leakage on VBP and the M2 cascode node, which M4 carries and R does not
        leak = ileak * pow(2, (temp_c - ileak_temp) / ileak_double);

        // loop current with M2 at I less the leakage
        // One fixed-point step is exact to about 1e-5 while the leakage stays under 5% of I.
        vr0 = (n / m) * ut * ln(k);
        icore = vr0 / rr + leak;
        vr = (n / m) * ut * ln(k * icore / (icore - leak));
        supply = 1 + (ksup + ksup_tc * dt) * (V(VDD, VSS) - vdd_ref);
        iout = (vr / rr + leak) * supply;
        gm = iout / (n * ut);
        vgm = vgm0 * (1 + vgm_tc1 * dt + vgm_tc2 * dt * dt);

        // power-down, active high, about half the supply
        on = 1 / (1 + limexp((V(PD, VSS) - half) / vpd_width));

        // outputs with a soft compliance knee
        I(ISNK0, VSS) <+ on * iout * tanh(V(ISNK0, VSS) / vknee);
        I(ISNK1, VSS) <+ on * iout * tanh(V(ISNK1, VSS) / vknee);
        I(ISNK2, VSS) <+ on * iout * tanh(V(ISNK2, VSS) / vknee);
        I(ISNK3, VSS) <+ on * iout * tanh(V(ISNK3, VSS) / vknee);
        I(VDD, ISRC0) <+ on * iout * tanh(V(VDD, ISRC0) / vknee);
        I(VDD, ISRC1) <+ on * iout * tanh(V(VDD, ISRC1) / vknee);

        // replica diode, iout at vgm with slope gm
        I(VGM, VSS) <+ iout * limexp(gm * (V(VGM, VSS) - vgm) / iout);
    end
endmodule
