`include "constants.vams"
`include "disciplines.vams"

`define STAGES 12

module dll_line(iclk, iclkb, vbp, lclk, lclkb, vdd, vss);
    input iclk, iclkb, vbp;
    output lclk, lclkb;
    inout vdd, vss;
    electrical iclk, iclkb, vbp, lclk, lclkb, vdd, vss;
    electrical [1:`STAGES] p, n;

    // total delay (line, amplifier and replica) against vbp, eight points in rising vbp
    parameter real v1 = 0.35;
    parameter real v2 = 0.40;
    parameter real v3 = 0.45;
    parameter real v4 = 0.50;
    parameter real v5 = 0.55;
    parameter real v6 = 0.60;
    parameter real v7 = 0.70;
    parameter real v8 = 0.80;
    parameter real d1 = 1.0e-9 from (0:inf);
    parameter real d2 = 1.1e-9 from (0:inf);
    parameter real d3 = 1.2e-9 from (0:inf);
    parameter real d4 = 1.35e-9 from (0:inf);
    parameter real d5 = 1.5e-9 from (0:inf);
    parameter real d6 = 1.7e-9 from (0:inf);
    parameter real d7 = 2.2e-9 from (0:inf);
    parameter real d8 = 2.8e-9 from (0:inf);

    // trim offset from code 32, on the lclk and lclkb chains
    parameter real offsetp = 0.0;
    parameter real offsetn = 0.0;

    // The slicer starts each ramp a fixed fraction of a stage early (0.156 at
    // width 0.05, from a line run at fixed vbp), so the rate is scaled by
    // (1 - lead). Both change together with width.
    parameter real width = 0.05 from (0:0.2];
    parameter real lead = 0.156 from [0:0.5);

    // time step bound as a fraction of one stage, and through the output edges
    parameter real step = 0.07 from (0:1];
    parameter real edgestep = 2e-12 from (0:inf);
    parameter real cnode = 1e-15 from (0:inf);

    real supply, x, delay, ratep, raten, sliced, bound;
    genvar k;

    analog begin
        supply = max(V(vdd, vss), 0.1);

        // delay curve, held flat beyond its ends
        x = V(vbp, vss);
        if (x <= v1)
            delay = d1;
        else if (x <= v2)
            delay = d1 + (d2 - d1) * (x - v1) / max(v2 - v1, 1e-6);
        else if (x <= v3)
            delay = d2 + (d3 - d2) * (x - v2) / max(v3 - v2, 1e-6);
        else if (x <= v4)
            delay = d3 + (d4 - d3) * (x - v3) / max(v4 - v3, 1e-6);
        else if (x <= v5)
            delay = d4 + (d5 - d4) * (x - v4) / max(v5 - v4, 1e-6);
        else if (x <= v6)
            delay = d5 + (d6 - d5) * (x - v5) / max(v6 - v5, 1e-6);
        else if (x <= v7)
            delay = d6 + (d7 - d6) * (x - v6) / max(v7 - v6, 1e-6);
        else if (x <= v8)
            delay = d7 + (d8 - d7) * (x - v7) / max(v8 - v7, 1e-6);
        else
            delay = d8;

        // Every stage slews its normalised state from one rail to the other at a
        // fixed rate once its sliced input crosses mid-swing, so it adds
        // delay/STAGES and forgets the previous edge once the ramp has finished.
        ratep = 0.5 * `STAGES * (1.0 - lead) / max(delay + offsetp, 50e-12);
        raten = 0.5 * `STAGES * (1.0 - lead) / max(delay + offsetn, 50e-12);

        // The step is bounded here because ngspice does not limit it for the
        // stage ramps, and at T/50 the delay came out several percent short.
        // The bridges after the line see a crossing only at a time point, so
        // the step is cut further while an output passes mid-swing.
        bound = step * max(delay + min(min(offsetp, offsetn), 0.0), 50e-12) / `STAGES;
        if (abs(V(p[`STAGES]) - 0.5) < width || abs(V(n[`STAGES]) - 0.5) < width)
            bound = min(bound, edgestep);
        $bound_step(bound);

        // iclk chain
        sliced = 0.5 + 0.5 * tanh((V(iclk, vss) / supply - 0.5) / width);
        I(p[1]) <+ ddt(cnode * V(p[1])) - cnode * ratep * tanh((sliced - V(p[1])) / width);
        for (k = 2; k <= `STAGES; k = k + 1) begin
            sliced = 0.5 + 0.5 * tanh((V(p[k - 1]) - 0.5) / width);
            I(p[k]) <+ ddt(cnode * V(p[k])) - cnode * ratep * tanh((sliced - V(p[k])) / width);
        end

        // iclkb chain
        sliced = 0.5 + 0.5 * tanh((V(iclkb, vss) / supply - 0.5) / width);
        I(n[1]) <+ ddt(cnode * V(n[1])) - cnode * raten * tanh((sliced - V(n[1])) / width);
        for (k = 2; k <= `STAGES; k = k + 1) begin
            sliced = 0.5 + 0.5 * tanh((V(n[k - 1]) - 0.5) / width);
            I(n[k]) <+ ddt(cnode * V(n[k])) - cnode * raten * tanh((sliced - V(n[k])) / width);
        end

        // rail-to-rail outputs
        V(lclk, vss) <+ supply * (0.5 + 0.5 * tanh((V(p[`STAGES]) - 0.5) / width));
        V(lclkb, vss) <+ supply * (0.5 + 0.5 * tanh((V(n[`STAGES]) - 0.5) / width));
    end
endmodule
