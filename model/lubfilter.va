// ============================================================================
// lubfilter.va  behavioural model of the lubfilter biquad
// ============================================================================
// Pins and order as the lubfilter subcircuit. Every parameter of the conveyor is given
// twice, for the 2 kHz range (_s, RANGE low, bias x1) and the 20 kHz range (_f, RANGE
// high, bias x10); tools/fit.py sets them from block simulations at one corner. RANGE
// is a static level: the two sets are blended by a smooth step of V(RANGE) so that the
// model stays continuous (OpenVAF compiles no event or transition function correctly).

`include "constants.vams"
`include "disciplines.vams"

// a parameter pair blended by the range step
`define PICK(slow, fast) ((slow) + fast_range * ((fast) - (slow)))

module lubfilter(VDD, VSS, IBIAS, RANGE, VLP, VBP, VHP, VOUT);
    inout VDD, VSS, IBIAS, RANGE, VLP, VBP, VHP, VOUT;
    electrical VDD, VSS, IBIAS, RANGE, VLP, VBP, VHP, VOUT;

    // P (Y = Z), X, the follower loop's two states, the Z mirror's state
    electrical p, x, e, h, zq;

    // ---- conditions of the fit
    parameter real vdd0      = 0.6       from (0:inf);   // V, supply
    parameter real vcm0      = 0.3       from (0:inf);   // V, V(P) at rest
    parameter real vrange_step = 0.01    from (0:inf);   // V, width of the RANGE step

    // ---- passives: res_xhigh_po and res_high_po parts at their own nominal temperature
    parameter real r1x       = 3.4e5     from (0:inf);   // ohm, R1 xhigh_po part at 25 C
    parameter real r1h       = 1.68e6    from [0:inf);   // ohm, R1 high_po part at 30 C
    parameter real r2x       = 3.4e5     from (0:inf);   // ohm, R2 xhigh_po part at 25 C
    parameter real r2h       = 1.68e6    from [0:inf);   // ohm, R2 high_po part at 30 C
    parameter real tcx1      = -2.47e-3;                 // 1/K, xhigh_po, from 25 C
    parameter real tcx2      = 2.7e-6;                   // 1/K^2
    parameter real tch1      = 0.514e-3;                 // 1/K, high_po, from 30 C
    parameter real tch2      = 1.22e-6;                  // 1/K^2
    parameter real c1        = 3.4e-12   from [0:inf);   // F, P to VBP
    parameter real c2        = 3.4e-12   from [0:inf);   // F, N to VHP
    parameter real cp_s      = 35e-12    from [0:inf);   // F, P to VSS: bank on, parasitics
    parameter real cp_f      = 0.3e-12   from [0:inf);   // F, P to VSS: bank floating
    parameter real gp_s      = 0         from [0:inf);   // S, P to VSS, passives
    parameter real gp_f      = 0         from [0:inf);   // S
    parameter real cn_s      = 35e-12    from [0:inf);   // F, N to VSS
    parameter real cn_f      = 0.3e-12   from [0:inf);   // F
    parameter real gn_s      = 0         from [0:inf);   // S
    parameter real gn_f      = 0         from [0:inf);   // S
    parameter real cxr       = 0.1e-12   from [0:inf);   // F, X to VSS, R2's end
    parameter real cbp       = 0.1e-12   from [0:inf);   // F, VBP to VSS, C1's bottom plate
    parameter real chp       = 0.1e-12   from [0:inf);   // F, VHP to VSS, C2's bottom plate

    // ---- follower loop: X = A(s) (v_t - X) through ro,
    //      A(s) = a0 (1 + s tauz) / ((1 + s tau1)(1 + s tau2))
    parameter real a0_s      = 35        from (0:inf);   // loop gain at DC
    parameter real a0_f      = 35        from (0:inf);
    parameter real tau1_s    = 2.6e-4    from (0:inf);   // s, first loop pole
    parameter real tau1_f    = 2.6e-5    from (0:inf);
    parameter real tau2_s    = 3.8e-6    from (0:inf);   // s, second loop pole
    parameter real tau2_f    = 3.8e-7    from (0:inf);
    parameter real tauz_s    = 0         from [0:inf);   // s, loop zero
    parameter real tauz_f    = 0         from [0:inf);
    parameter real ro_s      = 3e6       from (0:inf);   // ohm, X stage output resistance
    parameter real ro_f      = 3e6       from (0:inf);
    parameter real cx_s      = 50e-15    from [0:inf);   // F, X node
    parameter real cx_f      = 50e-15    from [0:inf);

    // ---- Z mirror: I(Z) = alpha I(X) / (1 + s taua)
    parameter real alpha_s   = 0.9;
    parameter real alpha_f   = 0.9;
    parameter real taua_s    = 1e-6      from [0:inf);   // s
    parameter real taua_f    = 1e-7      from [0:inf);

    // ---- P port's own admittance (Y input and Z output): capacitance to VSS and to X
    parameter real cpc_s     = 0.5e-12   from [0:inf);   // F, P to VSS
    parameter real cpc_f     = 0.5e-12   from [0:inf);
    parameter real cpx_s     = 0.3e-12;                  // F, P to X (the bootstrapped body)
    parameter real cpx_f     = 0.3e-12;

    // ---- supply: X's input-referred shift kdd + s kdd1 and P's current gpd + s cpd per
    //      volt of VDD
    parameter real kdd_s     = 0;                        // V/V
    parameter real kdd_f     = 0;
    parameter real kdd1_s    = 0;                        // s
    parameter real kdd1_f    = 0;
    parameter real gpd_s     = 0;                        // S
    parameter real gpd_f     = 0;
    parameter real cpd_s     = 0;                        // F
    parameter real cpd_f     = 0;
    parameter real idd_s     = 66e-9     from [0:inf);   // A, supply current at IBIAS = ib0
    parameter real idd_f     = 230e-9    from [0:inf);
    parameter real ib0       = 5e-9      from (0:inf);   // A, IBIAS of the fit
    parameter real vib0      = 0.25;                     // V, V(IBIAS) at ib0
    parameter real nib       = 1.3       from (0:inf);   // slope factor of the IBIAS diode

    // ---- large signal over P from VSS to VDD, u = (V(P) - vcm0) / (vdd0/2) held to [-1, 1]:
    //      X with no load = sum gx_k u^k; current into P with X unloaded = sum gi_k u^k
    parameter real gx0_s     = 0.3;                    // V, u^0 term of X with no load
    parameter real gx1_s     = 0.3;                    // V
    parameter real gx2_s     = 0;                      // V
    parameter real gx3_s     = 0;                      // V
    parameter real gx4_s     = 0;                      // V
    parameter real gx5_s     = 0;                      // V
    parameter real gx6_s     = 0;                      // V
    parameter real gx7_s     = 0;                      // V
    parameter real gx8_s     = 0;                      // V
    parameter real gx9_s     = 0;                      // V
    parameter real gx0_f     = 0.3;                    // V, u^0 term of X with no load
    parameter real gx1_f     = 0.3;                    // V
    parameter real gx2_f     = 0;                      // V
    parameter real gx3_f     = 0;                      // V
    parameter real gx4_f     = 0;                      // V
    parameter real gx5_f     = 0;                      // V
    parameter real gx6_f     = 0;                      // V
    parameter real gx7_f     = 0;                      // V
    parameter real gx8_f     = 0;                      // V
    parameter real gx9_f     = 0;                      // V
    parameter real gi0_s     = 0;                      // A, u^0 term of current into P, X unloaded
    parameter real gi1_s     = 0;                      // A
    parameter real gi2_s     = 0;                      // A
    parameter real gi3_s     = 0;                      // A
    parameter real gi4_s     = 0;                      // A
    parameter real gi5_s     = 0;                      // A
    parameter real gi6_s     = 0;                      // A
    parameter real gi7_s     = 0;                      // A
    parameter real gi8_s     = 0;                      // A
    parameter real gi9_s     = 0;                      // A
    parameter real gi0_f     = 0;                      // A, u^0 term of current into P, X unloaded
    parameter real gi1_f     = 0;                      // A
    parameter real gi2_f     = 0;                      // A
    parameter real gi3_f     = 0;                      // A
    parameter real gi4_f     = 0;                      // A
    parameter real gi5_f     = 0;                      // A
    parameter real gi6_f     = 0;                      // A
    parameter real gi7_f     = 0;                      // A
    parameter real gi8_f     = 0;                      // A
    parameter real gi9_f     = 0;                      // A

    real fast_range, dt25, dt30, r1, r2;
    real a0, tau1, tau2, tauz, ro, cx, alpha, taua, cpc, cpx, kdd, kdd1, gpd, cpd, bias;
    real u, vx_open, ip_open, v_target, i_out;

    analog begin
        // ---- range
        fast_range = 0.5 * (1 + tanh((V(RANGE, VSS) - 0.5 * V(VDD, VSS)) / vrange_step));

        a0    = `PICK(a0_s, a0_f);
        tau1  = `PICK(tau1_s, tau1_f);
        tau2  = `PICK(tau2_s, tau2_f);
        tauz  = `PICK(tauz_s, tauz_f);
        ro    = `PICK(ro_s, ro_f);
        cx    = `PICK(cx_s, cx_f);
        alpha = `PICK(alpha_s, alpha_f);
        taua  = `PICK(taua_s, taua_f);
        cpc   = `PICK(cpc_s, cpc_f);
        cpx   = `PICK(cpx_s, cpx_f);
        kdd   = `PICK(kdd_s, kdd_f);
        gpd   = `PICK(gpd_s, gpd_f);
        kdd1  = `PICK(kdd1_s, kdd1_f);
        cpd   = `PICK(cpd_s, cpd_f);

        // ---- resistors with the poly's temperature law
        dt25 = $temperature - `P_CELSIUS0 - 25;
        dt30 = $temperature - `P_CELSIUS0 - 30;
        r1 = r1x * (1 + tcx1 * dt25 + tcx2 * dt25 * dt25)
           + r1h * (1 + tch1 * dt30 + tch2 * dt30 * dt30);
        r2 = r2x * (1 + tcx1 * dt25 + tcx2 * dt25 * dt25)
           + r2h * (1 + tch1 * dt30 + tch2 * dt30 * dt30);

        // ---- passive network
        I(VLP, p)   <+ V(VLP, p) / r1;
        I(x, VOUT)  <+ V(x, VOUT) / r2;
        I(p, VBP)   <+ c1 * ddt(V(p, VBP));
        I(VOUT, VHP) <+ c2 * ddt(V(VOUT, VHP));
        I(p, VSS)   <+ `PICK(cp_s, cp_f) * ddt(V(p, VSS)) + `PICK(gp_s, gp_f) * V(p, VSS);
        I(VOUT, VSS) <+ `PICK(cn_s, cn_f) * ddt(V(VOUT, VSS)) + `PICK(gn_s, gn_f) * V(VOUT, VSS);
        I(x, VSS)   <+ cxr * ddt(V(x, VSS));
        I(VBP, VSS) <+ cbp * ddt(V(VBP, VSS));
        I(VHP, VSS) <+ chp * ddt(V(VHP, VSS));

        // ---- follower, large signal: Y-to-X transfer and P's current, X unloaded
        u = (V(p, VSS) - vcm0) / (0.5 * vdd0);
        u = min(max(u, -1), 1);
        vx_open = `PICK(gx0_s, gx0_f) + u * (`PICK(gx1_s, gx1_f) + u * (`PICK(gx2_s, gx2_f)
                + u * (`PICK(gx3_s, gx3_f) + u * (`PICK(gx4_s, gx4_f) + u * (`PICK(gx5_s, gx5_f)
                + u * (`PICK(gx6_s, gx6_f) + u * (`PICK(gx7_s, gx7_f) + u * (`PICK(gx8_s, gx8_f)
                + u * `PICK(gx9_s, gx9_f)))))))));
        ip_open = `PICK(gi0_s, gi0_f) + u * (`PICK(gi1_s, gi1_f) + u * (`PICK(gi2_s, gi2_f)
                + u * (`PICK(gi3_s, gi3_f) + u * (`PICK(gi4_s, gi4_f) + u * (`PICK(gi5_s, gi5_f)
                + u * (`PICK(gi6_s, gi6_f) + u * (`PICK(gi7_s, gi7_f) + u * (`PICK(gi8_s, gi8_f)
                + u * `PICK(gi9_s, gi9_f)))))))));

        // ---- follower loop: the target is scaled by (1 + 1/a0) so that X with no load
        //      equals vx_open; X's impedance is then ro / (1 + A(s)), R_X + sL_X at low f
        v_target = (1 + 1 / a0) * (vx_open + kdd * (V(VDD, VSS) - vdd0)
                                    + kdd1 * ddt(V(VDD, VSS)));
        I(e, VSS) <+ V(e, VSS) - a0 * (v_target - V(x, VSS)) + tau1 * ddt(V(e, VSS));
        I(h, VSS) <+ V(h, VSS) - V(e, VSS) - tauz * ddt(V(e, VSS)) + tau2 * ddt(V(h, VSS));
        i_out = V(h, x) / ro;
        I(VSS, x) <+ i_out;
        I(x, VSS) <+ cx * ddt(V(x, VSS));

        // ---- Z copies the X stage's current into P, through the mirror's pole; the state
        //      zq carries i_out in volts per microampere
        I(zq, VSS) <+ V(zq, VSS) - 1e6 * i_out + taua * ddt(V(zq, VSS));
        I(p, VSS)  <+ -alpha * 1e-6 * V(zq, VSS);

        // ---- P port's own current: DC from the transfer, capacitance, supply path
        I(p, VSS) <+ ip_open + cpc * ddt(V(p, VSS)) + gpd * (V(VDD, VSS) - vdd0)
                  + cpd * ddt(V(VDD, VSS));
        I(p, x)   <+ cpx * ddt(V(p, x));

        // ---- bias input and supply current, scaled with the reference drawn
        I(IBIAS, VSS) <+ ib0 * exp((V(IBIAS, VSS) - vib0) / (nib * $vt));
        bias = ib0 * exp((V(IBIAS, VSS) - vib0) / (nib * $vt)) / ib0;
        I(VDD, VSS) <+ `PICK(idd_s, idd_f) * bias;
    end
endmodule
