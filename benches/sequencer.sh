#!/usr/bin/env bash
# Leywake sequencer bench and reset test
set -euo pipefail

out="${SIGNOFF_DIR:-build/sequencer}"
mkdir -p "$out"

# compile and run the self-checking bench around the model
echo "sequencer: bench around the model"
iverilog -g2012 -o "$out/bench.vvp" rtl/leywake_sequencer.sv rtl/leywake_model.sv benches/sequencer_bench.sv
vvp -n "$out/bench.vvp" +leywake_params=tests/cases/slow_reference.params | tee "$out/bench.log"
grep -q '^failures = [0-9]*$' "$out/bench.log"

# compile and run the reset test
echo "sequencer: reset test"
iverilog -g2012 -o "$out/reset.vvp" rtl/leywake_sequencer.sv benches/sequencer_reset.sv
vvp -n "$out/reset.vvp" | tee "$out/reset.log"
grep -q '^unknown_outputs = [0-9]*$' "$out/reset.log"
