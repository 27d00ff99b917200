#!/bin/bash
set -euo pipefail

root=$(pwd)

# MODEL PARAMETERS FROM OWN BLOCK RUNS
python3 benches/model/blocks.py
cd "${SIGNOFF_DIR:?}"
mapfile -t plusargs < model.args
if [ "${#plusargs[@]}" -eq 0 ]; then
  echo "model.args is empty" >&2
  exit 1
fi
for line in "${plusargs[@]}"; do
  if ! [[ $line =~ ^\+[a-z_]+=[-+0-9.eE]+$ ]]; then
    echo "model.args: cannot read '$line'" >&2
    exit 1
  fi
done

# BIST AROUND THE MODEL
iverilog -g2012 -o bist_rtl.vvp "$root/benches/bist_rtl/bist_rtl_tb.sv" \
  "$root/rtl/bist.sv" "$root/rtl/batram_model.sv"
vvp -n bist_rtl.vvp "${plusargs[@]}" | tee sim.log

# No figure line means the simulation stopped early.
grep -q '^failures = [0-9][0-9]*$' sim.log
