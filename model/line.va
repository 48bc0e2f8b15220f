`include "constants.vams"
`include "disciplines.vams"

`define LINE 6
`define FIXED 12
`define STAGES 18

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


// Monotone cubic through twelve points in rising x (Fritsch and Carlson, with the
// weighted harmonic mean for the inner slopes and one-sided end slopes), held flat
// beyond the ends. A table of fewer points repeats its last one, and the slope at
// the last distinct point is then one-sided too. A straight line between the points
// put the delay's slope up to a fifth off at a lock point, and the slope sets the
// loop's gain.
`define SLOPE(m, hl, hr, sl, sr) \
        if ((hr) < 1e-5) m = sl; \
        else if ((hl) < 1e-5) m = sr; \
        else if ((sl) * (sr) <= 0) m = 0; \
        else m = 3.0 * ((hl) + (hr)) / ((2.0 * (hr) + (hl)) / (sl) + ((hr) + 2.0 * (hl)) / (sr));

`define HERMITE(out, x, xa, xb, ya, yb, ma, mb) \
        begin \
            span = max((xb) - (xa), 1e-6); \
            u = ((x) - (xa)) / span; \
            out = (2 * u * u * u - 3 * u * u + 1) * (ya) + (u * u * u - 2 * u * u + u) * span * (ma) \
                + (3 * u * u - 2 * u * u * u) * (yb) + (u * u * u - u * u) * span * (mb); \
        end

`define CURVE(out, x, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11, a12, b1, b2, b3, b4, b5, b6, b7, b8, b9, b10, b11, b12) \
        h1 = max(a2 - a1, 1e-6); h2 = max(a3 - a2, 1e-6); h3 = max(a4 - a3, 1e-6); h4 = max(a5 - a4, 1e-6); \
        h5 = max(a6 - a5, 1e-6); h6 = max(a7 - a6, 1e-6); h7 = max(a8 - a7, 1e-6); h8 = max(a9 - a8, 1e-6); \
        h9 = max(a10 - a9, 1e-6); h10 = max(a11 - a10, 1e-6); h11 = max(a12 - a11, 1e-6); \
        s1 = (b2 - b1) / h1; s2 = (b3 - b2) / h2; s3 = (b4 - b3) / h3; s4 = (b5 - b4) / h4; \
        s5 = (b6 - b5) / h5; s6 = (b7 - b6) / h6; s7 = (b8 - b7) / h7; s8 = (b9 - b8) / h8; \
        s9 = (b10 - b9) / h9; s10 = (b11 - b10) / h10; s11 = (b12 - b11) / h11; \
        m1 = s1; m12 = s11; \
        `SLOPE(m2, h1, h2, s1, s2) \
        `SLOPE(m3, h2, h3, s2, s3) \
        `SLOPE(m4, h3, h4, s3, s4) \
        `SLOPE(m5, h4, h5, s4, s5) \
        `SLOPE(m6, h5, h6, s5, s6) \
        `SLOPE(m7, h6, h7, s6, s7) \
        `SLOPE(m8, h7, h8, s7, s8) \
        `SLOPE(m9, h8, h9, s8, s9) \
        `SLOPE(m10, h9, h10, s9, s10) \
        `SLOPE(m11, h10, h11, s10, s11) \
        if (x <= a1) out = b1; \
        else if (x <= a2) `HERMITE(out, x, a1, a2, b1, b2, m1, m2) \
        else if (x <= a3) `HERMITE(out, x, a2, a3, b2, b3, m2, m3) \
        else if (x <= a4) `HERMITE(out, x, a3, a4, b3, b4, m3, m4) \
        else if (x <= a5) `HERMITE(out, x, a4, a5, b4, b5, m4, m5) \
        else if (x <= a6) `HERMITE(out, x, a5, a6, b5, b6, m5, m6) \
        else if (x <= a7) `HERMITE(out, x, a6, a7, b6, b7, m6, m7) \
        else if (x <= a8) `HERMITE(out, x, a7, a8, b7, b8, m7, m8) \
        else if (x <= a9) `HERMITE(out, x, a8, a9, b8, b9, m8, m9) \
        else if (x <= a10) `HERMITE(out, x, a9, a10, b9, b10, m9, m10) \
        else if (x <= a11) `HERMITE(out, x, a10, a11, b10, b11, m10, m11) \
        else if (x <= a12) `HERMITE(out, x, a11, a12, b11, b12, m11, m12) \
        else out = b12;

module dll_line(iclk, iclkb, vbp, lsel, t5, t4, t3, t2, t1, t0, lclk, lclkb, dout, vdd, vss);
    input iclk, iclkb, vbp, lsel, t5, t4, t3, t2, t1, t0;
    output lclk, lclkb, dout;
    inout vdd, vss;
    electrical iclk, iclkb, vbp, lsel, t5, t4, t3, t2, t1, t0, lclk, lclkb, dout, vdd, vss;
    electrical [1:`STAGES] p, n, d;

    // total delay (line, amplifier and replica) against vbp, twelve points in rising vbp
    parameter real v1 = 0.35;
    parameter real v2 = 0.39;
    parameter real v3 = 0.43;
    parameter real v4 = 0.47;
    parameter real v5 = 0.51;
    parameter real v6 = 0.55;
    parameter real v7 = 0.59;
    parameter real v8 = 0.63;
    parameter real v9 = 0.67;
    parameter real v10 = 0.71;
    parameter real v11 = 0.75;
    parameter real v12 = 0.79;
    parameter real d1 = 1e-09 from (0:inf);
    parameter real d2 = 1.15e-09 from (0:inf);
    parameter real d3 = 1.3e-09 from (0:inf);
    parameter real d4 = 1.45e-09 from (0:inf);
    parameter real d5 = 1.6e-09 from (0:inf);
    parameter real d6 = 1.75e-09 from (0:inf);
    parameter real d7 = 1.9e-09 from (0:inf);
    parameter real d8 = 2.05e-09 from (0:inf);
    parameter real d9 = 2.2e-09 from (0:inf);
    parameter real d10 = 2.35e-09 from (0:inf);
    parameter real d11 = 2.5e-09 from (0:inf);
    parameter real d12 = 2.65e-09 from (0:inf);

    // the same for loop 2's edge pair, from the input's fall to the lclkb rise
    parameter real e1 = 1e-09 from (0:inf);
    parameter real e2 = 1.15e-09 from (0:inf);
    parameter real e3 = 1.3e-09 from (0:inf);
    parameter real e4 = 1.45e-09 from (0:inf);
    parameter real e5 = 1.6e-09 from (0:inf);
    parameter real e6 = 1.75e-09 from (0:inf);
    parameter real e7 = 1.9e-09 from (0:inf);
    parameter real e8 = 2.05e-09 from (0:inf);
    parameter real e9 = 2.2e-09 from (0:inf);
    parameter real e10 = 2.35e-09 from (0:inf);
    parameter real e11 = 2.5e-09 from (0:inf);
    parameter real e12 = 2.65e-09 from (0:inf);

    // the cells' own delay, from the line's input to its output, on the rising (lr)
    // and falling (lf) input edge, and how much later REFCLK leaves the clock buffer
    // than the line's input edge
    parameter real lr1 = 0.5e-9 from (0:inf);
    parameter real lr2 = 0.5e-9 from (0:inf);
    parameter real lr3 = 0.5e-9 from (0:inf);
    parameter real lr4 = 0.5e-9 from (0:inf);
    parameter real lr5 = 0.5e-9 from (0:inf);
    parameter real lr6 = 0.5e-9 from (0:inf);
    parameter real lr7 = 0.5e-9 from (0:inf);
    parameter real lr8 = 0.5e-9 from (0:inf);
    parameter real lr9 = 0.5e-9 from (0:inf);
    parameter real lr10 = 0.5e-9 from (0:inf);
    parameter real lr11 = 0.5e-9 from (0:inf);
    parameter real lr12 = 0.5e-9 from (0:inf);
    parameter real lf1 = 0.5e-9 from (0:inf);
    parameter real lf2 = 0.5e-9 from (0:inf);
    parameter real lf3 = 0.5e-9 from (0:inf);
    parameter real lf4 = 0.5e-9 from (0:inf);
    parameter real lf5 = 0.5e-9 from (0:inf);
    parameter real lf6 = 0.5e-9 from (0:inf);
    parameter real lf7 = 0.5e-9 from (0:inf);
    parameter real lf8 = 0.5e-9 from (0:inf);
    parameter real lf9 = 0.5e-9 from (0:inf);
    parameter real lf10 = 0.5e-9 from (0:inf);
    parameter real lf11 = 0.5e-9 from (0:inf);
    parameter real lf12 = 0.5e-9 from (0:inf);
    parameter real tref = 0 from [0:inf);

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

    real supply, x, delay, delayb, line, lineb, code, offsetp, offsetn, sliced, bound;
    real ratep, raten, rated, fixedp, fixedn, fixedd;
    real h1, h2, h3, h4, h5, h6, h7, h8, h9, h10, h11, s1, s2, s3, s4, s5, s6, s7, s8, s9, s10, s11, m1, m2, m3, m4, m5, m6, m7, m8, m9, m10, m11, m12, span, u;
    genvar k;

    analog begin
        supply = max(V(vdd, vss), 0.1);

        // delay curves
        x = V(vbp, vss);
        `CURVE(delay, x, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, d11, d12)
        `CURVE(delayb, x, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, e1, e2, e3, e4, e5, e6, e7, e8, e9, e10, e11, e12)
        `CURVE(line, x, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, lr1, lr2, lr3, lr4, lr5, lr6, lr7, lr8, lr9, lr10, lr11, lr12)
        `CURVE(lineb, x, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, lf1, lf2, lf3, lf4, lf5, lf6, lf7, lf8, lf9, lf10, lf11, lf12)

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
        // fixed rate once its sliced input crosses mid-swing, so it adds its share
        // of the delay and forgets the previous edge once the ramp has finished.
        // The first LINE stages of each chain are the cells, which alone follow vbp,
        // and the other FIXED the amplifier, mux, replica and trim, as the edges meet
        // them. Each chain starts tref ahead of REFCLK, as the line's input does. With
        // six stages for the fixed part the stages still held the previous edge at ss,
        // and the error alternated by 5 ps from cycle to cycle after a phase step.
        x = min(max(V(lsel, vss) / supply, 0.0), 1.0);
        line = max(line, 25e-12);
        lineb = max(lineb, 25e-12);
        ratep = 0.5 * `LINE * (1.0 - lead) / line;
        raten = 0.5 * `LINE * (1.0 - lead) / lineb;
        rated = 0.5 * `LINE * (1.0 - lead) / ((1.0 - x) * line + x * lineb);
        fixedp = 0.5 * `FIXED * (1.0 - lead) / max(delay + tref + offsetp - line, 25e-12);
        fixedn = 0.5 * `FIXED * (1.0 - lead) / max(delayb + tref + offsetn - lineb, 25e-12);
        fixedd = 0.5 * `FIXED * (1.0 - lead)
            / max((1.0 - x) * (delay - line) + x * (delayb - lineb) + tref + skew, 25e-12);

        // The step is bounded here because ngspice does not limit it for the
        // stage ramps, and at T/50 the delay came out several percent short.
        // The bridges after the line see a crossing only at a time point, so
        // the step is cut further while an output passes mid-swing.
        bound = step * min(min(line, lineb) / `LINE,
            (min(delay, delayb) + tref + min(min(min(offsetp, offsetn), skew), 0.0) - max(line, lineb)) / `FIXED);
        bound = max(bound, step * 25e-12 / `FIXED);
        if (abs(V(p[`STAGES]) - 0.5) < width || abs(V(n[`STAGES]) - 0.5) < width
            || abs(V(d[`STAGES]) - 0.5) < width)
            bound = min(bound, edgestep);
        $bound_step(bound);

        // iclk chain
        sliced = 0.5 + 0.5 * tanh((V(iclk, vss) / supply - 0.5) / width);
        I(p[1]) <+ ddt(cnode * V(p[1])) - cnode * ratep * tanh((sliced - V(p[1])) / width);
        for (k = 2; k <= `STAGES; k = k + 1) begin
            sliced = 0.5 + 0.5 * tanh((V(p[k - 1]) - 0.5) / width);
            I(p[k]) <+ ddt(cnode * V(p[k])) - cnode * (k <= `LINE ? ratep : fixedp) * tanh((sliced - V(p[k])) / width);
        end

        // iclkb chain
        sliced = 0.5 + 0.5 * tanh((V(iclkb, vss) / supply - 0.5) / width);
        I(n[1]) <+ ddt(cnode * V(n[1])) - cnode * raten * tanh((sliced - V(n[1])) / width);
        for (k = 2; k <= `STAGES; k = k + 1) begin
            sliced = 0.5 + 0.5 * tanh((V(n[k - 1]) - 0.5) / width);
            I(n[k]) <+ ddt(cnode * V(n[k])) - cnode * (k <= `LINE ? raten : fixedn) * tanh((sliced - V(n[k])) / width);
        end

        // dout chain from iclk for loop 1 and iclkb for loop 2, as the mux picks
        sliced = 0.5 + 0.5 * tanh((((1.0 - x) * V(iclk, vss) + x * V(iclkb, vss)) / supply - 0.5) / width);
        I(d[1]) <+ ddt(cnode * V(d[1])) - cnode * rated * tanh((sliced - V(d[1])) / width);
        for (k = 2; k <= `STAGES; k = k + 1) begin
            sliced = 0.5 + 0.5 * tanh((V(d[k - 1]) - 0.5) / width);
            I(d[k]) <+ ddt(cnode * V(d[k])) - cnode * (k <= `LINE ? rated : fixedd) * tanh((sliced - V(d[k])) / width);
        end

        // rail-to-rail outputs
        V(lclk, vss) <+ supply * (0.5 + 0.5 * tanh((V(p[`STAGES]) - 0.5) / width));
        V(lclkb, vss) <+ supply * (0.5 + 0.5 * tanh((V(n[`STAGES]) - 0.5) / width));
        V(dout, vss) <+ supply * (0.5 + 0.5 * tanh((V(d[`STAGES]) - 0.5) / width));
    end
endmodule
