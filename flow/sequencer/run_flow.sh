#!/usr/bin/env bash
# Sequencer stock flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
config=$root/flow/sequencer/config.mk

fail() {
  echo "sequencer flow: $1" >&2
  exit 1
}

usage() {
  fail "usage: run_flow.sh route WORK | run_flow.sh time WORK [OUT]"
}

[ $# -ge 2 ] || usage
mode=$1
work=$(realpath -m "$2")
out=$(realpath -m "${3:-$work}")

# Find the stock flow, where signoff finds it unless FLOW_HOME names another
if [ -z "${FLOW_HOME:-}" ]; then
  FLOW_HOME=/opt/orfs/flow
  echo "sequencer flow: FLOW_HOME is not set, using signoff's default $FLOW_HOME"
fi
[ -f "$FLOW_HOME/Makefile" ] \
  || fail "FLOW_HOME=$FLOW_HOME holds no Makefile, set FLOW_HOME to the flow folder of OpenROAD-flow-scripts"
flow_make=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2)

query() {
  (cd "$work" && "${flow_make[@]}" -s "print-$1" | sed -n "s/^$1: //p")
}

# Route from an empty folder
route() {
  case "$work" in
    "" | / | "$root" | "$FLOW_HOME"*) fail "refusing to work in '$work'" ;;
  esac
  rm -rf "$work"
  mkdir -p "$work"
  echo "sequencer flow: stock flow in $work, log in flow.log"
  start=$(date +%s)
  if ! (cd "$work" && "${flow_make[@]}" > flow.log 2>&1); then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
  fi
  echo "sequencer flow: flow finished in $(( $(date +%s) - start )) s"
}

# Time the routed result
time_routed() {
  [ -f "$work/flow.log" ] || fail "no routed sequencer in $work, run make netlist"
  export SEQ_RESULTS=$(query RESULTS_DIR)
  export SLOW_LIB_FILES=$(query SLOW_LIB_FILES)
  export FAST_LIB_FILES=$(query FAST_LIB_FILES)
  export SEQ_SDC=$(query SDC_FILE)
  log_dir=$(query LOG_DIR)
  [ -n "$SEQ_RESULTS" ] && [ -n "$SLOW_LIB_FILES" ] && [ -n "$FAST_LIB_FILES" ] && [ -n "$SEQ_SDC" ] \
    || fail "could not read the flow's settings"
  for file in "$SEQ_RESULTS/6_final.odb" "$SEQ_RESULTS/6_final.spef" "$log_dir/5_2_route.json"; do
    [ -f "$file" ] || fail "$file is missing, run make netlist"
  done

  # Refuse a result older than its sources, which make netlist would route again
  for source in "$root/rtl/sequencer.sv" "$root"/flow/sequencer/{config.mk,constraint.sdc,keep_delay.tcl}; do
    [ "$source" -nt "$SEQ_RESULTS/6_final.odb" ] && fail "$source is newer than the routed result, run make netlist"
  done

  mkdir -p "$out"
  export SEQ_STA_FIGURES=$out/sta_figures.txt
  echo "sequencer flow: timing $SEQ_RESULTS/6_final.odb, log in $out/report.log"
  if ! openroad -exit -no_init -threads 2 "$root/flow/sequencer/report.tcl" > "$out/report.log" 2>&1; then
    tail -n 30 "$out/report.log" >&2
    fail "timing of the routed result failed, see $out/report.log"
  fi
  grep "^sequencer flow:" "$out/report.log" || true

  # Print the figures
  python3 "$root/flow/sequencer/flow_figures.py" --sta "$SEQ_STA_FIGURES" \
    --route-metrics "$log_dir/5_2_route.json"
}

case "$mode" in
  route) [ $# -eq 2 ] || usage; route; time_routed ;;
  time) time_routed ;;
  *) usage ;;
esac
