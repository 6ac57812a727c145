#!/usr/bin/env bash
# Probe bench runs
set -uo pipefail

cd "$(dirname "$0")/.."
if [ $# -lt 2 ]; then
  echo "usage: scripts/probe_runs.sh BENCH RUN..., each RUN a corner of runs/BENCH.toml or LABEL:CONFIG:CORNER" >&2
  exit 2
fi
bench=$1
shift
config=runs/$bench.toml
work=build/$bench
mkdir -p "$work"

# Run one corner of one configuration
run_corner() {
  local label=$1 run_config=$2 corner=$3
  rm -rf "${work:?}/$label"
  echo "$bench: $label started"
  /usr/bin/time -f "%e %U %S" -o "$work/$label.time" \
    signoff sim "$run_config" "$bench" --corner "$corner" --samples 0 -j 1 --out "$work/$label" \
    > "$work/$label.log" 2>&1
  local status=$?
  echo "$status" > "$work/$label.status"
  echo "$bench: $label finished, exit $status, $(awk '{printf "%.0f CPU s", $2 + $3}' "$work/$label.time")"
}

# Keep two ngspice runs going at most
rm -f "$work"/*.status
running=0
labels=()
for run in "$@"; do
  IFS=: read -r label run_config corner <<< "$run"
  if [ -z "$run_config" ]; then
    run_config=$config
    corner=$label
  fi
  labels+=("$label")
  if [ "$running" -ge 2 ]; then
    wait -n
    running=$((running - 1))
  fi
  run_corner "$label" "$run_config" "$corner" &
  running=$((running + 1))
done
wait

# Write the table from every run that finished
failed=0
for label in "${labels[@]}"; do
  if [ "$(cat "$work/$label.status" 2>/dev/null)" != 0 ]; then
    echo "$bench: $label failed, see $work/$label.log" >&2
    tail -n 5 "$work/$label.log" >&2
    failed=1
  fi
done
python3 "scripts/$bench.py" --table "$work" "runs/$bench.md" || failed=1
exit $failed
