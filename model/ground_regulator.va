// Ground regulator, small-signal model about one load
//
// The pass device, the error amplifier's two stages and the output capacitor,
// each written as the equations of its small-signal circuit. The parameters are
// fitted at one load current (iop) from block simulations; the fitting script
// writes them as a .model card. MODE blends the fast (_f) and eco (_e) sets
// smoothly with its voltage, and EN scales the pass current and the supply
// current the same way. The trim code offsets the regulated output by a
// fitted step a code. No event, timer or delay is used.
//
// Internal nodes carry small-signal voltages about the operating point:
//   s1  stage 1 output, from its operating point and referred to VDD
//   z   the node between Cc and Rz, referred to VDD
//   g   pass gate, from its operating point and referred to VSS

`include "constants.vams"
`include "disciplines.vams"

module ground_regulator(VDD, VSS, VSSR, SENSE, VREF, MODE, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0);
    inout VDD, VSS, VSSR, SENSE, VREF, MODE, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical VDD, VSS, VSSR, SENSE, VREF, MODE, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical s1, z, g;

    // Operating point of the fit
    parameter real iop = 10e-3 from (0:inf);      // load current (A)
    parameter real vds_op = 0.25 from (0:inf);    // VSSR - VSS (V)
    parameter real vdd_op = 1.2 from (0:inf);     // VDD - VSS (V)
    parameter real r1 = 1e6 from (0:inf);         // stage 1 resistance, the scale of s1's network (ohm)

    // Stage 1: gain, offset, node capacitances and the lag network (Rz, Cc)
    parameter real vos_f = 0, vos_e = 0;                        // systematic input offset, SENSE - VREF (V)
    parameter real a1_f = 100 from (0:inf), a1_e = 100 from (0:inf);   // DC gain (V/V)
    parameter real c1_f = 1e-14 from [0:inf), c1_e = 1e-14 from [0:inf);   // stage 1 to VDD (F)
    parameter real c1v_f = 0, c1v_e = 0;                         // stage 1 to VSS (F)
    parameter real cc_f = 1e-12 from (0:inf), cc_e = 1e-12 from (0:inf);   // lag capacitor (F)
    parameter real rz_f = 1e4 from (0:inf), rz_e = 1e4 from (0:inf);       // lag resistor (ohm)
    parameter real kv_f = 0, kv_e = 0;                           // VSS to stage 1 at DC (V/V)
    parameter real step_f = 0, step_e = 0;                       // rise of VDD - VSSR a trim code (V)

    // Stage 2: PMOS into the cascoded replica that the pass device mirrors
    parameter real gm5_f = 1e-3 from (0:inf), gm5_e = 1e-3 from (0:inf);   // stage 2 transconductance (S)
    parameter real gm6_f = 1e-3 from (0:inf), gm6_e = 1e-3 from (0:inf);   // replica conductance to VSS (S)
    parameter real gds5_f = 0, gds5_e = 0;                       // gate conductance to VDD (S)
    parameter real gdsr_f = 0, gdsr_e = 0;                       // replica drain conductance, drain held at VSSR (S)
    parameter real cg_f = 0, cg_e = 0;                           // gate node capacitance to VSS (F)

    // Pass device, output capacitor and supply current
    parameter real gmp = 0.1 from (0:inf);        // transconductance (S)
    parameter real gdsp = 0.01 from (0:inf);      // output conductance (S)
    parameter real cgs = 1e-12 from [0:inf);      // gate to source (F)
    parameter real cgd = 1e-12 from [0:inf);      // gate to drain (F)
    parameter real cds = 0 from [0:inf);          // drain to source (F)
    parameter real cout = 1e-10 from (0:inf);     // VSSR to VDD (F)
    parameter real iq_f = 0 from [0:inf), iq_e = 0 from [0:inf);   // VDD to VSS, less the load (A)

    // Width of the MODE and EN blends (V)
    parameter real vblend = 0.05 from (0:inf);

    real w, e, vos, a1, c1, c1v, cc, rz, kv, gm5, gm6, gds5, gdsr, cg, iq, step;
    real supply, code, vin, vss_ripple, vgd;

    analog begin
        // Blend fast and eco with MODE, and on and off with EN, about mid-supply
        w = 0.5 * (1 + tanh((V(MODE, VSS) - 0.5 * V(VDD, VSS)) / vblend));
        e = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / vblend));
        vos = vos_e + w * (vos_f - vos_e);
        a1 = a1_e + w * (a1_f - a1_e);
        c1 = c1_e + w * (c1_f - c1_e);
        c1v = c1v_e + w * (c1v_f - c1v_e);
        cc = cc_e + w * (cc_f - cc_e);
        rz = rz_e + w * (rz_f - rz_e);
        kv = kv_e + w * (kv_f - kv_e);
        gm5 = gm5_e + w * (gm5_f - gm5_e);
        gm6 = gm6_e + w * (gm6_f - gm6_e);
        gds5 = gds5_e + w * (gds5_f - gds5_e);
        gdsr = gdsr_e + w * (gdsr_f - gdsr_e);
        cg = cg_e + w * (cg_f - cg_e);
        iq = iq_e + w * (iq_f - iq_e);
        step = step_e + w * (step_f - step_e);

        // Trim code from the cell's own five pins, so the model drops in for the
        // cell; each bit is its pin's share of the supply, bit 4 weighing -16.
        // The supply is floored because source stepping ramps it from zero.
        supply = max(V(VDD, VSS), 0.1);
        code = (-16 * V(TRIM4, VSS) + 8 * V(TRIM3, VSS) + 4 * V(TRIM2, VSS)
                + 2 * V(TRIM1, VSS) + V(TRIM0, VSS)) / supply;

        // Input error with the trim's offset, and the ripple of VSS against VDD
        vin = V(SENSE, VREF) - vos + code * step;
        vss_ripple = V(VSS, VDD) + vdd_op;

        // Stage 1: a1 / r1 into r1, c1 to VDD, c1v to VSS and Cc in series with Rz
        I(s1) <+ (V(s1) + a1 * vin - kv * vss_ripple) / r1;
        I(s1) <+ c1 * ddt(V(s1)) + c1v * ddt(V(s1) - vss_ripple);
        I(s1, z) <+ cc * ddt(V(s1, z));
        I(z) <+ V(z) / rz;

        // Stage 2: gm5 drives the replica gm6, with gds5 to VDD and cg to VSS
        I(g) <+ gm5 * V(s1) + gm6 * V(g) + gds5 * (V(g) + vss_ripple) + cg * ddt(V(g));

        // Replica drain: its cascode holds it at VSSR, so its current follows VSSR - VSS.
        // The gate then rises by v gdsr / gm6 when VSS falls by v, which cancels gdsp.
        I(g) <+ gdsr * (V(VSSR, VSS) - vds_op);

        // Pass device: gm and ro between VSSR and VSS, and its gate charge
        I(VSSR, VSS) <+ e * (iop + gmp * V(g)) + gdsp * (V(VSSR, VSS) - vds_op);
        I(VSSR, VSS) <+ cds * ddt(V(VSSR, VSS));
        I(g) <+ cgs * ddt(V(g));
        vgd = V(g) - V(VSSR, VSS);
        I(g) <+ cgd * ddt(vgd);
        I(VSSR, VSS) <+ -cgd * ddt(vgd);

        // Output capacitor and the supply current
        I(VSSR, VDD) <+ cout * ddt(V(VSSR, VDD));
        I(VDD, VSS) <+ e * iq;
    end
endmodule
