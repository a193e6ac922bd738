#!/usr/bin/env bash
# Sequencer stock flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=$(realpath -m "${1:-$root/build/sequencer/flow}")
config=$root/flow/sequencer/config.mk
flow_make=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME=. NUM_CORES=2)

fail() {
  echo "sequencer flow: $1" >&2
  exit 1
}

# Start from an empty folder
case "$work" in
  "" | / | "$root" | "$FLOW_HOME"*) fail "refusing to work in '$work'" ;;
esac
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run the flow
echo "sequencer flow: stock flow in $work, log in flow.log"
start=$(date +%s)
if ! "${flow_make[@]}" > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  fail "the flow failed, see $work/flow.log"
fi
echo "sequencer flow: flow finished in $(( $(date +%s) - start )) s"

# Time the routed result
query() {
  "${flow_make[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
export SEQ_RESULTS=$(query RESULTS_DIR)
export SLOW_LIB_FILES=$(query SLOW_LIB_FILES)
export FAST_LIB_FILES=$(query FAST_LIB_FILES)
export SEQ_SDC=$(query SDC_FILE)
export SEQ_STA_FIGURES=$work/sta_figures.txt
log_dir=$(query LOG_DIR)
[ -n "$SEQ_RESULTS" ] && [ -n "$SLOW_LIB_FILES" ] && [ -n "$FAST_LIB_FILES" ] && [ -n "$SEQ_SDC" ] \
  || fail "could not read the flow's settings"

if ! openroad -exit -no_init -threads 2 "$root/flow/sequencer/report.tcl" > report.log 2>&1; then
  tail -n 30 report.log >&2
  fail "timing of the routed result failed, see $work/report.log"
fi
grep "^sequencer flow:" report.log || true

# Print the figures
python3 "$root/flow/sequencer/flow_figures.py" --sta "$SEQ_STA_FIGURES" \
  --route-metrics "$log_dir/5_2_route.json"
echo "sequencer flow: done in $(( $(date +%s) - start )) s"
