* input device of a pair and its tail source
.subckt pair vdd gnd inp out
XM1 out inp tail gnd sky130_fd_pr__nfet_01v8 w=5 l=1
XM2 tail gnd gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=2
XR1 vdd out gnd sky130_fd_pr__res_high_po w=1 l=50
.ends
