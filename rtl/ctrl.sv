// Channel sequencer: clock divider, enable synchroniser, mute pattern and hand-over.
// tri_clk is clk divided by two and sets the triangle's direction (high = rising). While muted,
// both bridges get the pattern that the comparators would give at zero input, which toggles in the
// middle of each ramp, so the bridge common mode sits at VBAT/2 and the integrator inputs reach their
// operating point. After 7.5 carrier periods pwm is handed to the comparators at a triangle vertex
// where both comparators agreed with the pattern one vertex before, and hold releases the
// integrator at the same edge. From then on only the divider is clocked.
module ctrl (
    input  logic clk,
    input  logic en,
    input  logic clk_ok,
    input  logic cmp_p,
    input  logic cmp_n,
    output logic tri_clk,
    output logic pwm_p,
    output logic pwm_n,
    output logic run,
    output logic hold
);
    // Mute length, 15 clocks = 7.5 carrier periods = 18.75 us, and 2 clocks more of the synchroniser
    // and one of the agreement. It lets the OTA input common mode climb from 2/3 of the input CM
    // (bridges low before en) toward its operating point through Rin || Rfb = 167 kohm into Ccm and
    // the T network, about 54 pF, a time constant of 9 us: 2.4 of them leave 0.06 V of a 0.6 V step,
    // inside the OTA's input range, and since the comparators at zero input give the same pattern,
    // the rest settles after hand-over as it would in mute. The hold resistors zero the integrator
    // with a 10 us time constant in the same time. 15 keeps the counter at 4 bits, and each clock
    // more costs every channel run of CI 1.25 us of simulation (doc/failures.md, ctrl).
    localparam int MuteClocks = 15;
    localparam int CountBits = $clog2(MuteClocks + 1);

    logic enabled;
    logic [1:0] sync;
    logic go;
    logic pattern_q;
    logic pattern;
    logic [CountBits-1:0] count;
    logic done;
    logic agree;
    logic agree_q;
    logic sel;
    logic mute_clk;

    assign enabled = en & clk_ok;

    // divider runs whenever en is high, so the triangle can come into range before clk_ok
    always_ff @(posedge clk or negedge en)
        if (!en) tri_clk <= 1'b0;
        else tri_clk <= ~tri_clk;

    // Clock of everything but the divider, stopped once hand-over is done. A reset of go clears
    // sel asynchronously, which opens the gate again before the synchroniser needs its clock.
    sky130_fd_sc_hd__dlclkp_1 mute_gate (.CLK(clk), .GATE(~sel), .GCLK(mute_clk));

    // mid-ramp copy of tri_clk
    always_ff @(negedge mute_clk or negedge en)
        if (!en) pattern_q <= 1'b0;
        else pattern_q <= tri_clk;

    assign pattern = ~pattern_q;

    // reset synchroniser
    always_ff @(posedge mute_clk or negedge enabled)
        if (!enabled) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};

    assign go = sync[1];

    // mute counter, stops once done
    assign done = count == CountBits'(MuteClocks);

    always_ff @(posedge mute_clk or negedge go)
        if (!go) count <= '0;
        else if (!done) count <= count + 1'b1;

    // With a signal present during mute an integrator output can sit at a vertex level, so a
    // comparator edge can fall on the sampling edge. The agreement is therefore sampled into
    // agree_q and used one vertex later, after a whole clock period to resolve.
    assign agree = cmp_p == pattern && cmp_n == pattern;

    always_ff @(posedge mute_clk or negedge go)
        if (!go) agree_q <= 1'b0;
        else agree_q <= agree;

    always_ff @(posedge mute_clk or negedge go)
        if (!go) sel <= 1'b0;
        else if (done && agree_q) sel <= 1'b1;

    assign pwm_p = sel ? cmp_p : pattern;
    assign pwm_n = sel ? cmp_n : pattern;
    assign run = enabled & go;
    assign hold = ~sel;
endmodule
