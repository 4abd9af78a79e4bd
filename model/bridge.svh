// Pre-driver and half-bridge: each output edge is placed at its pwm edge plus the equivalent-step
// delay for that direction and the current out of the node at the pwm edge

class Bridge;
    bit is_n_side;
    real currents[], delay_rise[], delay_fall[];
    bit high;
    EventQueue events = new;

    function new(bit n_side, Params p);
        is_n_side = n_side;
        currents = p.bridge_currents;
        delay_rise = p.bridge_delay_rise;
        delay_fall = p.bridge_delay_fall;
    endfunction

    // the load current flows out of outp and into outn
    function real delay_s(real iload, bit rising);
        return interpolate(currents, rising ? delay_rise : delay_fall, is_n_side ? -iload : iload);
    endfunction

    function void stop();
        events.clear();
        high = 1'b0;
    endfunction
endclass
