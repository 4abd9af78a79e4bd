#!/usr/bin/env bash
# Icarus reset test of ctrl: prints unknown_outputs
set -euo pipefail

rtl=${1:-rtl/ctrl.sv}
out=${RESET_TEST_OUT:-${SIGNOFF_DIR:-build/reset_test}}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

mkdir -p "$out"

# The kit's cell library is read in place, as library files, so only the clock gate is elaborated.
# UNIT_DELAY is left empty to keep the cells at zero delay, like the RTL around them.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s reset_tb -o "$out/reset_tb.vvp" \
    verif/reset_tb.sv "$rtl" -l "$cells/primitives.v" -l "$cells/sky130_fd_sc_hd.v"

vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log"
cat "$out/reset_tb.log"

grep -Eq '^unknown_outputs = [0-9]+$' "$out/reset_tb.log"
