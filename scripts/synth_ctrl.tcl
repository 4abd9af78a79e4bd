# ctrl onto sky130_fd_sc_hd, as a JSON netlist for netlist_spice.py
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(CTRL_OUT)

yosys read_liberty -lib $liberty
yosys read_slang rtl/ctrl.sv
yosys synth -top ctrl -flatten
yosys dfflibmap -liberty $liberty
# low-power cells have supply pins of their own
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys opt_clean -purge
yosys stat -liberty $liberty
yosys check -assert
yosys write_json $out/ctrl.json
yosys write_verilog -noattr $out/ctrl.v
