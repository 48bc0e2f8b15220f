`include "constants.vams"
`include "disciplines.vams"

`define STAGES 12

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

module dll_line(iclk, iclkb, vbp, lsel, t5, t4, t3, t2, t1, t0, lclk, lclkb, dout, vdd, vss);
    input iclk, iclkb, vbp, lsel, t5, t4, t3, t2, t1, t0;
    output lclk, lclkb, dout;
    inout vdd, vss;
    electrical iclk, iclkb, vbp, lsel, t5, t4, t3, t2, t1, t0, lclk, lclkb, dout, vdd, vss;
    electrical [1:`STAGES] p, n, d;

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

    // the same for loop 2's edge pair, from the input's fall to the lclkb rise
    parameter real e1 = 1.0e-9 from (0:inf);
    parameter real e2 = 1.1e-9 from (0:inf);
    parameter real e3 = 1.2e-9 from (0:inf);
    parameter real e4 = 1.35e-9 from (0:inf);
    parameter real e5 = 1.5e-9 from (0:inf);
    parameter real e6 = 1.7e-9 from (0:inf);
    parameter real e7 = 2.2e-9 from (0:inf);
    parameter real e8 = 2.8e-9 from (0:inf);

    // trim offset from code 32 against the code, on the lclk and lclkb chains
    parameter real c1 = 0;
    parameter real c2 = 9;
    parameter real c3 = 18;
    parameter real c4 = 27;
    parameter real c5 = 36;
    parameter real c6 = 45;
    parameter real c7 = 54;
    parameter real c8 = 63;
    parameter real r1 = 0;
    parameter real r2 = 0;
    parameter real r3 = 0;
    parameter real r4 = 0;
    parameter real r5 = 0;
    parameter real r6 = 0;
    parameter real r7 = 0;
    parameter real r8 = 0;
    parameter real f1 = 0;
    parameter real f2 = 0;
    parameter real f3 = 0;
    parameter real f4 = 0;
    parameter real f5 = 0;
    parameter real f6 = 0;
    parameter real f7 = 0;
    parameter real f8 = 0;

    // DOUT against LCLK at code 32, from the selected clock through a third chain
    parameter real skew = 0;

    // The slicer starts each ramp a fixed fraction of a stage early (0.156 at
    // width 0.05, from a line run at fixed vbp), so the rate is scaled by
    // (1 - lead). Both change together with width.
    parameter real width = 0.05 from (0:0.2];
    parameter real lead = 0.156 from [0:0.5);

    // time step bound as a fraction of one stage, and through the output edges
    parameter real step = 0.07 from (0:1];
    parameter real edgestep = 2e-12 from (0:inf);
    parameter real cnode = 1e-15 from (0:inf);

    real supply, x, delay, delayb, code, offsetp, offsetn, ratep, raten, rated, sliced, bound;
    genvar k;

    analog begin
        supply = max(V(vdd, vss), 0.1);

        // delay curves, held flat beyond their ends
        x = V(vbp, vss);
        `TABLE(delay, x, v1, v2, v3, v4, v5, v6, v7, v8, d1, d2, d3, d4, d5, d6, d7, d8)
        `TABLE(delayb, x, v1, v2, v3, v4, v5, v6, v7, v8, e1, e2, e3, e4, e5, e6, e7, e8)

        // trim code from the bits
        code = 0;
        if (V(t5, vss) > 0.5 * supply) code = code + 32;
        if (V(t4, vss) > 0.5 * supply) code = code + 16;
        if (V(t3, vss) > 0.5 * supply) code = code + 8;
        if (V(t2, vss) > 0.5 * supply) code = code + 4;
        if (V(t1, vss) > 0.5 * supply) code = code + 2;
        if (V(t0, vss) > 0.5 * supply) code = code + 1;
        `TABLE(offsetp, code, c1, c2, c3, c4, c5, c6, c7, c8, r1, r2, r3, r4, r5, r6, r7, r8)
        `TABLE(offsetn, code, c1, c2, c3, c4, c5, c6, c7, c8, f1, f2, f3, f4, f5, f6, f7, f8)

        // Every stage slews its normalised state from one rail to the other at a
        // fixed rate once its sliced input crosses mid-swing, so it adds
        // delay/STAGES and forgets the previous edge once the ramp has finished.
        ratep = 0.5 * `STAGES * (1.0 - lead) / max(delay + offsetp, 50e-12);
        raten = 0.5 * `STAGES * (1.0 - lead) / max(delayb + offsetn, 50e-12);
        x = min(max(V(lsel, vss) / supply, 0.0), 1.0);
        rated = 0.5 * `STAGES * (1.0 - lead) / max((1.0 - x) * delay + x * delayb + skew, 50e-12);

        // The step is bounded here because ngspice does not limit it for the
        // stage ramps, and at T/50 the delay came out several percent short.
        // The bridges after the line see a crossing only at a time point, so
        // the step is cut further while an output passes mid-swing.
        bound = step * max(min(delay, delayb) + min(min(min(offsetp, offsetn), skew), 0.0), 50e-12) / `STAGES;
        if (abs(V(p[`STAGES]) - 0.5) < width || abs(V(n[`STAGES]) - 0.5) < width
            || abs(V(d[`STAGES]) - 0.5) < width)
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

        // dout chain from iclk for loop 1 and iclkb for loop 2, as the mux picks
        sliced = 0.5 + 0.5 * tanh((((1.0 - x) * V(iclk, vss) + x * V(iclkb, vss)) / supply - 0.5) / width);
        I(d[1]) <+ ddt(cnode * V(d[1])) - cnode * rated * tanh((sliced - V(d[1])) / width);
        for (k = 2; k <= `STAGES; k = k + 1) begin
            sliced = 0.5 + 0.5 * tanh((V(d[k - 1]) - 0.5) / width);
            I(d[k]) <+ ddt(cnode * V(d[k])) - cnode * rated * tanh((sliced - V(d[k])) / width);
        end

        // rail-to-rail outputs
        V(lclk, vss) <+ supply * (0.5 + 0.5 * tanh((V(p[`STAGES]) - 0.5) / width));
        V(lclkb, vss) <+ supply * (0.5 + 0.5 * tanh((V(n[`STAGES]) - 0.5) / width));
        V(dout, vss) <+ supply * (0.5 + 0.5 * tanh((V(d[`STAGES]) - 0.5) / width));
    end
endmodule
