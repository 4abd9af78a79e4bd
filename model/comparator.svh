// PWM comparator: trip point, delay against input slope and direction, transport of its edges

class Comparator;
    bit watches_von;
    real vos, tri_mean;
    real slopes[], delay_rise[], delay_fall[];
    bit input_high;
    bit out;
    EventQueue events = new;

    function new(bit von_side, real vos_v, real slope_table[], real rise_table[], real fall_table[]);
        watches_von = von_side;
        vos = vos_v;
        slopes = slope_table;
        delay_rise = rise_table;
        delay_fall = fall_table;
    endfunction

    function real delay_s(real slope, bit rising);
        return interpolate(slopes, rising ? delay_rise : delay_fall, slope < 0.0 ? -slope : slope);
    endfunction

    // integrator output that this comparator watches, and its rate
    function real watched(LoopNetwork net, vector_t x);
        return watches_von ? net.von(x) : net.vop(x);
    endfunction

    function real watched_rate(LoopNetwork net, vector_t x);
        return (watches_von ? -0.5 : 0.5) * net.vod_rate(x);
    endfunction

    // Time into the step (seconds) where inp - inn - vos crosses zero, the triangle being
    // tri_start + tri_slope * s over the step. A cubic Hermite guess from both ends is refined by Newton
    // steps on the exact solution, since right after a bridge edge the OTA's fast pole bends the
    // output within the step.
    function real crossing(LoopNetwork net, vector_t x0, vector_t x1, int mode, real h,
                           real tri_start, real tri_slope, output real slope);
        real y0 = watched(net, x0), y1 = watched(net, x1);
        real d0 = watched_rate(net, x0), d1 = watched_rate(net, x1);
        real low = 0.0, high = h, s = 0.5 * h;
        bit rising = !input_high;

        // guess from the cubic
        for (int i = 0; i < 60; i++) begin
            real u = s / h;
            real h00 = 2 * u * u * u - 3 * u * u + 1, h10 = u * u * u - 2 * u * u + u;
            real h01 = -2 * u * u * u + 3 * u * u, h11 = u * u * u - u * u;
            real g = h00 * y0 + h10 * h * d0 + h01 * y1 + h11 * h * d1 - tri_start - tri_slope * s - vos;
            if ((g > 0.0) == rising) high = s;
            else low = s;
            s = 0.5 * (low + high);
        end

        // Newton on the exact state, kept inside the bracket
        low = 0.0;
        high = h;
        for (int i = 0; i < 6; i++) begin
            vector_t xs;
            real g, rate, next;
            net.state_at(x0, mode, s, xs);
            g = watched(net, xs) - tri_start - tri_slope * s - vos;
            rate = watched_rate(net, xs) - tri_slope;
            slope = rate;
            if ((g > 0.0) == rising) high = s;
            else low = s;
            next = (rate != 0.0) ? s - g / rate : 0.5 * (low + high);
            if (next <= low || next >= high) next = 0.5 * (low + high);
            if ((next > s ? next - s : s - next) < 1e-17) begin
                s = next;
                break;
            end
            s = next;
        end
        return s;
    endfunction
endclass
