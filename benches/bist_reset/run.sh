#!/bin/bash
set -euo pipefail

root=$(pwd)
cd "${SIGNOFF_DIR:?}"

iverilog -g2012 -o bist_reset.vvp "$root/benches/bist_reset/bist_reset_tb.sv" "$root/rtl/bist.sv"
vvp -n bist_reset.vvp | tee sim.log

# No figure line means the simulation stopped early.
grep -q '^unknown_outputs = [0-9][0-9]*$' sim.log
