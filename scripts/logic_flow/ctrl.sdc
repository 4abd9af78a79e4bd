# ctrl constraints for the stock flow and for the slack report
current_design ctrl

# 800 kHz from the SoC
create_clock -name clk -period 1250 [get_ports clk]

# 5 % on every delay, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# The forwarded tri_clk and the gated mute clock are created once the tree is built, because
# the tree builder can crash on a generated clock at a divider's own output.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    # divider output, forwarded to trigen
    create_generated_clock -name tri_clk -source [get_ports clk] -divide_by 2 [get_ports tri_clk]

    # everything but the divider, stopped after hand-over
    create_generated_clock -name mute_clk -source [get_ports clk] -combinational \
        [get_pins mute_gate/GCLK]

    set_propagated_clock [all_clocks]
}

# the SoC clock's jitter, on every clock
set_clock_uncertainty -setup 1.0 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Outputs go to the pre-drivers, trigen and the hold switches, which sample nothing. Each gets
# 2 ns of the period for its wire.
set_output_delay -clock clk -max 2 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# en and clk_ok are asynchronous. They clear the flops at once and are released through the
# two-flop synchroniser (sync), and the divider may start on either edge. Each keeps a bound of
# 20 ns to its flops and to run, and has no hold check. The input delay of zero only gives them a
# clock for the checks, since the bounds below replace its period.
set_input_delay -clock clk 0 [get_ports {en clk_ok cmp_p cmp_n}]
set_max_delay -ignore_clock_latency 20 -from [get_ports {en clk_ok}]
set_false_path -hold -from [get_ports {en clk_ok}]

# cmp_p and cmp_n are asynchronous comparator outputs. After hand-over they pass through the mux
# to pwm_p and pwm_n, where ctrl adds to the comparators' own delay, so that path is held to 5 ns
# including the 2 ns output budget. During mute they are sampled into agree_q, whose result is
# used only one clock later, so that flop may go metastable and gets the same 20 ns bound as en.
set_max_delay -ignore_clock_latency 20 -from [get_ports {cmp_p cmp_n}]
set_max_delay -ignore_clock_latency 5 -from [get_ports {cmp_p cmp_n}] -to [get_ports {pwm_p pwm_n}]
set_false_path -hold -from [get_ports {cmp_p cmp_n}]
