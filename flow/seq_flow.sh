#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow

export FLOW_HOME=$flow_home
export SEQUENCER_DIR=$root/flow/cvc_sequencer
export WORK_HOME=$work
export FLOW_VARIANT=base
export NUM_CORES=1
export SEQUENCER_RESULTS=$work/results/ihp-sg13g2/cvc_sequencer/base
export SEQUENCER_LOGS=$work/logs/ihp-sg13g2/cvc_sequencer/base
export SEQUENCER_DRC=$work/6_final_drc.lyrdb

for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "missing flow: $flow_home/Makefile" >&2; exit 1; }

fail() {
  tail -n 30 "$1" >&2
  echo "$2, see $1" >&2
  exit 1
}

# SYNTHESIS TO FINISH
rm -rf "$work"
mkdir -p "$work"
make -C "$flow_home" DESIGN_CONFIG="$SEQUENCER_DIR/config.mk" finish >"$work/make.log" 2>&1 ||
  fail "$work/make.log" "flow failed"

# LAYOUT DRC
# Density rules are left out, because they hold over the whole die and are met by the chip's fill.
klayout -b -r "$flow_home/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
  -rd in_gds="$SEQUENCER_RESULTS/6_final.gds" -rd report_file="$SEQUENCER_DRC" \
  -rd densityRules=false -rd threads=1 >"$work/drc.log" 2>&1 ||
  fail "$work/drc.log" "KLayout DRC failed"

# TIMING AND VIOLATIONS
openroad -no_init -no_splash -threads 1 -exit "$root/flow/seq_report.tcl" >"$work/report.log" 2>&1 ||
  fail "$work/report.log" "report failed"
figures=$(grep -E '^(setup_slack_ns|hold_slack_ns|violations) = -?[0-9.]+$' "$work/report.log" || true)
[ "$(grep -c . <<<"$figures")" -eq 3 ] || fail "$work/report.log" "report figures missing"
echo "$figures"
