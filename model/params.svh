// Block parameters and run settings, read from the runner's input file

class Params;
    // corner
    real vdda, vbat, vref;

    // loop network
    real rin_p, rin_n, rfb_p, rfb_n;
    real c1_p, c2_p, rz_p, c1_n, c2_n, rz_n;
    real ccm_p, ccm_n, rhold;

    // ota
    real a0, gbw_hz, ota_vos_v, cm_in_v, vos_cm_slope;

    // triangle
    real tri_period_s;
    real tri_shape_v[];

    // comparators
    real cmp_slopes[];
    real cmp_p_vos_v, cmp_n_vos_v;
    real cmp_p_delay_rise[], cmp_p_delay_fall[], cmp_n_delay_rise[], cmp_n_delay_fall[];

    // bridge
    real ron_p_ohm, ron_n_ohm;
    real bridge_currents[], bridge_delay_rise[], bridge_delay_fall[];

    // run settings
    real step_s, end_s, en_s, stop_s, record_s;
    real tone_hz, tone_amp_v, vcm_in_v, tone_s;
    real ripple_hz, ripple_amp_v, ripple_s;

    local int fd;
    local string path;

    function void fail(string message);
        $fatal(1, "model input %s: %s", path, message);
    endfunction

    // Every line is "name value" in a fixed order, so a missing or reordered line stops the run.
    function real take(string name);
        string key;
        real value;
        int count = $fscanf(fd, "%s %f\n", key, value);
        if (count != 2) fail($sformatf("expected %s, found the end or a garbled line", name));
        if (key != name) fail($sformatf("expected %s, found %s", name, key));
        if (value != value || value - value != 0.0) fail($sformatf("%s is not finite", name));
        return value;
    endfunction

    function void take_list(string name, ref real values[]);
        int count = int'(take({name, ".count"}));
        if (count < 1) fail($sformatf("%s is empty", name));
        values = new[count];
        foreach (values[index]) values[index] = take(name);
    endfunction

    function void read(string file);
        string key;
        path = file;
        fd = $fopen(file, "r");
        if (fd == 0) fail("cannot open");

        vdda = take("vdda");
        vbat = take("vbat");
        vref = take("vref");

        rin_p = take("loop.rin_p");
        rin_n = take("loop.rin_n");
        rfb_p = take("loop.rfb_p");
        rfb_n = take("loop.rfb_n");
        c1_p = take("loop.c1_p");
        c2_p = take("loop.c2_p");
        rz_p = take("loop.rz_p");
        c1_n = take("loop.c1_n");
        c2_n = take("loop.c2_n");
        rz_n = take("loop.rz_n");
        ccm_p = take("loop.ccm_p");
        ccm_n = take("loop.ccm_n");
        rhold = take("loop.rhold");

        a0 = take("ota.a0");
        gbw_hz = take("ota.gbw_hz");
        ota_vos_v = take("ota.vos_v");
        cm_in_v = take("ota.cm_in_v");
        vos_cm_slope = take("ota.vos_cm_slope");

        tri_period_s = take("tri.period_s");
        take_list("tri.shape_v", tri_shape_v);

        take_list("cmp.slopes_v_per_s", cmp_slopes);
        cmp_p_vos_v = take("cmp.p.vos_v");
        take_list("cmp.p.delay_rise_s", cmp_p_delay_rise);
        take_list("cmp.p.delay_fall_s", cmp_p_delay_fall);
        cmp_n_vos_v = take("cmp.n.vos_v");
        take_list("cmp.n.delay_rise_s", cmp_n_delay_rise);
        take_list("cmp.n.delay_fall_s", cmp_n_delay_fall);

        ron_p_ohm = take("bridge.ron_p_ohm");
        ron_n_ohm = take("bridge.ron_n_ohm");
        take_list("bridge.currents_a", bridge_currents);
        take_list("bridge.delay_rise_s", bridge_delay_rise);
        take_list("bridge.delay_fall_s", bridge_delay_fall);

        step_s = take("run.step_s");
        end_s = take("run.end_s");
        en_s = take("run.en_s");
        stop_s = take("run.stop_s");
        record_s = take("run.record_s");
        tone_hz = take("run.tone_hz");
        tone_amp_v = take("run.tone_amp_v");
        vcm_in_v = take("run.vcm_in_v");
        tone_s = take("run.tone_s");
        ripple_hz = take("run.ripple_hz");
        ripple_amp_v = take("run.ripple_amp_v");
        ripple_s = take("run.ripple_s");

        if ($fscanf(fd, "%s\n", key) != 1 || key != "end") fail("no end line");
        $fclose(fd);

        if (tri_shape_v.size() != 50) fail("tri.shape_v needs 50 points");
        if (cmp_slopes.size() != 3 || cmp_p_delay_rise.size() != 3 || cmp_p_delay_fall.size() != 3 ||
            cmp_n_delay_rise.size() != 3 || cmp_n_delay_fall.size() != 3)
            fail("the comparator tables need 3 points");
        if (bridge_delay_rise.size() != bridge_currents.size() ||
            bridge_delay_fall.size() != bridge_currents.size())
            fail("the bridge tables differ in length");
    endfunction
endclass
