// Behavioural two-stage op-amp for the FullrateHoldStudy benches (compiled by OpenVAF, loaded by ngspice).
// One module for all three topologies: fullrate/vamodel.py fits the parameters from the transistor-level
// figures at tt and writes a wrapper subckt per topology. Smooth equations only (no transition, absdelay
// or $bound_step): tanh limits the slew current and the output swing, ddt gives the poles.
//
// Signal path (all internal nodes referred to vss):
//   vd = v(inp,inn) + vos + v(nn)                     nn carries the input-referred noise (0 V in DC)
//   n1: cint*ddt(v) + (v - x0)/r1 = i1(vd)             dominant pole fp1; i1 = gm*vd, tanh-limited to
//                                                      +ip / -in: the slew limit (two edges fitted apart)
//   n2: ddt(v)/(2 pi fp2) + v = v(n1)                 second pole
//   n3: ddt(v)/(2 pi fp3) + v = v(n2)                 optional third pole (fp3 = 0: v(n3) = v(n2))
//   vt = v(n3) + ddt(v(n3))/(2 pi fz)                 optional zero (fz = 0: none; fz < 0: right half plane)
//   out = clip(vt) through rout                        clip = mid + h tanh((vt - mid)/h): the small-signal gain
//                                                      falls to half its peak exactly at out_lo / out_hi
//   vdd -> vss: iq                                     quiescent supply current
// a0 is the gain at the output level vzero (where the benches bias it), so the clip's slope there is
// divided out of the internal gain; x0 puts the output at vzero for vd = 0, so a unity buffer driven at
// vzero - vos shows exactly vos as its offset.
`include "constants.vams"
`include "disciplines.vams"

module opamp_beh(inp, inn, out, vdd, vss);
    inout inp, inn, out, vdd, vss;
    electrical inp, inn, out, vdd, vss;
    electrical n1, n2, n3, nn;

    parameter real a0 = 1000 from (1:inf);          // V/V, DC gain at out = vzero
    parameter real fp1 = 1e5 from (0:inf);          // Hz, dominant pole
    parameter real fp2 = 1e8 from (0:inf);          // Hz, second pole
    parameter real fp3 = 0 from [0:inf);            // Hz, third pole (0 = none)
    parameter real fz = 0;                          // Hz, zero (0 = none, negative = RHP)
    parameter real sr_rise = 100e6 from (0:inf);    // V/s, rising slew limit at the output
    parameter real sr_fall = 100e6 from (0:inf);    // V/s, falling slew limit
    parameter real out_lo = 0.2;                    // V above vss, gain at half its peak
    parameter real out_hi = 1.6;                    // V above vss
    parameter real vzero = 0.9;                     // V above vss, output for zero differential input
    parameter real vos = 0;                         // V, input offset (out - in of a unity buffer)
    parameter real en2 = 0 from [0:inf);            // V^2/Hz, white input noise density
    parameter real kf = 0 from [0:inf);             // 1/f input noise: density kf/f^af (V^2/Hz at 1 Hz)
    parameter real af = 1.0 from (0:inf);           // 1/f exponent
    parameter real iq = 0;                          // A, supply current vdd -> vss
    parameter real rout = 1 from (0:inf);           // Ohm, output resistance (pole with 2 pF far above the GBW)
    parameter real cint = 1e-12 from (0:inf);       // F, internal integrating capacitance (scaling only)

    real mid, h, u0, g0, x0, aint, r1, gm, ip, im, vd, i1, vt, gn, v3;

    analog begin
        mid = 0.5 * (out_lo + out_hi);
        h = (out_hi - out_lo) / sqrt(2.0);
        u0 = (vzero - mid) / h;
        // vzero must lie inside the clip's range; keep atanh finite if it does not
        if (u0 > 0.999) u0 = 0.999;
        if (u0 < -0.999) u0 = -0.999;
        x0 = mid + h * atanh(u0);
        g0 = 1.0 - u0 * u0;                           // clip slope at vzero
        aint = a0 / g0;
        r1 = 1.0 / (`M_TWO_PI * fp1 * cint);
        gm = aint / r1;
        ip = sr_rise * cint / g0;
        im = sr_fall * cint / g0;

        vd = V(inp, inn) + vos + V(nn, vss);
        if (vd >= 0)
            i1 = ip * tanh(gm * vd / ip);
        else
            i1 = im * tanh(gm * vd / im);

        I(vss, n1) <+ i1;
        I(n1, vss) <+ (V(n1, vss) - x0) / r1 + cint * ddt(V(n1, vss));

        // unit-scaled internal stages: gn keeps the currents small against the circuit's abstol
        gn = 1e-3;
        I(n2, vss) <+ gn * (V(n2, vss) - V(n1, vss) + ddt(V(n2, vss)) / (`M_TWO_PI * fp2));
        if (fp3 > 0)
            I(n3, vss) <+ gn * (V(n3, vss) - V(n2, vss) + ddt(V(n3, vss)) / (`M_TWO_PI * fp3));
        else
            I(n3, vss) <+ gn * (V(n3, vss) - V(n2, vss));
        v3 = V(n3, vss);
        if (fz != 0)
            vt = v3 + ddt(v3) / (`M_TWO_PI * fz);
        else
            vt = v3;

        I(out, vss) <+ (V(out, vss) - (mid + h * tanh((vt - mid) / h))) / rout;

        // input-referred noise as a voltage on nn (1 S to vss, noiseless): density en2 + kf/f^af
        I(nn, vss) <+ V(nn, vss);
        I(nn, vss) <+ white_noise(en2, "white");
        I(nn, vss) <+ flicker_noise(kf, af, "flicker");

        I(vdd, vss) <+ iq;
    end
endmodule
