`include "constants.vams"
`include "disciplines.vams"

module okestag(VDD, VSS, VCM, IBIAS, IN, OUT, PD, TRIM2, TRIM1, TRIM0);
    inout VDD, VSS, VCM, IBIAS, IN, OUT, PD, TRIM2, TRIM1, TRIM0;
    electrical VDD, VSS, VCM, IBIAS, IN, OUT, PD, TRIM2, TRIM1, TRIM0;
    electrical la, za, lb, zb, yb, ready;

    // slice law, per side
    parameter real kn = 0.256 from (0:1];
    parameter real kp = 0.250 from (0:1];
    parameter real nn = 1.34 from (0.5:5);
    parameter real np = 1.99 from (0.5:5);

    // tails' difference over their mean, which the plateau fit does not hold
    parameter real balance = 0 from [-0.2:0.2];

    // slice side current in unit currents, and unit current per ampere of IBIAS at code 100
    parameter real units_n = 2.0 from (0:inf);
    parameter real units_p = 2.0 from (0:inf);
    parameter real mirror_n = 0.25 from (0:inf);
    parameter real mirror_p = 0.25 from (0:inf);

    // slices per transconductor and section, counted in the netlist. The defaults are out of
    // range, so a model card without the counts fails at setup instead of running 0 slices.
    parameter integer slices1a = 0 from [1:inf);
    parameter integer slices2a = 0 from [1:inf);
    parameter integer slices1b = 0 from [1:inf);
    parameter integer slices2b = 0 from [1:inf);

    // floating capacitance of one slice between its inputs
    parameter real cf = 0.1e-12 from [0:inf);

    // nodes, from the core: capacitance to VSS, conductance to VCM, and
    // coupling from each section's input to its low-pass node beyond the slices' own cf
    parameter real cla = 4e-12 from [0:inf);
    parameter real cza = 6e-12 from [0:inf);
    parameter real clb = 2e-12 from [0:inf);
    parameter real czb = 3e-12 from [0:inf);
    parameter real gla = 0 from [-1e-6:1e-6];
    parameter real gza = 0 from [-1e-6:1e-6];
    parameter real glb = 0 from [-1e-6:1e-6];
    parameter real gzb = 0 from [-1e-6:1e-6];
    parameter real cxa = 0 from [-1e-12:1e-11];
    parameter real cxb = 0 from [-1e-12:1e-11];

    // buffer, unity follower with one pole
    parameter real buffer_gain = 1.0 from (0:2);
    parameter real buffer_pole = 50e3 from (0:inf);
    parameter real buffer_conductance = 1e-3 from (0:inf);

    // IBIAS pin voltage, bias-ready time after PD falls, clamps
    parameter real vbias = 0.5 from (0:2);
    parameter real gbias = 1e-4 from (0:inf);
    parameter real ready_time = 0.5e-3 from (0:inf);
    parameter real gclamp = 1e-6 from (0:inf);
    parameter real vlogic = 0.02 from (0:inf);

    real ut, half, enable, clamp, code, trim, ibias, ibn, ibp, ibalance;
    real x1a, x2a, x1b, x2b;

    // exp with its argument held to +-80, because limexp is not allowed in functions
    analog function real safe_exp;
        input argument;
        real argument;
        safe_exp = exp(min(max(argument, -80), 80));
    endfunction

    analog function real source;
        input x, ib, k, n, ut;
        real x, ib, k, n, ut;
        source = ib / (1 + k * safe_exp(-x / (n * ut)));
    endfunction

    analog function real sink;
        input x, ib, k, n, ut;
        real x, ib, k, n, ut;
        sink = ib / (1 + k * safe_exp(x / (n * ut)));
    endfunction

    analog function real logic;
        input v, threshold, width;
        real v, threshold, width;
        logic = 1 / (1 + safe_exp(-(v - threshold) / width));
    endfunction

    analog begin
        ut = $vt;
        half = V(VDD, VSS) / 2;

        // enable, and the bias-ready lag that releases the clamps
        enable = 1 - logic(V(PD, VSS), half, vlogic);
        I(ready, VSS) <+ V(ready, VSS) - enable;
        I(ready, VSS) <+ ddt(ready_time / ln(2) * V(ready, VSS));
        clamp = gclamp * (1 - logic(V(ready, VSS), 0.5, 0.02));

        // IBIAS pin and unit current
        ibias = enable * gbias * (V(IBIAS, VSS) - vbias);
        I(IBIAS, VSS) <+ ibias;
        code = 4 * logic(V(TRIM2, VSS), half, vlogic) + 2 * logic(V(TRIM1, VSS), half, vlogic)
            + logic(V(TRIM0, VSS), half, vlogic);
        trim = (14 + code) / 18;
        ibn = units_n * mirror_n * trim * ibias;
        ibp = units_p * mirror_p * trim * ibias;

        // The open pin of power-down is held near VDD, where the reference runs out of compliance,
        // because a floating node fed by a current source leaves the operating point singular.
        I(IBIAS, VDD) <+ (1 - enable) * gbias * V(IBIAS, VDD);

        ibalance = balance * (ibn + ibp) / 2;

        // follower cascode replica, one unit source into VCM and one unit sink out of it
        I(VDD, VCM) <+ mirror_p * trim * ibias;
        I(VCM, VSS) <+ mirror_n * trim * ibias;

        // section A
        x1a = V(IN, la);
        x2a = V(VCM, za);
        I(VDD, za) <+ slices1a * source(x1a, ibp, kp, np, ut);
        I(za, VSS) <+ slices1a * sink(x1a, ibn, kn, nn, ut);
        // FCS1 followers drain to the rails through their cascodes, never into VCM
        I(VDD, VSS) <+ slices1a * (ibp + ibalance - source(x1a, ibp, kp, np, ut));
        I(VDD, VSS) <+ slices1a * (ibn - sink(x1a, ibn, kn, nn, ut));
        I(VDD, za) <+ slices2a * source(x2a, ibp, kp, np, ut);
        I(za, VSS) <+ slices2a * sink(x2a, ibn, kn, nn, ut);
        I(VDD, la) <+ slices2a * (ibp + ibalance - source(x2a, ibp, kp, np, ut));
        I(la, VSS) <+ slices2a * (ibn - sink(x2a, ibn, kn, nn, ut));
        I(IN, la) <+ ddt((slices1a * cf + cxa) * V(IN, la));
        I(VCM, za) <+ ddt(slices2a * cf * V(VCM, za));
        I(la, VSS) <+ ddt(cla * V(la, VSS));
        I(za, VSS) <+ ddt(cza * V(za, VSS));
        I(la, VCM) <+ gla * V(la, VCM);
        I(za, VCM) <+ gza * V(za, VCM);

        // section B
        x1b = V(za, lb);
        x2b = V(VCM, zb);
        I(VDD, zb) <+ slices1b * source(x1b, ibp, kp, np, ut);
        I(zb, VSS) <+ slices1b * sink(x1b, ibn, kn, nn, ut);
        // FCS1 followers drain to the rails through their cascodes, never into VCM
        I(VDD, VSS) <+ slices1b * (ibp + ibalance - source(x1b, ibp, kp, np, ut));
        I(VDD, VSS) <+ slices1b * (ibn - sink(x1b, ibn, kn, nn, ut));
        I(VDD, zb) <+ slices2b * source(x2b, ibp, kp, np, ut);
        I(zb, VSS) <+ slices2b * sink(x2b, ibn, kn, nn, ut);
        I(VDD, lb) <+ slices2b * (ibp + ibalance - source(x2b, ibp, kp, np, ut));
        I(lb, VSS) <+ slices2b * (ibn - sink(x2b, ibn, kn, nn, ut));
        I(za, lb) <+ ddt((slices1b * cf + cxb) * V(za, lb));
        I(VCM, zb) <+ ddt(slices2b * cf * V(VCM, zb));
        I(lb, VSS) <+ ddt(clb * V(lb, VSS));
        I(zb, VSS) <+ ddt(czb * V(zb, VSS));
        I(lb, VCM) <+ glb * V(lb, VCM);
        I(zb, VCM) <+ gzb * V(zb, VCM);

        // clamps to VCM until bias-ready
        I(la, VCM) <+ clamp * V(la, VCM);
        I(za, VCM) <+ clamp * V(za, VCM);
        I(lb, VCM) <+ clamp * V(lb, VCM);
        I(zb, VCM) <+ clamp * V(zb, VCM);

        // buffer
        I(yb, VSS) <+ V(yb, VSS) - buffer_gain * V(zb, VSS) - V(VCM, VSS) * (1 - buffer_gain);
        I(yb, VSS) <+ ddt(V(yb, VSS) / (2 * `M_PI * buffer_pole));
        I(OUT, yb) <+ enable * buffer_conductance * V(OUT, yb);
        I(OUT, VCM) <+ clamp * V(OUT, VCM);
    end
endmodule
