#!/usr/bin/env bash
# model bench: parameters from the block simulations at the corner, then a
# coherent sine near Nyquist through the channel model
set -euo pipefail

python3 scripts/model_params.py "$SIGNOFF_DIR"

iverilog -g2012 -o "$SIGNOFF_DIR/sine.vvp" -s sine_tb model/benches/sine_tb.sv \
  model/rubato_model_channel.sv model/rubato_model.sv rtl/rubato_ctrl.sv
start=$(date +%s)
vvp -n "$SIGNOFF_DIR/sine.vvp" +params="$SIGNOFF_DIR/params.txt" +seed=1 \
  +samples=2048 +cycles=1007 > "$SIGNOFF_DIR/sine.log"
echo "sine_wall_s = $(( $(date +%s) - start ))"

python3 scripts/sndr.py "$SIGNOFF_DIR/sine.log"
