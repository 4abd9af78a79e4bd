// Triangle from the extracted table, phase-locked to tri_clk, with the clock watchdog.
// Each rising edge of tri_clk restarts the table at its low vertex. If the edge that should turn
// the triangle at a vertex does not come, it keeps ramping in its direction of travel at the
// table's mean slope until it meets a rail, as trigen does with a stopped clock.

localparam real WINDOW_LOW = 0.3, WINDOW_HIGH = 1.5;

typedef enum {TRI_HELD, TRI_TABLE, TRI_RAMP} tri_mode_t;

class Triangle;
    real shape[50];
    real spacing_fs;
    longint period_fs;
    real mean, slope_per_fs, vref, vdda;
    tri_mode_t mode = TRI_HELD;
    longint anchor_fs;
    real anchor_v;
    bit rising;
    bit clk_q;

    function new(Params p, longint tri_period_fs);
        real low = 1e9, high = -1e9;
        period_fs = tri_period_fs;
        spacing_fs = real'(tri_period_fs) / 50.0;
        mean = 0.0;
        foreach (shape[k]) begin
            shape[k] = p.tri_shape_v[k];
            mean += shape[k] / 50.0;
            if (shape[k] < low) low = shape[k];
            if (shape[k] > high) high = shape[k];
        end
        slope_per_fs = 2.0 * (high - low) / real'(tri_period_fs);
        vref = p.vref;
        vdda = p.vdda;
    endfunction

    function real value(longint t);
        case (mode)
            TRI_HELD: return vref;
            TRI_TABLE: begin
                real position = real'(t - anchor_fs) / spacing_fs;
                int k = int'($floor(position));
                real fraction = position - k;
                if (k >= 50) return shape[0];
                return shape[k] + (shape[(k + 1) % 50] - shape[k]) * fraction;
            end
            default: begin
                real v = anchor_v + (rising ? 1.0 : -1.0) * slope_per_fs * real'(t - anchor_fs);
                return v > vdda ? vdda : (v < 0.0 ? 0.0 : v);
            end
        endcase
    endfunction

    function void ramp(longint t, bit up);
        anchor_v = value(t);
        anchor_fs = t;
        rising = up;
        mode = TRI_RAMP;
    endfunction

    // called after every settle, with ctrl's outputs at time t
    function void update(longint t, bit en, bit tri_clk);
        if (!en) mode = TRI_HELD;
        else if (tri_clk && !clk_q) begin
            mode = TRI_TABLE;
            anchor_fs = t;
        end else if (!tri_clk && clk_q && mode == TRI_RAMP) ramp(t, 1'b0);
        else if (mode == TRI_TABLE && tri_clk && t - anchor_fs >= period_fs / 2) ramp(t, 1'b1);
        else if (mode == TRI_TABLE && !tri_clk && t - anchor_fs >= period_fs) ramp(t, 1'b0);
        clk_q = tri_clk;
    endfunction

    function bit in_window(real v);
        return v >= WINDOW_LOW && v <= WINDOW_HIGH;
    endfunction

    // first time in (t0, t1] where the triangle leaves or enters the watchdog's window
    function longint window_crossing(longint t0, longint t1);
        real v0 = value(t0), v1 = value(t1);
        if (in_window(v0) == in_window(v1)) return -1;
        begin
            real level = (v0 < WINDOW_LOW || v1 < WINDOW_LOW) ? WINDOW_LOW : WINDOW_HIGH;
            longint crossing = t0 + longint'(real'(t1 - t0) * (level - v0) / (v1 - v0));
            return crossing <= t0 ? t0 + 1 : crossing;
        end
    endfunction
endclass
