`include "constants.vams"
`include "disciplines.vams"

// gloam.model_bench fits every parameter to the corner's block runs; the defaults are tt's.
// fb and v1 come out as pairs (divider and amplifier side, amplifier and driver side) so that
// the loop can be broken at both, as on the transistors.
module gloam_ldo(vin, vss, vout, vref, fbd, fba, v1, v1d);
inout vin, vss, vout, vref, fbd, fba, v1, v1d;
electrical vin, vss, vout, vref, fbd, fba, v1, v1d;
electrical cfn, mir, a, vg, pd, vbuf, cxc, cxf;

// divider
parameter real kdiv = 0.3333;
parameter real rdiv = 1.2e6 from (0:inf);
parameter real rth = 2.7e5 from (0:inf);
parameter real cfb = 30e-15 from [0:inf);
parameter real cfbvin = 0 from [0:inf);           // trim inverters and mux gates, vin onto fb
parameter real dnw = 4e-15 from [0:inf);          // fb white noise, V^2/Hz
parameter real dnf = 0 from [0:inf);              // fb flicker noise, V^2 at 1 Hz

// error amplifier
parameter real gm1 = 100e-6 from (0:inf);
parameter real itail = 6e-6 from (0:inf);
parameter real i3 = 5e-6 from (0:inf);            // fold sinks
parameter real vos = 0;
parameter real g1 = 1e-10 from [0:inf);           // output conductance at v1
parameter real gvin = 2e-9 from [0:inf);          // current into v1 against vin
parameter real cvin = 50e-15 from [0:inf);        // the same against the rate of vin
parameter real vinq = 1.8;                        // vin of the block runs
parameter real v1q = 0.6;
parameter real c1 = 0.3e-12 from (0:inf);         // v1 to ground, amplifier, cc's plates and wire
parameter real c1d = 0.1e-12 from (0:inf);        // v1 to ground, driver gates
parameter real fm = 1e6 from (0:inf);             // mirror pole
parameter real vt4 = 0.04 from (0:inf);           // m4b slope at cfn
parameter real c4 = 0.5e-12 from (0:inf);
parameter real dv4 = 0.6 from (0:inf);            // cfn headroom above its bias
parameter real iqa = 30e-6 from [0:inf);          // amplifier and bias supply current
parameter real enw = 1e-16 from [0:inf);          // input white noise, V^2/Hz
parameter real enf = 0 from [0:inf);              // input flicker noise, V^2 at 1 Hz

// driver
parameter real i1d = 8e-6 from (0:inf);
parameter real i2d = 2e-6 from (0:inf);
parameter real kvd = 0.02 from [0:inf);           // i1 and i2 against vin, per volt
parameter real cdvin = 0 from [0:inf);            // vg sink against the rate of vin
parameter real ndrv = 26 from (0:inf);            // m7b : m7a
parameter real i6s = 2e-6 from (0:inf);           // m6 as ekv: i6s ekv((v1 - v6t) / v6n)
parameter real v6t = 0.5;
parameter real v6n = 0.04 from (0:inf);
parameter real n7 = 1.3 from (0:inf);             // m7a slope factor
parameter real i7s = 76e-9 from (0:inf);          // m7a specific current, from node a's pole at 0.5 and 50 mA
parameter real ca = 47e-15 from (0:inf);
parameter real lam7 = 0.1 from [0:inf);           // m7b's output conductance over its current
parameter real vgq = 1.26;                        // vg of the block run that gave i1d and lam7
parameter real rdet = 0.0417 from (0:inf);        // clamp detector, m6h / m6 over mpx / mpy
parameter real icl = 1e-6 from (0:inf);           // detector sink, one nb unit
parameter real khc = 4 from [0:inf);              // mnz : mny
parameter real vlo = 0.6;                         // low clamp knee, where dl flips
parameter real ilo = 50e-6 from [0:inf);          // follower current just past the knee
parameter real glo = 1e-3 from [0:inf);
parameter real slo = 2e-3 from (0:inf);

// pull-down
parameter real ipds = 1e-6 from (0:inf);          // mpd as ekv: ipds ekv((pd - vpdt) / vpdn)
parameter real vpdt = 0.5;
parameter real vpdn = 0.04 from (0:inf);
parameter real kpd = 3000 from (0:inf);           // mpd : mnw
parameter real cpd = 10e-12 from (0:inf);

// pass device and replicas
parameter real ips = 0.1 from (0:inf);            // mp as ekv: ips ekv((vsg - vpt) / vpn)
parameter real vpt = 0.6;
parameter real vpn = 0.04 from (0:inf);
parameter real lamp = 0.05 from [0:inf);
parameter real k1 = 1000 from (0:inf);            // mp : ms1
parameter real k2 = 2 from (0:inf);              // ms2 : ms1
parameter real cg = 30e-12 from (0:inf);          // vg to vin
parameter real cgd = 3e-12 from [0:inf);          // vg to vout
parameter real ibl = 16e-6 from [0:inf);

// buffer
parameter real ifl = 3e-6 from [0:inf);
parameter real i8s = 2e-6 from (0:inf);           // m8 as ekv: i8s ekv((vbuf - v8t) / v8n)
parameter real v8t = 0.5;
parameter real v8n = 0.04 from (0:inf);
parameter real cbuf = 1.7e-12 from (0:inf);       // mostly the shield under cc

// compensation
parameter real cf = 135e-12 from (0:inf);
parameter real rzf = 45e3 from (0:inf);
parameter real cpf = 5e-12 from [0:inf);
parameter real cc = 45e-12 from (0:inf);
parameter real rzc = 1.27e6 from (0:inf);
parameter real cs = 0.25e-12 from [0:inf);
parameter real cpc = 0.5e-12 from [0:inf);

// smooth max(x, 0) with a knee of width s
analog function real softplus;
    input x, s;
    real x, s;
    begin
        if (x > 40 * s)
            softplus = x;
        else
            softplus = s * ln(1 + exp(x / s));
    end
endfunction

// ekv interpolation from weak to strong inversion, never negative
analog function real ekv;
    input x;
    real x;
    real h;
    begin
        if (x > 80)
            h = x / 2;
        else
            h = ln(1 + exp(x / 2));
        ekv = h * h;
    end
endfunction

// soft compliance near a rail
analog function real room;
    input v, s;
    real v, s;
    begin
        room = 1 - exp(-softplus(v, 0.2 * s) / s);
    end
endfunction

real vt, vid, i1, i1a, i1b, i4b, i6, i7a, excess, vsg, vsd, xf, ip, is1, is2, imir_target;

analog begin
    vt = $vt;

    // divider
    I(vout, vss) <+ V(vout, vss) / rdiv;
    I(fbd, vss) <+ (V(fbd, vss) - kdiv * V(vout, vss)) / rth + ddt(cfb * V(fbd, vss));
    I(vss, fbd) <+ cfbvin * ddt(V(vin, vss));
    I(fbd, vss) <+ white_noise(dnw / (rth * rth), "divider_white");
    I(fbd, vss) <+ flicker_noise(dnf / (rth * rth), 1, "divider_flicker");

    // input pair
    vid = V(fba, vref) - vos;
    i1a = 0.5 * itail * (1 - tanh(vid * gm1 / itail));
    i1b = itail - i1a;

    // fold, fb side, mirrored onto v1 through the mirror's pole
    imir_target = softplus(i3 - i1a, 0.02 * i3);
    I(mir, vss) <+ 1e-6 * (V(mir, vss) - 1e6 * imir_target) + ddt(1e-6 * V(mir, vss) / (`M_TWO_PI * fm));
    I(vin, v1) <+ 1e-6 * V(mir, vss) * room(V(vin, v1), 0.05);

    // fold, vref side: m4b as a common gate from cfn to v1
    i4b = (i3 - 0.5 * itail) * ekv(-V(cfn, vss) / vt4) / ekv(0) * room(V(v1, vss), 0.05);
    I(v1, cfn) <+ i4b;
    I(cfn, vss) <+ i3 - i1b + ddt(c4 * V(cfn, vss));
    I(cfn, vss) <+ 1e-4 * softplus(V(cfn, vss) - dv4, 0.02);

    // amplifier output
    I(v1, vss) <+ g1 * (V(v1, vss) - v1q) + ddt(c1 * V(v1, vss));
    I(vss, v1) <+ gvin * (V(vin, vss) - vinq) + cvin * ddt(V(vin, vss));
    I(v1, vss) <+ white_noise(gm1 * gm1 * enw, "pair_white");
    I(v1, vss) <+ flicker_noise(gm1 * gm1 * enf, 1, "pair_flicker");
    I(vin, vss) <+ iqa;

    // driver: m6 steals i1 from the m7a diode, m7b sinks n times m7a from vg
    i6 = i6s * ekv((V(v1d, vss) - v6t) / v6n);
    I(v1d, vss) <+ ddt(c1d * V(v1d, vss));
    i7a = i7s * ekv(V(a, vss) / (n7 * vt));
    i1 = i1d * (1 + kvd * (V(vin, vss) - vinq));
    I(a, vss) <+ i7a - softplus(i1 - i6, 0.02 * i1d) + ddt(ca * V(a, vss));
    // i7a was read at vg = vgq, where m7b's output conductance is already in it
    I(vg, vss) <+ ndrv * i7a * room(V(vg, vss), 0.1) * (1 + lam7 * V(vg, vss)) / (1 + lam7 * vgq);
    I(vin, vg) <+ i2d * (1 + kvd * (V(vin, vss) - vinq)) * room(V(vin, vg), 0.05);
    I(vg, vss) <+ cdvin * ddt(V(vin, vss)) * room(V(vg, vss), 0.1);
    I(vin, vss) <+ i1;

    // v1 clamps
    excess = softplus(rdet * i6 - icl, 0.05 * icl);
    I(v1d, vss) <+ khc * excess;
    I(vin, v1d) <+ ilo / (1 + exp((V(v1d, vss) - vlo) / slo)) + glo * softplus(vlo - V(v1d, vss), slo);

    // pull-down and its gate
    I(pd, vss) <+ ipds / kpd * ekv((V(pd, vss) - vpdt) / vpdn) - excess + ddt(cpd * V(pd, vss));
    I(vout, vss) <+ ipds * ekv((V(pd, vss) - vpdt) / vpdn) * room(V(vout, vss), 0.1);

    // pass device, ms1 diode on vg, ms2 into the buffer
    vsg = V(vin, vg);
    vsd = V(vin, vout);
    xf = (vsg - vpt) / vpn;
    ip = ips * (ekv(xf) - ekv(xf - vsd / vt)) * (1 + lamp * softplus(vsd, 0.05));
    I(vin, vout) <+ ip;
    is1 = ips / k1 * (ekv(xf) - ekv(xf - vsg / vt)) * (1 + lamp * vsg);
    I(vin, vg) <+ is1;
    is2 = k2 * ips / k1 * (ekv(xf) - ekv(xf - V(vin, vbuf) / vt)) * (1 + lamp * softplus(V(vin, vbuf), 0.05));
    I(vin, vbuf) <+ is2;
    I(vin, vg) <+ ddt(cg * V(vin, vg));
    I(vg, vout) <+ ddt(cgd * V(vg, vout));
    I(vout, vss) <+ ibl * room(V(vout, vss), 0.1);

    // buffer: m8 diode on the ms2 current and its floor
    I(vin, vbuf) <+ ifl * room(V(vin, vbuf), 0.1);
    I(vbuf, vss) <+ i8s * ekv((V(vbuf, vss) - v8t) / v8n) + ddt(cbuf * V(vbuf, vss));

    // cf into cfn, cc from v1 through rzc and cs to vbuf
    I(vout, cxf) <+ ddt(cf * V(vout, cxf));
    I(cxf, cfn) <+ V(cxf, cfn) / rzf;
    I(cxf, cfn) <+ white_noise(4 * `P_K * $temperature / rzf, "rzf");
    I(cxf, vss) <+ ddt(cpf * V(cxf, vss));
    I(v1, cxc) <+ ddt(cc * V(v1, cxc));
    I(cxc, vbuf) <+ V(cxc, vbuf) / rzc + ddt(cs * V(cxc, vbuf));
    I(cxc, vbuf) <+ white_noise(4 * `P_K * $temperature / rzc, "rzc");
    I(cxc, vss) <+ ddt(cpc * V(cxc, vss));
end
endmodule
