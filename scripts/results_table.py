#!/usr/bin/env python3
"""Results table from a sign-off run"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot"]

# command benches say in their own script what they simulate; {cells} names the analog cells
COMMAND_SOURCES = {
    "model": "model against {cells}",
    "logic": "RTL around the model",
    "reset": "RTL",
    "flow": "routed counter",
    "isupply": "{cells} with the sensor, and the routed counter extracted, in its wait",
}


class TableError(Exception):
    pass


def read_config(config):
    """spec rows, benches and drawn cells of a configuration and the files that it includes"""
    rows, benches, drawn, path = [], {}, set(), Path(config)
    while path:
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}")
        rows = data.get("spec", []) + rows
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
        library = data.get("library", {})
        if library.get("layout"):
            drawn.update(library.get("cells", []))
        drawn.update(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))
        include = data.get("include")
        path = Path(include) if include else None
    return rows, benches, drawn


def describe(used, drawn):
    """extracted, schematic, or extracted with the named cells as schematic"""
    used = sorted(used)
    if not used or not drawn.intersection(used):
        return "schematic"
    plain = [cell for cell in used if cell not in drawn]
    if not plain:
        return "extracted cells"
    return "extracted cells, " + " and ".join(plain) + " schematic"


def source(bench, drawn):
    """what a bench simulates: the cells that its deck names, or every cell through the top level"""
    deck = bench.get("deck")
    if deck is None:
        name = bench["name"]
        if name not in COMMAND_SOURCES:
            raise TableError(f"command bench {name} has no source")
        used = bench.get("cell", [])
        return COMMAND_SOURCES[name].format(cells=describe([used] if isinstance(used, str) else used, drawn))
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise TableError(f"{deck}: {error.strerror}")
    known = sorted(path.stem for path in Path("cells").glob("lp_*.spice"))
    if "lapperiod.spice" in text:
        return describe(known, drawn)
    return describe([cell for cell in known if cell in text], drawn)


def read_values(run):
    values = {}
    try:
        with open(Path(run) / "spec" / "values.csv") as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append(record)
    except (OSError, KeyError) as error:
        raise TableError(f"{run}: no spec values ({error})")
    return values


def read_items(run):
    try:
        report = json.loads((Path(run) / "report.json").read_text())
        return {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except (OSError, KeyError, ValueError) as error:
        raise TableError(f"{run}: no spec check in report.json ({error})")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


def margin_text(row, worst, values=()):
    """distance of the worst figure from its nearer limit, as a share of that limit"""
    if worst is None:
        return ""
    candidates = [worst, *values]
    shares = []
    if "max" in row and row["max"] != 0:
        shares.append(min((row["max"] - value) / abs(row["max"]) for value in candidates))
    if "min" in row and row["min"] != 0:
        shares.append(min((value - row["min"]) / abs(row["min"]) for value in candidates))
    return f"{min(shares) * 100:.0f} %" if shares else ""


def table(config, run):
    rows, benches, drawn = read_config(config)
    values = read_values(run)
    items = read_items(run)
    lines = ["| Row | Limit | tt | slow_cold | fast_hot | Mismatch | Margin | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        item = items.get(name)
        records = values.get(name, [])
        # a row with at = {...} runs at each corner with its parameters written after the corner
        by_corner = {}
        for record in records:
            corner = record["where"].split()[0]
            if corner in CORNERS:
                by_corner.setdefault(corner, []).append(float(record["value"]))
        pick = max if "max" in row else min
        cells = [f"{pick(by_corner[c]):.4g}" if c in by_corner else "" for c in CORNERS]
        mismatch = ""
        mismatched = [r for r in records if "sample" in r["where"]]
        if mismatched:
            numbers = [float(r["value"]) for r in mismatched]
            # a statistic row gives the band about the mean, not the samples
            label = mismatched[0]["where"] if row.get("statistic") else f"{len(numbers)} samples"
            mismatch = f"{label}, {min(numbers):.4g} to {max(numbers):.4g}"
        bench = row["figure"].split(".")[0]
        origin = source(benches[bench], drawn) if bench in benches else ""
        worst = None
        status = "printed, gates nothing" if row.get("stretch") else "not run"
        if item:
            status = item["status"]
            number = re.match(r"\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)", item["text"])
            worst = float(number.group(1)) if number else None
        label = f"{name}{' (stretch)' if row.get('stretch') else ''}"
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {mismatch} | {margin_text(row, worst, [float(r['value']) for r in records])} | {origin} | {status} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="markdown results table from a sign-off run")
    parser.add_argument("config", help="signoff configuration, for example signoff/lapperiod.toml")
    parser.add_argument("run", help="run folder, for example build/signoff/lapperiod")
    parser.add_argument("--into", action="append", default=[],
                        help="markdown file whose table under the same marker line is replaced")
    args = parser.parse_args(argv)
    try:
        lines = table(args.config, args.run)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    marker = f"<!-- made by scripts/results_table.py {args.config} {args.run} -->"
    if not args.into:
        print(marker)
        print("\n".join(lines))
    for path in args.into:
        try:
            replace_table(Path(path), marker, lines)
        except (OSError, TableError) as error:
            print(f"results_table: {path}: {error}", file=sys.stderr)
            return 1
        print(f"results_table: replaced the table in {path}")
    return 0


def replace_table(path, marker, lines):
    """swap the table that follows the marker line for new lines"""
    text = path.read_text().split("\n")
    if marker not in text:
        raise TableError("no marker line")
    start = text.index(marker) + 1
    end = start
    while end < len(text) and text[end].startswith("|"):
        end += 1
    if end == start:
        raise TableError("no table under the marker line")
    path.write_text("\n".join(text[:start] + lines + text[end:]))


if __name__ == "__main__":
    sys.exit(main())
