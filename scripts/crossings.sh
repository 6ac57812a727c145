#!/usr/bin/env bash
# Corner crossings of the block benches
set -uo pipefail

cd "$(dirname "$0")/.."
config=runs/crossings.toml
core_config=runs/crossings_core.toml
corner_file=runs/crossing_corners.toml
# benches whose rows the drawn cells' configuration holds
core_benches="vco mux stability"
work=build/crossings
result=runs/crossings.md
benches=${CROSSINGS_BENCHES:-"startup stability mux array_switch vco period ladder"}
table_only=0
rerun=""
if [ "${1:-}" = "--table" ]; then
  table_only=1
elif [ "${1:-}" = "--rerun" ]; then
  # One case again after a fix, kept beside the others and named in the table
  if [ $# -ne 3 ]; then
    echo "usage: scripts/crossings.sh --rerun BENCH CROSSING" >&2
    exit 2
  fi
  rerun="$2.$3"
fi

# Read the crossing corners
crossings=$(python3 -c '
import sys, tomllib
with open(sys.argv[1], "rb") as file:
    print(" ".join(corner["name"] for corner in tomllib.load(file).get("corner", [])))
' "$corner_file") || exit 2
crossings=${CROSSINGS_CORNERS:-$crossings}
if [ -z "$crossings" ]; then
  echo "crossings: $corner_file names no corner" >&2
  exit 2
fi

# Hash the sources in use
# Other work can rebuild build/gds or edit cells/ and benches/ while the cases
# run, so the sources are hashed before and after and any change is named in the table.
fingerprint() {
  md5sum cells/*.spice benches/*.sp benches/*.spice build/gds/*.gds signoff/lapperiod.toml \
    signoff/lapperiod_core.toml "$corner_file" 2>/dev/null
}

# Take a bench from the configuration that holds its rows
config_of() {
  case " $core_benches " in
    *" $1 "*) echo "$core_config" ;;
    *) echo "$config" ;;
  esac
}

# Run one bench at one crossing
run_case() {
  local bench=$1 corner=$2
  local name="$bench.$corner"
  echo "crossings: $bench at $corner started"
  date -u +%H:%M:%S > "$work/$name.start"
  /usr/bin/time -f "%e %U %S" -o "$work/$name.time" \
    signoff sim "$(config_of "$bench")" "$bench" --corner "$corner" --samples 0 -j 1 --out "$work/$name" \
    > "$work/$name.log" 2>&1
  local status=$?
  echo "$status" > "$work/$name.status"
  echo "crossings: $bench at $corner finished, exit $status, $(tail -n 1 "$work/$name.time" | awk '{printf "%.0f CPU s", $2 + $3}')"
}

# Run every case two at a time, converter benches last
run_all() {
  local total=0 count=0 running=0 bench corner
  for bench in $benches; do
    for corner in $crossings; do
      total=$((total + 1))
    done
  done
  for bench in $benches; do
    for corner in $crossings; do
      if [ $running -ge 2 ]; then
        wait -n
        running=$((running - 1))
      fi
      count=$((count + 1))
      echo "crossings: case $count of $total"
      run_case "$bench" "$corner" &
      running=$((running + 1))
    done
  done
  wait
}

# Build the layout and run, unless only the table is asked for
if [ -n "$rerun" ]; then
  if [ ! -f "$work/sources.after" ]; then
    echo "crossings: no finished run in $work to add $rerun to" >&2
    exit 2
  fi
  if ! make --no-print-directory layout > "$work/layout.rerun.log" 2>&1; then
    echo "crossings: make layout failed (see $work/layout.rerun.log)" >&2
    exit 2
  fi
  rm -rf "${work:?}/$rerun"
  run_case "${rerun%%.*}" "${rerun#*.}"
  changes=$(git status --porcelain cells benches layout signoff | cut -c4- | tr '\n' ' ')
  echo "$rerun $(git rev-parse --short HEAD) $changes" >> "$work/reruns"
elif [ "$table_only" -eq 0 ]; then
  rm -rf "$work"
  mkdir -p "$work" runs
  echo "crossings: building the layout"
  if ! make --no-print-directory layout > "$work/layout.log" 2>&1; then
    echo "crossings: make layout failed (see $work/layout.log)" >&2
    exit 2
  fi
  fingerprint > "$work/sources.before"
  {
    git rev-parse --short HEAD
    git status --porcelain cells benches layout signoff | cut -c4-
  } > "$work/commit" 2>/dev/null
  run_all
  fingerprint > "$work/sources.after"
elif [ ! -f "$work/sources.after" ]; then
  echo "crossings: no finished run in $work" >&2
  exit 2
fi

# Write the table and judge every row
python3 - "$config" "$core_config" "$corner_file" "$work" "$result" "$benches" "$crossings" "$core_benches" <<'EOF'
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

config, core_config, corner_file = sys.argv[1], sys.argv[2], sys.argv[3]
work, result = Path(sys.argv[4]), Path(sys.argv[5])
benches, crossings, core_benches = sys.argv[6].split(), sys.argv[7].split(), set(sys.argv[8].split())

# Gather rows through the includes
def load(path, rows, decks):
    with open(path, "rb") as file:
        data = tomllib.load(file)
    included = data.get("include", [])
    for part in [included] if isinstance(included, str) else included:
        load(part, rows, decks)
    rows.extend(data.get("spec", []))
    decks.update({bench["name"]: bench.get("deck", "") for bench in data.get("bench", [])})

# Keep each bench's rows from the configuration that runs it
rows, decks, core_rows = [], {}, []
load(config, rows, decks)
load(core_config, core_rows, decks)

# Pick the figures worth a line of their own
main_figures = {
    "startup": ["time_us", "bias_ua", "itotal_ua", "ioff_na"],
    "stability": ["pm_deg", "gbw_mhz", "gain_db", "offset_lo_mv", "offset_hi_mv", "vd1_lo_v", "idd_ua"],
    "mux": ["ron_ohm", "ron_change_ohm", "tap_ron_ohm", "leak_sum_pa", "leak_ladder_pa", "leak_pad_pa"],
    "array_switch": ["ron_ohm", "ron_change_ohm", "idle_leak_na"],
    "vco": ["fmax_mhz", "fmin_khz", "alpha_1meg", "tground_ns", "gap_ns", "ttransfer_ns", "settle_mv", "idd_ua"],
    "period": ["period_us", "gain_error_pct", "swing_pct", "period_dev_pct"],
    "ladder": ["ratio_error_pct", "period_dev_pct"],
}

row_line = re.compile(r"^row (\S+), ([^:]+): (.*)$")
figure_line = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")

def read_case(bench, corner):
    name = f"{bench}.{corner}"
    log = work / f"{name}.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    status_file = work / f"{name}.status"
    status = status_file.read_text().strip() if status_file.exists() else "not run"
    figures, verdicts, netlists = {}, {}, ""
    run = work / name / "spec" / bench / corner
    for part in ("run.log", "post.log"):
        if (run / part).exists():
            for line in (run / part).read_text(errors="replace").splitlines():
                match = figure_line.match(line)
                if match:
                    figures[match.group(1)] = match.group(2)
    for line in text.splitlines():
        match = row_line.match(line)
        if match and f" at {corner}" in match.group(3):
            value = match.group(3).split()[0] if match.group(2).startswith(("met", "missed")) else ""
            verdicts[match.group(1)] = (match.group(2), value)
        if line.startswith("Not a sign-off."):
            netlists = line.removeprefix("Not a sign-off.").split(";")[0].strip()
    deck = run / "run.sp"
    tran = ""
    if deck.exists():
        found = re.search(r"^\s*(tran \S+ \S+)", deck.read_text(errors="replace"), re.MULTILINE)
        tran = found.group(1) if found else ""
    start = work / f"{name}.start"
    if start.exists():
        started = start.read_text().strip()
    elif log.exists():
        # Take the log's creation time for a run made before start times were kept
        birth = subprocess.run(["stat", "-c", "%W", str(log)], capture_output=True, text=True).stdout.strip()
        started = time.strftime("%H:%M:%S", time.gmtime(int(birth))) if birth.isdigit() and int(birth) else ""
    else:
        started = ""
    cpu = ""
    timing = work / f"{name}.time"
    if timing.exists():
        fields = (timing.read_text().strip().splitlines() or [""])[-1].split()
        if len(fields) == 3:
            cpu = f"{float(fields[1]) + float(fields[2]):.0f}"
    return status, figures, verdicts, netlists, cpu, tran, started

# Describe the sources of this run
recorded = (work / "commit").read_text().split() if (work / "commit").exists() else []
head, changed = (recorded[0], recorded[1:]) if recorded else ("", [])
def hashes(path):
    return {line.split()[1]: line.split()[0] for line in path.read_text().splitlines() if line.strip()}

before, after = hashes(work / "sources.before"), hashes(work / "sources.after")
moved = sorted(path for path in set(before) | set(after) if before.get(path) != after.get(path))

missed, lines = [], []
lines += [
    "# Corner crossings of the block benches",
    "",
    "Each block's shortest bench was run once at the crossings of process, supply, temperature and",
    "passives below, which the specification's ranges allow beyond the three sign-off corners. These runs are",
    "not part of CI. The crossings are defined in runs/crossing_corners.toml. runs/crossings.toml adds them",
    "to the converter's configuration, and runs/crossings_core.toml to the drawn cells' configuration, which",
    "holds the rows of the mux, the oscillator and the phase margin.",
    "",
    "| Crossing | Process | vdd (V) | Temperature (C) | Resistors and capacitors |",
    "|---|---|---|---|---|",
]
with open(corner_file, "rb") as file:
    corners = {corner["name"]: corner for corner in tomllib.load(file).get("corner", [])}
for corner in crossings:
    entry = corners.get(corner, {})
    passives = entry.get("res", "typical")
    lines.append(f"| {corner} | {entry.get('process', '?')} | {entry.get('vdd', '?')} | {entry.get('temp', '?')} | {passives} |")
lines += [
    "",
    "Every case was made by `signoff sim CONFIG BENCH --corner CROSSING --samples 0 -j 1`,",
    "started by scripts/crossings.sh after `make layout`, two cases at a time. Rows that carry mismatch",
    "samples are left out, because each case is one run without mismatch. A row that the specification",
    "holds at fewer corners is printed with its value but not judged. Every cell that has a layout key",
    "in signoff/lapperiod.toml is simulated from its extracted layout (capacitance only), and the bench",
    "fixture from its schematic.",
    "",
    f"The cases started from commit {head or 'unknown'}"
    + (f" with local changes in {', '.join(changed)}." if changed else " without local changes."),
]
if moved:
    stamps = [f"{path} (now dated {time.strftime('%H:%M:%S', time.gmtime(Path(path).stat().st_mtime))} UTC)"
              if Path(path).exists() else f"{path} (removed)" for path in moved]
    lines += ["", "Note that these files changed while the cases ran, so a case that started before the "
              "change used the earlier file. Each case keeps its deck and netlists in its folder under "
              f"{work}.", ""]
    lines += [f"- {stamp}" for stamp in stamps]
reruns = (work / "reruns").read_text().splitlines() if (work / "reruns").exists() else []
if reruns:
    lines += ["", "These cases were run again after the others, from the commit named, and their figures below are "
              "those of the later run:", ""]
    for entry in reruns:
        fields = entry.split()
        local = f", with local changes in {', '.join(fields[2:])}" if len(fields) > 2 else ""
        lines.append(f"- {fields[0].replace('.', ' at ', 1)}, commit {fields[1]}{local}")
lines.append("")

for bench in benches:
    cases = {corner: read_case(bench, corner) for corner in crossings}
    bench_rows = [row for row in (core_rows if bench in core_benches else rows)
                  if row.get("figure", "").startswith(f"{bench}.") and not row.get("samples")]
    lines += [f"## {bench}", ""]
    lines.append("| Figure | " + " | ".join(crossings) + " |")
    lines.append("|---|" + "---|" * len(crossings))
    names = main_figures.get(bench, [])
    names += [row["figure"].split(".", 1)[1] for row in bench_rows
              if row["figure"].split(".", 1)[1] not in names]
    for figure in names:
        cells = [cases[corner][1].get(figure, "none") for corner in crossings]
        lines.append(f"| {figure} | " + " | ".join(cells) + " |")
    lines += ["", "| Row | Limit | " + " | ".join(crossings) + " |", "|---|---|" + "---|" * len(crossings)]
    for row in bench_rows:
        limit = " and ".join(part for part in (
            f"at least {row['min']}" if "min" in row else "",
            f"at most {row['max']}" if "max" in row else "") if part)
        limit += f" {row.get('unit', '')}".rstrip()
        held = row.get("corners")
        cells = []
        for corner in crossings:
            status, figures, verdicts, _, _, _, _ = cases[corner]
            verdict = verdicts.get(row["name"])
            if held and corner not in held:
                shown = verdict[1] if verdict else "none"
                cells.append(f"{shown}, not held ({', '.join(held)} only)")
            elif verdict is None:
                cells.append("**no result**")
                missed.append((bench, corner, row["name"], "no result"))
            elif verdict[0].startswith("met"):
                cells.append(f"{verdict[1]} met")
            else:
                text = f"{verdict[1]} {verdict[0]}".strip()
                cells.append(f"**{text}**")
                missed.append((bench, corner, row["name"], text))
        lines.append(f"| {row['name']} | {limit} | " + " | ".join(cells) + " |")
    lines += ["", "| Run | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    lines.append("| signoff exit | " + " | ".join(cases[corner][0] for corner in crossings) + " |")
    lines.append("| Started (UTC) | " + " | ".join(cases[corner][6] or "none" for corner in crossings) + " |")
    lines.append("| CPU s | " + " | ".join(cases[corner][4] or "none" for corner in crossings) + " |")
    if decks.get(bench) in moved:
        lines.append("| Deck's tran line | " + " | ".join(cases[corner][5] or "none" for corner in crossings) + " |")
    netlists = sorted({cases[corner][3] for corner in crossings if cases[corner][3]})
    if netlists:
        lines += ["", "Netlists: " + " / ".join(netlists) + "."]
    lines.append("")

lines += ["## Missed rows", ""]
if missed:
    lines += ["| Bench | Crossing | Row | Result |", "|---|---|---|---|"]
    lines += [f"| {bench} | {corner} | {row} | {text} |" for bench, corner, row, text in missed]
else:
    lines.append("Every row held at every crossing.")
result.write_text("\n".join(lines) + "\n")

for bench, corner, row, text in missed:
    print(f"crossings: {row} missed at {corner} ({bench}): {text}")
sys.exit(1 if missed else 0)
EOF
status=$?

echo "crossings: table written to $result"
if [ $status -ne 0 ]; then
  echo "crossings: FAIL, a row was missed or a case gave no result" >&2
  exit 1
fi
echo "crossings: PASS"
