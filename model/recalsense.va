// ----------------------------------------------------------------------------
// recalsense.va   Behavioural model of the current-sense front end
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Smooth max(x, 0), so that the rail clamps keep a continuous derivative
`define SOFTPLUS(x, width) ((x) > 40 * (width) ? (x) : (width) * ln(1 + exp((x) / (width))))

module recalsense(vdd, vss, vsp, vsn, vref, vout, en,
                  trim6, trim5, trim4, trim3, trim2, trim1, trim0,
                  gtrim5, gtrim4, gtrim3, gtrim2, gtrim1, gtrim0);
    inout vdd, vss, vsp, vsn, vref, vout, en;
    inout trim6, trim5, trim4, trim3, trim2, trim1, trim0;
    inout gtrim5, gtrim4, gtrim3, gtrim2, gtrim1, gtrim0;
    electrical vdd, vss, vsp, vsn, vref, vout, en;
    electrical trim6, trim5, trim4, trim3, trim2, trim1, trim0;
    electrical gtrim5, gtrim4, gtrim3, gtrim2, gtrim1, gtrim0;
    electrical inp, inn, tap, reftap, stage, noisy;
    electrical spc, snc, refc, fbc, midp, midn;

    // ------------------------------------------------------------ network
    (*type="instance"*) parameter real r1          = 20e3     from (0:inf);  // R1a and R1b (Ohm)
    (*type="instance"*) parameter real ratio0      = 19.747   from (0:inf);  // R2 and its trim path over R1 and RX, gain code 0, 27 C, 3.3 V
    (*type="instance"*) parameter real cr2         = 0.4e-12  from [0:inf);  // each R2's distributed capacitance, lumped at its middle (F)
    (*type="instance"*) parameter real cin         = 0.5e-12  from [0:inf);  // capacitance of INP and INN to VSS (F)
    (*type="instance"*) parameter real cdiff       = 0.3e-12  from [0:inf);  // capacitance from INP to INN, the pair's through its tail (F)

    // ------------------------------------------------------------ series resistors and trim paths
    // Each path runs from R2's far end (FBC to VOUT, REFC to VREF) through
    // its coarse piece to its middle node and through its fine piece to the
    // pin. Both resistances are taken at gain code 0, and the word's coarse
    // and fine bits lengthen them. R2 is what ratio0 (r1 + rx) leaves.
    (*type="instance"*) parameter real rx              = 350      from (0:inf);  // series resistor at VSP and at VSN (Ohm)
    (*type="instance"*) parameter real cx              = 0.05e-12 from [0:inf);  // its capacitance at the core side (F)
    (*type="instance"*) parameter real rcoarse_out     = 900      from (0:inf);  // FBC to the middle node (Ohm)
    (*type="instance"*) parameter real rfine_out       = 900      from (0:inf);  // middle node to VOUT (Ohm)
    (*type="instance"*) parameter real cend_out        = 1e-12    from [0:inf);  // FBC to VSS (F)
    (*type="instance"*) parameter real cmiddle_out     = 2.5e-12  from [0:inf);  // middle node to VSS (F)
    (*type="instance"*) parameter real cend_pin_out    = 0.8e-12  from [0:inf);  // FBC to VOUT (F)
    (*type="instance"*) parameter real cmiddle_pin_out = 2e-12    from [0:inf);  // middle node to VOUT (F)
    (*type="instance"*) parameter real cpin_out        = 5e-12    from [0:inf);  // VOUT to VSS, the block's own (F)
    (*type="instance"*) parameter real rcoarse_ref     = 900      from (0:inf);  // REFC to the middle node (Ohm)
    (*type="instance"*) parameter real rfine_ref       = 900      from (0:inf);  // middle node to VREF (Ohm)
    (*type="instance"*) parameter real cend_ref        = 1e-12    from [0:inf);  // REFC to VSS (F)
    (*type="instance"*) parameter real cmiddle_ref     = 2.5e-12  from [0:inf);  // middle node to VSS (F)
    (*type="instance"*) parameter real cend_pin_ref    = 0.8e-12  from [0:inf);  // REFC to VREF (F)
    (*type="instance"*) parameter real cmiddle_pin_ref = 2e-12    from [0:inf);  // middle node to VREF (F)
    (*type="instance"*) parameter real cpin_ref        = 5e-12    from [0:inf);  // VREF to VSS (F)

    // ------------------------------------------------------------ amplifier
    (*type="instance"*) parameter real gm1         = 0.55e-3  from (0:inf);  // input pair transconductance at 1.65 V core common mode (S)
    (*type="instance"*) parameter real gm1_slope   = 0.0;                    // relative change of gm1 per volt of common mode (1/V)
    (*type="instance"*) parameter real gm1_curve   = 0.0;                    // relative change of gm1 per volt squared (1/V^2)
    (*type="instance"*) parameter real ro1         = 1e9      from (0:inf);  // first-stage output resistance (Ohm)
    (*type="instance"*) parameter real cc          = 7.5e-12  from (0:inf);  // Miller capacitance, both halves (F)
    (*type="instance"*) parameter real gm2         = 2e-3     from (0:inf);  // output stage transconductance (S)
    (*type="instance"*) parameter real ro2         = 1e6      from (0:inf);  // output stage resistance, load excluded (Ohm)
    (*type="instance"*) parameter real headroom    = 0.15     from (0:inf);  // VOUT swing limit from either rail (V)
    (*type="instance"*) parameter real idd         = 250e-6   from [0:inf);  // supply current with EN high and no load (A)

    // ------------------------------------------------------------ offset
    // Input-referred, at VSP - VSN, at 27 C, 3.3 V and code 64. The drift
    // law g(T) = dT + drift_curve dT^2 is shared by the random terms.
    (*type="instance"*) parameter real vos         = 0.0;                    // random offset of one part (V)
    (*type="instance"*) parameter real vos_drift   = 0.0;                    // random drift coefficient of one part (V/K)
    (*type="instance"*) parameter real vos_tc      = 0.0;                    // fractional drift of vos along g(T) (1/K)
    (*type="instance"*) parameter real drift_curve = 0.0;                    // curvature of g(T) (1/K)
    (*type="instance"*) parameter real sys         = 0.0;                    // systematic offset of the nominal part (V)
    (*type="instance"*) parameter real sys_t1      = 0.0;                    // its first-order temperature coefficient (V/K)
    (*type="instance"*) parameter real sys_t2      = 0.0;                    // its second-order temperature coefficient (V/K^2)
    (*type="instance"*) parameter real sys_v       = 0.0;                    // its supply coefficient (V/V)

    // ------------------------------------------------------------ trim
    // Each bit's own input-referred weight at 27 C, 3.3 V and mid-scale, so
    // that a DNL shows, and one law in temperature and supply for all of
    // them. The correction c = sum - w6 bends as c + trim_cubic c^3.
    (*type="instance"*) parameter real w0          = 0.1953e-3;              // TRIM0 (V)
    (*type="instance"*) parameter real w1          = 0.3906e-3;              // TRIM1 (V)
    (*type="instance"*) parameter real w2          = 0.7813e-3;              // TRIM2 (V)
    (*type="instance"*) parameter real w3          = 1.5625e-3;              // TRIM3 (V)
    (*type="instance"*) parameter real w4          = 3.125e-3;               // TRIM4 (V)
    (*type="instance"*) parameter real w5          = 6.25e-3;                // TRIM5 (V)
    (*type="instance"*) parameter real w6          = 12.5e-3;                // TRIM6 (V)
    (*type="instance"*) parameter real trim_cubic  = 0.0;                    // bend of the correction towards the ends of the range (1/V^2)
    (*type="instance"*) parameter real step_t1     = 0.0;                    // relative step change per kelvin (1/K)
    (*type="instance"*) parameter real step_t2     = 0.0;                    // relative step change per kelvin squared (1/K^2)
    (*type="instance"*) parameter real step_v      = 0.0;                    // relative step change per volt of supply (1/V)

    // ------------------------------------------------------------ gain trim
    // Each GTRIM bit lengthens its piece of the trim path by its own share
    // of R2 and the path at code 0, so that the ratio is ratio0 (1 + sum)
    // at 27 C and 3.3 V. Bits 0 to 2 lengthen the fine piece and bits 3 to 5
    // the coarse one. One law in temperature and supply scales the ratio at
    // every code.
    (*type="instance"*) parameter real gw0         = 0.0004;                 // GTRIM0 (relative)
    (*type="instance"*) parameter real gw1         = 0.0008;                 // GTRIM1 (relative)
    (*type="instance"*) parameter real gw2         = 0.0016;                 // GTRIM2 (relative)
    (*type="instance"*) parameter real gw3         = 0.0032;                 // GTRIM3 (relative)
    (*type="instance"*) parameter real gw4         = 0.0064;                 // GTRIM4 (relative)
    (*type="instance"*) parameter real gw5         = 0.0128;                 // GTRIM5 (relative)
    (*type="instance"*) parameter real gain_t1     = 0.0;                    // relative gain change per kelvin (1/K)
    (*type="instance"*) parameter real gain_t2     = 0.0;                    // relative gain change per kelvin squared (1/K^2)
    (*type="instance"*) parameter real gain_v      = 0.0;                    // relative gain change per volt of supply (1/V)

    // ------------------------------------------------------------ noise
    // Input-referred at VSP - VSN, network resistors included:
    // vn^2 (f) = vn_white^2 (1 + (vn_corner / f)^vn_slope)
    (*type="instance"*) parameter real vn_white    = 30e-9    from [0:inf);  // white noise density (V/rtHz)
    (*type="instance"*) parameter real vn_corner   = 2e3      from [0:inf);  // flicker corner (Hz)
    (*type="instance"*) parameter real vn_slope    = 1.0      from (0:2];    // flicker exponent

    real supply, dt, drift, step_law, code_sum, cm_shift, gain1, enabled, refer;
    real fine, coarse, law, ratio, span, r2_out, r2_ref;
    real correction, offset, vin, drive, source, sink, over, under;

    analog begin
        supply  = V(vdd, vss);
        dt      = $temperature - (`P_CELSIUS0 + 27.0);
        enabled = V(en, vss) > 0.5 * supply ? 1.0 : 0.0;

        // Offset against code
        drift    = dt + drift_curve * dt * dt;
        step_law = 1.0 + step_t1 * dt + step_t2 * dt * dt + step_v * (supply - 3.3);
        code_sum = (V(trim0, vss) > 0.5 * supply ? w0 : 0.0)
                 + (V(trim1, vss) > 0.5 * supply ? w1 : 0.0)
                 + (V(trim2, vss) > 0.5 * supply ? w2 : 0.0)
                 + (V(trim3, vss) > 0.5 * supply ? w3 : 0.0)
                 + (V(trim4, vss) > 0.5 * supply ? w4 : 0.0)
                 + (V(trim5, vss) > 0.5 * supply ? w5 : 0.0)
                 + (V(trim6, vss) > 0.5 * supply ? w6 : 0.0);
        correction = code_sum - w6;
        offset   = sys + sys_t1 * dt + sys_t2 * dt * dt + sys_v * (supply - 3.3)
                 + vos * (1.0 + vos_tc * drift) + vos_drift * drift
                 + step_law * (correction + trim_cubic * correction * correction * correction);

        // Ratio against gain code
        fine   = (V(gtrim0, vss) > 0.5 * supply ? gw0 : 0.0)
               + (V(gtrim1, vss) > 0.5 * supply ? gw1 : 0.0)
               + (V(gtrim2, vss) > 0.5 * supply ? gw2 : 0.0);
        coarse = (V(gtrim3, vss) > 0.5 * supply ? gw3 : 0.0)
               + (V(gtrim4, vss) > 0.5 * supply ? gw4 : 0.0)
               + (V(gtrim5, vss) > 0.5 * supply ? gw5 : 0.0);
        law    = 1.0 + gain_t1 * dt + gain_t2 * dt * dt + gain_v * (supply - 3.3);
        ratio  = ratio0 * (1.0 + fine + coarse) * law;
        span   = ratio0 * law * (r1 + rx);
        r2_out = span - rcoarse_out - rfine_out;
        r2_ref = span - rcoarse_ref - rfine_ref;

        // Difference network
        I(vsp, spc)      <+ V(vsp, spc) / rx;
        I(spc, vss)      <+ cx * ddt(V(spc, vss));
        I(spc, inp)      <+ V(spc, inp) / r1;
        I(inp, reftap)   <+ V(inp, reftap) / (0.5 * r2_ref);
        I(reftap, refc)  <+ V(reftap, refc) / (0.5 * r2_ref);
        I(reftap, vss)   <+ cr2 * ddt(V(reftap, vss));
        I(vsn, snc)      <+ V(vsn, snc) / rx;
        I(snc, vss)      <+ cx * ddt(V(snc, vss));
        I(snc, inn)      <+ V(snc, inn) / r1;
        I(inn, tap)      <+ V(inn, tap) / (0.5 * r2_out);
        I(tap, fbc)      <+ V(tap, fbc) / (0.5 * r2_out);
        I(tap, vss)      <+ cr2 * ddt(V(tap, vss));
        I(inp, vss)      <+ cin * ddt(V(inp, vss));
        I(inn, vss)      <+ cin * ddt(V(inn, vss));
        I(inp, inn)      <+ cdiff * ddt(V(inp, inn));

        // Trim paths
        I(refc, midp)    <+ V(refc, midp) / (rcoarse_ref + span * coarse);
        I(midp, vref)    <+ V(midp, vref) / (rfine_ref + span * fine);
        I(refc, vss)     <+ cend_ref * ddt(V(refc, vss));
        I(refc, vref)    <+ cend_pin_ref * ddt(V(refc, vref));
        I(midp, vss)     <+ cmiddle_ref * ddt(V(midp, vss));
        I(midp, vref)    <+ cmiddle_pin_ref * ddt(V(midp, vref));
        I(vref, vss)     <+ cpin_ref * ddt(V(vref, vss));
        I(fbc, midn)     <+ V(fbc, midn) / (rcoarse_out + span * coarse);
        I(midn, vout)    <+ V(midn, vout) / (rfine_out + span * fine);
        I(fbc, vss)      <+ cend_out * ddt(V(fbc, vss));
        I(fbc, vout)     <+ cend_pin_out * ddt(V(fbc, vout));
        I(midn, vss)     <+ cmiddle_out * ddt(V(midn, vss));
        I(midn, vout)    <+ cmiddle_pin_out * ddt(V(midn, vout));
        I(vout, vss)     <+ cpin_out * ddt(V(vout, vss));

        // Input noise on a 1 Ohm node. Offset and noise are referred to the
        // amplifier's inputs by ratio / (1 + ratio), because the network
        // gains them by 1 + ratio where the signal sees ratio.
        refer = ratio / (1.0 + ratio);
        I(noisy, vss) <+ V(noisy, vss);
        I(noisy, vss) <+ white_noise(pow(refer * vn_white, 2), "white");
        I(noisy, vss) <+ flicker_noise(pow(refer * vn_white, 2) * pow(vn_corner, vn_slope), vn_slope, "flicker");

        // Input stage, gm1 following the core common mode
        cm_shift = 0.5 * (V(inp, vss) + V(inn, vss)) - 1.65;
        gain1    = enabled * gm1 * (1.0 + gm1_slope * cm_shift + gm1_curve * cm_shift * cm_shift);
        vin      = V(inp, inn) + refer * offset + V(noisy, vss);
        I(stage, vss) <+ gain1 * vin;
        I(stage, vss) <+ V(stage, vss) / ro1;
        I(stage, vout) <+ cc * ddt(V(stage, vout));

        // Output stage, sourcing from VDD and sinking to VSS. The split is
        // rounded over about 1 uA so that its derivative stays continuous.
        drive  = -enabled * gm2 * V(stage, vss);
        source = 0.5 * (drive + sqrt(drive * drive + 1e-12));
        sink   = source - drive;
        I(vdd, vout) <+ source;
        I(vout, vss) <+ sink;
        I(vout, vss) <+ V(vout, vss) / ro2;

        // Rail clamps
        over  = V(vout, vss) - (supply - headroom);
        under = headroom - V(vout, vss);
        I(vout, vss) <+ enabled * 10 * gm2 * `SOFTPLUS(over, 0.01);
        I(vss, vout) <+ enabled * 10 * gm2 * `SOFTPLUS(under, 0.01);

        I(vdd, vss) <+ enabled * idd;
    end
endmodule
