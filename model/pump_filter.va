`include "constants.vams"
`include "disciplines.vams"

// linear between eight points in rising x, held flat beyond the ends
`define TABLE(out, x, a1, a2, a3, a4, a5, a6, a7, a8, b1, b2, b3, b4, b5, b6, b7, b8) \
        if (x <= a1) out = b1; \
        else if (x <= a2) out = b1 + (b2 - b1) * (x - a1) / max(a2 - a1, 1e-6); \
        else if (x <= a3) out = b2 + (b3 - b2) * (x - a2) / max(a3 - a2, 1e-6); \
        else if (x <= a4) out = b3 + (b4 - b3) * (x - a3) / max(a4 - a3, 1e-6); \
        else if (x <= a5) out = b4 + (b5 - b4) * (x - a4) / max(a5 - a4, 1e-6); \
        else if (x <= a6) out = b5 + (b6 - b5) * (x - a5) / max(a6 - a5, 1e-6); \
        else if (x <= a7) out = b6 + (b7 - b6) * (x - a6) / max(a7 - a6, 1e-6); \
        else if (x <= a8) out = b7 + (b8 - b7) * (x - a7) / max(a8 - a7, 1e-6); \
        else out = b8;

module dll_pump_filter(up1, dn1, up2, dn2, ireset, vbp, vdd, vss);
    input up1, dn1, up2, dn2, ireset;
    inout vbp, vdd, vss;
    electrical up1, dn1, up2, dn2, ireset, vbp, vdd, vss;
    electrical uptime, dntime;

    // UP and DN currents against vbp
    parameter real w1 = 0.35;
    parameter real w2 = 0.40;
    parameter real w3 = 0.45;
    parameter real w4 = 0.50;
    parameter real w5 = 0.55;
    parameter real w6 = 0.60;
    parameter real w7 = 0.70;
    parameter real w8 = 0.80;
    parameter real u1 = 150e-6 from [0:inf);
    parameter real u2 = 150e-6 from [0:inf);
    parameter real u3 = 150e-6 from [0:inf);
    parameter real u4 = 150e-6 from [0:inf);
    parameter real u5 = 150e-6 from [0:inf);
    parameter real u6 = 150e-6 from [0:inf);
    parameter real u7 = 150e-6 from [0:inf);
    parameter real u8 = 150e-6 from [0:inf);
    parameter real n1 = 150e-6 from [0:inf);
    parameter real n2 = 150e-6 from [0:inf);
    parameter real n3 = 150e-6 from [0:inf);
    parameter real n4 = 150e-6 from [0:inf);
    parameter real n5 = 150e-6 from [0:inf);
    parameter real n6 = 150e-6 from [0:inf);
    parameter real n7 = 150e-6 from [0:inf);
    parameter real n8 = 150e-6 from [0:inf);

    // While a source runs alone it carries an excess on top of its steady current,
    // which decays with a time constant of its own: UP's excess x and time constant t,
    // and DN's y and s, against vbp. The net charge of a cycle at 30 ps of detector
    // offset is 1.4 to 2.4 times what the steady current gives, and at 600 ps the
    // steady current's.
    parameter real x1 = 0 from [0:inf);
    parameter real x2 = 0 from [0:inf);
    parameter real x3 = 0 from [0:inf);
    parameter real x4 = 0 from [0:inf);
    parameter real x5 = 0 from [0:inf);
    parameter real x6 = 0 from [0:inf);
    parameter real x7 = 0 from [0:inf);
    parameter real x8 = 0 from [0:inf);
    parameter real y1 = 0 from [0:inf);
    parameter real y2 = 0 from [0:inf);
    parameter real y3 = 0 from [0:inf);
    parameter real y4 = 0 from [0:inf);
    parameter real y5 = 0 from [0:inf);
    parameter real y6 = 0 from [0:inf);
    parameter real y7 = 0 from [0:inf);
    parameter real y8 = 0 from [0:inf);
    parameter real t1 = 50e-12 from (0:inf);
    parameter real t2 = 50e-12 from (0:inf);
    parameter real t3 = 50e-12 from (0:inf);
    parameter real t4 = 50e-12 from (0:inf);
    parameter real t5 = 50e-12 from (0:inf);
    parameter real t6 = 50e-12 from (0:inf);
    parameter real t7 = 50e-12 from (0:inf);
    parameter real t8 = 50e-12 from (0:inf);
    parameter real s1 = 50e-12 from (0:inf);
    parameter real s2 = 50e-12 from (0:inf);
    parameter real s3 = 50e-12 from (0:inf);
    parameter real s4 = 50e-12 from (0:inf);
    parameter real s5 = 50e-12 from (0:inf);
    parameter real s6 = 50e-12 from (0:inf);
    parameter real s7 = 50e-12 from (0:inf);
    parameter real s8 = 50e-12 from (0:inf);
    parameter real trecover = 100e-12 from (0:inf);
    parameter real cstate = 1e-15 from (0:inf);

    parameter real cf = 10e-12 from (0:inf);
    parameter real vbp0 = 0.35;
    parameter real rpreset = 100 from (0:inf);

    // output compliance of the pump's source and sink
    parameter real vhigh = 0.8;
    parameter real vlow = 0.25;
    parameter real knee = 0.02 from (0:inf);

    real supply, x, up, dn, iup, idn, preset, source, sink, xup, xdn, tup, tdn;

    analog begin
        supply = max(V(vdd, vss), 0.1);
        up = min(max((V(up1, vss) + V(up2, vss)) / supply, 0.0), 1.0);
        dn = min(max((V(dn1, vss) + V(dn2, vss)) / supply, 0.0), 1.0);

        // A floor of 1e-9 keeps vbp defined at the operating point, before the
        // bridges have driven ireset.
        preset = min(max(V(ireset, vss) / supply, 1e-9), 1.0);

        // pump
        x = V(vbp, vss);
        `TABLE(iup, x, w1, w2, w3, w4, w5, w6, w7, w8, u1, u2, u3, u4, u5, u6, u7, u8)
        `TABLE(idn, x, w1, w2, w3, w4, w5, w6, w7, w8, n1, n2, n3, n4, n5, n6, n7, n8)
        `TABLE(xup, x, w1, w2, w3, w4, w5, w6, w7, w8, x1, x2, x3, x4, x5, x6, x7, x8)
        `TABLE(xdn, x, w1, w2, w3, w4, w5, w6, w7, w8, y1, y2, y3, y4, y5, y6, y7, y8)
        `TABLE(tup, x, w1, w2, w3, w4, w5, w6, w7, w8, t1, t2, t3, t4, t5, t6, t7, t8)
        `TABLE(tdn, x, w1, w2, w3, w4, w5, w6, w7, w8, s1, s2, s3, s4, s5, s6, s7, s8)

        // time each source has run alone, in its own time constants; it runs down
        // within trecover once the source is off
        I(uptime) <+ ddt(cstate * V(uptime)) - cstate * (up * (1.0 - dn) / max(tup, 1e-12) - (1.0 - up) * V(uptime) / trecover);
        I(dntime) <+ ddt(cstate * V(dntime)) - cstate * (dn * (1.0 - up) / max(tdn, 1e-12) - (1.0 - dn) * V(dntime) / trecover);

        source = (iup * up + xup * exp(-max(V(uptime), 0.0)) * up * (1.0 - dn)) * 0.5 * (1.0 + tanh((vhigh - x) / knee));
        sink = (idn * dn + xdn * exp(-max(V(dntime), 0.0)) * dn * (1.0 - up)) * 0.5 * (1.0 + tanh((x - vlow) / knee));

        // filter capacitor to vdd
        I(vdd, vbp) <+ ddt(cf * V(vdd, vbp));

        I(vdd, vbp) <+ source;
        I(vbp, vss) <+ sink;

        // preset to vbp0 while ireset is high
        I(vbp, vss) <+ preset * (V(vbp, vss) - vbp0) / rpreset;
    end
endmodule
