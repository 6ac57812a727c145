#!/usr/bin/env bash
# lp_counter stock flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
cores=${FLOW_CORES:-2}

# start from an empty work area
rm -rf "$work"
mkdir -p "$work"

# synthesize, place and route
echo "flow: stock flow on $cores cores in $work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish > "$work/make.log" 2>&1; then
  tail -n 30 "$work/make.log" >&2
  echo "flow: stock flow failed, log in $work/make.log" >&2
  exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s"

# time the routed design at the slow and fast corners
export FLOW_RESULTS=$work/results/sky130hd/lp_counter/base
export FLOW_SDC=$root/flow/constraint.sdc
export FLOW_LIBS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
if ! openroad -exit -no_init -threads "$cores" "$root/flow/signoff.tcl" 2>&1 | tee "$work/signoff.log"; then
  echo "flow: timing and checks failed" >&2
  exit 1
fi

# every figure must be there
for figure in setup_slack_ns hold_slack_ns violations; do
  if ! grep -Eq "^$figure = -?[0-9]" "$work/signoff.log"; then
    echo "flow: $figure was not printed" >&2
    exit 1
  fi
done
