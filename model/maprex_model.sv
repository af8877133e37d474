// Maprex plant in real numbers: coil, bridge, comparators, current limit, error amplifier, detector, load
`timescale 1ps/1fs

module maprex_model (
    input  logic [3:0] code_a,
    input  logic [3:0] code_b,
    output logic       act18,
    output logic       dl_a,
    output logic       dl_b,
    output logic       pol_a,
    output logic       pol_b
);

    localparam real TwoPi = 6.283185307179586;
    localparam real BoltzmannOverQ = 8.617333262e-5;
    localparam real VoutNominal = 3.3;      // load R = 3.3 V / iload; ron_p and ron_n are given at 3.3 V of drive
    localparam int  StepsPerCycle = 400;
    localparam int  NewtonMax = 400;      // ss: a step on the substrate path's knee took more than 60
    localparam real NewtonTol = 1e-5;       // V, as residual over the node's slope
    localparam real NewtonStepMax = 0.5;    // V per iteration
    localparam int  LineSteps = 10;
    localparam real ExpMax = 40.0;

    // The comparator's own RC (qd in the transistor netlist) sets both of these: the trip is ignored for 3 ns after
    // turn-on, and pol is the polarity latch 3 ns after turn-off. Its lead term (it reads v + tau dv/dt) keeps a
    // current that is still rising from tripping it, so the model trips only while v(AC) - v(VOUT) falls or holds.
    localparam real Blanking = 3e-9;
    localparam real PolDelay = 3e-9;

    // After a turn-off the comparator re-arms once AC_x falls below half of VOUT (its lock lets go at ~1.5 V), not
    // at VOUT itself: the ring of cac with the coil after the current stops would otherwise turn the switch on again.
    localparam real RearmFraction = 0.5;

    // ---------------------------------------------------------------- parameters

    real fc, amp, iload, lcoil, qcoil, lbond, cload, vref, temp;
    real ron_p, ron_n, vtn, dio_is, dio_n, sub_is, sub_n, cac, cdec, qg_p;
    real ilim_k, ilim_vt;
    real t_on, t_off, cmp_off0, cmp_lsb;
    real div, ea_gm, ea_rout, ea_cc, ea_rz, ea_cvcl, ea_tss, vcl_hold, vcl_max;
    real det_rise, det_fall, iq;

    function automatic real need(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "maprex_model: plusarg +%s is missing (every parameter must be given, in SI units)", name);
        return value;
    endfunction

    task automatic read_parameters;
        fc = need("fc");           amp = need("amp");           iload = need("iload");
        lcoil = need("lcoil");     qcoil = need("qcoil");       lbond = need("lbond");
        cload = need("cload");     vref = need("vref");         temp = need("temp");
        ron_p = need("ron_p");     ron_n = need("ron_n");       vtn = need("vtn");
        dio_is = need("dio_is");   dio_n = need("dio_n");       cac = need("cac");
        sub_is = need("sub_is");   sub_n = need("sub_n");
        cdec = need("cdec");       qg_p = need("qg_p");
        ilim_k = need("ilim_k");   ilim_vt = need("ilim_vt");
        t_on = need("t_on");       t_off = need("t_off");
        cmp_off0 = need("cmp_off0"); cmp_lsb = need("cmp_lsb");
        div = need("div");         ea_gm = need("ea_gm");       ea_rout = need("ea_rout");
        ea_cc = need("ea_cc");     ea_rz = need("ea_rz");       ea_cvcl = need("ea_cvcl");
        ea_tss = need("ea_tss");   vcl_hold = need("vcl_hold"); vcl_max = need("vcl_max");
        det_rise = need("det_rise"); det_fall = need("det_fall"); iq = need("iq");
    endtask

    // ---------------------------------------------------------------- derived

    real dt, c_tank, r_tank, r_load, c_out, v_thermal, v_thermal_sub, beta_n, f_ring;
    longint dt_fs;

    task automatic derive;
        c_tank = 1.0 / ((TwoPi * fc) ** 2 * lcoil);
        r_tank = TwoPi * fc * lcoil / qcoil;
        r_load = VoutNominal / iload;
        c_out = cdec + cload;
        v_thermal = dio_n * BoltzmannOverQ * (temp + 273.15);
        v_thermal_sub = sub_n * BoltzmannOverQ * (temp + 273.15);
        beta_n = 1.0 / (ron_n * (VoutNominal - vtn));
        dt_fs = longint'(1e15 / (fc * StepsPerCycle));
        dt = dt_fs * 1e-15;

        // VOUT and VLOAD are one node, which holds while the bond wire and the decap ring well above the carrier
        f_ring = 1.0 / (TwoPi * $sqrt(lbond * cdec));
        if (f_ring < 4.0 * fc)
            $fatal(1, {"maprex_model: bond wire and decap ring at %0.3g Hz, below 4x the carrier: ",
                       "VOUT and VLOAD are no longer one node"}, f_ring);
        if (!(cac > 0 && cdec + cload > 0 && ea_cvcl > 0 && ea_cc > 0 && ea_tss > 0 && iload > 0 && ron_p > 0
              && ron_n > 0 && vtn < VoutNominal && det_fall < det_rise))
            $fatal(1, {"maprex_model: parameters out of range (cac, cdec + cload, ea_cvcl, ea_cc, ea_tss, iload, ",
                       "ron_p, ron_n > 0; vtn < 3.3 V; det_fall < det_rise)"});
    endtask

    // ---------------------------------------------------------------- state

    real t;                    // model time, s
    longint n_step;
    real i_coil;               // coil current into AC1
    real v_ctank;              // tank capacitor
    real v_ac [2];             // AC1, AC2
    real v_ac_last [2];        // one step earlier, for the predictor
    real vout;                 // VOUT = VLOAD
    real vcl, v_cc, v_target;  // error amplifier: output, Cc, soft-started target
    logic act;

    // switch of channel x (0: A on AC1, 1: B on AC2); times < 0: nothing pending
    logic on [2];
    logic locked [2];          // off after a turn-off until AC_x falls below RearmFraction * VOUT
    real  t_turn_on [2];
    real  t_turn_off [2];
    real  t_blank_end [2];
    real  t_pol [2];           // end of the polarity window
    logic early [2];           // AC_x seen above VOUT inside the window
    logic pol [2];

    // device currents out of AC_x at the last solution
    real i_channel [2];        // high-side channel, AC_x -> VOUT
    real i_body [2];           // high-side body diode, AC_x -> VOUT
    real i_low [2];            // low-side NMOS, AC_x -> ground
    real i_sub [2];            // low-side drain-substrate diode, AC_x -> ground
    real i_limit;

    // ---------------------------------------------------------------- accounting, read by the run

    real e_in, e_out, e_channel, e_body, e_low, e_sub, e_gate, e_iq;
    real q_fwd [2];
    real q_rev [2];
    real t_cycle_start [2];
    real rec_t0 [2], rec_t1 [2], rec_qf [2], rec_qr [2];
    event cycle_a, cycle_b;    // a channel's cycle closed, at the other channel's turn-on

    longint carrier_index;
    real cyc_e_in, cyc_e_out, cyc_e_channel, cyc_e_body, cyc_e_low, cyc_e_sub, cyc_e_gate, cyc_e_iq, cyc_e_stored;
    real cyc_vmin, cyc_vmax, cyc_vmean, cyc_vcl;
    real run_vmin, run_vmax, run_vsum, run_vclsum;
    longint run_n;
    event carrier_cycle;       // a whole carrier cycle closed (source phase 0)

    real vac_max;
    real act_rise_t;
    int  act_changes;
    real watch_level, watch_t; // first crossing of VLOAD upwards through watch_level

    assign dl_a = on[0];
    assign dl_b = on[1];
    assign pol_a = pol[0];
    assign pol_b = pol[1];
    assign act18 = act;

    // ---------------------------------------------------------------- devices

    function automatic real lim_exp(input real x);
        return (x > ExpMax) ? $exp(ExpMax) * (1.0 + x - ExpMax) : $exp(x);
    endfunction

    function automatic real lim_exp_slope(input real x);
        return (x > ExpMax) ? $exp(ExpMax) : $exp(x);
    endfunction

    // Current out of AC_x at voltage v, and its slope. The low side's gate vg is the other AC node one step
    // earlier (at most 0.4 ns, less than the gate's own RC), which leaves the two nodes coupled only by the coil.
    task automatic node(input int x, input real v, input real vg, output real i_total, output real g_total);
        real ihs, ghs, idio, gdio, ilow, glow, isub, gsub, ov_s, ov_d;

        // high side
        ihs = 0.0; ghs = 0.0; idio = 0.0; gdio = 0.0;
        if (on[x]) begin
            ihs = (v - vout) / ron_p;
            ghs = 1.0 / ron_p;
            if (ihs > i_limit) begin ihs = i_limit; ghs = 0.0; end
            else if (ihs < -i_limit) begin ihs = -i_limit; ghs = 0.0; end
        end else if (!act) begin
            // passive path: body diode into the well, the well tied to VOUT
            idio = dio_is * (lim_exp((v - vout) / v_thermal) - 1.0);
            gdio = dio_is * lim_exp_slope((v - vout) / v_thermal) / v_thermal;
        end

        // low side: symmetric square law, source at ground
        ov_s = vg - vtn;
        ov_d = vg - v - vtn;
        if (ov_s < 0.0) ov_s = 0.0;
        if (ov_d < 0.0) ov_d = 0.0;
        ilow = 0.5 * beta_n * (ov_s * ov_s - ov_d * ov_d);
        glow = beta_n * ov_d;

        // drain-substrate diode
        isub = -sub_is * (lim_exp(-v / v_thermal_sub) - 1.0);
        gsub = sub_is * lim_exp_slope(-v / v_thermal_sub) / v_thermal_sub;

        i_channel[x] = ihs; i_body[x] = idio; i_low[x] = ilow; i_sub[x] = isub;
        i_total = ihs + idio + ilow + isub;
        g_total = ghs + gdio + glow + gsub;
    endtask

    // Residuals of the two node equations and the diagonal of their Jacobian (its off-diagonal is -g)
    task automatic residual(input real v1, input real v2, input real v1_old, input real v2_old, input real a,
                            input real g, input real c, output real r1, output real r2, output real j11,
                            output real j22);
        real f1, f2, g1, g2, i_new;
        node(0, v1, v_ac[1], f1, g1);
        node(1, v2, v_ac[0], f2, g2);
        i_new = a - g * (v1 - v2);
        r1 = c * (v1 - v1_old) - i_new + f1;
        r2 = c * (v2 - v2_old) + i_new + f2;
        j11 = c + g + g1;
        j22 = c + g + g2;
    endtask

    // ---------------------------------------------------------------- one step
    //
    // Tank, trapezoidal (no numerical damping of the Q-30 tank):
    //   L di/dt = v_src - v_C - R i - (v_AC1 - v_AC2),   C dv_C/dt = i
    // AC nodes, backward Euler (the conducting bridge clamps them within ~30 ps):
    //   cac dv_AC1/dt = i - f_A(v_AC1),   cac dv_AC2/dt = -i - f_B(v_AC2)
    // With the new coil current written as i' = a - g (v1' - v2'), Newton solves the two node equations; their
    // Jacobian is symmetric and positive definite.

    task automatic step;
        real t_new, vs_old, vs_new, d, a, g, c, v1, v2, r1, r2, j11, j22, det, dv1, dv2, s;
        real q1, q2, k11, k22, lo, hi, alpha;
        real i_new, v_old [2], vout_old, i_hs, i_drawn, thr, tau, g_vcl, v_inf, frac;
        int it, x;
        longint k_new;

        t_new = t + dt;
        vs_old = amp * $sin(TwoPi * fc * t);
        vs_new = amp * $sin(TwoPi * fc * t_new);
        i_limit = (act && vcl > ilim_vt) ? ilim_k * (vcl - ilim_vt) ** 2 : 0.0;

        // tank
        d = lcoil / dt + dt / (4.0 * c_tank) + 0.5 * r_tank;
        a = ((lcoil / dt - dt / (4.0 * c_tank) - 0.5 * r_tank) * i_coil + 0.5 * (vs_old + vs_new) - v_ctank
             - 0.5 * (v_ac[0] - v_ac[1])) / d;
        g = 0.5 / d;
        c = cac / dt;

        // AC nodes: Newton, with a line search where a full step does not lower the residual. The equations are the
        // gradient of a convex function of (v1', v2'), so the search stops where that function stops falling; plain
        // steps cycle between the two sides of a switch in current limit, whose current is flat in v.
        v_old[0] = v_ac[0];
        v_old[1] = v_ac[1];
        v1 = 2.0 * v_ac[0] - v_ac_last[0];
        v2 = 2.0 * v_ac[1] - v_ac_last[1];
        v_ac_last[0] = v_ac[0];
        v_ac_last[1] = v_ac[1];
        residual(v1, v2, v_old[0], v_old[1], a, g, c, r1, r2, j11, j22);
        for (it = 0; it < NewtonMax; it++) begin
            if ($abs(r1) < NewtonTol * j11 && $abs(r2) < NewtonTol * j22) break;
            det = j11 * j22 - g * g;
            dv1 = -(r1 * j22 + r2 * g) / det;
            dv2 = -(j11 * r2 + g * r1) / det;
            s = ($abs(dv1) > $abs(dv2)) ? $abs(dv1) : $abs(dv2);
            if (s > NewtonStepMax) begin
                dv1 = dv1 * NewtonStepMax / s;
                dv2 = dv2 * NewtonStepMax / s;
                s = NewtonStepMax;
            end
            residual(v1 + dv1, v2 + dv2, v_old[0], v_old[1], a, g, c, q1, q2, k11, k22);
            if (q1 * q1 + q2 * q2 > r1 * r1 + r2 * r2 && q1 * dv1 + q2 * dv2 > 0.0) begin
                lo = 0.0;
                hi = 1.0;
                repeat (LineSteps) begin
                    alpha = 0.5 * (lo + hi);
                    residual(v1 + alpha * dv1, v2 + alpha * dv2, v_old[0], v_old[1], a, g, c, q1, q2, k11, k22);
                    if (q1 * dv1 + q2 * dv2 > 0.0) hi = alpha;
                    else lo = alpha;
                end
                alpha = 0.5 * (lo + hi);
                dv1 = alpha * dv1;
                dv2 = alpha * dv2;
                s = alpha * s;
                residual(v1 + dv1, v2 + dv2, v_old[0], v_old[1], a, g, c, q1, q2, k11, k22);
            end
            v1 = v1 + dv1;
            v2 = v2 + dv2;
            r1 = q1; r2 = q2; j11 = k11; j22 = k22;
        end
        if (it == NewtonMax)
            $fatal(1, {"maprex_model: the bridge did not converge at t = %0.4g s ",
                       "(AC1 %0.4g V, AC2 %0.4g V, VOUT %0.4g V)"}, t_new, v1, v2, vout);
        i_new = a - g * (v1 - v2);
        v_ctank = v_ctank + dt / (2.0 * c_tank) * (i_coil + i_new);
        i_coil = i_new;
        v_ac[0] = v1;
        v_ac[1] = v2;

        // output node
        vout_old = vout;
        i_hs = i_channel[0] + i_body[0] + i_channel[1] + i_body[1];
        i_drawn = vout / r_load + (act ? iq : 0.0);
        e_in = e_in + (v1 - v2) * i_new * dt;
        e_out = e_out + vout * vout / r_load * dt;
        if (act) e_iq = e_iq + iq * vout * dt;
        for (x = 0; x < 2; x++) begin
            e_channel = e_channel + (v_ac[x] - vout) * i_channel[x] * dt;
            e_body = e_body + (v_ac[x] - vout) * i_body[x] * dt;
            e_low = e_low + v_ac[x] * i_low[x] * dt;
            e_sub = e_sub + v_ac[x] * i_sub[x] * dt;
            if (i_channel[x] + i_body[x] > 0.0) q_fwd[x] = q_fwd[x] + (i_channel[x] + i_body[x]) * dt;
            else                                 q_rev[x] = q_rev[x] - (i_channel[x] + i_body[x]) * dt;
        end
        vout = vout + dt / c_out * (i_hs - i_drawn);

        // error amplifier: gm into vcl (rout, Cvcl) and series Rz-Cc, held while act is low
        if (act) begin
            v_target = v_target + dt / ea_tss * (vref - v_target);
            g_vcl = 1.0 / ea_rout + 1.0 / ea_rz;
            v_inf = (ea_gm * (v_target - div * vout) + v_cc / ea_rz) / g_vcl;
            tau = ea_cvcl / g_vcl;
            vcl = v_inf + (vcl - v_inf) * $exp(-dt / tau);
            if (vcl > vcl_max) vcl = vcl_max;
            if (vcl < 0.0) vcl = 0.0;
            v_cc = v_cc + dt / (ea_rz * ea_cc) * (vcl - v_cc);
        end else begin
            vcl = vcl_hold;
            v_cc = vcl_hold;
            v_target = div * vout;
        end

        t = t_new;
        n_step = n_step + 1;

        // comparators and drivers; an event takes effect on the step nearest to its time
        for (x = 0; x < 2; x++) begin
            if (!act) begin
                if (on[x]) switch_off(x);
                t_turn_on[x] = -1.0;
                t_turn_off[x] = -1.0;
            end else begin
                if (!on[x] && !locked[x] && t_turn_on[x] < 0.0 && v_ac[x] >= vout && v_old[x] < vout_old) begin
                    frac = (vout_old - v_old[x]) / ((v_ac[x] - vout) - (v_old[x] - vout_old));
                    t_turn_on[x] = t - dt + frac * dt + t_on;
                end
                if (t_turn_on[x] >= 0.0 && t_turn_on[x] <= t + 0.5 * dt) begin
                    t_turn_on[x] = -1.0;
                    switch_on(x);
                end
                if (on[x] && t_turn_off[x] < 0.0 && t >= t_blank_end[x]) begin
                    thr = cmp_off0 + ((x == 0) ? code_a : code_b) * cmp_lsb;
                    if (v_ac[x] - vout <= thr && v_ac[x] - vout <= v_old[x] - vout_old) begin
                        if (t - dt >= t_blank_end[x] && v_old[x] - vout_old > thr)
                            frac = ((v_old[x] - vout_old) - thr) / ((v_old[x] - vout_old) - (v_ac[x] - vout));
                        else
                            frac = 1.0;
                        t_turn_off[x] = t - dt + frac * dt + t_off;
                    end
                end
                if (on[x] && t_turn_off[x] >= 0.0 && t_turn_off[x] <= t + 0.5 * dt) switch_off(x);
            end
            if (locked[x] && v_ac[x] < RearmFraction * vout) locked[x] = 1'b0;
            // Polarity latch: late while on, early if AC_x rises above VOUT at any time in the window. A sample at
            // the window's end alone reads an early turn-off as late, since the coil's current through the body
            // diode is gone within ~2 ns and AC_x has rung back below VOUT.
            if (t_pol[x] >= 0.0) begin
                if (v_ac[x] > vout) early[x] = 1'b1;
                if (t_pol[x] <= t + 0.5 * dt) begin
                    pol[x] = early[x];
                    t_pol[x] = -1.0;
                end
            end
            if (v_ac[x] > vac_max) vac_max = v_ac[x];
        end

        // detector
        if (!act && vout > det_rise) begin
            act = 1'b1;
            if (act_rise_t < 0.0) act_rise_t = t;
            act_changes++;
        end else if (act && vout < det_fall) begin
            act = 1'b0;
            act_changes++;
        end

        if (watch_t < 0.0 && vout >= watch_level && vout_old < watch_level)
            watch_t = t - dt + dt * (watch_level - vout_old) / (vout - vout_old);

        // carrier cycle
        if (vout < run_vmin) run_vmin = vout;
        if (vout > run_vmax) run_vmax = vout;
        run_vsum = run_vsum + vout;
        run_vclsum = run_vclsum + vcl;
        run_n++;
        k_new = longint'($floor(t * fc));
        if (k_new > carrier_index) begin
            frac = (t - real'(k_new) / fc) / dt;
            carrier_index = k_new;
            cyc_e_in = e_in - frac * (v1 - v2) * i_new * dt;
            cyc_e_out = e_out - frac * vout_old * vout_old / r_load * dt;
            cyc_e_channel = e_channel;
            cyc_e_body = e_body;
            cyc_e_low = e_low;
            cyc_e_sub = e_sub;
            cyc_e_gate = e_gate;
            cyc_e_iq = e_iq;
            cyc_e_stored = 0.5 * c_out * vout * vout + 0.5 * cac * (v1 * v1 + v2 * v2) + 0.5 * lcoil * i_new * i_new
                         + 0.5 * c_tank * v_ctank * v_ctank;
            cyc_vmin = run_vmin;
            cyc_vmax = run_vmax;
            cyc_vmean = run_vsum / run_n;
            cyc_vcl = run_vclsum / run_n;
            run_vmin = vout;
            run_vmax = vout;
            run_vsum = 0.0;
            run_vclsum = 0.0;
            run_n = 0;
            -> carrier_cycle;
        end
    endtask

    task automatic switch_on(input int x);
        int y;
        y = 1 - x;
        on[x] = 1'b1;
        t_blank_end[x] = t + Blanking;
        t_turn_off[x] = -1.0;

        // the other channel's cycle closes: it is off, and this channel carries the coil current
        rec_t0[y] = t_cycle_start[y];
        rec_t1[y] = t;
        rec_qf[y] = q_fwd[y];
        rec_qr[y] = q_rev[y];
        q_fwd[y] = 0.0;
        q_rev[y] = 0.0;
        t_cycle_start[y] = t;
        if (y == 0) -> cycle_a;
        else        -> cycle_b;
    endtask

    task automatic switch_off(input int x);
        on[x] = 1'b0;
        locked[x] = 1'b1;
        t_turn_off[x] = -1.0;
        t_pol[x] = t + PolDelay;
        early[x] = 1'b0;
        e_gate = e_gate + qg_p * vout;
        vout = vout - qg_p / c_out;
    endtask

    // ---------------------------------------------------------------- starts

    // From zero stored energy (v0 = 0), or with VOUT and VLOAD preset to v0 and all else at rest. act starts low
    // either way, so the trim logic is reset; the detector raises it on the first step if v0 is above det_rise.
    task automatic start(input real v0, input real amp_new, input real iload_new);
        amp = amp_new;
        iload = iload_new;
        r_load = VoutNominal / iload;
        t = 0.0;
        n_step = 0;
        i_coil = 0.0;
        v_ctank = 0.0;
        vout = v0;
        act = 1'b0;
        vcl = vcl_hold;
        v_cc = vcl_hold;
        v_target = div * v0;
        for (int x = 0; x < 2; x++) begin
            v_ac[x] = 0.0;
            v_ac_last[x] = 0.0;
            on[x] = 1'b0;
            locked[x] = 1'b0;
            t_turn_on[x] = -1.0;
            t_turn_off[x] = -1.0;
            t_blank_end[x] = 0.0;
            t_pol[x] = -1.0;
            early[x] = 1'b0;
            pol[x] = 1'b0;
            i_channel[x] = 0.0; i_body[x] = 0.0; i_low[x] = 0.0; i_sub[x] = 0.0;
            q_fwd[x] = 0.0; q_rev[x] = 0.0; t_cycle_start[x] = 0.0;
        end
        e_in = 0.0; e_out = 0.0; e_channel = 0.0; e_body = 0.0; e_low = 0.0; e_sub = 0.0; e_gate = 0.0;
        e_iq = 0.0;
        carrier_index = 0;
        run_vmin = v0; run_vmax = v0; run_vsum = 0.0; run_vclsum = 0.0; run_n = 0;
        vac_max = 0.0;
        act_rise_t = -1.0;
        act_changes = 0;
        watch_level = 1e9;
        watch_t = -1.0;
    endtask

    // VOUT and VLOAD preset to v0 at the case's amplitude and load, for a bench without model_run
    task automatic preset_output(input real v0);
        start(v0, amp, iload);
    endtask

    // ---------------------------------------------------------------- time

    logic running = 1'b0;

    initial begin
        read_parameters();
        derive();
        start(0.0, amp, iload);
        running = 1'b1;
        forever begin
            #(dt_fs * 1e-3);
            step();
        end
    end

endmodule
