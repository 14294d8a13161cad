// tahr-fda core, behavioural model with the ports of tahr_fda_core
// Power-down is a static state, without the wake-up and turn-off transients.

`include "constants.vams"
`include "disciplines.vams"

// x / (1 + (x/limit)^4)^(1/4): x itself near zero, never beyond the limit
`define SOFT(x, limit) ((x) / pow(1 + pow((x) / (limit), 4), 0.25))

// second-stage drive of an x1 excursion u, gm2 u - kq u^2 near zero
`define DRIVE(u) (abs(theta) > 1e-6 ? gm2 / theta * (1 - exp(-theta * `SOFT(u, ulim))) : gm2 * `SOFT(u, ulim))

module tahr_fda_va(inp, inn, outp, outn, senp, senn, vref, ibias, pd, vdd, vss);
    inout inp, inn, outp, outn, senp, senn, vref, ibias, pd, vdd, vss;
    electrical inp, inn, outp, outn, senp, senn, vref, ibias, pd, vdd, vss;
    electrical x1p, x1n, zp, zn, cms, path_a, path_b, lag_p, lag_n;

    // input pair
    parameter real gm1 = 1.3e-3 from (0:inf);      // one device, at the operating point
    parameter real itail = 260e-6 from (0:inf);    // pair tail, the limit of the differential current
    parameter real h3 = 0 from [0:inf);            // third-order shape: 0 is plain tanh, 1/3 cancels its cubic term
    parameter real vos = 0 from (-0.1:0.1);        // input offset
    parameter real cin = 1e-12 from [0:inf);       // gate to tail, each side
    parameter real cgd1 = 50e-15 from [0:inf);     // gate to x1
    parameter real cm1 = 0;                        // forward transcapacitance, gate to x1 current

    // first-stage output, x1
    parameter real g1 = 30e-6 from (0:inf);
    parameter real c1 = 1e-12 from [0:inf);
    parameter real vsg2 = 0.5 from (0:inf);        // VDD - x1 at the operating point
    parameter real i1q = 0;                       // x1 current left by the blocks at that point

    // second stage, with gm and gds that vary with the output
    parameter real gm2 = 5e-3 from (0:inf);
    parameter real kq = 0;                         // second-order term of the input, A/V^2
    parameter real a1 = 0;                         // gm's first- and second-order output terms, 1/V and 1/V^2
    parameter real a2 = 0;
    parameter real gds2 = 100e-6 from (0:inf);
    parameter real b1 = 0;                         // gds's output terms, 1/V and 1/V^2
    parameter real b2 = 0;
    parameter real ulim = 0.2 from (0:inf);        // soft limits of the higher-order terms
    parameter real olim = 0.6 from (0:inf);
    parameter real voq = 0.6 from (0:inf);         // output at the operating point
    parameter real i2q = 0;                        // output current at that point, into the feedback network
    parameter real co = 0.2e-12 from [0:inf);
    parameter real cgd2 = 0.1e-12 from [0:inf);
    parameter real cm2 = 0;                        // forward transcapacitance, x1 to output current
    parameter real fnd = 10e9 from (0:inf);        // non-dominant pole of the stage-2 drive
    parameter real cc = 1e-12 from (0:inf);
    parameter real rz = 2e3 from (0:inf);

    // CM detector
    parameter real rcd = 50e3 from (0:inf);
    parameter real ccd = 100e-15 from [0:inf);
    parameter real k1 = 1;                          // gain from the output CM to cms
    parameter real k2 = 0;                          // shift of cms with Vod^2, V/V^2
    parameter real cea = 80e-15 from [0:inf);       // EA input and cms wiring

    // CMFB error amplifier and its two paths
    parameter real vosea = 0 from (-0.1:0.1);       // cms - vref at the operating point
    parameter real ga = 0.5e-3;                     // path A, x1 current per volt of cms, each side
    parameter real gb = -0.5e-3;                    // path B, output current per volt of cms, each side
    parameter real ilima = 80e-6 from (0:inf);
    parameter real ilimb = 80e-6 from (0:inf);
    parameter real fpa = 300e6 from (0:inf);
    parameter real fpb = 400e6 from (0:inf);

    // supply and bias pin
    parameter real idd = 1.6e-3 from [0:inf);       // VDD current without the bias pin's
    parameter real idd_pd = 0.3e-6 from [0:inf);    // VDD current in power-down
    parameter real ibq = 20e-6 from (0:inf);       // bias pin current of the fit
    parameter real vib = 0.35 from (0:inf);         // bias pin voltage at ibq
    parameter real rib = 4e3 from (0:inf);

    real on, vid, dvop, dvon, up, un, err, stage1, theta, drive_p, drive_n, fp, fn;

    analog begin
        // 1 running, 0 powered down, switching at half the supply
        on = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / 0.02));

        // first stage
        vid = V(inp, inn) + vos;
        stage1 = 0.5 * itail * tanh(gm1 * vid / itail + h3 * pow(gm1 * vid / itail, 3));
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(inp, x1p) <+ cgd1 * ddt(V(inp, x1p));
        I(inn, x1n) <+ cgd1 * ddt(V(inn, x1n));

        // x1, with path A's share of the loads; pulled to vdd in power-down
        up = V(x1p, vss) - (V(vdd, vss) - vsg2);
        un = V(x1n, vss) - (V(vdd, vss) - vsg2);
        I(x1p, vss) <+ on * (g1 * up + stage1 - i1q - ilima * V(path_a, vss)) + (1 - on) * g1 * V(x1p, vdd)
            + c1 * ddt(V(x1p, vss)) - 0.5 * cm1 * ddt(V(inp, inn));
        I(x1n, vss) <+ on * (g1 * un - stage1 - i1q - ilima * V(path_a, vss)) + (1 - on) * g1 * V(x1n, vdd)
            + c1 * ddt(V(x1n, vss)) + 0.5 * cm1 * ddt(V(inp, inn));

        // x1 as the second stage sees it, behind the non-dominant pole
        I(lag_p, vss) <+ V(lag_p, vss) - V(x1p, vss) + ddt(V(lag_p, vss)) / (2 * `M_PI * fnd);
        I(lag_n, vss) <+ V(lag_n, vss) - V(x1n, vss) + ddt(V(lag_n, vss)) / (2 * `M_PI * fnd);

        // Second stage. The input drive is an exponential, so that it stays monotonic where a plain
        // u^2 term would turn back near PMOS cut-off, and the higher-order terms read u and the
        // output through soft limits, so that no polynomial is read far outside its fitted range.
        dvop = V(outp, vss) - voq;
        dvon = V(outn, vss) - voq;
        up = V(lag_p, vss) - (V(vdd, vss) - vsg2);
        un = V(lag_n, vss) - (V(vdd, vss) - vsg2);
        theta = 2 * kq / gm2;
        drive_p = `DRIVE(up);
        drive_n = `DRIVE(un);
        fp = -drive_p * (1 + a1 * `SOFT(dvop, olim) + a2 * pow(`SOFT(dvop, olim), 2))
            - gds2 * (dvop + pow(`SOFT(dvop, olim), 2) * (b1 + b2 * `SOFT(dvop, olim)));
        fn = -drive_n * (1 + a1 * `SOFT(dvon, olim) + a2 * pow(`SOFT(dvon, olim), 2))
            - gds2 * (dvon + pow(`SOFT(dvon, olim), 2) * (b1 + b2 * `SOFT(dvon, olim)));

        // In power-down the outputs are left to the network.
        I(outp, vss) <+ -on * (i2q + fp + ilimb * V(path_b, vss)) + co * ddt(V(outp, vss))
            - 0.5 * cm2 * ddt(V(x1p, x1n));
        I(outn, vss) <+ -on * (i2q + fn + ilimb * V(path_b, vss)) + co * ddt(V(outn, vss))
            + 0.5 * cm2 * ddt(V(x1p, x1n));
        I(x1p, outp) <+ cgd2 * ddt(V(x1p, outp));
        I(x1n, outn) <+ cgd2 * ddt(V(x1n, outn));
        I(x1p, zp) <+ cc * ddt(V(x1p, zp));
        I(x1n, zn) <+ cc * ddt(V(x1n, zn));
        I(zp, outp) <+ V(zp, outp) / rz;
        I(zn, outn) <+ V(zn, outn) / rz;

        // CM detector, with its second-order term as a current into cms
        I(senp, cms) <+ V(senp, cms) / rcd + ccd * ddt(V(senp, cms));
        I(senn, cms) <+ V(senn, cms) / rcd + ccd * ddt(V(senn, cms));
        I(cms, vss) <+ -2 / rcd * ((k1 - 1) * 0.5 * (V(senp, vss) + V(senn, vss))
            + k2 * V(senp, senn) * V(senp, senn)) + cea * ddt(V(cms, vss));

        // error amplifier into the two paths, each a tanh of the CM error behind its own pole;
        // the path nodes carry the path currents over their limits
        err = V(cms, vref) - vosea;
        I(path_a, vss) <+ V(path_a, vss) - tanh(ga * err / ilima)
            + ddt(V(path_a, vss)) / (2 * `M_PI * fpa);
        I(path_b, vss) <+ V(path_b, vss) - tanh(gb * err / ilimb)
            + ddt(V(path_b, vss)) / (2 * `M_PI * fpb);

        // drain junctions at the outputs
        I(outp, vdd) <+ 1e-15 * (limexp(V(outp, vdd) / $vt) - 1);
        I(outn, vdd) <+ 1e-15 * (limexp(V(outn, vdd) / $vt) - 1);
        I(vss, outp) <+ 1e-15 * (limexp(V(vss, outp) / $vt) - 1);
        I(vss, outn) <+ 1e-15 * (limexp(V(vss, outn) / $vt) - 1);

        // Supply and bias pin. The bench current still flows into ibias in power-down.
        I(vdd, vss) <+ on * idd + (1 - on) * idd_pd;
        I(ibias, vss) <+ (V(ibias, vss) - vib) / rib + ibq;
    end
endmodule
