#!/bin/sh
# Icarus reset test of the logic; signoff reads the figure that the testbench prints
set -eu
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/logic_reset.vvp" benches/logic_reset.sv rtl/kouvel_logic.sv
vvp -n "$out/logic_reset.vvp" | tee "$out/logic_reset.log"
grep -q '^unknown_outputs = ' "$out/logic_reset.log"
