`include "constants.vams"
`include "disciplines.vams"

module dll_pump_filter(up1, dn1, up2, dn2, ireset, vbp, vdd, vss);
    input up1, dn1, up2, dn2, ireset;
    inout vbp, vdd, vss;
    electrical up1, dn1, up2, dn2, ireset, vbp, vdd, vss;

    parameter real icp = 150e-6 from (0:inf);
    parameter real cf = 10e-12 from (0:inf);
    parameter real vbp0 = 0.35;
    parameter real rpreset = 100 from (0:inf);

    // output compliance of the pump's source and sink
    parameter real vhigh = 0.8;
    parameter real vlow = 0.25;
    parameter real knee = 0.02 from (0:inf);

    real supply, up, dn, preset, source, sink;

    analog begin
        supply = max(V(vdd, vss), 0.1);
        up = min(max((V(up1, vss) + V(up2, vss)) / supply, 0.0), 1.0);
        dn = min(max((V(dn1, vss) + V(dn2, vss)) / supply, 0.0), 1.0);

        // A floor of 1e-9 keeps vbp defined at the operating point, before the
        // bridges have driven ireset.
        preset = min(max(V(ireset, vss) / supply, 1e-9), 1.0);

        // pump
        source = icp * up * 0.5 * (1.0 + tanh((vhigh - V(vbp, vss)) / knee));
        sink = icp * dn * 0.5 * (1.0 + tanh((V(vbp, vss) - vlow) / knee));

        // filter capacitor to vdd
        I(vdd, vbp) <+ ddt(cf * V(vdd, vbp));

        I(vdd, vbp) <+ source;
        I(vbp, vss) <+ sink;

        // preset to vbp0 while ireset is high
        I(vbp, vss) <+ preset * (V(vbp, vss) - vbp0) / rpreset;
    end
endmodule
