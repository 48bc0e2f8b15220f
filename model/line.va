`include "constants.vams"
`include "disciplines.vams"

`define STAGES 12

module dll_line(iclk, iclkb, vbp, lclk, lclkb, vdd, vss);
    input iclk, iclkb, vbp;
    output lclk, lclkb;
    inout vdd, vss;
    electrical iclk, iclkb, vbp, lclk, lclkb, vdd, vss;
    electrical [1:`STAGES] p, n;

    // total delay (line, amplifier and replica) at the ends of the vbp window
    parameter real d0 = 1.0e-9 from (0:inf);
    parameter real dmax = 2.8e-9 from (0:inf);
    parameter real vbp0 = 0.35;
    parameter real vbptop = 0.8;

    // bend of the curve, 0 for a straight line
    parameter real curve = 5.0 from [0:inf);

    // The slicer starts each ramp a fixed fraction of a stage early (0.156 at
    // width 0.05, from a line run at fixed vbp), so the rate is scaled by
    // (1 - lead). Both change together with width.
    parameter real width = 0.05 from (0:0.2];
    parameter real lead = 0.156 from [0:0.5);

    // time step bound as a fraction of one stage, and through the output edges
    parameter real step = 0.07 from (0:1];
    parameter real edgestep = 2e-12 from (0:inf);
    parameter real cnode = 1e-15 from (0:inf);

    real supply, x, shape, delay, rate, sliced, bound;
    genvar k;

    analog begin
        supply = max(V(vdd, vss), 0.1);

        // delay curve
        x = min(max((V(vbp, vss) - vbp0) / (vbptop - vbp0), 0.0), 1.0);
        if (curve > 1e-6)
            shape = (exp(curve * x) - 1.0) / (exp(curve) - 1.0);
        else
            shape = x;
        delay = d0 + (dmax - d0) * shape;

        // Every stage slews its normalised state from one rail to the other at a
        // fixed rate once its sliced input crosses mid-swing, so it adds
        // delay/STAGES and forgets the previous edge once the ramp has finished.
        rate = 0.5 * `STAGES * (1.0 - lead) / delay;

        // The step is bounded here because ngspice does not limit it for the
        // stage ramps, and at T/50 the delay came out several percent short.
        // The bridges after the line see a crossing only at a time point, so
        // the step is cut further while an output passes mid-swing.
        bound = step * delay / `STAGES;
        if (abs(V(p[`STAGES]) - 0.5) < width || abs(V(n[`STAGES]) - 0.5) < width)
            bound = min(bound, edgestep);
        $bound_step(bound);

        // iclk chain
        sliced = 0.5 + 0.5 * tanh((V(iclk, vss) / supply - 0.5) / width);
        I(p[1]) <+ ddt(cnode * V(p[1])) - cnode * rate * tanh((sliced - V(p[1])) / width);
        for (k = 2; k <= `STAGES; k = k + 1) begin
            sliced = 0.5 + 0.5 * tanh((V(p[k - 1]) - 0.5) / width);
            I(p[k]) <+ ddt(cnode * V(p[k])) - cnode * rate * tanh((sliced - V(p[k])) / width);
        end

        // iclkb chain
        sliced = 0.5 + 0.5 * tanh((V(iclkb, vss) / supply - 0.5) / width);
        I(n[1]) <+ ddt(cnode * V(n[1])) - cnode * rate * tanh((sliced - V(n[1])) / width);
        for (k = 2; k <= `STAGES; k = k + 1) begin
            sliced = 0.5 + 0.5 * tanh((V(n[k - 1]) - 0.5) / width);
            I(n[k]) <+ ddt(cnode * V(n[k])) - cnode * rate * tanh((sliced - V(n[k])) / width);
        end

        // rail-to-rail outputs
        V(lclk, vss) <+ supply * (0.5 + 0.5 * tanh((V(p[`STAGES]) - 0.5) / width));
        V(lclkb, vss) <+ supply * (0.5 + 0.5 * tanh((V(n[`STAGES]) - 0.5) / width));
    end
endmodule
