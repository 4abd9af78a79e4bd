// Self-checking bench of ctrl inside the channel model: enable, mute with a tone present, hand-over,
// run, en low and back, and a stopped clock that restarts
module logic_bench;
    localparam longint HalfPeriodFs = 64'd625_000_000;
    localparam longint PeriodFs = 2 * HalfPeriodFs;
    localparam longint UsFs = 64'd1_000_000_000;
    localparam int MuteClocks = 15;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic clk_ok, cmp_p, cmp_n, tri_clk, pwm_p, pwm_n, run, hold, out_p, out_n;
    real tri_v, vop_v, von_v, iload_a;

    channel u_channel (.*);

    // check bookkeeping, one count and one line per failed check
    int failures = 0;
    bit failed[string];

    function automatic void check(bit ok, string name, string detail = "");
        if (ok || failed.exists(name)) return;
        failed[name] = 1'b1;
        failures++;
        $display("FAIL %s at %0.3f us %s", name, real'($time) / real'(UsFs), detail);
    endfunction

    // clock, held low while stopped
    bit clock_stopped = 1'b0;
    initial begin
        for (longint moment = 0; ; moment += HalfPeriodFs) begin
            if (moment > $time) #(moment - $time);
            clk = !clock_stopped && (moment / HalfPeriodFs) % 2 == 0;
        end
    end

    // agreement of both comparators with the mute pattern at each vertex
    bit agreed[longint];
    always @(posedge clk) agreed[$time / PeriodFs] = cmp_p == pwm_p && cmp_n == pwm_n;

    // bridges off before en and whenever run is low
    bit en_seen = 1'b0;
    initial begin
        forever begin
            #(64'd125_000_000);
            if (!en_seen) check(!run && !out_p && !out_n, "off_before_en");
            if (!run) check(!out_p && !out_n, "outputs_low_without_run");
        end
    end

    // run after the synchroniser: two clock edges after en and clk_ok are both high
    longint enabled_fs = -1;
    always @(posedge en or posedge clk_ok) if (en && clk_ok) enabled_fs = $time;
    longint wait_fs;
    always @(posedge run) begin
        wait_fs = $time - enabled_fs;
        check(enabled_fs >= 0 && wait_fs > PeriodFs && wait_fs <= 2 * PeriodFs, "run_after_sync",
              $sformatf("(%0.3f us after en and clk_ok)", real'(wait_fs) / real'(UsFs)));
        check($time % PeriodFs == 0, "run_on_clock_edge");
    end

    // mute: both pwm in phase, each level held exactly one clock period
    longint run_fs = -1;
    longint pwm_edge_fs = -1;
    always @(posedge run) begin
        run_fs = $time;
        pwm_edge_fs = -1;
    end
    always @(pwm_p or pwm_n) begin
        #1;
        if (run && hold) begin
            check(pwm_p == pwm_n, "mute_in_phase");
            if (pwm_edge_fs >= 0)
                check($time - 1 - pwm_edge_fs == PeriodFs, "mute_duty",
                      $sformatf("(level held %0.6f us)", real'($time - 1 - pwm_edge_fs) / real'(UsFs)));
            pwm_edge_fs = $time - 1;
        end
    end

    // hand-over: after the mute count, at a vertex, after agreement one vertex before
    int handovers = 0;
    longint vertex;
    always @(negedge hold) begin
        vertex = $time / PeriodFs;
        handovers++;
        check(run_fs >= 0 && $time - run_fs >= (MuteClocks + 1) * PeriodFs, "handover_after_count",
              $sformatf("(%0.3f us after run)", real'($time - run_fs) / real'(UsFs)));
        check($time % PeriodFs == 0, "handover_at_vertex");
        check(agreed.exists(vertex - 1) && agreed[vertex - 1], "handover_after_agreement",
              $sformatf("(handover %0d)", handovers));
        pwm_edge_fs = -1;
    end

    // run: pwm follows the comparators
    always @(cmp_p or cmp_n or pwm_p or pwm_n or hold) begin
        #1;
        if (run && !hold) check(pwm_p == cmp_p && pwm_n == cmp_n, "pwm_follows_comparators");
    end

    // no return to mute while en and clk_ok are high
    always @(posedge hold) begin
        #1;
        check(!(en && clk_ok), "no_return_to_mute");
    end

    // en low drops run and both outputs at once
    always @(negedge en) begin
        #2;
        check(!run && !out_p && !out_n, "en_low_stops_bridges");
    end

    task automatic wait_handover(int count, string name);
        longint deadline = $time + 200 * UsFs;
        while (handovers < count && $time < deadline) #(HalfPeriodFs);
        check(handovers >= count, name);
    endtask

    // en and the clock stop change at a falling clock edge, away from the edges that sample them
    task automatic to_falling_edge();
        #(PeriodFs - $time % PeriodFs + HalfPeriodFs);
    endtask

    // sequence
    longint stop_fs;

    initial begin
        // enable, mute with the tone present, hand-over, run
        #(2 * UsFs);
        en = 1'b1;
        en_seen = 1'b1;
        wait_handover(1, "first_handover");
        #(40 * UsFs);

        // en low and back
        to_falling_edge();
        en = 1'b0;
        #(10 * UsFs);
        to_falling_edge();
        en = 1'b1;
        wait_handover(2, "handover_after_en");
        #(20 * UsFs);

        // clock stopped for 20 us, with the tone present
        to_falling_edge();
        clock_stopped = 1'b1;
        stop_fs = $time;
        begin
            while (clk_ok && $time - stop_fs < 20 * UsFs) #(64'd1_000_000);
            check(!clk_ok && $time - stop_fs <= 10 * UsFs, "clk_ok_falls_on_stop",
                  $sformatf("(clk_ok %0b after %0.3f us)", clk_ok, real'($time - stop_fs) / real'(UsFs)));
            #2;
            check(!run && !out_p && !out_n, "run_falls_with_clk_ok");
            if ($time < stop_fs + 20 * UsFs) #(stop_fs + 20 * UsFs - $time);
        end
        clock_stopped = 1'b0;
        wait_handover(3, "handover_after_clock_restart");
        #(10 * UsFs);

        $display("handovers = %0d", handovers);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
