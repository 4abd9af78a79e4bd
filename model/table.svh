// Linear interpolation in a table, held at its ends
function automatic real interpolate(real xs[], real ys[], real x);
    int last = xs.size() - 1;
    if (x <= xs[0]) return ys[0];
    if (x >= xs[last]) return ys[last];
    for (int i = 1; i <= last; i++)
        if (x <= xs[i]) return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1]);
    return ys[last];
endfunction

// Events waiting for their time, kept in time order. A new event drops every later one, so a
// short pulse whose second edge has the shorter delay cannot leave the output on the wrong side.
class EventQueue;
    longint times[$];
    bit values[$];

    function void push(longint time_fs, bit value);
        while (times.size() > 0 && times[$] >= time_fs) begin
            void'(times.pop_back());
            void'(values.pop_back());
        end
        times.push_back(time_fs);
        values.push_back(value);
    endfunction

    function longint next_time();
        return times.size() > 0 ? times[0] : 64'h7fff_ffff_ffff_ffff;
    endfunction

    function bit pop();
        void'(times.pop_front());
        return values.pop_front();
    endfunction

    function void clear();
        times.delete();
        values.delete();
    endfunction
endclass
