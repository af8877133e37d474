// Maprex model run: the plant with the trim logic, one case from plusargs, figures as "name = number"
`timescale 1ps/1fs

module model_run;

    localparam int  SettleTail = 16;      // cycles: the final code is the most frequent of the last 16
    localparam int  WindowCycles = 20;    // whole carrier cycles of the settled window (at least 10)
    localparam int  MaxCycles = 16384;
    localparam int  MaxRecords = 16384;
    localparam real ColdTarget = 3.2;
    localparam real SteadyStep = 1e-3;    // V: the 1-us mean of VLOAD moves less than this over the previous us
    localparam real DriftMax = 0.5e-3;    // V: VLOAD's cycle mean from the window's first cycle to its last
    localparam real Preset = 3.3;

    logic [3:0] code_a, code_b, trim_code_a, trim_code_b;
    logic [3:0] forced_code = 4'd15;
    logic hold_codes = 1'b0;
    logic act18, dl_a, dl_b, pol_a, pol_b;

    maprex_trim trim (
        .act18 (act18), .dl_a (dl_a), .dl_b (dl_b), .pol_a (pol_a), .pol_b (pol_b),
        .code_a (trim_code_a), .code_b (trim_code_b)
    );

    // the sweep over code holds both codes; otherwise the trim logic drives them
    assign code_a = hold_codes ? forced_code : trim_code_a;
    assign code_b = hold_codes ? forced_code : trim_code_b;

    maprex_model plant (
        .code_a (code_a), .code_b (code_b), .act18 (act18), .dl_a (dl_a), .dl_b (dl_b),
        .pol_a (pol_a), .pol_b (pol_b)
    );

    // ---------------------------------------------------------------- history of the running point

    // boundary k at t = k / fc; cycle k runs from boundary k to k + 1
    real    h_e_in [MaxCycles + 1], h_e_out [MaxCycles + 1];
    real    h_e_channel [MaxCycles + 1], h_e_body [MaxCycles + 1], h_e_low [MaxCycles + 1];
    real    h_e_sub [MaxCycles + 1], h_e_gate [MaxCycles + 1], h_e_iq [MaxCycles + 1], h_e_stored [MaxCycles + 1];
    real    h_vmin [MaxCycles], h_vmax [MaxCycles], h_vmean [MaxCycles], h_vcl [MaxCycles];
    int     h_code_a [MaxCycles], h_code_b [MaxCycles];
    longint n_boundary;

    // channel cycles, from the other channel's turn-on to its next
    real rec_t0 [2][MaxRecords], rec_qf [2][MaxRecords], rec_qr [2][MaxRecords];
    int  n_rec [2];

    real release_t;

    always @(plant.cycle_a) if (n_rec[0] < MaxRecords) begin
        rec_t0[0][n_rec[0]] = plant.rec_t0[0];
        rec_qf[0][n_rec[0]] = plant.rec_qf[0];
        rec_qr[0][n_rec[0]] = plant.rec_qr[0];
        n_rec[0]++;
    end

    always @(plant.cycle_b) if (n_rec[1] < MaxRecords) begin
        rec_t0[1][n_rec[1]] = plant.rec_t0[1];
        rec_qf[1][n_rec[1]] = plant.rec_qf[1];
        rec_qr[1][n_rec[1]] = plant.rec_qr[1];
        n_rec[1]++;
    end

    always @(posedge act18) release_t = plant.t;

    always @(plant.carrier_cycle) begin
        longint k;
        k = plant.carrier_index;
        if (k > MaxCycles)
            $fatal(1, "model_run: the point runs past %0d carrier cycles, more than its history holds", MaxCycles);
        if (k == n_boundary + 1) begin
            h_e_in[k] = plant.cyc_e_in;
            h_e_out[k] = plant.cyc_e_out;
            h_e_channel[k] = plant.cyc_e_channel;
            h_e_body[k] = plant.cyc_e_body;
            h_e_low[k] = plant.cyc_e_low;
            h_e_sub[k] = plant.cyc_e_sub;
            h_e_gate[k] = plant.cyc_e_gate;
            h_e_iq[k] = plant.cyc_e_iq;
            h_e_stored[k] = plant.cyc_e_stored;
            h_vmin[k - 1] = plant.cyc_vmin;
            h_vmax[k - 1] = plant.cyc_vmax;
            h_vmean[k - 1] = plant.cyc_vmean;
            h_vcl[k - 1] = plant.cyc_vcl;
            h_code_a[k - 1] = code_a;
            h_code_b[k - 1] = code_b;
            n_boundary = k;
        end
    end

    task automatic begin_point(input real v0, input real amp, input real iload);
        plant.start(v0, amp, iload);
        n_boundary = 0;
        h_e_in[0] = 0.0; h_e_out[0] = 0.0; h_e_channel[0] = 0.0; h_e_body[0] = 0.0; h_e_low[0] = 0.0;
        h_e_sub[0] = 0.0; h_e_gate[0] = 0.0; h_e_iq[0] = 0.0; h_e_stored[0] = 0.0;
        n_rec[0] = 0;
        n_rec[1] = 0;
        release_t = 1e9;
    endtask

    // ---------------------------------------------------------------- settling of the codes

    function automatic int code_at(input int channel, input longint j);
        return (channel == 0) ? h_code_a[j] : h_code_b[j];
    endfunction

    // most frequent code of cycles first..last, the lower on a tie
    function automatic int mode_of(input int channel, input longint first, input longint last);
        int count [16];
        int best;
        for (int c = 0; c < 16; c++) count[c] = 0;
        for (longint j = first; j <= last; j++) count[code_at(channel, j)]++;
        best = 0;
        for (int c = 1; c < 16; c++) if (count[c] > count[best]) best = c;
        return best;
    endfunction

    // first cycle from which the code stays within +-1 of final_code up to last
    function automatic longint settled_from(input int channel, input longint first, input longint last,
                                            input int final_code);
        longint s;
        int c;
        s = first;
        for (longint j = first; j <= last; j++) begin
            c = code_at(channel, j);
            if (c > final_code + 1 || c < final_code - 1) s = j + 1;
        end
        return s;
    endfunction

    function automatic real mean_vload(input longint first, input longint last);
        real sum;
        sum = 0.0;
        for (longint j = first; j <= last; j++) sum += h_vmean[j];
        return sum / (last - first + 1);
    endfunction

    // ---------------------------------------------------------------- a settled window and its figures

    real f_eff, f_rev, f_qf, f_qr, f_vmin, f_vmax, f_vmean, f_vcl, f_pin, f_pout;
    real f_p_channel, f_p_body, f_p_low, f_p_gate, f_p_iq, f_p_rest, f_settled_t, f_window_t0, f_window_t1;
    int  f_code_a, f_code_b, f_margin, f_settle_cycles;

    // The window starts once both codes (unless held) have stayed within +-1 of their most frequent value for
    // 16 cycles and the 1-us mean of VLOAD is steady; it is kept if no code leaves +-1 of its final value in it
    // and VLOAD does not drift across it.
    task automatic settle_and_measure(input bit trim_running, input longint step_limit, output bit ok);
        longint k, w0, first, s_a, s_b, s;
        int n_us, fa, fb, c, n;
        real period, span, ratio;
        bit ready;

        period = 1.0 / plant.fc;
        n_us = int'($ceil(1e-6 * plant.fc));
        w0 = -1;
        ok = 1'b0;
        while (plant.n_step < step_limit) begin
            @(plant.carrier_cycle);
            #0;
            k = n_boundary;
            if (!act18 || release_t > plant.t) begin
                w0 = -1;
                continue;
            end
            first = longint'($ceil(release_t * plant.fc - 1e-9));

            if (w0 < 0) begin
                ready = (k - first >= SettleTail) && (k >= 2 * n_us);
                if (ready)
                    ready = $abs(mean_vload(k - n_us, k - 1) - mean_vload(k - 2 * n_us, k - n_us - 1)) < SteadyStep;
                if (ready && trim_running) begin
                    fa = mode_of(0, k - SettleTail, k - 1);
                    fb = mode_of(1, k - SettleTail, k - 1);
                    ready = settled_from(0, k - SettleTail, k - 1, fa) == k - SettleTail
                         && settled_from(1, k - SettleTail, k - 1, fb) == k - SettleTail;
                end
                if (ready) w0 = k;
                continue;
            end
            if (k - w0 < WindowCycles) continue;

            // 1 mV over the window is ~0.3 mW out of the output capacitance: slide on until it holds
            if ($abs(h_vmean[k - 1] - h_vmean[w0]) > DriftMax) begin
                w0 = -1;
                continue;
            end

            if (trim_running) begin
                fa = mode_of(0, k - SettleTail, k - 1);
                fb = mode_of(1, k - SettleTail, k - 1);
                s_a = settled_from(0, first, k - 1, fa);
                s_b = settled_from(1, first, k - 1, fb);
                s = (s_a > s_b) ? s_a : s_b;
                if (s > w0) begin
                    w0 = -1;
                    continue;
                end
                f_code_a = fa;
                f_code_b = fb;
                f_settle_cycles = int'(s - first);
                f_margin = 15;
                for (longint j = s; j < k; j++)
                    for (int ch = 0; ch < 2; ch++) begin
                        c = code_at(ch, j);
                        if (c < f_margin) f_margin = c;
                        if (15 - c < f_margin) f_margin = 15 - c;
                    end
                f_settled_t = s * period;
            end else begin
                f_code_a = code_a;
                f_code_b = code_b;
                f_settle_cycles = 0;
                f_margin = (code_a < 15 - code_a) ? code_a : 15 - code_a;
                f_settled_t = w0 * period;
            end

            span = (k - w0) * period;
            f_window_t0 = w0 * period;
            f_window_t1 = k * period;
            f_pin = (h_e_in[k] - h_e_in[w0]) / span;
            f_pout = (h_e_out[k] - h_e_out[w0]) / span;
            f_p_channel = (h_e_channel[k] - h_e_channel[w0]) / span;
            f_p_body = (h_e_body[k] - h_e_body[w0]) / span;
            f_p_low = (h_e_low[k] - h_e_low[w0] + h_e_sub[k] - h_e_sub[w0]) / span;
            f_p_gate = (h_e_gate[k] - h_e_gate[w0]) / span;
            f_p_iq = (h_e_iq[k] - h_e_iq[w0]) / span;
            f_eff = 100.0 * f_pout / f_pin;
            f_p_rest = f_pin - f_pout - f_p_channel - f_p_body - f_p_low - f_p_gate - f_p_iq
                     - (h_e_stored[k] - h_e_stored[w0]) / span;
            f_vmin = 1e9; f_vmax = -1e9; f_vmean = 0.0; f_vcl = 0.0;
            for (longint j = w0; j < k; j++) begin
                if (h_vmin[j] < f_vmin) f_vmin = h_vmin[j];
                if (h_vmax[j] > f_vmax) f_vmax = h_vmax[j];
                f_vmean += h_vmean[j] / (k - w0);
                f_vcl += h_vcl[j] / (k - w0);
            end

            // reverse ratio over the settled cycles, mean charges over the window's
            f_rev = 0.0; f_qf = 0.0; f_qr = 0.0;
            n = 0;
            for (int ch = 0; ch < 2; ch++)
                for (int j = 0; j < n_rec[ch]; j++) begin
                    if (rec_t0[ch][j] >= f_settled_t && rec_qf[ch][j] > 0.0) begin
                        ratio = 100.0 * rec_qr[ch][j] / rec_qf[ch][j];
                        if (ratio > f_rev) f_rev = ratio;
                    end
                    if (rec_t0[ch][j] >= f_window_t0) begin
                        f_qf += rec_qf[ch][j];
                        f_qr += rec_qr[ch][j];
                        n++;
                    end
                end
            if (n > 0) begin
                f_qf /= n;
                f_qr /= n;
            end
            ok = 1'b1;
            return;
        end
    endtask

    task automatic print_window(input bit trim_running);
        $display("eff_pct = %0.3f", f_eff);
        $display("rev_pct = %0.3f", f_rev);
        $display("code_a = %0d", f_code_a);
        $display("code_b = %0d", f_code_b);
        if (trim_running) begin
            $display("code_margin = %0d", f_margin);
            $display("settle_cycles = %0d", f_settle_cycles);
        end
        $display("vout_min = %0.4f", f_vmin);
        $display("vout_max = %0.4f", f_vmax);
        $display("vout_mean = %0.4f", f_vmean);
        $display("vcl_mean = %0.4f", f_vcl);
        $display("qf_pc = %0.2f", 1e12 * f_qf);
        $display("qr_pc = %0.3f", 1e12 * f_qr);
        $display("pin_mw = %0.3f", 1e3 * f_pin);
        $display("pout_mw = %0.3f", 1e3 * f_pout);
        $display("loss_channel_mw = %0.3f", 1e3 * f_p_channel);
        $display("loss_body_mw = %0.3f", 1e3 * f_p_body);
        $display("loss_low_mw = %0.3f", 1e3 * f_p_low);
        $display("loss_gate_mw = %0.3f", 1e3 * f_p_gate);
        $display("loss_iq_mw = %0.3f", 1e3 * f_p_iq);
        $display("loss_rest_mw = %0.3f", 1e3 * f_p_rest);
        $display("window_start_us = %0.3f", 1e6 * f_window_t0);
        $display("window_end_us = %0.3f", 1e6 * f_window_t1);
    endtask

    // ---------------------------------------------------------------- waveforms of the last two carrier cycles (+wave)

    localparam int WaveSteps = 801;
    string wave_path;
    real   wave [WaveSteps][8];
    int    wave_next = 0;
    int    wave_count = 0;

    initial if ($value$plusargs("wave=%s", wave_path)) forever begin
        @(plant.n_step);
        wave[wave_next][0] = plant.t;
        wave[wave_next][1] = plant.v_ac[0];
        wave[wave_next][2] = plant.v_ac[1];
        wave[wave_next][3] = plant.vout;
        wave[wave_next][4] = plant.i_coil;
        wave[wave_next][5] = plant.i_channel[0] + plant.i_body[0];
        wave[wave_next][6] = plant.i_channel[1] + plant.i_body[1];
        wave[wave_next][7] = plant.vcl;
        wave_next = (wave_next + 1) % WaveSteps;
        if (wave_count < WaveSteps) wave_count++;
    end

    task automatic write_wave;
        int fd, j;
        if (wave_path.len() == 0) return;
        fd = $fopen(wave_path, "w");
        if (fd == 0) $fatal(1, "model_run: cannot write %s", wave_path);
        $fdisplay(fd, "t,v_ac1,v_ac2,vout,i_coil,i_a,i_b,vcl");
        for (int n = 0; n < wave_count; n++) begin
            j = (wave_next - wave_count + n + WaveSteps) % WaveSteps;
            $fdisplay(fd, "%0.6e,%0.5f,%0.5f,%0.5f,%0.6e,%0.6e,%0.6e,%0.5f", wave[j][0], wave[j][1], wave[j][2],
                      wave[j][3], wave[j][4], wave[j][5], wave[j][6], wave[j][7]);
        end
        $fclose(fd);
    endtask

    // ---------------------------------------------------------------- cases

    string  run_case, csv_path;
    real    tstop, case_amp, case_iload;
    longint step_limit;
    longint steps_total = 0;
    bit     ok;
    int     csv;
    real    load_points [7];

    task automatic sweep_point(input string sweep, input bit trim_running, input int code, input real amp,
                               input real iload);
        hold_codes = !trim_running;
        forced_code = code[3:0];
        begin_point(Preset, amp, iload);
        settle_and_measure(trim_running, step_limit, ok);
        steps_total += plant.n_step;
        if (ok) begin
            $fdisplay(csv, "%s,%0d,%0d,%0.3f,%0.4f,%0.6g,%0.3f,%0.4f,%0.3f,%0.3f,%0.4f,%0.4f,%0.3f,%0.3f,ok",
                      sweep, f_code_a, f_code_b, amp, 1e3 * iload, plant.fc, 1e12 * f_qf, 1e12 * f_qr, f_rev,
                      f_eff, f_vmean, f_vcl, 1e3 * f_pout, 1e3 * f_pin);
            $display({"sweep %s: codes %0d/%0d, %0.2f V, %0.1f mA: Qf %0.1f pC, Qr %0.2f pC, rev %0.2f %%, ",
                      "eff %0.2f %%, VLOAD %0.3f V"},
                     sweep, f_code_a, f_code_b, amp, 1e3 * iload, 1e12 * f_qf, 1e12 * f_qr, f_rev, f_eff, f_vmean);
        end else begin
            $fdisplay(csv, "%s,%0d,%0d,%0.3f,%0.4f,%0.6g,,,,,,,,,not settled within %0.1f us", sweep, code, code,
                      amp, 1e3 * iload, plant.fc, 1e6 * tstop);
            $display("sweep %s: code %0d, %0.2f V, %0.1f mA: no settled window within %0.1f us", sweep, code, amp,
                     1e3 * iload, 1e6 * tstop);
        end
    endtask

    initial begin
        load_points[0] = 0.5e-3; load_points[1] = 1e-3;  load_points[2] = 2e-3; load_points[3] = 5e-3;
        load_points[4] = 10e-3;  load_points[5] = 15e-3; load_points[6] = 20e-3;
        if (!$value$plusargs("case=%s", run_case))
            $fatal(1, "model_run: plusarg +case is missing (coldstart, eff or sweep)");
        if (!$value$plusargs("tstop=%f", tstop))
            $fatal(1, "model_run: plusarg +tstop is missing (the run's length limit, s)");
        wait (plant.running);
        step_limit = longint'($ceil(tstop / plant.dt));

        if (run_case == "coldstart") begin
            begin_point(0.0, plant.amp, plant.iload);
            plant.watch_level = ColdTarget;
            while (plant.watch_t < 0.0 && plant.n_step < step_limit) @(plant.carrier_cycle);
            if (plant.watch_t >= 0.0) begin
                $display("coldstart_us = %0.3f", 1e6 * plant.watch_t);
                $display("chatter = %0d", plant.act_changes - 1);
            end else begin
                $display("coldstart_us = %0.3f", 1e6 * plant.t);
                $display("coldstart: v(VLOAD) never reached %0.1f V in the run's %0.1f us (%0.3f V at its end)",
                         ColdTarget, 1e6 * plant.t, plant.vout);
            end
            if (plant.act_rise_t >= 0.0) $display("act_rise_us = %0.3f", 1e6 * plant.act_rise_t);
            $display("vac_max = %0.3f", plant.vac_max);
            if (plant.watch_t >= 0.0) begin
                settle_and_measure(1'b1, step_limit, ok);
                if (ok) print_window(1'b1);
                else $display("coldstart: no settled window after %0.1f V within the run's %0.1f us", ColdTarget,
                              1e6 * tstop);
            end
            steps_total = plant.n_step;
        end else if (run_case == "eff") begin
            begin_point(Preset, plant.amp, plant.iload);
            settle_and_measure(1'b1, step_limit, ok);
            if (!ok)
                $fatal(1, "model_run: no settled window within the run's %0.1f us (codes %0d/%0d, VLOAD %0.3f V)",
                       1e6 * tstop, code_a, code_b, plant.vout);
            print_window(1'b1);
            $display("vac_max = %0.3f", plant.vac_max);
            write_wave();
            steps_total = plant.n_step;
        end else if (run_case == "sweep") begin
            if (!$value$plusargs("csv=%s", csv_path))
                $fatal(1, "model_run: plusarg +csv is missing (the sweep's table)");
            csv = $fopen(csv_path, "w");
            if (csv == 0) $fatal(1, "model_run: cannot write %s", csv_path);
            $fdisplay(csv, {"sweep,code_a,code_b,amp_v,iload_ma,fc_hz,qf_pc,qr_pc,rev_pct,eff_pct,vload_v,vcl_v,",
                            "pout_mw,pin_mw,status"});
            case_amp = plant.amp;
            case_iload = plant.iload;
            for (int c = 0; c < 16; c++) sweep_point("code", 1'b0, c, case_amp, case_iload);
            for (int j = 0; j <= 6; j++) sweep_point("amp", 1'b1, 15, 3.8 + 0.2 * j, case_iload);
            for (int j = 0; j < 7; j++) sweep_point("load", 1'b1, 15, case_amp, load_points[j]);
            $fclose(csv);
        end else
            $fatal(1, "model_run: unknown +case=%s (coldstart, eff or sweep)", run_case);
        $display("sim_us = %0.3f", 1e6 * steps_total * plant.dt);
        $display("steps = %0d", steps_total);
        $finish;
    end

endmodule
