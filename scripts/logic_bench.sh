#!/usr/bin/env bash
# Icarus benches of lp_counter
#
# Usage: scripts/logic_bench.sh logic|reset
set -euo pipefail

cd "$(dirname "$0")/.."

case "${1:-}" in
  logic)
    bench=tb/lp_counter_tb.sv
    figure=failures
    ;;
  reset)
    bench=tb/lp_counter_reset_tb.sv
    figure=unknown_outputs
    ;;
  *)
    echo "usage: $0 logic|reset" >&2
    exit 2
    ;;
esac

if ! command -v iverilog >/dev/null || ! command -v vvp >/dev/null; then
  echo "logic_bench: iverilog is not on PATH (make setup installs it)" >&2
  exit 1
fi

work=${SIGNOFF_DIR:-build/logic}/icarus_$1
mkdir -p "$work"

# compile
echo "logic_bench: compiling $bench"
iverilog -g2012 -Wall -o "$work/bench.vvp" "$bench" rtl/lp_counter.sv rtl/lp_model.sv \
  2> "$work/compile.log" || {
  cat "$work/compile.log" >&2
  echo "logic_bench: compile failed" >&2
  exit 1
}
cat "$work/compile.log"

# run
echo "logic_bench: running $bench"
start=$SECONDS
status=0
vvp -n "$work/bench.vvp" > "$work/run.log" 2>&1 || status=$?
cat "$work/run.log"
echo "logic_bench: run took $((SECONDS - start)) s"
if [ "$status" -ne 0 ]; then
  echo "logic_bench: vvp exited with $status" >&2
  exit 1
fi

# demand the figure line
if ! grep -Eq "^$figure = [0-9]+$" "$work/run.log"; then
  echo "logic_bench: no '$figure = N' line in the run" >&2
  exit 1
fi
if [ "$(grep -Ec "^$figure = " "$work/run.log")" -ne 1 ]; then
  echo "logic_bench: more than one '$figure' line in the run" >&2
  exit 1
fi
