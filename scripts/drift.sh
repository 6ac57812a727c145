#!/usr/bin/env bash
# Transfer function over temperature at typical process and supply
set -uo pipefail

cd "$(dirname "$0")/.."
config=runs/drift.toml
work=build/drift
result=runs/drift.md
corners="typical_cold tt typical_hot"

rm -rf "$work"
mkdir -p "$work" runs

# Run the linearity bench at one temperature
run_corner() {
  local corner=$1
  echo "drift: linearity at $corner started"
  /usr/bin/time -f "%e %U %S" -o "$work/$corner.time" \
    signoff sim "$config" linearity --corner "$corner" --samples 0 -j 1 --out "$work/$corner" \
    > "$work/$corner.log" 2>&1
  echo "$?" > "$work/$corner.status"
  echo "drift: linearity at $corner finished, exit $(cat "$work/$corner.status")"
}

# Run the corners two at a time
running=0
for corner in $corners; do
  if [ $running -ge 2 ]; then
    wait -n
    running=$((running - 1))
  fi
  run_corner "$corner" &
  running=$((running + 1))
done
wait

# Tabulate slope and intercept
python3 - "$work" "$result" $corners <<'PY'
import re
import subprocess
import sys
from pathlib import Path

work, result, corners = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3:]
temperatures = {"typical_cold": -20, "tt": 27, "typical_hot": 85}
figure_line = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
rows, failed = [], []
for corner in corners:
    status = (work / f"{corner}.status").read_text().strip()
    post = work / corner / "spec" / "linearity" / corner / "post.log"
    figures = {}
    if post.exists():
        for line in post.read_text(errors="replace").splitlines():
            match = figure_line.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    missing = [name for name in ("slope_ps_per_ohm", "intercept_ohm", "error_pct") if name not in figures]
    if status != "0" or missing:
        failed.append(f"{corner} (exit {status}, missing {', '.join(missing) or 'nothing'})")
        continue
    fields = (work / f"{corner}.time").read_text().split()
    cpu = float(fields[-2]) + float(fields[-1])
    rows.append((corner, temperatures[corner], figures, cpu))

if failed:
    print("drift: no figure from " + "; ".join(failed), file=sys.stderr)
    sys.exit(1)

# Drift of R0 and k against typical temperature
head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
base = next(figures for corner, _, figures, _ in rows if corner == "tt")
lines = [
    "# Transfer function over temperature",
    "",
    f"The linearity bench at tt process and 1.8 V at -20, 27 and 85 C, every cell extracted (`make drift`, commit {head}).",
    "k is the slope of the best-fit line of the output period against the sensor, and R0 its intercept, so that T_out = k (R + R0).",
    "The kit's cap_mim_m3_1 carries no temperature coefficient in ngspice, so the drift of k holds only the other terms.",
    "",
    "| Temperature (C) | k (ps per ohm) | R0 (ohm) | R0 drift from 27 C (ohm) | Linearity (% of reading) | CPU s |",
    "|---|---|---|---|---|---|",
]
for corner, temperature, figures, cpu in rows:
    drift = figures["intercept_ohm"] - base["intercept_ohm"]
    lines.append(
        f"| {temperature} | {figures['slope_ps_per_ohm']:.4f} | {figures['intercept_ohm']:.0f} | {drift:+.0f} | "
        f"{figures['error_pct']:.4f} | {cpu:.0f} |"
    )
result.write_text("\n".join(lines) + "\n")
print(f"drift: wrote {result}")
PY
