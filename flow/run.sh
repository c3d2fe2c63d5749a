#!/usr/bin/env bash
# housnap control through the stock flow
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"

# Start from an empty folder
# The stock flow tracks its own steps but not this configuration, so a run never resumes an older one.
rm -rf "$work"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# Run every step from synthesis to the final report
echo "flow: routing logic/housnap_control.sv into $work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish > flow.log 2>&1; then
  tail -n 40 flow.log
  echo "flow: the stock flow failed, see $work/flow.log"
  exit 1
fi

# Print the step table that the flow writes last
awk '/^Log .*Elapsed/ { table = ""; keep = 1 } keep { table = table $0 "\n" } /^Total / { keep = 0 } END { printf "%s", table }' flow.log

# Mark the run complete, for the benches that read it
touch flow.done
echo "flow: done, results in $work/results/ihp-sg13g2/housnap_control/base"
