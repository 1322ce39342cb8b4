// Renflo behavioural model: Gm1 into two clamped Miller integrators, class-AB
// output legs with swing limits, and Gm2 as a sense preamplifier, PI node and
// output transconductor returning equal currents into Gm1's folding nodes.
// Every parameter is measured by tools/model_extract.py from block simulations
// of the netlists at the corner being judged; the defaults are tt placeholders.

`include "constants.vams"
`include "disciplines.vams"

// smooth max(x, 0) with a knee of width d
`define pos(x, d) (0.5 * ((x) + sqrt((x) * (x) + (d) * (d))))

module renflo(VDD, VSS, AGND, IREF, INP, INN, OUTP, OUTN);
    inout VDD, VSS, AGND, IREF, INP, INN, OUTP, OUTN;
    electrical VDD, VSS, AGND, IREF, INP, INN, OUTP, OUTN;
    electrical sump, sumn, gp, gn, stp, stn, snss, snso, pi, pz;
    electrical lpp, lnp, lpn, lnn;

    // feedback network
    parameter real rin_p = 20.0e3 from (0:inf);
    parameter real rin_n = 20.1e3 from (0:inf);
    parameter real rf = 40.0e3 from (0:inf);
    parameter real rg = 20.0e3 from (0:inf);
    parameter real c_sum = 1.0e-12 from [0:inf);

    // Gm1, folded cascode
    parameter real i1max = 10.0e-6 from (0:inf);
    parameter real vlin1 = 60.0e-3 from (0:inf);
    parameter real vos1 = 0.0;
    parameter real k1_cm = 0.0;
    parameter real k2_cm = 0.0;
    parameter real i_fold = 70.0e-6 from (0:inf);
    parameter real i_branch = 40.0e-6 from (0:inf);

    // Miller integrators and gate-drive clamps (gate node voltage is the NMOS gate)
    parameter real c_mn = 2.0e-12 from (0:inf);
    parameter real c_mp = 2.0e-12 from (0:inf);
    parameter real c_gn = 1.0e-12 from (0:inf);
    parameter real c_gp = 1.0e-12 from [0:inf);
    parameter real v_ab = 2.9 from (0:inf);
    parameter real v_top = 4.1 from (0:inf);
    parameter real v_follow = 0.4;
    parameter real k_follow = 1.0 from (0:inf);
    parameter real is_cn = 20.0e-6 from (0:inf);
    parameter real vt_cn = 3.0;
    parameter real vk_cn = 0.2 from (0:inf);
    parameter real a_cn = 1.4 from [1:2];
    parameter real is_cp = 2.0e-6 from (0:inf);
    parameter real vt_cp = 0.7;
    parameter real vk_cp = 0.02 from (0:inf);
    parameter real a_cp = 1.0 from [1:2];
    parameter real i_leak = 0.0 from [0:inf);
    parameter real v_leak = 2.0;
    parameter real w_leak = 0.1 from (0:inf);
    parameter real v_rise = 0.0;
    parameter real w_rise = 0.1 from (0:inf);

    // lead branches, stage into each gate
    parameter real c_lp = 8.0e-12 from [0:inf);
    parameter real r_lp = 280.0e3 from (0:inf);
    parameter real c_ln = 1.5e-12 from [0:inf);
    parameter real r_ln = 40.0e3 from (0:inf);

    // output legs
    parameter real is_n = 300.0e-6 from (0:inf);
    parameter real vt_n = 1.0;
    parameter real vk_n = 0.06 from (0:inf);
    parameter real a_n = 1.4 from [1:2];
    parameter real is_p = 10.0e-3 from (0:inf);
    parameter real vt_p = 0.9;
    parameter real vk_p = 0.05 from (0:inf);
    parameter real a_p = 1.0 from [1:2];
    parameter real floor_p = 1.0e-6 from [0:inf);
    parameter real dibl_n = 0.0;
    parameter real dibl_p = 0.0;
    parameter real v_ds_ref = 2.5;
    parameter real gs_n = 1.0e-3 from (0:inf);
    parameter real gt_n = 0.8;
    parameter real gk_n = 0.05 from (0:inf);
    parameter real ga_n = 1.0 from [1:2];
    parameter real gs_p = 1.0e-3 from (0:inf);
    parameter real gt_p = 1.0;
    parameter real gk_p = 0.1 from (0:inf);
    parameter real ga_p = 1.0 from [1:2];
    parameter real gfloor_p = 1.0e-6 from [0:inf);
    parameter real c_st = 1.0e-12 from [0:inf);

    // leg and gate-node currents near rest, beyond the laws above: faded terms in the
    // gate-drive node from rest and the stage from mid-supply
    parameter real v_rest = 1.0;
    parameter real w_rest = 0.1 from (0:inf);
    parameter real u_stage = 2.0 from (0:inf);
    parameter real leg_01 = 0.0, leg_02 = 0.0, leg_03 = 0.0, leg_10 = 0.0, leg_11 = 0.0;
    parameter real leg_12 = 0.0, leg_20 = 0.0, leg_21 = 0.0, leg_30 = 0.0;
    parameter real gate_1 = 0.0, gate_2 = 0.0, gate_3 = 0.0;
    parameter real r_bo = 50.0 from (0:inf);
    parameter real c_pin = 0.2e-12 from [0:inf);

    // sense networks
    parameter real rs_top = 50.0e3 from (0:inf);
    parameter real rs_bot = 75.0e3 from (0:inf);
    parameter real cs_top = 1.8e-12 from [0:inf);
    parameter real cs_node = 1.0e-12 from [0:inf);
    parameter real ro_top = 50.0e3 from (0:inf);
    parameter real ro_bot = 75.0e3 from (0:inf);
    parameter real c3 = 2.0e-12 from [0:inf);

    // Gm2 preamplifier and PI node
    parameter real gm_pre = 0.5e-3 from (0:inf);
    parameter real ipre_up = 40.0e-6 from (0:inf);
    parameter real ipre_dn = 40.0e-6 from (0:inf);
    parameter real vos2 = 0.0;
    parameter real r_pre = 10.0e6 from (0:inf);
    parameter real v_pi_ref = 3.3;
    parameter real r_z = 21.0e3 from (0:inf);
    parameter real c_i = 100.0e-12 from (0:inf);
    parameter real c_pi = 0.5e-12 from [0:inf);
    parameter real v_pi_lo = 0.3 from [0:inf);
    parameter real v_pi_hi = 0.3 from [0:inf);

    // Gm2 output transconductor, PMOS from VDD
    parameter real r_deg2 = 25.0e3 from (0:inf);
    parameter real v_t2 = 1.2 from (0:inf);
    parameter real v_k2 = 0.1 from (0:inf);
    parameter real icm_max = 60.0e-6 from (0:inf);

    parameter real r_iref = 100.0e3 from (0:inf);

    real vid, vic, steer, pair_p, pair_n, drive2, raw2, i_cm;
    real cascode_p, cascode_n, in_p, in_n;
    real v_pre, i_pre;
    real inp_sat, ipp_sat, inn_sat, ipn_sat;
    real vsnp, vspp, vsnn, vspn;
    real knee, fpp, fpn;

    // PMOS gate against the NMOS gate: follows at v_ab inside the class-AB range,
    // holds at v_top once the PMOS is off, and rises along k_follow v + v_follow near the clamp
    analog function real follow;
        input v, v_ab, v_top, v_follow, k_follow;
        real v, v_ab, v_top, v_follow, k_follow, held;
        begin
            held = v_top - 0.02 * ln(1.0 + exp((v_top - v - v_ab) / 0.02));
            follow = held + 0.02 * ln(1.0 + exp((k_follow * v + v_follow - held) / 0.02));
        end
    endfunction

    // faded terms near rest: x is the gate-drive node from rest, u the stage from mid-supply
    analog function real near_rest;
        input x, u, w, b, l01, l02, l03, l10, l11, l12, l20, l21, l30;
        real x, u, w, b, l01, l02, l03, l10, l11, l12, l20, l21, l30, s;
        begin
            s = b * tanh(u / b);
            near_rest = exp(-(x / w) * (x / w)) * (s * (l01 + s * (l02 + s * l03)) + x * (l10 + s * (l11 + s * l12))
                + x * x * (l20 + s * l21) + x * x * x * l30);
        end
    endfunction

    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 30.0)
                softplus = z;
            else
                softplus = ln(1.0 + exp(z));
        end
    endfunction

    analog begin
        knee = 0.2e-6;

        // feedback, crossed so that Vod = 2 Vemf
        I(INP, sump) <+ V(INP, sump) / rin_p;
        I(INN, sumn) <+ V(INN, sumn) / rin_n;
        I(stn, sump) <+ V(stn, sump) / rf;
        I(stp, sumn) <+ V(stp, sumn) / rf;
        I(sump, AGND) <+ V(sump, AGND) / rg;
        I(sumn, AGND) <+ V(sumn, AGND) / rg;
        I(sump, VSS) <+ c_sum * ddt(V(sump, VSS));
        I(sumn, VSS) <+ c_sum * ddt(V(sumn, VSS));

        // Gm1 pair, PMOS: a higher SUMP gate steers tail current away from leg P.
        // Its transconductance follows the input common mode (body effect of a pair
        // whose well is at VDD), which a single-ended source swings with the signal.
        vid = V(sump, sumn) - vos1;
        vic = 0.5 * (V(sump, AGND) + V(sumn, AGND));
        steer = i1max * tanh(vid * (1.0 + k1_cm * vic + k2_cm * vic * vic) / vlin1);
        pair_p = i1max - steer;
        pair_n = i1max + steer;

        // Gm2 output transconductor, the same current into both folding nodes
        drive2 = V(VDD, pi) - v_t2;
        raw2 = v_k2 / r_deg2 * ln(1.0 + exp(drive2 / v_k2));
        i_cm = raw2 - `pos(raw2 - icm_max, 0.02 * icm_max);

        // folding nodes: the cascode carries what the pair and Gm2 leave, never less than zero
        cascode_p = `pos(i_fold - pair_p - i_cm, knee);
        cascode_n = `pos(i_fold - pair_n - i_cm, knee);
        in_p = i_branch - cascode_p;
        in_n = i_branch - cascode_n;

        // integrators: gate node to stage through the Miller capacitors
        I(VSS, gp) <+ in_p;
        I(VSS, gn) <+ in_n;
        // each gate node carries the NMOS-side Miller capacitor and gate load, and the
        // PMOS-side ones as far as the PMOS gate follows it
        fpp = follow(V(gp, VSS), v_ab, v_top, v_follow, k_follow);
        fpn = follow(V(gn, VSS), v_ab, v_top, v_follow, k_follow);
        I(gp, stp) <+ c_mn * ddt(V(gp, stp)) + c_mp * ddt(fpp - V(stp, VSS));
        I(gn, stn) <+ c_mn * ddt(V(gn, stn)) + c_mp * ddt(fpn - V(stn, VSS));
        I(gp, VSS) <+ c_gn * ddt(V(gp, VSS)) + c_gp * ddt(fpp);
        I(gn, VSS) <+ c_gn * ddt(V(gn, VSS)) + c_gp * ddt(fpn);

        // lead branches: below their zeros they add to the Miller capacitance, which
        // sets the loop gain across the audio band
        I(stp, lnp) <+ c_ln * ddt(V(stp, lnp));
        I(lnp, gp) <+ V(lnp, gp) / r_ln;
        I(stn, lnn) <+ c_ln * ddt(V(stn, lnn));
        I(lnn, gn) <+ V(lnn, gn) / r_ln;
        I(stp, lpp) <+ c_lp * ddt(V(stp, lpp));
        I(lpp, gp) <+ (V(lpp, VSS) - fpp) / r_lp;
        I(stn, lpn) <+ c_lp * ddt(V(stn, lpn));
        I(lpn, gn) <+ (V(lpn, VSS) - fpn) / r_lp;

        // gate-drive clamps, diode stacks two threshold drops from either rail
        // The PMOS-side stack acts on the PMOS gate, which collapses towards the NMOS
        // gate once the floating pair loses hold, so against this node it starts
        // abruptly and carries nothing in the class-AB range.
        I(gp, VSS) <+ is_cn * pow(softplus((V(gp, VSS) - vt_cn) / vk_cn), a_cn) - is_cp * pow(softplus((vt_cp - V(gp, VSS)) / vk_cp), a_cp);
        I(gn, VSS) <+ is_cn * pow(softplus((V(gn, VSS) - vt_cn) / vk_cn), a_cn) - is_cp * pow(softplus((vt_cp - V(gn, VSS)) / vk_cp), a_cp);

        // well current of the floating PMOS into a gate node around and above rest, at
        // the cold corners; it fades once the NMOS gate is well above the class-AB range
        I(gp, VSS) <+ -i_leak * 0.5 * (tanh((V(gp, VSS) - v_rise) / w_rise) - tanh((V(gp, VSS) - v_leak) / w_leak));
        I(gn, VSS) <+ -i_leak * 0.5 * (tanh((V(gn, VSS) - v_rise) / w_rise) - tanh((V(gn, VSS) - v_leak) / w_leak));

        // gate-drive clamps near rest, where their subthreshold current loads the integrators
        I(gp, VSS) <+ near_rest(V(gp, VSS) - v_rest, 0.0, w_rest, u_stage, 0, 0, 0, gate_1, 0, 0, gate_2, 0, gate_3);
        I(gn, VSS) <+ near_rest(V(gn, VSS) - v_rest, 0.0, w_rest, u_stage, 0, 0, 0, gate_1, 0, 0, gate_2, 0, gate_3);

        // class-AB legs: each device's saturation current against the gate-drive node,
        // from weak to strong inversion; the floating pair turns the PMOS off as it rises.
        // The drain voltage shifts the gate as drain-induced barrier lowering does, so
        // a grounded leg's PMOS with the whole supply across it carries its real current.
        inp_sat = is_n * pow(softplus((V(gp, VSS) + dibl_n * (V(stp, VSS) - v_ds_ref) - vt_n) / vk_n), a_n);
        inn_sat = is_n * pow(softplus((V(gn, VSS) + dibl_n * (V(stn, VSS) - v_ds_ref) - vt_n) / vk_n), a_n);
        ipp_sat = is_p * pow(softplus((vt_p - V(gp, VSS) + dibl_p * (V(VDD, stp) - v_ds_ref)) / vk_p), a_p) + floor_p;
        ipn_sat = is_p * pow(softplus((vt_p - V(gn, VSS) + dibl_p * (V(VDD, stn) - v_ds_ref)) / vk_p), a_p) + floor_p;

        // triode: each device's channel conductance has its own law against the gate
        // node; a picosiemens keeps the NMOS ratio finite where both laws underflow
        vsnp = inp_sat / (gs_n * pow(softplus((V(gp, VSS) - gt_n) / gk_n), ga_n) + 1.0e-12);
        vsnn = inn_sat / (gs_n * pow(softplus((V(gn, VSS) - gt_n) / gk_n), ga_n) + 1.0e-12);
        vspp = ipp_sat / (gs_p * pow(softplus((gt_p - V(gp, VSS)) / gk_p), ga_p) + gfloor_p);
        vspn = ipn_sat / (gs_p * pow(softplus((gt_p - V(gn, VSS)) / gk_p), ga_p) + gfloor_p);
        I(stp, VSS) <+ inp_sat * tanh(V(stp, VSS) / vsnp);
        I(VDD, stp) <+ ipp_sat * tanh(V(VDD, stp) / vspp);
        I(stn, VSS) <+ inn_sat * tanh(V(stn, VSS) / vsnn);
        I(VDD, stn) <+ ipn_sat * tanh(V(VDD, stn) / vspn);
        I(stp, VSS) <+ near_rest(V(gp, VSS) - v_rest, V(stp, VSS) - 0.5 * V(VDD, VSS), w_rest, u_stage,
            leg_01, leg_02, leg_03, leg_10, leg_11, leg_12, leg_20, leg_21, leg_30);
        I(stn, VSS) <+ near_rest(V(gn, VSS) - v_rest, V(stn, VSS) - 0.5 * V(VDD, VSS), w_rest, u_stage,
            leg_01, leg_02, leg_03, leg_10, leg_11, leg_12, leg_20, leg_21, leg_30);
        I(stp, VSS) <+ c_st * ddt(V(stp, VSS));
        I(stn, VSS) <+ c_st * ddt(V(stn, VSS));

        // build-out
        I(stp, OUTP) <+ V(stp, OUTP) / r_bo;
        I(stn, OUTN) <+ V(stn, OUTN) / r_bo;
        I(OUTP, VSS) <+ c_pin * ddt(V(OUTP, VSS));
        I(OUTN, VSS) <+ c_pin * ddt(V(OUTN, VSS));

        // stage-side level shift with its speed-up capacitors
        I(stp, snss) <+ V(stp, snss) / rs_top + cs_top * ddt(V(stp, snss));
        I(stn, snss) <+ V(stn, snss) / rs_top + cs_top * ddt(V(stn, snss));
        I(snss, AGND) <+ V(snss, AGND) / rs_bot + cs_node * ddt(V(snss, AGND));

        // pin-side level shift with C3
        I(OUTP, snso) <+ V(OUTP, snso) / ro_top;
        I(OUTN, snso) <+ V(OUTN, snso) / ro_top;
        I(snso, AGND) <+ V(snso, AGND) / ro_bot + c3 * ddt(V(snso, AGND));

        // sense preamplifier: a higher stage-side tap pulls the PI node down
        v_pre = V(snss, snso) - vos2;
        if (v_pre > 0)
            i_pre = -ipre_dn * tanh(v_pre * gm_pre / ipre_dn);
        else
            i_pre = -ipre_up * tanh(v_pre * gm_pre / ipre_up);
        I(VSS, pi) <+ i_pre;

        // PI node: zero from r_z and c_i, output resistance, node capacitance, swing
        I(pi, VSS) <+ (V(pi, VSS) - v_pi_ref) / r_pre;
        I(pi, VDD) <+ c_pi * ddt(V(pi, VDD));
        I(pi, pz) <+ V(pi, pz) / r_z;
        I(pz, VDD) <+ c_i * ddt(V(pz, VDD));
        I(pi, VSS) <+ (`pos(V(pi, VSS) - (V(VDD, VSS) - v_pi_hi), 1e-3) - `pos(v_pi_lo - V(pi, VSS), 1e-3)) / 10.0e3;

        I(IREF, VSS) <+ V(IREF, VSS) / r_iref;
    end
endmodule
