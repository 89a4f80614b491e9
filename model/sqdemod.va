// sqdemod: behavioural model of the square-law four-quadrant multiplier (Verilog-A, OpenVAF).
// Hazard: OpenVAF is continuous-time: ddt and plain expressions only (no transition, cross, timer,
// absdelay or idtmod). Ports as the IP: vdd vss in1p in1n in2p in2n outp outn pd.

`include "disciplines.vams"
`include "constants.vams"

module sqdemod_va(vdd, vss, in1p, in1n, in2p, in2n, outp, outn, pd);
    inout vdd, vss, in1p, in1n, in2p, in2n, outp, outn;
    input pd;
    electrical vdd, vss, in1p, in1n, in2p, in2n, outp, outn, pd;
    electrical s1, s2, s3, s4;      // summing nodes: the followers' gates
    electrical a1, a2, a3, a4;      // gate response, first state (volts)
    electrical b1, b2, b3, b4;      // gate response, second state (its rate over w0, volts)
    electrical p1, p2, p3, p4;      // gate response, the real pole's state: the quad's gates (volts)
    electrical dvs;                 // the cmfb's move of the quad's source (volts)
    electrical en;                  // wake state: 1 awake, 0 in power-down (volts as a number)

    // summer
    parameter real rin   = 19.76e3 from (0:inf);      // each input resistor, Ohm
    parameter real gf    = 0.973   from (0:inf);      // follower gain, gate per summing node
    parameter real vcmi0 = 0.78;                      // input common mode the rest levels belong to, V
    parameter real f01   = 0.2412;                    // rest level of each gate at vcmi0, V
    parameter real f02   = 0.2412;
    parameter real f03   = 0.2412;
    parameter real f04   = 0.2412;
    parameter real fgn   = 39.7e6  from (0:inf);      // gate response: natural frequency, Hz
    parameter real qg    = 0.905   from (0:inf);      // gate response: quality factor
    parameter real fgz   = 148e6   from (0:inf);      // gate response: zero, Hz
    parameter real fgp   = 660e6   from (0:inf);      // gate response: real pole, Hz (the drawn
                                                      // resistors' distributed RC and wiring)
    parameter real kr    = 32.2e-18 from [0:inf);     // followers' rectification: a gate's shift
                                                      // per (its rate)^2, s^2/V
    // core
    parameter real f0    = 0.2412;                    // gate level the core was fitted at, V
    parameter real kp    = 0.710e-3 from (0:inf);     // square-law coefficient, A/V^2
    parameter real vov0  = 0.211;                     // overdrive at rest (gates at f0), V
    parameter real theta = 0.70;                      // mobility term, 1/V
    parameter real nsub  = 1.59    from (0:inf);      // slope factor of the moderate-inversion tail
    parameter real rout  = 3.92e3  from (0:inf);      // output resistance a side, Ohm
    parameter real cint  = 0.289e-12 from [0:inf);    // own capacitance a side, F
    parameter real vocm  = 0.116;                     // output common mode, V
    parameter real vos   = 0.0;                       // output offset, V
    parameter real ft1   = 0.0;                       // feedthrough of V1, V per V of gate difference
    parameter real ft2   = 0.0;                       // feedthrough of V2, V per V of gate difference
    // cmfb: loop bandwidth, the CM loop's unity gain at tt (bench stb); not extracted per corner
    parameter real fcm   = 3.3e6   from (0:inf);
    // supply current: the idd bench at tt (233 uA, extracted core); not extracted per corner
    parameter real idd   = 233e-6  from [0:inf);
    // power-down: supply current with pd high (leakage): bench pd at tt, 0.9 nA (extracted core)
    parameter real idd_pd = 0.9e-9 from [0:inf);
    // power-down: wake-up time constant after pd falls: bench wake at tt settles to 1 % in 0.6 us,
    // tau = 0.6 us / ln(100)
    parameter real tau_wake = 0.13e-6 from (0:inf);
    // power-down: half-width of the pin's threshold region around vdd/2, V
    parameter real vpdw  = 0.06    from (0:inf);

    real w0, wp, rz, nvt2, itot0, gm0, y1, y2, y3, y4, g1, g2, g3, g4;
    real t1, t2, t3, t4, r1, r2, r3, r4;
    real x1, x2, x3, x4, i1, i2, i3, i4, w1, w2, vst;
    real upd, spd;

    // quad device current against its overdrive: square law, mobility term, moderate-inversion tail
    analog function real iquad;
        input x, k, th, nv2;
        real x, k, th, nv2, xe, a;
        begin
            a = x / nv2;
            if (a > 40.0)
                xe = x;
            else
                xe = nv2 * ln(1.0 + exp(a));
            iquad = 0.5 * k * xe * xe * (1.0 + th * xe);
        end
    endfunction

    analog begin
        w0   = 2.0 * `M_PI * fgn;
        wp   = 2.0 * `M_PI * fgp;
        rz   = fgn / fgz;
        nvt2 = 2.0 * nsub * $vt;
        itot0 = 4.0 * iquad(vov0, kp, theta, nvt2);
        gm0  = (iquad(vov0 + 1e-4, kp, theta, nvt2) - iquad(vov0 - 1e-4, kp, theta, nvt2)) / 2e-4;

        // summer: the eight input resistors
        I(in1p, s1) <+ V(in1p, s1) / rin;
        I(in2p, s1) <+ V(in2p, s1) / rin;
        I(in1n, s2) <+ V(in1n, s2) / rin;
        I(in2n, s2) <+ V(in2n, s2) / rin;
        I(in1p, s3) <+ V(in1p, s3) / rin;
        I(in2n, s3) <+ V(in2n, s3) / rin;
        I(in1n, s4) <+ V(in1n, s4) / rin;
        I(in2p, s4) <+ V(in2p, s4) / rin;

        // followers: a' = w0*b, b' = w0*(target - a - b/q), y = a + (w0/wz)*b (1 S branches)
        t1 = f01 + gf * (V(s1, vss) - vcmi0);
        t2 = f02 + gf * (V(s2, vss) - vcmi0);
        t3 = f03 + gf * (V(s3, vss) - vcmi0);
        t4 = f04 + gf * (V(s4, vss) - vcmi0);
        I(a1, vss) <+ ddt(V(a1, vss)) / w0 - V(b1, vss);
        I(b1, vss) <+ ddt(V(b1, vss)) / w0 - (t1 - V(a1, vss) - V(b1, vss) / qg);
        I(a2, vss) <+ ddt(V(a2, vss)) / w0 - V(b2, vss);
        I(b2, vss) <+ ddt(V(b2, vss)) / w0 - (t2 - V(a2, vss) - V(b2, vss) / qg);
        I(a3, vss) <+ ddt(V(a3, vss)) / w0 - V(b3, vss);
        I(b3, vss) <+ ddt(V(b3, vss)) / w0 - (t3 - V(a3, vss) - V(b3, vss) / qg);
        I(a4, vss) <+ ddt(V(a4, vss)) / w0 - V(b4, vss);
        I(b4, vss) <+ ddt(V(b4, vss)) / w0 - (t4 - V(a4, vss) - V(b4, vss) / qg);
        y1 = V(a1, vss) + rz * V(b1, vss);
        y2 = V(a2, vss) + rz * V(b2, vss);
        y3 = V(a3, vss) + rz * V(b3, vss);
        y4 = V(a4, vss) + rz * V(b4, vss);
        // each gate's rate, y' = w0*(b + rz*(target - a - b/q)), V/s (the real pole left out)
        r1 = w0 * (V(b1, vss) + rz * (t1 - V(a1, vss) - V(b1, vss) / qg));
        r2 = w0 * (V(b2, vss) + rz * (t2 - V(a2, vss) - V(b2, vss) / qg));
        r3 = w0 * (V(b3, vss) + rz * (t3 - V(a3, vss) - V(b3, vss) / qg));
        r4 = w0 * (V(b4, vss) + rz * (t4 - V(a4, vss) - V(b4, vss) / qg));
        // the real pole: p' = wp*(y - p), the gate g = p (1 S branches)
        I(p1, vss) <+ ddt(V(p1, vss)) / wp - (y1 - V(p1, vss));
        I(p2, vss) <+ ddt(V(p2, vss)) / wp - (y2 - V(p2, vss));
        I(p3, vss) <+ ddt(V(p3, vss)) / wp - (y3 - V(p3, vss));
        I(p4, vss) <+ ddt(V(p4, vss)) / wp - (y4 - V(p4, vss));
        // the followers' rectification: each gate higher by kr*(its rate)^2
        g1 = V(p1, vss) + kr * r1 * r1;
        g2 = V(p2, vss) + kr * r2 * r2;
        g3 = V(p3, vss) + kr * r3 * r3;
        g4 = V(p4, vss) + kr * r4 * r4;

        // core: a device's overdrive falls as its gate rises (PMOS) and rises with the source
        x1 = vov0 - (g1 - f0) + V(dvs, vss);
        x2 = vov0 - (g2 - f0) + V(dvs, vss);
        x3 = vov0 - (g3 - f0) + V(dvs, vss);
        x4 = vov0 - (g4 - f0) + V(dvs, vss);
        i1 = iquad(x1, kp, theta, nvt2);
        i2 = iquad(x2, kp, theta, nvt2);
        i3 = iquad(x3, kp, theta, nvt2);
        i4 = iquad(x4, kp, theta, nvt2);

        // cmfb: dvs' = -2*pi*fcm * (total - rest total) / (4*gm0)
        I(dvs, vss) <+ ddt(V(dvs, vss)) / (2.0 * `M_PI * fcm) + (i1 + i2 + i3 + i4 - itot0) / (4.0 * gm0);

        // static terms: offset, and the gate differences that carry V1 and V2 (rest levels out)
        w1 = 0.25 * ((g1 - g2 - (f01 - f02)) + (g3 - g4 - (f03 - f04)));
        w2 = 0.25 * ((g1 - g2 - (f01 - f02)) - (g3 - g4 - (f03 - f04)));
        vst = vos + ft1 * w1 + ft2 * w2;

        // pd: the pin against half the supply, a smooth step over vdd/2 -+ vpdw (0 low, 1 high)
        upd = (V(pd, vss) - 0.5 * V(vdd, vss) + vpdw) / (2.0 * vpdw);
        if (upd <= 0.0)
            spd = 0.0;
        else if (upd >= 1.0)
            spd = 1.0;
        else
            spd = upd * upd * (3.0 - 2.0 * upd);

        // wake state: tau_wake*(1 - spd)*en' = (1 - spd) - en (1 S branch): pd low, en -> 1 with
        // tau_wake; pd high, en = 0 at once and held there, so each wake-up starts from zero
        I(en, vss) <+ tau_wake * (1.0 - spd) * ddt(V(en, vss)) + V(en, vss) - (1.0 - spd);

        // outputs: Norton form around the common mode the cmfb holds, scaled by the wake state
        // (en = 0: both outputs to vss through rout; en = 1: as without the pin)
        I(outp, vss) <+ (V(outp, vss) - V(en, vss) * (vocm + rout * (i1 + i2 - 0.5 * itot0) + 0.5 * vst)) / rout;
        I(outp, vss) <+ ddt(cint * V(outp, vss));
        I(outn, vss) <+ (V(outn, vss) - V(en, vss) * (vocm + rout * (i3 + i4 - 0.5 * itot0) - 0.5 * vst)) / rout;
        I(outn, vss) <+ ddt(cint * V(outn, vss));

        // supply: idd awake, the leakage idd_pd with pd high
        I(vdd, vss) <+ (1.0 - spd) * idd + spd * idd_pd;
    end
endmodule
