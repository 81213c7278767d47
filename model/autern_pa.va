// ------------------------------------------------------------------------------------------------
// autern_pa.va: switch, trim bank and driver power, behavioural
// ------------------------------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// ---- switch

// OpenVAF is continuous-time only (no transition, cross or timer), so the gate g is driven by the
// bench as a voltage source. The gate branches' currents flow into that source, and the driver's own
// charge is in autern_drive.
module autern_switch(d, g, s);
    inout d, g, s;
    electrical d, g, s;

    // The model bench sets every parameter from block runs at the same corner. The defaults only let
    // the file compile and are never used for a figure.

    // channel, a compact MOS law fitted to the switch's block run
    // fully on, R_on = (1 + theta V_ov) / (kp V_ov), the finite R_on of Lee and Perrott, "ABC's of
    // Power Amplifiers", section "Class E Amplifier Design and Efficiency"
    parameter real kp    = 10e-3  from (0:inf);  // A/V^2, whole switch
    parameter real vth   = 0.7;                  // V, centre of the turn-on
    parameter real vsm   = 0.05   from (0:inf);  // V, width of the smooth turn-on about vth
    parameter real theta = 0.0    from [0:inf);  // 1/V, mobility reduction with overdrive
    parameter real ecl   = 2.5    from (0:inf);  // V, velocity saturation (E_c L)
    parameter real sigma = 0.0    from [0:1);    // threshold shift per volt of V_DS (drain-induced)
    // drain-body junction, on with the drain below the source
    parameter real isd   = 1e-15  from (0:inf);  // A
    parameter real nd    = 1.0    from (0:inf);
    // output capacitance, gate low: C_ds(V) = cds0 + cj0 / (1 + V/pb)^mj
    parameter real cds0  = 10e-15 from [0:inf);  // F
    parameter real cj0   = 50e-15 from [0:inf);  // F
    parameter real pb    = 0.8    from (0:inf);  // V
    parameter real mj    = 0.4    from (0:1);
    // feedback capacitance against V_DG: C_gd(V) = cgd0 + cgj / (1 + V/pbg)^mg
    parameter real cgd0  = 40e-15 from [0:inf);  // F
    parameter real cgj   = 20e-15 from [0:inf);  // F
    parameter real pbg   = 0.8    from (0:inf);  // V
    parameter real mg    = 0.4    from (0:1);
    // channel charge from the drain, gate rising, drain at 0 V, beyond C_gd's own:
    // q_ch(V_GS) = cch sch ln(1 + e^((V_GS - vch)/sch))
    parameter real cch   = 80e-15 from [0:inf);  // F
    parameter real vch   = 0.5;                  // V
    parameter real sch   = 0.1    from (0:inf);  // V

    real vds, vgx, vx, sgn, vov, vdsat, vde, ich;

    // charge of c0 + cj / (1 + V/pbx)^m from 0 to v
    // below v = 0 (a forward-biased junction, or the gate above the drain) at the 0 V capacitance
    analog function real qlaw;
        input v, c0, cj, pbx, m;
        real v, c0, cj, pbx, m;
        begin
            if (v >= 0)
                qlaw = c0 * v + cj * pbx / (1.0 - m) * (pow(1.0 + v / pbx, 1.0 - m) - 1.0);
            else
                qlaw = (c0 + cj) * v;
        end
    endfunction

    analog begin
        // -- channel: symmetric, the lower of d and s acts as the source
        vds = V(d, s);
        if (vds >= 0) begin
            vgx = V(g, s);
            vx = vds;
            sgn = 1.0;
        end else begin
            vgx = V(g, d);
            vx = -vds;
            sgn = -1.0;
        end
        // overdrive with a smooth turn-on about vth, lowered by the drain:
        //   V_ov = vsm ln(1 + e^((V_GS - vth + sigma V_DS)/vsm)), which is V_GS - vth + sigma V_DS above it
        vov = vsm * ln(1.0 + limexp((vgx - vth + sigma * vx) / vsm));
        // saturation voltage with velocity saturation, and V_DS limited to it (a smooth minimum)
        vdsat = vov * ecl / (vov + ecl);
        vde = vx * vdsat / pow(pow(vx, 4) + pow(vdsat, 4) + 1e-24, 0.25);
        // triode law with mobility reduction and velocity saturation: R_on = (1 + theta V_ov) / (kp V_ov)
        ich = kp / (1.0 + theta * vov) * (vov - 0.5 * vde) * vde / (1.0 + vde / ecl);
        I(d, s) <+ sgn * ich;

        // -- drain-body junction, forward when the drain is below the body (source)
        I(s, d) <+ isd * (limexp(V(s, d) / (nd * $vt)) - 1.0);

        // -- output capacitance C_ds(V), drain to source
        I(d, s) <+ ddt(qlaw(V(d, s), cds0, cj0, pb, mj));

        // -- feedback capacitance C_gd(V), drain to the gate input
        //    Choi and Long ("The Effect of Transistor Feedback Capacitance in Class-E Power Amplifiers",
        //    section II.B, equations 9 and 10) load the drain with C_gd [1 + V_in,max (1 + cos(pi D)) /
        //    v_DS,max]. With the gate as an input voltage this branch carries both parts where they
        //    happen. For the square drive V_in,max (1 + cos(pi D)) is V_th, and it moves on the gate's
        //    edges (the bench prints the weight, v_DS,max from their equations 3 and 7).
        I(d, g) <+ ddt(qlaw(V(d, g), cgd0, cgj, pbg, mg));

        // -- channel charge, drawn from the drain as the gate rises and given back as it falls
        //    It is measured with the drain held at 0 V, where a Class-E switch turns on and off.
        I(d, s) <+ ddt(-cch * sch * ln(1.0 + limexp((V(g, s) - vch) / sch)));
    end
endmodule

// ---- trim bank at one code

// two series R-C branches fitted at 400 MHz and its harmonics
module autern_bank(d, s);
    inout d, s;
    electrical d, s, x, y;

    parameter real cb = 300e-15 from (0:inf);  // F, main branch
    parameter real rb = 10.0    from [0:inf);  // ohm, main branch
    // The off bits' plates lose through their bias parts, not in series with the whole bank, so
    // their loss is a branch of its own.
    parameter real cx = 0.0     from [0:inf);  // F, loss branch
    parameter real rx = 50e3    from (0:inf);  // ohm, loss branch

    analog begin
        if (rb > 0)
            I(d, x) <+ V(d, x) / rb;
        else
            V(d, x) <+ 0.0;
        I(x, s) <+ ddt(cb * V(x, s));
        I(d, y) <+ V(d, y) / rx;
        I(y, s) <+ ddt(cx * V(y, s));
    end
endmodule

// ---- driver power

// buf18, ls25, drv_pre and drv_out with the switch's gate, from the driver run
module autern_drive(vddg, vddl, vss);
    inout vddg, vddl, vss;
    electrical vddg, vddl, vss;

    parameter real f0     = 400e6    from (0:inf);  // Hz, carrier
    parameter real eg     = 3e-12    from [0:inf);  // J per cycle from the gate rail
    parameter real el     = 0.25e-12 from [0:inf);  // J per cycle from the logic supply
    parameter real vg_nom = 2.5      from (0:inf);  // V, gate rail of the driver run
    parameter real vl_nom = 1.8      from (0:inf);  // V, logic supply of the driver run

    // mean supply currents E f0 / V_nom
    analog begin
        I(vddg, vss) <+ eg * f0 / vg_nom;
        I(vddl, vss) <+ el * f0 / vl_nom;
    end
endmodule
