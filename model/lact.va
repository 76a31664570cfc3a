// ----------------------------------------------------------------------------
// lact.va   LACT behavioural model for calibration and response
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// Currents inside the model are held in microamperes and time constants in
// microseconds, so the states sit near one and every equation is weighted to
// look like a microampere to the simulator's tolerances.
`define UA   1.0e-6
`define TU   1.0e-6
`define KCL  1.0e-6

// (1 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2 + a3 s^3), three states
`define SECTION3(u, y, n1, n2, n3, b1, b2, a1, a2, a3) \
    I(n1) <+ `KCL * (`TU * ddt(V(n1)) - V(n2)); \
    I(n2) <+ `KCL * (`TU * ddt(V(n2)) - V(n3)); \
    I(n3) <+ `KCL * ((a3) / (`TU * `TU) * ddt(V(n3)) + (a2) / (`TU * `TU) * V(n3) \
                     + (a1) / `TU * V(n2) + V(n1) - (u)); \
    y = V(n1) + (b1) / `TU * V(n2) + (b2) / (`TU * `TU) * V(n3);

// (1 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2), two states. The output takes
// the second derivative from the state equation, so it stays algebraic.
`define SECTION2(u, y, n1, n2, b1, b2, a1, a2) \
    I(n1) <+ `KCL * (`TU * ddt(V(n1)) - V(n2)); \
    I(n2) <+ `KCL * ((a2) / `TU * ddt(V(n2)) + (a1) / `TU * V(n2) + V(n1) - (u)); \
    y = V(n1) + (b1) / `TU * V(n2) \
        + ((b2) == 0 ? 0 : (b2) / (a2) * ((u) - V(n1) - (a1) / `TU * V(n2)));

// One integrator side: C nVT dIp/dt = A Iin,p - IX Ip - In Ip
`define SIDE(n, drive, ix, own, other, c, nvt) \
    I(n) <+ `KCL * ((c) * (nvt) / (`UA * `TU) * `TU * ddt(V(n)) - (drive) + (ix) * V(own) \
                    + V(other) * V(own));

module lact(vdd, vss, inp, inn, outp, outn, vcm, iref, en,
            c0, c1, c2, c3, c4, c5, rst, run, fire, boost, pd, cmp);

inout vdd, vss, inp, inn, outp, outn, vcm, iref, en;
inout c0, c1, c2, c3, c4, c5, rst, run, fire, boost, pd, cmp;
electrical vdd, vss, inp, inn, outp, outn, vcm, iref, en;
electrical c0, c1, c2, c3, c4, c5, rst, run, fire, boost, pd, cmp;

// ----------------------------------------------------------------------------
// Internal states
// ----------------------------------------------------------------------------
electrical inp1, inp2, inp3, inn1, inn2, inn3;
electrical d1p1, d1p2, d1p3, d1n1, d1n2, d1n3, d2p1, d2p2, d2p3, d2n1, d2n2, d2n3;
electrical s1p, s1n, i1p, i1n, i2p, i2n;
electrical m1p1, m1p2, m1n1, m1n2, m2p1, m2p2, m2n1, m2n2;
electrical sinkp, sinkn, ramp;

// ----------------------------------------------------------------------------
// Parameters
// ----------------------------------------------------------------------------
// DAC outputs: code-0 current and bit weights in A, LSB first
parameter real ix1_0 = 0.5e-6, ix1_w0 = 1.2e-8, ix1_w1 = 2.4e-8, ix1_w2 = 4.7e-8,
               ix1_w3 = 9.4e-8, ix1_w4 = 1.89e-7, ix1_w5 = 3.78e-7;
parameter real ia1p_0 = 0.5e-6, ia1p_w0 = 1.2e-8, ia1p_w1 = 2.4e-8, ia1p_w2 = 4.7e-8,
               ia1p_w3 = 9.4e-8, ia1p_w4 = 1.89e-7, ia1p_w5 = 3.78e-7;
parameter real ia1n_0 = 0.5e-6, ia1n_w0 = 1.2e-8, ia1n_w1 = 2.4e-8, ia1n_w2 = 4.7e-8,
               ia1n_w3 = 9.4e-8, ia1n_w4 = 1.89e-7, ia1n_w5 = 3.78e-7;
parameter real iag1p_0 = 0.5e-6, iag1p_w0 = 1.2e-8, iag1p_w1 = 2.4e-8, iag1p_w2 = 4.7e-8,
               iag1p_w3 = 9.4e-8, iag1p_w4 = 1.89e-7, iag1p_w5 = 3.78e-7;
parameter real iag1n_0 = 0.5e-6, iag1n_w0 = 1.2e-8, iag1n_w1 = 2.4e-8, iag1n_w2 = 4.7e-8,
               iag1n_w3 = 9.4e-8, iag1n_w4 = 1.89e-7, iag1n_w5 = 3.78e-7;
parameter real ib1_0 = 0.5e-6, ib1_w0 = 1.2e-8, ib1_w1 = 2.4e-8, ib1_w2 = 4.7e-8,
               ib1_w3 = 9.4e-8, ib1_w4 = 1.89e-7, ib1_w5 = 3.78e-7;
parameter real ix2_0 = 0.5e-6, ix2_w0 = 1.2e-8, ix2_w1 = 2.4e-8, ix2_w2 = 4.7e-8,
               ix2_w3 = 9.4e-8, ix2_w4 = 1.89e-7, ix2_w5 = 3.78e-7;
parameter real ia2p_0 = 0.5e-6, ia2p_w0 = 1.2e-8, ia2p_w1 = 2.4e-8, ia2p_w2 = 4.7e-8,
               ia2p_w3 = 9.4e-8, ia2p_w4 = 1.89e-7, ia2p_w5 = 3.78e-7;
parameter real ia2n_0 = 0.5e-6, ia2n_w0 = 1.2e-8, ia2n_w1 = 2.4e-8, ia2n_w2 = 4.7e-8,
               ia2n_w3 = 9.4e-8, ia2n_w4 = 1.89e-7, ia2n_w5 = 3.78e-7;
parameter real iag2p_0 = 0.5e-6, iag2p_w0 = 1.2e-8, iag2p_w1 = 2.4e-8, iag2p_w2 = 4.7e-8,
               iag2p_w3 = 9.4e-8, iag2p_w4 = 1.89e-7, iag2p_w5 = 3.78e-7;
parameter real iag2n_0 = 0.5e-6, iag2n_w0 = 1.2e-8, iag2n_w1 = 2.4e-8, iag2n_w2 = 4.7e-8,
               iag2n_w3 = 9.4e-8, iag2n_w4 = 1.89e-7, iag2n_w5 = 3.78e-7;
parameter real ib2_0 = 0.5e-6, ib2_w0 = 1.2e-8, ib2_w1 = 2.4e-8, ib2_w2 = 4.7e-8,
               ib2_w3 = 9.4e-8, ib2_w4 = 1.89e-7, ib2_w5 = 3.78e-7;
parameter real irep_0 = 0.5e-6, irep_w0 = 1.2e-8, irep_w1 = 2.4e-8, irep_w2 = 4.7e-8,
               irep_w3 = 9.4e-8, irep_w4 = 1.89e-7, irep_w5 = 3.78e-7;

// input path: resistance, response, split idle over IX
parameter real rin     = 100e3   from (0:inf);
parameter real in_b1   = 0;
parameter real in_b2   = 0;
parameter real in_a1   = 3e-8    from (0:inf);
parameter real in_a2   = 3e-16   from (0:inf);
parameter real in_a3   = 1e-24   from (0:inf);
parameter real kq      = 1.0     from (0:inf);

// integrators: capacitance per side, slope, loop constant, drive and mirror
parameter real c1p     = 11e-12  from (0:inf);
parameter real c1n     = 11e-12  from (0:inf);
parameter real nvt1    = 0.04    from (0:inf);
parameter real ka1     = 1.0     from (0:inf);
parameter real dr1_b1  = 0;
parameter real dr1_b2  = 0;
parameter real dr1_a1  = 3e-8    from (0:inf);
parameter real dr1_a2  = 3e-16   from (0:inf);
parameter real dr1_a3  = 1e-24   from (0:inf);
parameter real mi1_b1  = 0;
parameter real mi1_b2  = 0;
parameter real mi1_a1  = 2e-8    from (0:inf);
parameter real mi1_a2  = 1e-16   from [0:inf);

parameter real c2p     = 11e-12  from (0:inf);
parameter real c2n     = 11e-12  from (0:inf);
parameter real nvt2    = 0.04    from (0:inf);
parameter real ka2     = 1.0     from (0:inf);
parameter real dr2_b1  = 0;
parameter real dr2_b2  = 0;
parameter real dr2_a1  = 3e-8    from (0:inf);
parameter real dr2_a2  = 3e-16   from (0:inf);
parameter real dr2_a3  = 1e-24   from (0:inf);
parameter real mi2_b1  = 0;
parameter real mi2_b2  = 0;
parameter real mi2_a1  = 2e-8    from (0:inf);
parameter real mi2_a2  = 1e-16   from [0:inf);

// output stage: resistor, node capacitance beside the load, sink mirror
parameter real rout    = 100e3   from (0:inf);
parameter real cout    = 0.1e-12 from [0:inf);
parameter real tsink   = 1e-8    from (0:inf);
parameter real ksink   = 0.5     from [0:1];

// calibration: replica capacitance, reference slope, comparator offset
parameter real crep    = 7.5e-12 from (0:inf);
parameter real nvtref  = 0.034   from (0:inf);
parameter real vos     = 0;

// bias pins
parameter real vcm0    = 0.5     from (0:inf);
parameter real rvcm    = 1e3     from (0:inf);
parameter real riref   = 1e6     from (0:inf);

// Switch and latch idealisations: the reset discharges the replica within
// a few nanoseconds, and the latch settles in about a nanosecond.
parameter real grst    = 1e-3    from (0:inf);
parameter real tlatch  = 1e-9    from (0:inf);
parameter real vlatch  = 1e-5    from (0:inf);

// ----------------------------------------------------------------------------
// Logic levels and DAC currents
// ----------------------------------------------------------------------------
real supply, b0, b1, b2, b3, b4, b5, running, resetting, firing, powered_down;
real ix1, ia1p, ia1n, iag1p, iag1n, ib1, ix2, ia2p, ia2n, iag2p, iag2n, ib2, irep;
real iq, rp, rn, irgcp, irgcn, diff, in1p, in1n, in2p, in2n;
real drv1p, drv1n, drv2p, drv2n, out1p, out1n, out2p, out2n, mirror_p, mirror_n;
real vref, decision;

analog function real level;
    input v, supply;
    real v, supply;
    level = 0.5 * (1 + tanh((v - 0.5 * supply) / (0.05 * supply)));
endfunction

`define DAC(i0, w0, w1, w2, w3, w4, w5) \
    ((i0) + (w0) * b0 + (w1) * b1 + (w2) * b2 + (w3) * b3 + (w4) * b4 + (w5) * b5) / `UA

analog begin
    supply       = max(V(vdd, vss), 0.1);
    b0           = level(V(c0, vss), supply);
    b1           = level(V(c1, vss), supply);
    b2           = level(V(c2, vss), supply);
    b3           = level(V(c3, vss), supply);
    b4           = level(V(c4, vss), supply);
    b5           = level(V(c5, vss), supply);
    running      = level(V(run, vss), supply);
    resetting    = level(V(rst, vss), supply);
    firing       = level(V(fire, vss), supply);
    powered_down = level(V(pd, vss), supply);

    ix1   = `DAC(ix1_0, ix1_w0, ix1_w1, ix1_w2, ix1_w3, ix1_w4, ix1_w5);
    ia1p  = `DAC(ia1p_0, ia1p_w0, ia1p_w1, ia1p_w2, ia1p_w3, ia1p_w4, ia1p_w5);
    ia1n  = `DAC(ia1n_0, ia1n_w0, ia1n_w1, ia1n_w2, ia1n_w3, ia1n_w4, ia1n_w5);
    iag1p = `DAC(iag1p_0, iag1p_w0, iag1p_w1, iag1p_w2, iag1p_w3, iag1p_w4, iag1p_w5);
    iag1n = `DAC(iag1n_0, iag1n_w0, iag1n_w1, iag1n_w2, iag1n_w3, iag1n_w4, iag1n_w5);
    ib1   = `DAC(ib1_0, ib1_w0, ib1_w1, ib1_w2, ib1_w3, ib1_w4, ib1_w5);
    ix2   = `DAC(ix2_0, ix2_w0, ix2_w1, ix2_w2, ix2_w3, ix2_w4, ix2_w5);
    ia2p  = `DAC(ia2p_0, ia2p_w0, ia2p_w1, ia2p_w2, ia2p_w3, ia2p_w4, ia2p_w5);
    ia2n  = `DAC(ia2n_0, ia2n_w0, ia2n_w1, ia2n_w2, ia2n_w3, ia2n_w4, ia2n_w5);
    iag2p = `DAC(iag2p_0, iag2p_w0, iag2p_w1, iag2p_w2, iag2p_w3, iag2p_w4, iag2p_w5);
    iag2n = `DAC(iag2n_0, iag2n_w0, iag2n_w1, iag2n_w2, iag2n_w3, iag2n_w4, iag2n_w5);
    ib2   = `DAC(ib2_0, ib2_w0, ib2_w1, ib2_w2, ib2_w3, ib2_w4, ib2_w5);
    irep  = `DAC(irep_0, irep_w0, irep_w1, irep_w2, irep_w3, irep_w4, irep_w5);

    // ------------------------------------------------------------------------
    // Bias pins
    // ------------------------------------------------------------------------
    I(iref, vss) <+ V(iref, vss) / riref;
    I(vcm, vss)  <+ (V(vcm, vss) - vcm0) / rvcm;

    // ------------------------------------------------------------------------
    // Input path: resistors into the RGC virtual grounds, then the split
    // ------------------------------------------------------------------------
    I(inp, vcm) <+ V(inp, vcm) / rin;
    I(inn, vcm) <+ V(inn, vcm) / rin;
    `SECTION3(V(inp, vcm) / rin / `UA, irgcp, inp1, inp2, inp3, in_b1, in_b2, in_a1, in_a2, in_a3)
    `SECTION3(V(inn, vcm) / rin / `UA, irgcn, inn1, inn2, inn3, in_b1, in_b2, in_a1, in_a2, in_a3)

    // Class-AB split: the difference passes, the product stays at Iq^2
    iq   = kq * ix1;
    diff = irgcp - irgcn;
    in1n = 0.5 * diff + sqrt(0.25 * diff * diff + iq * iq);
    in1p = in1n - diff;

    // The split's outputs are held on nodes of their own and without the
    // microampere weight. Weighted, OpenVAF dropped the input section's
    // first-order term from their derivative and the cutoff came out 20% low.
    I(s1p) <+ V(s1p) - in1p;
    I(s1n) <+ V(s1n) - in1n;

    // ------------------------------------------------------------------------
    // First integrator
    // ------------------------------------------------------------------------
    `SECTION3(ka1 * ia1p * iag1p / ib1 * V(s1p), drv1p, d1p1, d1p2, d1p3, dr1_b1, dr1_b2, dr1_a1, dr1_a2, dr1_a3)
    `SECTION3(ka1 * ia1n * iag1n / ib1 * V(s1n), drv1n, d1n1, d1n2, d1n3, dr1_b1, dr1_b2, dr1_a1, dr1_a2, dr1_a3)
    `SIDE(i1p, drv1p, ix1, i1p, i1n, c1p, nvt1)
    `SIDE(i1n, drv1n, ix1, i1n, i1p, c1n, nvt1)
    `SECTION2(V(i1p), out1p, m1p1, m1p2, mi1_b1, mi1_b2, mi1_a1, mi1_a2)
    `SECTION2(V(i1n), out1n, m1n1, m1n2, mi1_b1, mi1_b2, mi1_a1, mi1_a2)

    // ------------------------------------------------------------------------
    // Second integrator, fed by the first one's output copies
    // ------------------------------------------------------------------------
    in2p = out1p;
    in2n = out1n;
    `SECTION3(ka2 * ia2p * iag2p / ib2 * in2p, drv2p, d2p1, d2p2, d2p3, dr2_b1, dr2_b2, dr2_a1, dr2_a2, dr2_a3)
    `SECTION3(ka2 * ia2n * iag2n / ib2 * in2n, drv2n, d2n1, d2n2, d2n3, dr2_b1, dr2_b2, dr2_a1, dr2_a2, dr2_a3)
    `SIDE(i2p, drv2p, ix2, i2p, i2n, c2p, nvt2)
    `SIDE(i2n, drv2n, ix2, i2n, i2p, c2n, nvt2)
    `SECTION2(V(i2p), out2p, m2p1, m2p2, mi2_b1, mi2_b2, mi2_a1, mi2_a2)
    `SECTION2(V(i2n), out2n, m2n1, m2n2, mi2_b1, mi2_b2, mi2_a1, mi2_a2)

    // ------------------------------------------------------------------------
    // Output stage
    // ------------------------------------------------------------------------
    // A share ksink of each side's copy passes the sink mirror into the
    // opposite pin, the rest reaches its pin directly.
    I(sinkp) <+ `KCL * (tsink / `TU * `TU * ddt(V(sinkp)) + V(sinkp) - ksink * out2p);
    I(sinkn) <+ `KCL * (tsink / `TU * `TU * ddt(V(sinkn)) + V(sinkn) - ksink * out2n);
    mirror_p = V(sinkp);
    mirror_n = V(sinkn);
    I(outp, vcm) <+ V(outp, vcm) / rout;
    I(outn, vcm) <+ V(outn, vcm) / rout;
    I(outp, vss) <+ cout * ddt(V(outp, vss)) - `UA * ((1 - ksink) * out2n - mirror_p);
    I(outn, vss) <+ cout * ddt(V(outn, vss)) - `UA * ((1 - ksink) * out2p - mirror_n);

    // ------------------------------------------------------------------------
    // Replica ramp, reference and comparator
    // ------------------------------------------------------------------------
    I(ramp, vss) <+ crep * ddt(V(ramp, vss)) - `UA * irep * running * (1 - powered_down)
                    + grst * resetting * V(ramp, vss);

    vref     = 4 * ln(8) * nvtref;
    decision = 0.5 * (1 + tanh((V(ramp, vss) - vref - vos) / vlatch));

    // The latch follows its decision while fire is high and holds it
    // otherwise; pd clears it as the latch's clr input does.
    I(cmp, vss) <+ 1e-12 * (tlatch * ddt(V(cmp, vss))
                            + firing * (V(cmp, vss) - supply * decision)
                            + powered_down * V(cmp, vss) + 1e-6 * V(cmp, vss));
end

endmodule
