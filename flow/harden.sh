#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
run=$root/build/flow
work=$run/orfs
cores=3

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

fail() {
  echo "harden: $*" >&2
  exit 1
}

# RUN FOLDER
# The flow is incremental, so an old run folder would let make skip every
# step. Start from an empty one each time.
rm -rf "$work"
mkdir -p "$work"
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ] || [ ! -w "$HOME" ]; then
  export HOME=$run/home
  mkdir -p "$HOME"
fi

# STOCK FLOW
# make runs inside the run folder, because the final report drops scratch
# files in its working directory.
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=$cores finish) > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  fail "flow failed, see build/flow/flow.log"
fi
echo "harden: flow took $(( $(date +%s) - start )) s" >&2

results=$work/results/sky130hd/bist/base
logs=$work/logs/sky130hd/bist/base
reports=$work/reports/sky130hd/bist/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -s "$file" ] || fail "missing $file"
done
[ -e "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"

# ROUTE VIOLATIONS
# Take the larger of the router's own count and the entries in its report.
counted=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
EOF
) || fail "no violation count in 5_2_route.json"
listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
[[ $counted =~ ^[0-9]+$ && $listed =~ ^[0-9]+$ ]] || fail "unreadable violation count"
violations=$(( counted > listed ? counted : listed ))

# SLACK AT ONE CORNER
# Each corner gets its own session with only its Liberty loaded, the
# committed SDC and the flow's final parasitics.
cat > "$run/slack.tcl" <<'EOF'
read_db $::env(BIST_ODB)
read_liberty $::env(BIST_LIB)
read_sdc $::env(BIST_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(BIST_SPEF)

report_parasitic_annotation
if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked logic"
}
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

set block [ord::get_db_block]
set die [$block getDieArea]
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller] && [[$inst getMaster] getType] ne "CORE_WELLTAP"} {
    incr cells
  }
}
puts [format "die %.2f x %.2f um, %d cells" \
  [$block dbuToMicrons [$die dx]] [$block dbuToMicrons [$die dy]] $cells]
foreach {name kind} {setup max hold min} {
  set slack [worst_slack -$kind]
  if {abs($slack) > 1e3} {
    error "no constrained $name path"
  }
  puts [format "$name %.4f" $slack]
}
EOF

lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slack() {
  local corner=$1 liberty=$2 log=$run/slack_$1.log
  BIST_ODB=$results/6_final.odb BIST_SPEF=$results/6_final.spef \
    BIST_SDC=$root/flow/bist.sdc BIST_LIB=$lib/$liberty \
    openroad -no_init -no_splash -threads $cores -exit "$run/slack.tcl" \
    > "$log" 2>&1 || fail "timing session at $corner failed, see $log"
  grep -q "^\[ERROR\|^Error" "$log" && fail "errors in $log"
  local setup hold
  setup=$(sed -n 's/^setup \(-\{0,1\}[0-9.]*\)$/\1/p' "$log")
  hold=$(sed -n 's/^hold \(-\{0,1\}[0-9.]*\)$/\1/p' "$log")
  [[ $setup =~ ^-?[0-9]+\.[0-9]+$ && $hold =~ ^-?[0-9]+\.[0-9]+$ ]] \
    || fail "no slack in $log"
  echo "harden: $corner setup $setup ns, hold $hold ns" >&2
  python3 -c "print(min($setup, $hold))"
}

slow=$(slack slow sky130_fd_sc_hd__ss_100C_1v60.lib)
fast=$(slack fast sky130_fd_sc_hd__ff_n40C_1v95.lib)
grep "^die " "$run/slack_fast.log" | sed 's/^/harden: /' >&2

# FIGURES
echo "route_violations = $violations"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
