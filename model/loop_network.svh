// Integrator, loop network, bridge levels and receiver as one linear state-space system.
// The sources (constant, input tone, battery ripple) are states too, so that exp(A h) integrates
// the whole network exactly between bridge edges.

// state vector
localparam int VIP = 0, VIN = 1, TEE_P = 2, TEE_N = 3, VOD = 4, ILOAD = 5;
localparam int ONE = 6, TONE_S = 7, TONE_C = 8, RIPPLE_S = 9, RIPPLE_C = 10;

// mode bits
localparam int HIGH_P = 1, HIGH_N = 2, HOLD = 4, MODES = 8;
localparam int LEVELS = 13;

localparam real RSOURCE = 1e3;
localparam real RLOAD = 32.0;
localparam real LLOAD = 100e-6;

class LoopNetwork;
    Params p;
    real tri_mean;
    real pole_rad;
    matrix_t a[MODES];
    matrix_t phi_level[MODES][LEVELS], psi_level[MODES][LEVELS];
    real step_s;
    real spans[LEVELS];

    function new(Params params, real triangle_mean);
        p = params;
        tri_mean = triangle_mean;
        pole_rad = 2.0 * 3.14159265358979323846 * p.gbw_hz / p.a0;
        step_s = p.step_s;
        for (int mode = 0; mode < MODES; mode++) begin
            build(mode);
            for (int level = 0; level < LEVELS; level++) begin
                spans[level] = step_s / (2.0 ** level);
                expm(a[mode], spans[level], 1'b1, phi_level[mode][level], psi_level[mode][level]);
            end
        end
    endfunction

    function real vop(vector_t x);
        return tri_mean * x[ONE] + 0.5 * x[VOD];
    endfunction

    function real von(vector_t x);
        return tri_mean * x[ONE] - 0.5 * x[VOD];
    endfunction

    // bridge outputs, current out of outp into the receiver is ILOAD
    function real outp(vector_t x, int mode);
        real vbat = p.vbat * x[ONE] + x[RIPPLE_S];
        return (mode & HIGH_P) != 0 ? vbat - p.ron_p_ohm * x[ILOAD] : -p.ron_n_ohm * x[ILOAD];
    endfunction

    function real outn(vector_t x, int mode);
        real vbat = p.vbat * x[ONE] + x[RIPPLE_S];
        return (mode & HIGH_N) != 0 ? vbat + p.ron_p_ohm * x[ILOAD] : p.ron_n_ohm * x[ILOAD];
    endfunction

    function void derivative(vector_t x, int mode, output vector_t dx);
        real inp, inn, vref, hold, out_p, out_n, dvod;
        real i_vip, i_vin, i_tee_p, i_tee_n;
        real c11, c12, c22, r1, r2, det;

        // sources
        inp = p.vcm_in_v * x[ONE] + x[TONE_S];
        inn = p.vcm_in_v * x[ONE] - x[TONE_S];
        vref = p.vref * x[ONE];
        hold = (mode & HOLD) != 0 ? 1.0 : 0.0;
        out_p = outp(x, mode);
        out_n = outn(x, mode);

        // OTA, one pole on the differential pair
        dvod = vod_rate(x);
        dx[VOD] = dvod;

        // resistive currents into each node
        i_vip = (inp - x[VIP]) / (p.rin_p + RSOURCE) + (out_n - x[VIP]) / p.rfb_n
              + hold * (von(x) - x[VIP]) / p.rhold;
        i_vin = (inn - x[VIN]) / (p.rin_n + RSOURCE) + (out_p - x[VIN]) / p.rfb_p
              + hold * (vop(x) - x[VIN]) / p.rhold;
        i_tee_p = (vref - x[TEE_P]) / p.rz_p;
        i_tee_n = (vref - x[TEE_N]) / p.rz_n;

        // vin and tee_p, with vop moving C1p
        //   (ccm_n + c2_p) vin' - c2_p tee_p'         = i_vin
        //   -c2_p vin'          + (c1_p + c2_p) tee_p' = i_tee_p + c1_p vop'
        c11 = p.ccm_n + p.c2_p;
        c12 = -p.c2_p;
        c22 = p.c1_p + p.c2_p;
        r1 = i_vin;
        r2 = i_tee_p + p.c1_p * 0.5 * dvod;
        det = c11 * c22 - c12 * c12;
        dx[VIN] = (r1 * c22 - c12 * r2) / det;
        dx[TEE_P] = (c11 * r2 - c12 * r1) / det;

        // vip and tee_n, with von moving C1n
        c11 = p.ccm_p + p.c2_n;
        c12 = -p.c2_n;
        c22 = p.c1_n + p.c2_n;
        r1 = i_vip;
        r2 = i_tee_n - p.c1_n * 0.5 * dvod;
        det = c11 * c22 - c12 * c12;
        dx[VIP] = (r1 * c22 - c12 * r2) / det;
        dx[TEE_N] = (c11 * r2 - c12 * r1) / det;

        // receiver
        dx[ILOAD] = load_rate(x, mode);

        // sources
        dx[ONE] = 0.0;
        dx[TONE_S] = 2.0 * 3.14159265358979323846 * p.tone_hz * x[TONE_C];
        dx[TONE_C] = -2.0 * 3.14159265358979323846 * p.tone_hz * x[TONE_S];
        dx[RIPPLE_S] = 2.0 * 3.14159265358979323846 * p.ripple_hz * x[RIPPLE_C];
        dx[RIPPLE_C] = -2.0 * 3.14159265358979323846 * p.ripple_hz * x[RIPPLE_S];
    endfunction

    // The network is linear, so column j of A is the derivative at the unit vector j.
    function void build(int mode);
        vector_t unit, column;
        for (int j = 0; j < N; j++) begin
            foreach (unit[i]) unit[i] = (i == j) ? 1.0 : 0.0;
            derivative(unit, mode, column);
            for (int i = 0; i < N; i++) a[mode][i][j] = column[i];
        end
    endfunction

    // State after h and its integral over the span. The span is taken as a sum of the step's binary
    // fractions, whose exp(A h) and integral are tabled, and a rest under step / 4096, where a short
    // Taylor series on the vector suffices. This keeps matrix products out of the split steps.
    function void advance(vector_t x, int mode, real h, output vector_t next, output vector_t integral);
        real rest = h;
        real term_scale;
        vector_t y, term, product;
        y = x;
        foreach (integral[i]) integral[i] = 0.0;
        for (int level = 0; level < LEVELS; level++) begin
            if (rest >= spans[level] * (1.0 - 1e-12)) begin
                mat_vec(psi_level[mode][level], y, product);
                foreach (integral[i]) integral[i] += product[i];
                mat_vec(phi_level[mode][level], y, product);
                y = product;
                rest -= spans[level];
            end
        end
        if (rest < 0.0) rest = 0.0;

        // rest of the span
        next = y;
        term = y;
        foreach (integral[i]) integral[i] += y[i] * rest;
        for (int order = 1; order <= 12 && rest > 0.0; order++) begin
            real largest = 0.0;
            mat_vec(a[mode], term, product);
            foreach (term[i]) begin
                term[i] = product[i] * rest / order;
                next[i] += term[i];
                integral[i] += term[i] * rest / (order + 1);
                if ((term[i] < 0.0 ? -term[i] : term[i]) > largest) largest = term[i] < 0.0 ? -term[i] : term[i];
            end
            if (largest < 1e-18) break;
        end
    endfunction

    function real vod_rate(vector_t x);
        real vos = p.ota_vos_v * x[ONE] + p.vos_cm_slope * (0.5 * (x[VIP] + x[VIN]) - p.cm_in_v * x[ONE]);
        return pole_rad * (p.a0 * (x[VIP] - x[VIN] + vos) - x[VOD]);
    endfunction

    function real load_rate(vector_t x, int mode);
        return (outp(x, mode) - outn(x, mode) - RLOAD * x[ILOAD]) / LLOAD;
    endfunction

    function void state_at(vector_t x, int mode, real h, output vector_t y);
        vector_t unused;
        advance(x, mode, h, y, unused);
    endfunction

    // outputs stop at the rails
    function void clamp(inout vector_t x);
        real swing = 2.0 * (tri_mean < p.vdda - tri_mean ? tri_mean : p.vdda - tri_mean);
        if (x[VOD] > swing) x[VOD] = swing;
        if (x[VOD] < -swing) x[VOD] = -swing;
    endfunction

    // mean of outp - outn from the integral of the state over the same span
    function real vdiff_integral(vector_t sum, int mode);
        return outp(sum, mode) - outn(sum, mode);
    endfunction
endclass
