// SAVIR behavioural model

// The model leaves out start-up (it always runs), power-down dynamics (PD switches the
// outputs at once), quiescent supply current, noise, mismatch, supply rejection above DC
// and the copy errors of the output bank, whose outputs are exact copies of the core current.

// Keep to continuous-time constructs. OpenVAF compiles cross, timer, transition, idtmod and
// absdelay without an error and simulates them wrongly.

`include "constants.vams"
`include "disciplines.vams"

module savir(VDD, VSS, PD, ISNK0, ISRC0, VGM);
    inout VDD, VSS, PD, ISNK0, ISRC0, VGM;
    electrical VDD, VSS, PD, ISNK0, ISRC0, VGM;

    // core pair
    parameter real k = 8 from (1:inf);
    parameter real tnom_nm = 27;
    parameter real n0 = 1.42 from (1:inf);
    parameter real n_tc1 = 0;
    parameter real n_tc2 = 0;
    parameter real m0 = 1.27 from (1:inf);
    parameter real m_tc1 = 0;
    parameter real m_tc2 = 0;

    // R1, res_high_po
    parameter real r1 = 64.7e3 from [0:inf);
    parameter real r1_tc1 = 0;
    parameter real r1_tc2 = 0;
    parameter real r1_tnom = 30;

    // R2, res_generic_po
    parameter real r2 = 3.5e3 from [0:inf);
    parameter real r2_tc1 = 0;
    parameter real r2_tc2 = 0;
    parameter real r2_tnom = 27;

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

    real temp_c, ut, dt, n, m, rr1, rr2, rr, leak, vr0, icore, vr, supply, iout, gm, vgm, on;

    analog begin
        temp_c = $temperature - `P_CELSIUS0;
        ut = $vt;
        dt = temp_c - tnom_nm;

        // slope factors
        n = n0 * (1 + n_tc1 * dt + n_tc2 * dt * dt);
        m = m0 * (1 + m_tc1 * dt + m_tc2 * dt * dt);

        // composite resistor
        rr1 = r1 * (1 + r1_tc1 * (temp_c - r1_tnom) + r1_tc2 * (temp_c - r1_tnom) * (temp_c - r1_tnom));
        rr2 = r2 * (1 + r2_tc1 * (temp_c - r2_tnom) + r2_tc2 * (temp_c - r2_tnom) * (temp_c - r2_tnom));
        rr = rr1 + rr2;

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
        on = 1 / (1 + limexp((V(PD, VSS) - 0.5 * V(VDD, VSS)) / vpd_width));

        // outputs with a soft compliance knee
        I(ISNK0, VSS) <+ on * iout * tanh(V(ISNK0, VSS) / vknee);
        I(VDD, ISRC0) <+ on * iout * tanh(V(VDD, ISRC0) / vknee);

        // replica diode, iout at vgm with slope gm
        I(VGM, VSS) <+ iout * limexp(gm * (V(VGM, VSS) - vgm) / iout);
    end
endmodule
