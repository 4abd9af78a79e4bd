// Channel model: rtl/ctrl.sv between real-number models of the analog blocks.
// One process steps the linear network on a fixed grid and splits a step wherever a bridge edge or
// a change of run or hold falls inside it. Comparator, watchdog and bridge edges reach ctrl at their
// own femtosecond, and ctrl's outputs are read back 1 fs later, once its logic has settled.
module channel (
    input  logic clk,
    input  logic en,
    output logic clk_ok,
    output logic cmp_p,
    output logic cmp_n,
    output logic tri_clk,
    output logic pwm_p,
    output logic pwm_n,
    output logic run,
    output logic hold,
    output logic out_p,
    output logic out_n,
    output real  tri_v,
    output real  vop_v,
    output real  von_v,
    output real  iload_a
);
    import model_pkg::*;

    localparam longint ClockPeriodFs = 64'd1_250_000_000;
    localparam longint WindowFs = 64'd125_000_000;
    localparam longint Never = 64'h7fff_ffff_ffff_ffff;
    localparam real Fs = 1e-15;

    ctrl u_ctrl (
        .clk, .en, .clk_ok, .cmp_p, .cmp_n, .tri_clk, .pwm_p, .pwm_n, .run, .hold
    );

    Params p;
    LoopNetwork net;
    Triangle triangle;
    Comparator comp_p, comp_n;
    Bridge bridge_p, bridge_n;

    vector_t x;
    longint t;
    longint step_fs, end_fs, record_fs, tone_fs, ripple_fs;
    longint handover_fs = -1;
    bit run_q, hold_q, pwm_p_q, pwm_n_q;
    int out_fd;
    real window_current, window_vdiff;
    int windows;

    function automatic longint to_fs(real seconds);
        return longint'(seconds / Fs);
    endfunction

    function automatic longint earliest(longint a, longint b);
        return a < b ? a : b;
    endfunction

    function automatic int mode_now();
        return (bridge_p.high ? HIGH_P : 0) | (bridge_n.high ? HIGH_N : 0) | (hold_q ? HOLD : 0);
    endfunction

    function automatic void schedule(Bridge bridge, longint now, real iload, bit value);
        longint edge_fs = now + to_fs(bridge.delay_s(iload, value));
        bridge.events.push(edge_fs < now ? now : edge_fs, value);
    endfunction

    function automatic void apply_bridges(longint now);
        while (bridge_p.events.next_time() <= now) bridge_p.high = bridge_p.events.pop();
        while (bridge_n.events.next_time() <= now) bridge_n.high = bridge_n.events.pop();
        out_p = bridge_p.high;
        out_n = bridge_n.high;
    endfunction

    // Take ctrl's outputs after a settle at time now. Returns the earliest time at which they
    // change the network: now for run or hold, or the next bridge edge.
    function automatic longint observe(longint now, real iload);
        longint change = Never;
        triangle.update(now, en, tri_clk);

        if (hold != hold_q) begin
            hold_q = hold;
            change = now;
            if (!hold && handover_fs < 0) handover_fs = now;
        end

        if (run != run_q) begin
            run_q = run;
            change = now;
            if (!run) begin
                bridge_p.stop();
                bridge_n.stop();
            end else begin
                if (pwm_p) schedule(bridge_p, now, iload, 1'b1);
                if (pwm_n) schedule(bridge_n, now, iload, 1'b1);
            end
        end else if (run) begin
            if (pwm_p != pwm_p_q) schedule(bridge_p, now, iload, pwm_p);
            if (pwm_n != pwm_n_q) schedule(bridge_n, now, iload, pwm_n);
        end
        pwm_p_q = pwm_p;
        pwm_n_q = pwm_n;

        return earliest(change, earliest(bridge_p.events.next_time(), bridge_n.events.next_time()));
    endfunction

    function automatic void publish();
        tri_v = triangle.value(t);
        vop_v = net.vop(x);
        von_v = net.von(x);
        iload_a = x[ILOAD];
    endfunction

    // set-up
    task automatic start();
        string params_file, out_file;
        longint spacing_fs;
        if (!$value$plusargs("params=%s", params_file)) $fatal(1, "channel: no +params=FILE");
        p = new;
        p.read(params_file);

        step_fs = to_fs(p.step_s);
        spacing_fs = 2 * ClockPeriodFs / 50;
        if (step_fs <= 0 || (ClockPeriodFs / 2) % step_fs != 0 || spacing_fs % step_fs != 0 ||
            WindowFs % step_fs != 0)
            $fatal(1, "channel: the step of %g s must divide 25 ns", p.step_s);
        if (p.tri_period_s < 0.99 * 2 * ClockPeriodFs * Fs || p.tri_period_s > 1.01 * 2 * ClockPeriodFs * Fs)
            $fatal(1, "channel: tri.period_s of %g s is not two clock periods", p.tri_period_s);
        end_fs = to_fs(p.end_s);
        record_fs = to_fs(p.record_s);
        tone_fs = to_fs(p.tone_s);
        ripple_fs = to_fs(p.ripple_s);
        if (tone_fs % step_fs != 0 || ripple_fs % step_fs != 0)
            $fatal(1, "channel: the tone and the ripple must start on the step grid");

        triangle = new(p, 2 * ClockPeriodFs);
        net = new(p, triangle.mean);
        comp_p = new(1'b0, p.cmp_p_vos_v, p.cmp_slopes, p.cmp_p_delay_rise, p.cmp_p_delay_fall);
        comp_n = new(1'b1, p.cmp_n_vos_v, p.cmp_slopes, p.cmp_n_delay_rise, p.cmp_n_delay_fall);
        bridge_p = new(1'b0, p);
        bridge_n = new(1'b1, p);

        // bridges low, summing nodes at the input divided by Rin and Rfb
        foreach (x[i]) x[i] = 0.0;
        x[ONE] = 1.0;
        x[VIP] = p.vcm_in_v * p.rfb_n / (p.rfb_n + p.rin_p + RSOURCE);
        x[VIN] = p.vcm_in_v * p.rfb_p / (p.rfb_p + p.rin_n + RSOURCE);
        x[TEE_P] = p.vref;
        x[TEE_N] = p.vref;

        out_fd = 0;
        if ($value$plusargs("out=%s", out_file)) begin
            out_fd = $fopen(out_file, "w");
            if (out_fd == 0) $fatal(1, "channel: cannot write %s", out_file);
            $fwrite(out_fd, "time_s iload_a vdiff_v\n");
        end
    endtask

    task automatic simulate();
        t = 0;
        clk_ok = 1'b1;
        cmp_p = 1'b0;
        cmp_n = 1'b0;
        hold_q = 1'b1;
        start();
        publish();
        #1;
        void'(observe(0, 0.0));

        while (t < end_fs) begin
            longint target, cut, cross_p, cross_n, watchdog_fs;
            real delay_p, delay_n, h, tri_start, tri_end, tri_slope, slope;
            real i0, i1, di0, di1;
            vector_t x1, part;
            int mode = mode_now();

            // tentative step to the grid or the next bridge edge
            target = earliest((t / step_fs + 1) * step_fs,
                              earliest(bridge_p.events.next_time(), bridge_n.events.next_time()));
            h = real'(target - t) * Fs;
            net.advance(x, mode, h, x1, part);
            tri_start = triangle.value(t);
            tri_end = triangle.value(target);
            tri_slope = (tri_end - tri_start) / h;

            // comparator and watchdog crossings inside it
            cross_p = Never;
            cross_n = Never;
            if ((comp_p.watched(net, x1) - tri_end - comp_p.vos > 0.0) != comp_p.input_high) begin
                real s = comp_p.crossing(net, x, x1, mode, h, tri_start, tri_slope, slope);
                cross_p = t + to_fs(s);
                if (cross_p <= t) cross_p = t + 1;
                if (cross_p > target) cross_p = target;
                delay_p = comp_p.delay_s(slope, !comp_p.input_high);
            end
            if ((comp_n.watched(net, x1) - tri_end - comp_n.vos > 0.0) != comp_n.input_high) begin
                real s = comp_n.crossing(net, x, x1, mode, h, tri_start, tri_slope, slope);
                cross_n = t + to_fs(s);
                if (cross_n <= t) cross_n = t + 1;
                if (cross_n > target) cross_n = target;
                delay_n = comp_n.delay_s(slope, !comp_n.input_high);
            end
            watchdog_fs = triangle.window_crossing(t, target);
            if (watchdog_fs < 0) watchdog_fs = Never;

            // load current inside the step, for the bridge delays
            i0 = x[ILOAD];
            i1 = x1[ILOAD];
            di0 = net.load_rate(x, mode) * h;
            di1 = net.load_rate(x1, mode) * h;

            // digital events in time order, until one changes the network
            cut = target;
            forever begin
                longint te = Never;
                int kind = -1;
                if (cross_p < te) begin te = cross_p; kind = 0; end
                if (cross_n < te) begin te = cross_n; kind = 1; end
                if (comp_p.events.next_time() < te) begin te = comp_p.events.next_time(); kind = 2; end
                if (comp_n.events.next_time() < te) begin te = comp_n.events.next_time(); kind = 3; end
                if (watchdog_fs < te) begin te = watchdog_fs; kind = 4; end
                if (te > cut) break;

                if (kind == 0) begin
                    comp_p.input_high = !comp_p.input_high;
                    comp_p.events.push(te + to_fs(delay_p), comp_p.input_high);
                    cross_p = Never;
                end else if (kind == 1) begin
                    comp_n.input_high = !comp_n.input_high;
                    comp_n.events.push(te + to_fs(delay_n), comp_n.input_high);
                    cross_n = Never;
                end else begin
                    real u = real'(te - t) / real'(target - t);
                    real iload = (2 * u * u * u - 3 * u * u + 1) * i0 + (u * u * u - 2 * u * u + u) * di0
                               + (-2 * u * u * u + 3 * u * u) * i1 + (u * u * u - u * u) * di1;
                    if (te > $time) #(te - $time);
                    if (kind == 2) cmp_p = comp_p.events.pop();
                    else if (kind == 3) cmp_n = comp_n.events.pop();
                    else begin
                        clk_ok = triangle.in_window(tri_end);
                        watchdog_fs = Never;
                    end
                    #1;
                    cut = earliest(cut, observe(te, iload));
                end
            end

            // commit up to the cut
            if (cut != target) begin
                h = real'(cut - t) * Fs;
                net.advance(x, mode, h, x1, part);
            end
            window_current += part[ILOAD];
            window_vdiff += net.vdiff_integral(part, mode);
            x = x1;
            net.clamp(x);
            t = cut;
            if (t > $time) #(t - $time);

            // record
            if (t % WindowFs == 0) begin
                if (out_fd != 0 && t - WindowFs >= record_fs)
                    $fwrite(out_fd, "%.10e %.17e %.17e\n", real'(t - WindowFs) * Fs,
                            window_current / (real'(WindowFs) * Fs), window_vdiff / (real'(WindowFs) * Fs));
                if (t - WindowFs >= record_fs) windows++;
                window_current = 0.0;
                window_vdiff = 0.0;
            end

            // edges due now, the sources, and ctrl at each step, where en and the clock may change
            apply_bridges(t);
            if (t == tone_fs) begin
                x[TONE_S] = 0.0;
                x[TONE_C] = 0.5 * p.tone_amp_v;
            end
            if (t == ripple_fs) begin
                x[RIPPLE_S] = 0.0;
                x[RIPPLE_C] = p.ripple_amp_v;
            end
            if (t % step_fs == 0) begin
                #1;
                void'(observe(t, x[ILOAD]));

                // A restarted triangle comes back into the window at once, with no crossing.
                if (clk_ok != triangle.in_window(triangle.value(t))) begin
                    clk_ok = !clk_ok;
                    #1;
                    void'(observe(t, x[ILOAD]));
                end
                apply_bridges(t);
            end
            publish();
        end

        if (out_fd != 0) begin
            $fwrite(out_fd, "end %0d %.10e\n", windows, handover_fs < 0 ? -1.0 : real'(handover_fs) * Fs);
            $fclose(out_fd);
        end
        $finish;
    endtask

    initial simulate();
endmodule
