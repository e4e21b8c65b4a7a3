#!/usr/bin/env bash
# Control bench around the channel model, and the reset test, in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

iverilog -g2012 -o "$out/channel.vvp" -s rubato_logic_tb \
  benches/logic_tb.sv model/rubato_model_channel.sv model/rubato_model.sv rtl/rubato_ctrl.sv
vvp -n "$out/channel.vvp" +params=model/params/ideal.txt > "$out/channel.log"

iverilog -g2012 -o "$out/reset.vvp" -s rubato_logic_reset_tb benches/logic_reset_tb.sv rtl/rubato_ctrl.sv
vvp -n "$out/reset.vvp" > "$out/reset.log"

python3 scripts/logic_figures.py "$out/channel.log" "$out/reset.log"
