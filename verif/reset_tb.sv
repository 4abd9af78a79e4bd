// ctrl from power-up with unknown state, counting unknown outputs after reset
`timescale 1ns / 1ps

module reset_tb;
    localparam real ClockPeriod = 1250.0;
    localparam int ResetClocks = 6;
    localparam int RunClocks = 80;
    localparam real ComparatorDelayP = 11.0;
    localparam real ComparatorDelayN = 13.0;

    // left unassigned so that every input starts as x
    logic clk;
    logic en;
    logic clk_ok;
    logic cmp_p;
    logic cmp_n;
    logic comparators_on;

    wire tri_clk;
    wire pwm_p;
    wire pwm_n;
    wire run;
    wire hold;

    int samples;
    int unknown;
    int handover_clock;
    int reported;
    bit sampling;
    logic [4:0] outputs;

    ctrl dut (
        .clk(clk),
        .en(en),
        .clk_ok(clk_ok),
        .cmp_p(cmp_p),
        .cmp_n(cmp_n),
        .tri_clk(tri_clk),
        .pwm_p(pwm_p),
        .pwm_n(pwm_n),
        .run(run),
        .hold(hold)
    );

    // Comparators at zero input. Each ramp lasts one clk period and the integrators sit at the
    // triangle's centre, so both outputs fall in the middle of the rising ramp (tri_clk high) and
    // rise in the middle of the falling one, each after its own delay.
    always @(tri_clk)
        if (comparators_on) begin
            cmp_p <= #(ClockPeriod / 2 + ComparatorDelayP) ~tri_clk;
            cmp_n <= #(ClockPeriod / 2 + ComparatorDelayN) ~tri_clk;
        end

    // output samples, 1 ns after each clk edge
    always @(clk)
        if (sampling) begin
            #1;
            outputs = {tri_clk, pwm_p, pwm_n, run, hold};
            samples += 1;
            for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                    unknown += 1;
            if (unknown > 0 && reported < 10) begin
                reported += 1;
                $display("# unknown output at %0.0f ns: tri_clk pwm_p pwm_n run hold = %b",
                         $realtime, outputs);
            end
        end

    initial begin
        samples = 0;
        unknown = 0;
        handover_clock = -1;
        reported = 0;
        sampling = 0;
        comparators_on = 0;

        // power-up with the clock and every input unknown
        #700;
        clk_ok = 1'b1;
        #300;
        en = 1'b0;

        // reset
        clk = 1'b0;
        repeat (ResetClocks) begin
            #(ClockPeriod / 2) clk = 1'b1;
            #(ClockPeriod / 2) clk = 1'b0;
        end

        // enable, mute, hand-over and run
        #(ClockPeriod / 4);
        en = 1'b1;
        sampling = 1;
        #(ClockPeriod / 4);
        comparators_on = 1;
        for (int cycle = 0; cycle < RunClocks; cycle++) begin
            #(ClockPeriod / 2) clk = 1'b1;
            #(ClockPeriod / 2) clk = 1'b0;
            if (handover_clock < 0 && hold === 1'b0)
                handover_clock = cycle;
        end

        sampling = 0;
        $display("# %0d output samples from en high, hand-over after clock %0d of %0d",
                 samples * $bits(outputs), handover_clock, RunClocks);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end
endmodule
