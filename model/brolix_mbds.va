// -----------------------------------------------------------------------------
// brolix_mbds.va  MBDS transconductor pair M1 and T1, polynomial model
// -----------------------------------------------------------------------------

`include "disciplines.vams"

module brolix_mbds(g, s, x, b, e, c1, sub);
    inout g, s, x, b, e, c1, sub;
    electrical g, s, x, b, e, c1, sub;

    // -------------------------------------------------------------------------
    // M1 drain current about its operating point
    // -------------------------------------------------------------------------

    parameter real vgs_bias     = 0.75   from (0:inf);
    parameter real vds_bias     = 0.4;
    parameter real vsb_bias     = 0;
    parameter real vgs_span     = 0.1    from (0:inf);
    parameter real id_bias      = 6e-3;
    parameter real beta1        = 0.07;
    parameter real beta2        = 0;
    parameter real beta3        = 0;
    parameter real beta4        = 0;
    parameter real beta5        = 0;
    parameter real beta6        = 0;
    parameter real beta7        = 0;
    parameter real tau_m1       = 0;

    // Drain and body voltages move every coefficient of M1. Each set below
    // holds the Taylor coefficients of beta_n in vds and vsb, named by term.
    parameter real beta0_vds    = 0;
    parameter real beta1_vds    = 0;
    parameter real beta2_vds    = 0;
    parameter real beta3_vds    = 0;
    parameter real beta4_vds    = 0;
    parameter real beta5_vds    = 0;
    parameter real beta6_vds    = 0;
    parameter real beta7_vds    = 0;

    parameter real beta0_vds2   = 0;
    parameter real beta1_vds2   = 0;
    parameter real beta2_vds2   = 0;
    parameter real beta3_vds2   = 0;
    parameter real beta4_vds2   = 0;
    parameter real beta5_vds2   = 0;
    parameter real beta6_vds2   = 0;
    parameter real beta7_vds2   = 0;

    parameter real beta0_vds3   = 0;
    parameter real beta1_vds3   = 0;
    parameter real beta2_vds3   = 0;
    parameter real beta3_vds3   = 0;
    parameter real beta4_vds3   = 0;
    parameter real beta5_vds3   = 0;
    parameter real beta6_vds3   = 0;
    parameter real beta7_vds3   = 0;

    parameter real beta0_vsb    = 0;
    parameter real beta1_vsb    = 0;
    parameter real beta2_vsb    = 0;
    parameter real beta3_vsb    = 0;
    parameter real beta4_vsb    = 0;
    parameter real beta5_vsb    = 0;
    parameter real beta6_vsb    = 0;
    parameter real beta7_vsb    = 0;

    parameter real beta0_vsb2   = 0;
    parameter real beta1_vsb2   = 0;
    parameter real beta2_vsb2   = 0;
    parameter real beta3_vsb2   = 0;
    parameter real beta4_vsb2   = 0;
    parameter real beta5_vsb2   = 0;
    parameter real beta6_vsb2   = 0;
    parameter real beta7_vsb2   = 0;

    parameter real beta0_vdsvsb = 0;
    parameter real beta1_vdsvsb = 0;
    parameter real beta2_vdsvsb = 0;
    parameter real beta3_vdsvsb = 0;
    parameter real beta4_vdsvsb = 0;
    parameter real beta5_vdsvsb = 0;
    parameter real beta6_vdsvsb = 0;
    parameter real beta7_vdsvsb = 0;

    // -------------------------------------------------------------------------
    // T1 collector current about its operating point
    // -------------------------------------------------------------------------

    parameter real vbe_bias     = 0.85   from (0:inf);
    parameter real vce_bias     = 0.6;
    parameter real vbe_span     = 0.08   from (0:inf);
    parameter real ic_bias      = 0.3e-3;
    parameter real alpha1       = 0.01;
    parameter real alpha2       = 0;
    parameter real alpha3       = 0;
    parameter real alpha4       = 0;
    parameter real alpha5       = 0;
    parameter real alpha6       = 0;
    parameter real alpha7       = 0;
    parameter real gpi          = 0;
    parameter real gce          = 0;
    parameter real tau_t1       = 0;

    // self-heating of T1 about its operating temperature
    parameter real rth_t1       = 0      from [0:inf);
    parameter real cth_t1       = 1e-12  from (0:inf);
    parameter real alpha0_dt    = 0;
    parameter real alpha1_dt    = 0;
    parameter real alpha2_dt    = 0;
    parameter real alpha3_dt    = 0;
    parameter real alpha4_dt    = 0;
    parameter real alpha5_dt    = 0;
    parameter real alpha6_dt    = 0;
    parameter real alpha7_dt    = 0;

    // -------------------------------------------------------------------------
    // Port capacitances, devices and wiring
    // -------------------------------------------------------------------------

    parameter real cgs          = 0;
    parameter real cgd          = 0;
    parameter real cgb          = 0;
    parameter real cds          = 0;
    parameter real cdb          = 0;
    parameter real csb          = 0;
    parameter real cbe          = 0;
    parameter real cbc          = 0;
    parameter real cbs          = 0;
    parameter real cce          = 0;
    parameter real ccs          = 0;
    parameter real ces          = 0;

    // temperature rise of T1 over its operating point, in kelvin
    electrical rise;

    real vgs, vds, vsb, vbe, ugs, ube, id, ic;

    // Past the fitted span each current carries on along its tangent, so that a
    // far Newton step in the operating point cannot run a polynomial away.
    analog function real series;
        input u, v, k0, k1, k2, k3, k4, k5, k6, k7;
        real u, v, k0, k1, k2, k3, k4, k5, k6, k7;
        series = k0 + u*(k1 + u*(k2 + u*(k3 + u*(k4 + u*(k5 + u*(k6 + u*k7))))))
               + (v - u)*(k1 + u*(2*k2 + u*(3*k3 + u*(4*k4 + u*(5*k5 + u*(6*k6 + u*7*k7))))));
    endfunction

    analog begin
        // M1 drain current, delayed by its transit time
        vgs = V(g, s) - vgs_bias;
        vds = V(x, s) - vds_bias;
        vsb = V(s, sub) - vsb_bias;
        ugs = min(max(vgs, -vgs_span), vgs_span);
        id  = series(ugs, vgs, id_bias, beta1, beta2, beta3, beta4, beta5, beta6, beta7);
        id  = id - tau_m1*ddt(id)
            + vds*series(ugs, vgs, beta0_vds, beta1_vds, beta2_vds, beta3_vds,
                                   beta4_vds, beta5_vds, beta6_vds, beta7_vds)
            + vds*vds*series(ugs, vgs, beta0_vds2, beta1_vds2, beta2_vds2, beta3_vds2,
                                       beta4_vds2, beta5_vds2, beta6_vds2, beta7_vds2)
            + vds*vds*vds*series(ugs, vgs, beta0_vds3, beta1_vds3, beta2_vds3, beta3_vds3,
                                           beta4_vds3, beta5_vds3, beta6_vds3, beta7_vds3)
            + vsb*series(ugs, vgs, beta0_vsb, beta1_vsb, beta2_vsb, beta3_vsb,
                                   beta4_vsb, beta5_vsb, beta6_vsb, beta7_vsb)
            + vsb*vsb*series(ugs, vgs, beta0_vsb2, beta1_vsb2, beta2_vsb2, beta3_vsb2,
                                       beta4_vsb2, beta5_vsb2, beta6_vsb2, beta7_vsb2)
            + vds*vsb*series(ugs, vgs, beta0_vdsvsb, beta1_vdsvsb, beta2_vdsvsb, beta3_vdsvsb,
                                       beta4_vdsvsb, beta5_vdsvsb, beta6_vdsvsb, beta7_vdsvsb);

        // T1 collector current at its own temperature
        vbe = V(b, e) - vbe_bias;
        ube = min(max(vbe, -vbe_span), vbe_span);
        ic  = series(ube, vbe, ic_bias, alpha1, alpha2, alpha3, alpha4, alpha5, alpha6, alpha7)
            + V(rise)*series(ube, vbe, alpha0_dt, alpha1_dt, alpha2_dt, alpha3_dt,
                                       alpha4_dt, alpha5_dt, alpha6_dt, alpha7_dt);

        // thermal pole, driven by the dissipation beyond the operating point
        if (rth_t1 > 0) begin
            I(rise) <+ V(rise)/rth_t1 + cth_t1*ddt(V(rise)) - (ic*V(c1, e) - ic_bias*vce_bias);
        end else begin
            V(rise) <+ 0;
        end

        // transconductors
        I(x, s)  <+ id;
        I(c1, e) <+ ic - tau_t1*ddt(ic) + gce*(V(c1, e) - vce_bias);
        I(b, e)  <+ gpi*vbe;

        // M1 ports
        I(g, s)    <+ cgs*ddt(V(g, s));
        I(g, x)    <+ cgd*ddt(V(g, x));
        I(g, sub)  <+ cgb*ddt(V(g, sub));
        I(x, s)    <+ cds*ddt(V(x, s));
        I(x, sub)  <+ cdb*ddt(V(x, sub));
        I(s, sub)  <+ csb*ddt(V(s, sub));

        // T1 ports
        I(b, e)    <+ cbe*ddt(V(b, e));
        I(b, c1)   <+ cbc*ddt(V(b, c1));
        I(b, s)    <+ cbs*ddt(V(b, s));
        I(c1, e)   <+ cce*ddt(V(c1, e));
        I(c1, sub) <+ ccs*ddt(V(c1, sub));
        I(e, sub)  <+ ces*ddt(V(e, sub));
    end
endmodule
