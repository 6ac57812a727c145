#!/usr/bin/env bash
# Convergence of the converter period in method and step
set -uo pipefail

cd "$(dirname "$0")/.."
config=signoff/lapperiod.toml
deck=benches/period.sp
work=build/convergence
table=runs/convergence.md
limit_pct=0.01
deviation_pct=1.0
cases="trap:2n gear:2n trap:1n gear:1n"

rm -rf "$work"
mkdir -p "$work" runs

# Name the commit that the cases run on
commit=$(git rev-parse --short HEAD)
if [ -n "$(git status --porcelain -- cells benches layout signoff)" ]; then
  commit="$commit with uncommitted changes"
fi
echo "convergence: running on $commit"

# Take the options line without any method, and the method in use
configured=$(sed -n -E 's/^options = "[^"]*method=([a-z]+)[^"]*"$/\1/p' "$config")
options=$(sed -n -E 's/^options = "([^"]*)"$/\1/p' "$config" | sed -E 's/ *method=[a-z]+//')
if [ -z "$options" ]; then
  echo "convergence: no [spice] options line in $config" >&2
  exit 2
fi
if [ "$(grep -c -E '^tran [^ ]+ ' "$deck")" -ne 1 ]; then
  echo "convergence: $deck must hold exactly one tran line" >&2
  exit 2
fi

# Write one case's deck and configuration
# Each case runs from copies that differ from the project's files only in the
# options line and the tran step, so no other run ever sees a trial setting.
prepare() {
  local method=$1 step=$2 name=$3
  local folder="$work/$name"
  mkdir -p "$folder"
  sed -E "s/^tran [^ ]+ /tran $step /" "$deck" > "$folder/period.sp"
  sed -E -e "s|^options = \"[^\"]*\"$|options = \"$options method=$method\"|" \
         -e "s|^deck = \"$deck\"$|deck = \"$folder/period.sp\"|" \
         "$config" > "$folder/lapperiod.toml"
  grep -q "^options = \"$options method=$method\"$" "$folder/lapperiod.toml" &&
    grep -q "^deck = \"$folder/period.sp\"$" "$folder/lapperiod.toml" &&
    grep -q "^tran $step " "$folder/period.sp"
}

# Run one case and keep its CPU seconds
run_case() {
  local name=$1
  local folder="$work/$name"
  echo "convergence: $name started"
  /usr/bin/time -f "%U %S" -o "$folder/cpu" \
    signoff sim "$folder/lapperiod.toml" period --corner tt --out "$folder/out" \
    > "$folder/sim.log" 2>&1
  echo "convergence: $name finished, exit $?"
}

# Prepare every case
for entry in $cases; do
  method=${entry%%:*}
  step=${entry##*:}
  if ! prepare "$method" "$step" "${method}_$step"; then
    echo "convergence: could not prepare ${method}_$step" >&2
    exit 2
  fi
done

# Run the cases two at a time
set -- $cases
while [ $# -gt 0 ]; do
  first=${1/:/_}
  shift
  run_case "$first" &
  if [ $# -gt 0 ]; then
    second=${1/:/_}
    shift
    run_case "$second" &
  fi
  wait
done

# Read each period, single-period deviation and CPU time
declare -A period deviation cpu
failed=0
for entry in $cases; do
  name=${entry/:/_}
  log="$work/$name/out/spec/period/tt/run.log"
  value=$(sed -n -E 's/^period_us = ([0-9.eE+-]+)$/\1/p' "$log" 2>/dev/null | tail -n 1)
  spread=$(sed -n -E 's/^period_dev_pct = ([0-9.eE+-]+)$/\1/p' "${log%run.log}post.log" 2>/dev/null | tail -n 1)
  if [ -z "$value" ] || [ -z "$spread" ]; then
    echo "convergence: $name printed no period_us or period_dev_pct (see $work/$name/sim.log)" >&2
    failed=1
    continue
  fi
  if ! grep -q "extracted by Magic" "$work/$name/out/spec/period/tt/cells.spice"; then
    echo "convergence: $name did not simulate an extracted cell" >&2
    failed=1
    continue
  fi
  period[$name]=$value
  deviation[$name]=$(awk -v d="$spread" 'BEGIN { printf "%.4f", d }')
  cpu[$name]=$(awk '{printf "%.0f", $1 + $2}' "$work/$name/cpu")
  echo "convergence: $name period_us = $value, period_dev_pct = ${deviation[$name]}, ${cpu[$name]} CPU s"
done
if [ $failed -ne 0 ]; then
  echo "convergence: FAIL, a case did not run" >&2
  exit 1
fi

# Write the table against the finest gear case
reference=${period[gear_1n]}
{
  echo "# Convergence of the period in method and step"
  echo
  echo "This file is written by scripts/convergence.sh, which ran on commit $commit."
  echo "It runs the period bench at tt through \`signoff sim signoff/lapperiod.toml period --corner tt\`"
  echo "with the drawn cells extracted (lp_vco among them) and [spice] options \"$options method=METHOD\"."
  echo "The change is taken against gear at 1 ns. A method is fit for use at 2 ns"
  echo "when halving its step moves the period by less than $limit_pct % and no period in the"
  echo "window deviates by $deviation_pct % or more from the window's mean (an extra or missing edge)."
  echo "The bench prints period_us to six significant digits, so a change under about 0.0007 % reads as zero."
  echo
  echo "| Method | Step | period_us | Change against gear at 1 ns (%) | period_dev_pct | CPU seconds |"
  echo "|---|---|---|---|---|---|"
  for entry in $cases; do
    name=${entry/:/_}
    change=$(awk -v p="${period[$name]}" -v r="$reference" 'BEGIN { printf "%+.4f", (p / r - 1) * 100 }')
    step=${entry##*:}
    echo "| ${entry%%:*} | ${step%n} ns | ${period[$name]} | $change | ${deviation[$name]} | ${cpu[$name]} |"
  done
  echo
  echo "| Method | Change when the step is halved from 2 ns to 1 ns (%) | Verdict |"
  echo "|---|---|---|"
} > "$table"

# Judge each method on halving its step
fit=0
for method in trap gear; do
  halving=$(awk -v a="${period[${method}_2n]}" -v b="${period[${method}_1n]}" \
    'BEGIN { d = (a / b - 1) * 100; if (d < 0) d = -d; printf "%.4f", d }')
  clean=$(awk -v a="${deviation[${method}_2n]}" -v b="${deviation[${method}_1n]}" -v l="$deviation_pct" \
    'BEGIN { print (a < l && b < l) ? 1 : 0 }')
  if [ "$clean" -ne 1 ]; then
    verdict="extra or missing edge"
  elif awk -v d="$halving" -v l="$limit_pct" 'BEGIN { exit !(d < l) }'; then
    verdict="converged"
    if [ "$method" = "$configured" ]; then
      fit=1
    fi
  else
    verdict="not converged"
  fi
  echo "| $method | $halving | $verdict |" >> "$table"
  echo "convergence: $method moves $halving % when the step is halved, $verdict"
done

echo "convergence: table written to $table"
if [ $fit -eq 0 ]; then
  echo "convergence: FAIL, the configured method ($configured) did not converge at 2 ns" >&2
  exit 1
fi
echo "convergence: PASS"
