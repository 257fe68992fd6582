// Elbal behavioural model

`include "constants.vams"
`include "disciplines.vams"

module elbal(in, outp, outn, iref, vdd, vss);
    inout in, outp, outn, iref, vdd, vss;
    electrical in, outp, outn, iref, vdd, vss;
    electrical dcg, x, dbld, gcs, gf, gfd, vg_cg, vb_cas, vb_casn;

    // operating point of the leaves
    parameter real vin = 0.75;
    parameter real vdcg = 1.7;
    parameter real vx = 0.8;
    parameter real vdbld = 2.5;
    parameter real voutp = 2.5;
    parameter real voutn = 2.5;
    parameter real vgcg = 1.9;
    parameter real vgcs = 0.8;
    parameter real vgf = 2.0;
    parameter real vcas = 3.1;
    parameter real vcasn = 2.2;
    parameter real icg = 1.8e-3 from (0:inf);
    parameter real ics = 3.6e-3 from (0:inf);
    parameter real ibld = 1.8e-3 from [0:inf);
    parameter real imf = 0.1e-3 from [0:inf);
    parameter real ibias = 0.3e-3 from [0:inf);
    parameter real iref0 = 100e-6 from [0:inf);
    parameter real viref = 2.4;
    parameter real riref = 5e3 from (0:inf);

    // bias outputs with the total gate capacitance on each; the gate charge's
    // response to a source or drain (cgs, cgd) and the reverse terms (csg, cdg)
    // are kept apart because the kit's charge model does not make them equal.
    // The source and drain terms (csd, cds) are kept apart too. cds is negative in
    // saturation, because the drain charge rises with the source.
    parameter real gbcg = 1e-3 from [0:inf);
    parameter real cbcg = 5e-12 from [0:inf);
    parameter real gbcas = 1e-3 from [0:inf);
    parameter real cbcas = 1e-12 from [0:inf);
    parameter real gbcasn = 1e-3 from [0:inf);
    parameter real cbcasn = 1e-12 from [0:inf);

    // common-gate path: MCG with CN2, the sink, MA and RLp
    parameter real gcg = 18e-3 from (0:inf);
    parameter real gcg2 = 0;
    parameter real gcg3 = 0;
    parameter real gmcgg = 15e-3 from [0:inf);
    parameter real gocg = 0 from [0:inf);
    parameter real cgscg = 0.2e-12 from [0:inf);
    parameter real cgdcg = 0.05e-12 from [0:inf);
    parameter real csgcg = 0.2e-12 from [0:inf);
    parameter real cdgcg = 0.05e-12 from [0:inf);
    parameter real csdcg = 0.3e-12 from [0:inf);
    parameter real cdscg = 0.1e-12;
    parameter real gsink = 0;
    parameter real cin = 1e-12 from [0:inf);
    parameter real cdcg = 0.3e-12 from [0:inf);
    parameter real gma = 10e-3 from (0:inf);
    parameter real gmag = 8e-3 from [0:inf);
    parameter real goa = 0 from [0:inf);
    parameter real cgsa = 0.1e-12 from [0:inf);
    parameter real cgda = 0.02e-12 from [0:inf);
    parameter real csga = 0.1e-12 from [0:inf);
    parameter real cdga = 0.02e-12 from [0:inf);
    parameter real csda = 0.01e-12;
    parameter real cdsa = -0.15e-12;
    parameter real rlp = 440 from (0:inf);
    parameter real cp = 0.05e-12 from [0:inf);

    // common-source path: MCS with CIN and RCS, MBLD, MB and RLn
    parameter real cc = 14e-12 from (0:inf);
    parameter real rcs = 5e3 from (0:inf);
    parameter real cgcs = 0.8e-12 from [0:inf);
    parameter real gmcs = 36e-3 from (0:inf);
    parameter real gmcs2 = 0;
    parameter real gmcs3 = 0;
    parameter real gocs = 0;
    parameter real cgdcs = 0.15e-12 from [0:inf);
    parameter real cdgcs = 0.45e-12 from [0:inf);
    parameter real cx = 0.5e-12 from [0:inf);
    parameter real gmbld = 10e-3 from [0:inf);
    parameter real gmbldg = 8e-3 from [0:inf);
    parameter real gobld = 0;
    parameter real cgsbld = 0.1e-12 from [0:inf);
    parameter real csgbld = 0.1e-12 from [0:inf);
    parameter real cgdbld = 0.02e-12 from [0:inf);
    parameter real cdgbld = 0.02e-12 from [0:inf);
    parameter real csdbld = 0.01e-12;
    parameter real cdsbld = -0.15e-12;
    parameter real rbld = 440 from (0:inf);
    parameter real cdbld = 0.1e-12 from [0:inf);
    parameter real gmb = 10e-3 from (0:inf);
    parameter real gmbg = 8e-3 from [0:inf);
    parameter real gob = 0 from [0:inf);
    parameter real cgsb = 0.1e-12 from [0:inf);
    parameter real cgdb = 0.02e-12 from [0:inf);
    parameter real csgb = 0.1e-12 from [0:inf);
    parameter real cdgb = 0.02e-12 from [0:inf);
    parameter real csdb = 0.01e-12;
    parameter real cdsb = -0.15e-12;
    parameter real rln = 440 from (0:inf);
    parameter real cn = 0.05e-12 from [0:inf);

    // positive feedback through MF, and its dummy on outn
    parameter real cf = 0.6e-12 from (0:inf);
    parameter real rf = 50e3 from (0:inf);
    parameter real cgf = 5e-15 from [0:inf);
    parameter real gmf = 0.3e-3 from [0:inf);
    parameter real gmfs = 0.3e-3 from [0:inf);
    parameter real gmf2 = 0;
    parameter real gmf3 = 0;

    // noise current densities, A^2/Hz; RCS and RF add their own thermal noise
    parameter real sncg = 0 from [0:inf);
    parameter real snsink = 0 from [0:inf);
    parameter real sna = 0 from [0:inf);
    parameter real snrlp = 0 from [0:inf);
    parameter real sncs = 0 from [0:inf);
    parameter real snbld = 0 from [0:inf);
    parameter real snb = 0 from [0:inf);
    parameter real snrbld = 0 from [0:inf);
    parameter real snbcg = 0 from [0:inf);
    parameter real snbcas = 0 from [0:inf);
    parameter real snbcasn = 0 from [0:inf);
    parameter real snrln = 0 from [0:inf);
    parameter real snf = 0 from [0:inf);

    // wiring between the signal nets of the drawn core
    parameter real cwindcg = 0 from [0:inf);
    parameter real cwingcs = 0 from [0:inf);
    parameter real cwdcgoutp = 0 from [0:inf);
    parameter real cwdcggate = 0 from [0:inf);
    parameter real cwdcgcas = 0 from [0:inf);
    parameter real cwxgcs = 0 from [0:inf);
    parameter real cwxoutn = 0 from [0:inf);
    parameter real cwxcasn = 0 from [0:inf);
    parameter real cwoutncasn = 0 from [0:inf);
    parameter real cwoutpcas = 0 from [0:inf);
    parameter real cwoutpoutn = 0 from [0:inf);
    parameter real cwdbldx = 0 from [0:inf);
    parameter real cwdbldcasn = 0 from [0:inf);

    real u, w, vg, vgsf;

    analog begin
        // bias outputs, pulled by the gate charge of the devices they hold
        I(vg_cg, vss) <+ gbcg * (V(vg_cg, vss) - vgcg)
                         + ddt(cbcg * V(vg_cg, vss) - cgscg * V(in, vss) - cgdcg * V(dcg, vss));
        I(vb_cas, vss) <+ gbcas * (V(vb_cas, vss) - vcas)
                          + ddt(cbcas * V(vb_cas, vss) - cgsa * V(dcg, vss) - cgda * V(outp, vss));
        I(vb_casn, vss) <+ gbcasn * (V(vb_casn, vss) - vcasn)
                           + ddt(cbcasn * V(vb_casn, vss) - (cgsb + cgsbld) * V(x, vss) - cgdb * V(outn, vss)
                                 - cgdbld * V(dbld, vss));
        I(vg_cg, vss) <+ white_noise(snbcg, "bias_cg");
        I(vb_cas, vss) <+ white_noise(snbcas, "bias_cas");
        I(vb_casn, vss) <+ white_noise(snbcasn, "bias_casn");

        // charge that the gates' swing puts on the sources and drains
        I(in, vss) <+ -csgcg * ddt(V(vg_cg, vss));
        I(dcg, vss) <+ -ddt(cdgcg * V(vg_cg, vss) + csga * V(vb_cas, vss));
        I(outp, vss) <+ -cdga * ddt(V(vb_cas, vss));
        I(x, vss) <+ -(csgb + csgbld) * ddt(V(vb_casn, vss));
        I(outn, vss) <+ -cdgb * ddt(V(vb_casn, vss));
        I(dbld, vss) <+ -cdgbld * ddt(V(vb_casn, vss));

        // input node: sink and capacitance
        u = V(in, vss) - vin;
        I(in, vss) <+ icg + imf + gsink * u + cin * ddt(V(in, vss));
        I(in, vss) <+ white_noise(snsink, "sink");

        // MCG, driven mainly by the fall of in
        w = -u;
        I(dcg, in) <+ icg + gcg * w + gcg2 * w * w + gcg3 * w * w * w
                      + gmcgg * (V(vg_cg, vss) - vgcg) + gocg * (V(dcg, in) - (vdcg - vin));
        I(dcg, in) <+ white_noise(sncg, "cg");
        I(dcg, vss) <+ cdcg * ddt(V(dcg, vss));

        // charge of CN2 and MCG between in and dcg
        I(in, vss) <+ -csdcg * ddt(V(dcg, vss));
        I(dcg, vss) <+ -cdscg * ddt(V(in, vss));

        // MA into RLp
        I(outp, dcg) <+ icg + gma * (vdcg - V(dcg, vss)) + gmag * (V(vb_cas, vss) - vcas)
                        + goa * (V(outp, dcg) - (voutp - vdcg));
        I(outp, dcg) <+ white_noise(sna, "ma");
        I(vdd, outp) <+ V(vdd, outp) / rlp;
        I(vdd, outp) <+ white_noise(snrlp, "rlp");
        I(outp, vss) <+ cp * ddt(V(outp, vss));
        I(dcg, vss) <+ -csda * ddt(V(outp, vss));
        I(outp, vss) <+ -cdsa * ddt(V(dcg, vss));

        // MCS gate through CIN, biased by RCS
        I(in, gcs) <+ cc * ddt(V(in, gcs));
        I(gcs, vss) <+ (V(gcs, vss) - vgcs) / rcs + cgcs * ddt(V(gcs, vss));
        I(gcs, vss) <+ white_noise(4 * `P_K * $temperature / rcs, "rcs");
        I(gcs, vss) <+ -cgdcs * ddt(V(x, vss));

        // MCS into x
        vg = V(gcs, vss) - vgcs;
        I(x, vss) <+ ics + gmcs * vg + gmcs2 * vg * vg + gmcs3 * vg * vg * vg + gocs * (V(x, vss) - vx);
        I(x, vss) <+ white_noise(sncs, "cs");
        I(x, vss) <+ cx * ddt(V(x, vss)) - cdgcs * ddt(V(gcs, vss));

        // MBLD takes its share of x through RBLD
        I(dbld, x) <+ ibld + gmbld * (vx - V(x, vss)) + gmbldg * (V(vb_casn, vss) - vcasn)
                      + gobld * (V(dbld, x) - (vdbld - vx));
        I(dbld, x) <+ white_noise(snbld, "bld");
        I(vdd, dbld) <+ V(vdd, dbld) / rbld;
        I(vdd, dbld) <+ white_noise(snrbld, "rbld");
        I(dbld, vss) <+ cdbld * ddt(V(dbld, vss));
        I(x, vss) <+ -csdbld * ddt(V(dbld, vss));
        I(dbld, vss) <+ -cdsbld * ddt(V(x, vss));

        // MB into RLn
        I(outn, x) <+ ics - ibld + gmb * (vx - V(x, vss)) + gmbg * (V(vb_casn, vss) - vcasn)
                      + gob * (V(outn, x) - (voutn - vx));
        I(outn, x) <+ white_noise(snb, "mb");
        I(vdd, outn) <+ V(vdd, outn) / rln;
        I(vdd, outn) <+ white_noise(snrln, "rln");
        I(outn, vss) <+ cn * ddt(V(outn, vss));
        I(x, vss) <+ -csdb * ddt(V(outn, vss));
        I(outn, vss) <+ -cdsb * ddt(V(x, vss));

        // MF gate from outp through CF, and its dummy from outn
        I(outp, gf) <+ cf * ddt(V(outp, gf));
        I(gf, vss) <+ (V(gf, vss) - vgf) / rf + cgf * ddt(V(gf, vss));
        I(outn, gfd) <+ cf * ddt(V(outn, gfd));
        I(gfd, vss) <+ (V(gfd, vss) - vgf) / rf + cgf * ddt(V(gfd, vss));
        I(gf, vss) <+ white_noise(4 * `P_K * $temperature / rf, "rf");
        I(gfd, vss) <+ white_noise(4 * `P_K * $temperature / rf, "rfd");

        // MF from the supply into in
        vgsf = V(gf, vss) - vgf - u;
        I(vdd, in) <+ imf + gmf * (V(gf, vss) - vgf) - gmfs * u + gmf2 * vgsf * vgsf + gmf3 * vgsf * vgsf * vgsf;
        I(vdd, in) <+ white_noise(snf, "mf");

        // wiring charge on each signal node from its neighbours
        I(in, vss) <+ ddt(cwindcg * V(in, dcg) + cwingcs * V(in, gcs));
        I(dcg, vss) <+ ddt(cwindcg * V(dcg, in) + cwdcgoutp * V(dcg, outp) + cwdcggate * V(dcg, vg_cg)
                           + cwdcgcas * V(dcg, vb_cas));
        I(outp, vss) <+ ddt(cwdcgoutp * V(outp, dcg) + cwoutpcas * V(outp, vb_cas) + cwoutpoutn * V(outp, outn));
        I(x, vss) <+ ddt(cwxgcs * V(x, gcs) + cwxoutn * V(x, outn) + cwxcasn * V(x, vb_casn) + cwdbldx * V(x, dbld));
        I(dbld, vss) <+ ddt(cwdbldx * V(dbld, x) + cwdbldcasn * V(dbld, vb_casn));
        I(outn, vss) <+ ddt(cwxoutn * V(outn, x) + cwoutncasn * V(outn, vb_casn) + cwoutpoutn * V(outn, outp));
        I(gcs, vss) <+ ddt(cwingcs * V(gcs, in) + cwxgcs * V(gcs, x));
        I(vg_cg, vss) <+ ddt(cwdcggate * V(vg_cg, dcg));
        I(vb_cas, vss) <+ ddt(cwdcgcas * V(vb_cas, dcg) + cwoutpcas * V(vb_cas, outp));
        I(vb_casn, vss) <+ ddt(cwxcasn * V(vb_casn, x) + cwoutncasn * V(vb_casn, outn) + cwdbldcasn * V(vb_casn, dbld));

        // reference pin and bias network
        I(iref, vss) <+ iref0 + (V(iref, vss) - viref) / riref;
        I(vdd, vss) <+ ibias;
    end
endmodule
