#!/usr/bin/env python3
"""Block currents of the converter at 100 kOhm"""

import argparse
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import lapmeas  # noqa: E402
import probe_deck  # noqa: E402
from probe_deck import ProbeError  # noqa: E402

SUPPLY = "vdd"
TOP = "lapperiod"
SPLIT = "lapperiod_blocks"
# a failed measure keeps this value
UNMEASURED = 1


def instance_nodes(line):
    """nodes and subcircuit of an X line, parameters left out"""
    fields = [field for field in line.split() if "=" not in field]
    return fields[1:-1], fields[-1]


def split_top(text, name=TOP, supply=SUPPLY):
    """the top subcircuit with each block's supply pin on a port of its own

    Returns the new subcircuit's text and a list of (instance, cell, port). A top-level
    element other than a block that touches the supply is refused, because its current
    would be counted nowhere."""
    lines = probe_deck.subcircuit(text, name)
    header = lines[0].split()
    if supply not in header[2:]:
        raise ProbeError(f"{name} has no {supply} port")
    out, blocks = [], []
    for line in lines[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            out.append(line)
            continue
        if fields[0][0] not in "xX":
            if supply in fields[1:]:
                raise ProbeError(f"{name}: {fields[0]} touches {supply} outside a block")
            out.append(line)
            continue
        nodes, cell = instance_nodes(line)
        if supply not in nodes:
            out.append(line)
            continue
        port = f"{supply}_{fields[0][1:]}"
        blocks.append((fields[0], cell, port))
        out.append(" ".join(port if field == supply else field for field in fields))
    if not blocks:
        raise ProbeError(f"{name}: no block on {supply}")
    header = [".subckt", SPLIT] + header[2:] + [port for _, _, port in blocks]
    return "\n".join([" ".join(header)] + out + [f".ends {SPLIT}"]) + "\n", blocks


def split_deck(deck_text, blocks, supply=SUPPLY):
    """the supply current deck with the converter split into blocks and every other load
    on the supply through an ammeter of its own"""
    out, meters = [], []
    source_seen = included = False
    for line in deck_text.split("\n"):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")) or fields[0].startswith("+"):
            if re.match(r"\.include\s+\S*/cells/lapperiod\.spice\s*$", line):
                line = f".include {SPLIT}.spice"
                included = True
            out.append(line)
            continue
        kind = fields[0][0].lower()
        if kind == "v" and fields[1] == supply and fields[2] == "0":
            source_seen = True
            out.append(line)
            continue
        if kind == "x":
            nodes, cell = instance_nodes(line)
            if cell == TOP:
                fields = [SPLIT if field == TOP else field for field in fields]
                for instance, _, port in blocks:
                    meter = f"vi_{instance[1:]}"
                    out.append(f"{meter} {supply} {port}_{fields[0]} 0")
                    meters.append((meter, instance, "block"))
                    fields.insert(len(fields) - 1, f"{port}_{fields[0]}")
                out.append(" ".join(fields))
                continue
            if supply in nodes:
                meter = f"vi_{fields[0]}"
                node = f"{supply}_{fields[0]}"
                out.append(f"{meter} {supply} {node} 0")
                meters.append((meter, fields[0], "deck"))
                out.append(" ".join(node if field == supply else field for field in fields))
                continue
        elif supply in fields[1:]:
            raise ProbeError(f"the deck's {fields[0]} touches {supply} outside an instance")
        out.append(line)
    if not source_seen:
        raise ProbeError(f"no source from {supply} to 0 in the deck")
    if not included:
        raise ProbeError("the deck does not include cells/lapperiod.spice")
    if not any(kind == "block" for _, _, kind in meters):
        raise ProbeError(f"no {TOP} instance in the deck")
    text = "\n".join(out)

    # save the ammeters and the transfer phase, and average over whole output periods
    # An extra toggle leaves the counted output periods without a whole number of oscillator
    # cycles, so the average runs over the even number of cycles that start within them. An odd
    # count would hold one more rising than falling edge of out, whose charge is 0.5 % of lp_vco's.
    currents = " ".join(f"i({meter})" for meter, _, _ in meters)
    text = probe_deck.replace_line(text, r"^\.save\s", f".save v(out) v(vdd) v(xdut.pht) i(vdd) {currents}",
                                   "a .save line")
    average = [
        "let cycle_first = -1",
        "meas tran cycle_first when v(xdut.pht)=$&half rise=1 from=$&t_first",
        "let cycle_last = cycle_first",
        "let cycles = 0",
        "let rise = 2",
        "while cycle_first > 0",
        "  let t_rise = -1",
        "  meas tran t_rise when v(xdut.pht)=$&half rise=$&rise from=$&t_first",
        "  if t_rise <= cycle_last or t_rise > t_last",
        "    break",
        "  end",
        "  let cycle_before = cycle_last",
        "  let cycle_last = t_rise",
        "  let cycles = cycles + 1",
        "  let rise = rise + 1",
        "end",
        "if cycles - 2 * floor(cycles / 2) > 0",
        "  let cycle_last = cycle_before",
        "  let cycles = cycles - 1",
        "end",
        'echo "cycles = $&cycles"',
        "let oscillator_mhz = cycles / (cycle_last - cycle_first) / 1e6",
        'echo "oscillator_mhz = $&oscillator_mhz"',
        "let supply_avg = 0",
        "meas tran supply_avg avg i(vdd) from=$&cycle_first to=$&cycle_last",
        "let supply_cycles_ua = -supply_avg * 1e6",
        'echo "supply_cycles_ua = $&supply_cycles_ua"',
    ]
    for meter, _, _ in meters:
        average += [f"let {meter}_avg = {UNMEASURED}",
                    f"meas tran {meter}_avg avg i({meter}) from=$&cycle_first to=$&cycle_last",
                    f"let {meter}_ua = {meter}_avg * 1e6",
                    f'echo "{meter}_ua = $&{meter}_ua"']
    text = probe_deck.replace_line(text, r'^\s*echo "period_us = ', "\n".join(
        ['  echo "period_us = $&period_us"'] + ["  " + line for line in average]), "the period's echo")
    return text, meters


# configuration with one cell simulated from its schematic

def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise ProbeError(f"cannot write {value!r} to a configuration")


def schematic_config(source, cell, name):
    """the converter's configuration without the layout of one cell, and with this bench only"""
    with open(os.path.join(ROOT, source), "rb") as handle:
        config = tomllib.load(handle)
    cells = config.get("cell", [])
    if not any(entry.get("name") == cell for entry in cells):
        raise ProbeError(f"{source} lists no layout for {cell}")
    lines = [f"include = {toml_value(config['include'])}", f"name = {toml_value(name)}", "", "[library]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in config["library"].items()]
    for entry in cells:
        if entry.get("name") != cell:
            lines += ["", "[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    for table in ("spice",):
        if table in config:
            lines += ["", f"[{table}]"] + [f"{key} = {toml_value(value)}" for key, value in config[table].items()]
    lines += ["", "[[bench]]", 'name = "block_currents"', 'command = "python3 scripts/block_currents.py"',
              f"cell = {toml_value(config['library']['cells'])}"]
    return "\n".join(lines) + "\n"


# table of finished runs

BUDGETS = {
    "lp_bias": ("4", "bias"),
    "lp_divider": ("2", "divider"),
    "lp_integrator": ("20", "integrator"),
    "lp_vco": ("12", "VCO 8, phases and output 4"),
    "lp_sc": ("", "in the oscillator's 12"),
    "lp_mux": ("", ""),
    "xcol": ("6", "sensor"),
}
NAMES = {"xcol": "sensor column (100 kOhm and array switch)", "xpad": "pad's ESD diodes",
         "select": "select drivers (kit cells)"}


def grouped(rows):
    """block rows by cell, the select drivers in one row"""
    groups = {}
    for row in rows:
        name = row["name"]
        if row["where"] == "deck" and re.match(r"x(sel\d+|tie)$", name):
            name = "select"
        groups[name] = groups.get(name, 0.0) + row["current_ua"]
    return groups


def write_table(runs, output, labels=("tt", "schematic_vco")):
    found = probe_deck.corner_runs(runs, "block_currents", "block_currents.json", labels)
    if "tt" not in found:
        raise ProbeError("the run on the extracted cells did not finish")
    columns = [label for label in labels if label in found]
    groups = {label: grouped(found[label][0]["rows"]) for label in columns}
    blocks = [row["name"] for row in found["tt"][0]["rows"] if row["where"] == "block"]
    order = blocks + [name for name in groups["tt"] if name not in blocks]
    heads = {"tt": "Extracted cells", "schematic_vco": "lp_vco from its schematic"}
    lines = [
        "# Block currents at 100 kOhm",
        "",
        f"Commit {probe_deck.commit(ROOT)}, `make block-currents`, which runs `signoff sim "
        "runs/block_currents.toml block_currents --corner tt --samples 0 -j 1` with every analog cell "
        "extracted (capacitance only), and the same with lp_vco simulated from its schematic. The bench is the "
        "supply current bench's converter deck with each block of the top level and each other load on the "
        "supply through a 0 V source of its own. Each current is averaged over the even number of whole "
        "oscillator cycles within the bench's four counted output periods from 14 us at tt, which is a whole "
        "number of output periods unless out toggles wrongly.",
        "",
        "| Block | " + " | ".join(heads.get(label, label) + " (uA)" for label in columns) + " | Plan's budget (uA) |",
        "|---|" + "---|" * len(columns) + "---|",
    ]
    for name in order:
        budget, note = BUDGETS.get(name, ("", ""))
        budget_text = f"{budget} ({note})" if budget and note else budget or note
        lines.append(f"| {NAMES.get(name, name)} | "
                     + " | ".join(f"{groups[label].get(name, float('nan')):.3f}" for label in columns)
                     + f" | {budget_text} |")
    lines.append("| Sum of the rows | " + " | ".join(f"{found[label][0]['sum_ua']:.3f}" for label in columns)
                 + " | 44 (macro with its sensor) |")
    summary = [("Supply over the same cycles", "total_ua", ".3f"),
               ("Supply over the counted output periods (the isupply bench's converter figure)", "periods_ua", ".3f"),
               ("Whole oscillator cycles averaged", "cycles", ".0f"),
               ("Oscillator frequency (MHz)", "oscillator_mhz", ".4f"),
               ("Output period (us)", "period_us", ".5f"),
               ("Largest single-period deviation (%)", "period_dev_pct", ".4g")]
    for heading, key, style in summary:
        lines.append(f"| {heading} | "
                     + " | ".join(format(found[label][0][key], style) for label in columns) + " |  |")
    lines.append("| CPU s | " + " | ".join(f"{found[label][1]:.0f}" if found[label][1] is not None else ""
                                            for label in columns) + " |  |")
    for label in columns:
        data = found[label][0]
        if data["period_dev_pct"] > 1:
            lines += ["", f"With {heads.get(label, label)}, out toggles wrongly "
                      f"(largest single-period deviation {data['period_dev_pct']:.3g} %) and the oscillator runs at "
                      f"{data['oscillator_mhz']:.3f} MHz against {found['tt'][0]['oscillator_mhz']:.3f} MHz, so that "
                      "column is not a working converter and its oscillator's current is taken at another frequency."]
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"block_currents: wrote {output}")
    return 0 if len(columns) == len(labels) else 1


def bench():
    env = probe_deck.environment()
    cells_hd = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    with open(os.path.join(ROOT, "cells", "lapperiod.spice")) as handle:
        top, blocks = split_top(handle.read())
    with open(os.path.join(env["dir"], SPLIT + ".spice"), "w") as handle:
        handle.write(top)
    print(f"block_currents: {len(blocks)} blocks on their own supply: "
          + ", ".join(cell for _, cell, _ in blocks), flush=True)

    with open(os.path.join(ROOT, "benches", "isupply.sp")) as handle:
        deck = handle.read().replace("$ROOT", ROOT).replace("$CELLS_HD", cells_hd)
    deck, meters = split_deck(deck, blocks)
    edges = os.path.join(env["dir"], "edges.dat")
    if os.path.exists(edges):
        os.remove(edges)
    figures = probe_deck.run_deck(env, "block_currents", deck, [env["header"], env["netlist"]])
    window = lapmeas.windows(edges)

    # check that every ammeter and the supply were measured
    needed = ["converter_ua", "period_us", "cycles", "oscillator_mhz", "supply_cycles_ua"] + [f"{meter}_ua" for meter, _, _ in meters]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ProbeError(f"not printed: {', '.join(missing)}")
    if figures["cycles"] < 4 or figures["cycles"] % 2:
        raise ProbeError(f"{figures['cycles']:.0f} whole oscillator cycles in the window, not an even four or more")
    unmeasured = [meter for meter, _, _ in meters if abs(figures[f"{meter}_ua"]) >= UNMEASURED * 1e5]
    if unmeasured:
        raise ProbeError(f"not measured: {', '.join(unmeasured)}")
    cells = {instance: cell for instance, cell, _ in blocks}
    rows = [{"name": cells.get(instance, instance), "instance": instance, "where": kind,
             "current_ua": figures[f"{meter}_ua"]} for meter, instance, kind in meters]
    total = figures["supply_cycles_ua"]
    summed = sum(row["current_ua"] for row in rows)
    if abs(summed - total) > 0.01 * abs(total):
        raise ProbeError(f"the loads add up to {summed:.4g} uA against {total:.4g} uA from the supply")
    result = {"corner": env["corner"], "rows": rows, "total_ua": total, "sum_ua": summed,
              "periods_ua": figures["converter_ua"], "cycles": figures["cycles"],
              "oscillator_mhz": figures["oscillator_mhz"],
              "period_us": figures["period_us"], "period_dev_pct": window["period_dev_pct"]}
    with open(os.path.join(env["dir"], "block_currents.json"), "w") as handle:
        json.dump(result, handle, indent=1)

    for row in rows:
        print(f"{row['name']}_ua = {row['current_ua']:.6g}")
    print(f"sum_ua = {summed:.6g}")
    print(f"supply_ua = {total:.6g}")
    print(f"supply_periods_ua = {figures['converter_ua']:.6g}")
    print(f"cycles = {figures['cycles']:.0f}")
    print(f"oscillator_mhz = {figures['oscillator_mhz']:.6g}")
    print(f"period_us = {figures['period_us']:.6g}")
    print(f"period_dev_pct = {window['period_dev_pct']:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", nargs=2, metavar=("RUNS", "OUTPUT"), help="write the table of finished runs")
    parser.add_argument("--schematic-config", nargs=2, metavar=("CELL", "OUTPUT"),
                        help="write a configuration that simulates CELL from its schematic")
    args = parser.parse_args(argv)
    try:
        if args.table:
            return write_table(*args.table)
        if args.schematic_config:
            cell, output = args.schematic_config
            os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
            with open(output, "w") as handle:
                handle.write(schematic_config("signoff/lapperiod.toml", cell, f"lapperiod_block_currents_{cell}"))
            print(f"block_currents: wrote {output}")
            return 0
        return bench()
    except (ProbeError, lapmeas.MeasureError) as error:
        print(f"block_currents: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
