// muldiv_model: behavioural view of muldiv, Iout = Ix Iy / Iw, with the
// parameters that muldiv/model.py fits from block runs at one corner

`include "disciplines.vams"

module muldiv_model(vdd, vss, ix, iy, iw, ibias, iout);
    inout vdd, vss, ix, iy, iw, ibias, iout;
    electrical vdd, vss, ix, iy, iw, ibias, iout, lag;

    // input pins, each a diode near 0.75 V at 15 uA
    parameter real rin = 50e3 from (0:inf);

    // splitter copies x_f, x_g, y_f, y_h, each line compressed by s I
    parameter real rxf = 1.0;
    parameter real rxg = 1.0;
    parameter real ryf = 1.0;
    parameter real ryh = 1.0;
    parameter real sx = 0.0;
    parameter real sy = 0.0;

    // squarer, IC = beta Iw - slope u + c2/Iw u^2 + c4/Iw^3 u^4 at Iw = 10, 15, 20 uA
    parameter real beta10 = 1.0;
    parameter real beta15 = 1.0;
    parameter real beta20 = 1.0;
    parameter real slope10 = 0.5;
    parameter real slope15 = 0.5;
    parameter real slope20 = 0.5;
    parameter real c2_10 = 0.0625;
    parameter real c2_15 = 0.0625;
    parameter real c2_20 = 0.0625;
    parameter real c4_10 = 0.0;
    parameter real c4_15 = 0.0;
    parameter real c4_20 = 0.0;

    // sense mirror, out = ksense (IC + ipedestal) (1 - lambda (V - vn))
    parameter real ksense = 4.0;
    parameter real ipedestal = 2e-6;
    parameter real lambda = 0.0;
    parameter real vnf = 2.0;
    parameter real vn = 2.2;

    // subtractor, I(n) = rflip (f + z) - rgh (g + h) + im
    parameter real rflip = 1.0;
    parameter real rgh = 1.0;
    parameter real im = 2e-6;

    // output mirror, with m = I(n)/10 uA,
    // Iout = (rout + rslope m + rcurve m^2) I(n) - isink - gout m^2 (V(iout) - 0.5)
    // The 1:2 ratio bends with I(n), because the n diode and the output units work near the
    // edge of saturation under their cascodes, and gout is the output conductance at 10 uA.
    parameter real rout = 2.0;
    parameter real rslope = 0.0;
    parameter real rcurve = 0.0;
    parameter real isink = 4e-6;
    parameter real gout = 0.0;

    // one pole at the output
    parameter real tau = 100e-9 from (0:inf);

    real x, y, w, s, beta, slope, c2, c4;
    real f, g, h, z, in, m, target;

    analog function real across;
        input low, mid, high, s;
        real low, mid, high, s;
        across = mid + s * (high - low) / 2 + s * s * (high + low - 2 * mid) / 2;
    endfunction

    analog function real squarer;
        input u, iw, beta, slope, c2, c4;
        real u, iw, beta, slope, c2, c4;
        squarer = beta * iw - slope * u + c2 / iw * u * u + c4 / (iw * iw * iw) * u * u * u * u;
    endfunction

    analog begin
        // inputs
        I(ix, vss) <+ V(ix, vss) / rin;
        I(iy, vss) <+ V(iy, vss) / rin;
        I(iw, vss) <+ V(iw, vss) / rin;
        I(ibias, vss) <+ V(ibias, vss) / rin;
        x = V(ix, vss) / rin;
        x = x * (1 - sx * x);
        y = V(iy, vss) / rin;
        y = y * (1 - sy * y);
        w = max(V(iw, vss) / rin, 1e-6);

        // squarer coefficients between the fitted Iw levels
        s = (w - 15e-6) / 5e-6;
        beta = across(beta10, beta15, beta20, s);
        slope = across(slope10, slope15, slope20, s);
        c2 = across(c2_10, c2_15, c2_20, s);
        c4 = across(c4_10, c4_15, c4_20, s);

        // four cells, f at x + y, g at x, h at y, z at zero
        f = ksense * (squarer(rxf * x + ryf * y, w, beta, slope, c2, c4) + ipedestal) * (1 - lambda * (vnf - vn));
        g = ksense * (squarer(rxg * x, w, beta, slope, c2, c4) + ipedestal);
        h = ksense * (squarer(ryh * y, w, beta, slope, c2, c4) + ipedestal);
        z = ksense * (squarer(0, w, beta, slope, c2, c4) + ipedestal) * (1 - lambda * (vnf - vn));

        // node n, then the output mirror less its sink
        in = rflip * (f + z) - rgh * (g + h) + im;
        in = max(in, 0);
        m = in / 10e-6;
        target = (rout + rslope * m + rcurve * m * m) * in - isink;

        // output pole, with lag in volts standing for microamps
        I(lag, vss) <+ V(lag, vss) - target * 1e6;
        I(lag, vss) <+ ddt(tau * V(lag, vss));
        I(vdd, iout) <+ V(lag, vss) * 1e-6 - gout * m * m * (V(iout, vss) - 0.5);
    end
endmodule
