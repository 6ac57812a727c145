#!/usr/bin/env bash
# Sensor sweep of single output periods at tt
set -uo pipefail

cd "$(dirname "$0")/.."
work=build/sweep
result=runs/sweep_tt.csv
limit_pct=1
minimum_periods=12
values=${SWEEP_VALUES:-"100k 130k 150k 180k 200k 220k 270k 300k 330k 390k 430k 470k 510k 560k 620k 680k 750k 820k 910k 1meg"}

rm -rf "$work"
mkdir -p "$work" runs

# Add the sweep deck to a copy of the configuration, so CI never runs it
config="$work/lapperiod_sweep.toml"
cp signoff/lapperiod.toml "$config"
printf '\n[[bench]]\nname = "sweep"\ndeck = "benches/sweep.sp"\n' >> "$config"

# Run one sensor value
run_value() {
  local value=$1 code
  echo "sweep: $value started"
  signoff sim "$config" sweep --corner tt --at "rsens=$value" --out "$work/$value" \
    > "$work/$value.log" 2>&1
  code=$?
  echo "$code" > "$work/$value.exit"
  echo "sweep: $value finished, exit $code"
}

# Run the values two at a time
running=0
for value in $values; do
  if [ $running -ge 2 ]; then
    wait -n
    running=$((running - 1))
  fi
  run_value "$value" &
  running=$((running + 1))
done
wait

# Collect every period with its deviation from the value's mean
echo "# written by scripts/sweep.sh (make sweep), every output period at tt with its deviation from the mean of its sensor value" > "$result"
echo "record,rsens_ohm,edge,t_rise_us,period_us,deviation_pct,verdict" >> "$result"
status=0
for value in $values; do
  data=$(find "$work/$value" -name periods.dat 2>/dev/null | head -n 1)
  if [ -z "$data" ]; then
    echo "summary,$value,0,,,,no result" >> "$result"
    echo "sweep: $value FAIL, no periods.dat (see $work/$value.log)"
    status=1
    continue
  fi
  if [ "$(cat "$work/$value.exit" 2>/dev/null)" != 0 ]; then
    echo "summary,$value,0,,,,no result" >> "$result"
    echo "sweep: $value FAIL, signoff sim failed (see $work/$value.log)"
    status=1
    continue
  fi
  awk -v value="$value" -v limit="$limit_pct" -v minimum="$minimum_periods" -v out="$result" '
    /^#/ { next }
    NF != 4 || $4 + 0 <= 0 { garbled = 1; next }
    {
      n++
      rsens = $1; edge[n] = $2; t[n] = $3; period[n] = $4 / 1000
      sum += period[n]
    }
    END {
      if (garbled || n < minimum) {
        printf "summary,%s,%d,,,,no result\n", value, n >> out
        printf "sweep: %s FAIL, %d periods, record incomplete\n", value, n
        exit 1
      }
      mean = sum / n
      worst = 0
      for (i = 1; i <= n; i++) {
        deviation = (period[i] / mean - 1) * 100
        if (deviation < 0 ? -deviation > worst : deviation > worst)
          worst = deviation < 0 ? -deviation : deviation
        printf "period,%.0f,%d,%.4f,%.6f,%+.4f,\n", rsens, edge[i], t[i], period[i], deviation >> out
      }
      verdict = worst > limit ? "FAIL" : "pass"
      printf "summary,%.0f,%d,,%.6f,%.4f,%s\n", rsens, n, mean, worst, verdict >> out
      printf "sweep: %.0f ohm, %d periods, mean %.6f us, largest deviation %.4f %%, %s\n", rsens, n, mean, worst, verdict
      exit verdict == "FAIL"
    }' "$data" || status=1
done

# Report the netlists each value ran on
# Other work can edit cells/ or rebuild build/gds while the sweep runs, and each
# value takes its netlists when it starts, so values that differ are named.
first=${values%% *}
grep -h -m 1 -i 'schematic of\|extracted' "$work/$first.log" | sed 's/^/sweep: /'
for value in $values; do
  echo "$(cat "$work/$value"/netlists/*.spice 2>/dev/null | md5sum | cut -c1-8) $value"
done > "$work/netlists.txt"
if [ "$(cut -d' ' -f1 "$work/netlists.txt" | sort -u | wc -l)" -gt 1 ]; then
  echo "sweep: note, the values ran on different netlists (hash of the netlists, values):"
  awk '{ group[$1] = group[$1] " " $2 } END { for (hash in group) print "sweep:   " hash ":" group[hash] }' "$work/netlists.txt"
fi

echo "sweep: every period in $result"
if [ $status -ne 0 ]; then
  echo "sweep: FAIL, a value has a period off its mean by more than $limit_pct % or no result"
  exit 1
fi
echo "sweep: PASS"
