#!/usr/bin/env bash
# lp_counter stock flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/lp_counter/base
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
cores=${FLOW_CORES:-2}

# Record what the design was routed from, so that the check mode refuses stale results.
sources=(rtl/lp_counter.sv flow/config.mk flow/constraint.sdc)

# pick the steps
route=1
check=1
case "${1:-}" in
  "") ;;
  --route) check=0 ;;
  --check) route=0 ;;
  *) echo "usage: flow/run.sh [--route | --check]" >&2; exit 2 ;;
esac

if [ "$route" -eq 1 ]; then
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
  for file in 6_final.gds 6_final.odb 6_final.spef; do
    if [ ! -s "$results/$file" ]; then
      echo "flow: the stock flow wrote no $file" >&2
      exit 1
    fi
  done
  (cd "$root" && sha256sum "${sources[@]}") > "$work/sources.sha256"
  echo "flow: routed in $(( $(date +%s) - start )) s"
fi

[ "$check" -eq 1 ] || exit 0

# check the routed results against today's sources
for file in 6_final.odb 6_final.spef; do
  if [ ! -s "$results/$file" ]; then
    echo "flow: $results/$file is missing, run make counter-netlist or make flow first" >&2
    exit 1
  fi
done
if [ ! -s "$work/sources.sha256" ]; then
  echo "flow: $work/sources.sha256 is missing, run make counter-netlist" >&2
  exit 1
fi
if ! (cd "$root" && sha256sum --check --quiet "$work/sources.sha256") >&2; then
  echo "flow: the results were routed from other versions of the files above, run make counter-netlist" >&2
  exit 1
fi

# time the routed design at the slow and fast corners
export FLOW_RESULTS=$results
export FLOW_SDC=$root/flow/constraint.sdc
export FLOW_LIBS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rm -f "$work/signoff.log"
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
