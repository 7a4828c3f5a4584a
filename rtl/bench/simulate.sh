#!/bin/sh
# sh rtl/bench/simulate.sh BENCH, from the project's root
set -e

bench=$1
out=${SIGNOFF_DIR:-build/logic/$bench}
mkdir -p "$out"

# iverilog prints "sorry" notes on sw_encoder's always_comb blocks, because it makes
# them sensitive to whole vectors; the extra wake-ups do not change the results
iverilog -g2012 -I rtl/bench -s "$bench" -o "$out/$bench.vvp" model/sw_code.sv rtl/sw_encoder.sv "rtl/bench/$bench.sv"
vvp -n "$out/$bench.vvp"
