#!/bin/sh
# Icarus run of the logic inside the real-number model; signoff reads the figures it prints
set -eu
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/logic_bench.vvp" benches/logic_bench.sv model/kouvel_model.sv \
  rtl/kouvel_logic.sv
vvp -n "$out/logic_bench.vvp" | tee "$out/logic_bench.log"
grep -q '^failures = ' "$out/logic_bench.log"
