#!/usr/bin/env python3
"""Transfer term of the linearity bench"""

import argparse
import bisect
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import lapmeas  # noqa: E402
import probe_deck  # noqa: E402
from probe_deck import ProbeError  # noqa: E402

CSW_MODEL = "sky130_fd_pr__cap_mim_m3_1"
PROBES = ("out", "sum", "vcm", "pht", "phg", "top")
TERMS = (
    ("transfer_end", "top plate against vcm at the end of the transfer phase"),
    ("ground_end", "top plate at the end of the ground phase"),
    ("mean_sum", "mean of sum against vcm over whole cycles"),
    ("vcm", "vcm's own move between columns"),
)
RECOVERY_DELAYS = (50e-9, 100e-9, 150e-9, 200e-9, 300e-9, 400e-9)
NAMES = tuple(name for name, _ in TERMS)
CORNERS = ("tt", "slow_cold", "fast_hot")


# top plate of Csw in the extracted lp_sc

def plate_node(netlist_text, cell="lp_sc"):
    lines = probe_deck.subcircuit(netlist_text, cell)
    ports = set(lines[0].split()[2:])
    plates = set()
    for line in lines[1:]:
        fields = [field for field in line.split() if "=" not in field]
        if fields and fields[0][0] in "xX" and fields[-1] == CSW_MODEL:
            plates.update(node for node in fields[1:-1] if node not in ports)
    if len(plates) != 1:
        raise ProbeError(f"{cell}: expected one inner Csw plate, found {sorted(plates) or 'none'}")
    return plates.pop()


# deck from the linearity bench

def probe_deck_text(linearity_text, plate):
    nodes = {"out": "out", "sum": "xdut.sum", "vcm": "xdut.vcm", "pht": "xdut.pht", "phg": "xdut.phg",
             "top": f"xdut.xsc.{plate}"}
    vectors = " ".join(f"v({nodes[name]})" for name in PROBES)
    _, _, body = linearity_text.partition("\n")
    text = "lapperiod transfer term on the linearity columns\n" + body
    text = probe_deck.replace_line(text, r"^\.save\s", f".save v(vdd) {vectors}", "a .save line")

    # write the probes once the edges are counted
    write = "\n".join(["set wr_singlescale", "set wr_vecnames", "set filetype=ascii",
                       f"wrdata probes.dat {vectors}", ".endc"])
    return probe_deck.replace_line(text, r"^\.endc\s*$", write, ".endc")


def read_probes(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ProbeError(f"{path}: {error.strerror}")
    if len(header) != len(PROBES) + 1:
        raise ProbeError(f"{path}: expected {len(PROBES) + 1} columns, header has {len(header)}")
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise ProbeError(f"{path}: missing or ragged rows")
    try:
        columns = list(zip(*[[float(value) for value in row] for row in rows]))
    except ValueError:
        raise ProbeError(f"{path}: not a number in the probes")
    data = {"time": list(columns[0])}
    for index, name in enumerate(PROBES, 1):
        data[name] = list(columns[index])
    if any(b <= a for a, b in zip(data["time"], data["time"][1:])):
        raise ProbeError(f"{path}: time does not rise")
    return data


# waveform helpers

def value_at(times, values, time):
    index = bisect.bisect_left(times, time)
    if index == 0 or index == len(times):
        if times[min(index, len(times) - 1)] == time:
            return values[min(index, len(times) - 1)]
        raise ProbeError(f"{time:.9g} s is outside the record")
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)


def crossings(times, values, level, rising, start, end):
    """times at which values cross level in one direction, between start and end"""
    found = []
    first = max(bisect.bisect_left(times, start), 1)
    for index in range(first, len(times)):
        if times[index] > end:
            break
        a, b = values[index - 1] - level, values[index] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            t0, t1 = times[index - 1], times[index]
            found.append(t0 + (t1 - t0) * a / (a - b))
    return found


def mean_over(times, values, start, end):
    if end <= start:
        raise ProbeError("empty averaging interval")
    points = [(start, value_at(times, values, start))]
    low, high = bisect.bisect_right(times, start), bisect.bisect_left(times, end)
    points += list(zip(times[low:high], values[low:high]))
    points.append((end, value_at(times, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def gap_samples(data, ending, starting, start, end, half):
    """top plate in each gap from the end of one phase to the start of the next, both switches open"""
    samples = []
    for fall in crossings(data["time"], data[ending], half, False, start, end):
        rises = crossings(data["time"], data[starting], half, True, fall, end)
        if rises:
            samples.append(value_at(data["time"], data["top"], (fall + rises[0]) / 2))
    return samples


def column_figures(data, start, end, half):
    """the column's terms over whole cycles from start to end (first and last counted out edges)"""
    times = data["time"]
    transfer_starts = crossings(times, data["pht"], half, True, start, end)
    if len(transfer_starts) < 3:
        raise ProbeError(f"fewer than three transfer phases from {start:.6g} s")
    transfer_ends = gap_samples(data, "pht", "phg", start, end, half)
    ground_ends = gap_samples(data, "phg", "pht", start, end, half)
    if len(transfer_ends) < 2 or len(ground_ends) < 2:
        raise ProbeError(f"phases not found from {start:.6g} s")

    # average vcm and sum over whole cycles
    first, last = transfer_starts[0], transfer_starts[-1]
    vcm = mean_over(times, data["vcm"], first, last)
    total = mean_over(times, data["sum"], first, last)
    widths = []
    for rise in transfer_starts[:-1]:
        falls = crossings(times, data["pht"], half, False, rise, end)
        widths.append(falls[0] - rise)

    # sample the plate's recovery into the transfer phase, where every cycle lasts that long
    recovery = {}
    for delay in RECOVERY_DELAYS:
        if delay < min(widths):
            samples = [value_at(times, data["top"], rise + delay) - value_at(times, data["vcm"], rise + delay)
                       for rise in transfer_starts[:-1]]
            recovery[repr(delay)] = sum(samples) / len(samples)
    cycles = len(transfer_starts) - 1
    return {
        "vcm": vcm,
        "transfer_end": sum(transfer_ends) / len(transfer_ends) - vcm,
        "transfer_end_spread": max(transfer_ends) - min(transfer_ends),
        "ground_end": sum(ground_ends) / len(ground_ends),
        "mean_sum": total - vcm,
        "cycles": cycles,
        "frequency": cycles / (last - first),
        "transfer_width": sum(widths) / len(widths),
        "recovery": recovery,
    }


# period error of each term

def line_fit(resistances, values):
    """least-squares line through every point but the one at the lowest resistance"""
    pairs = sorted(zip(resistances, values))
    if len(pairs) < 3 or len({r for r, _ in pairs}) != len(pairs):
        raise ProbeError("the line needs three or more distinct resistances")
    rest = pairs[1:]
    mean_r = sum(r for r, _ in rest) / len(rest)
    mean_v = sum(v for _, v in rest) / len(rest)
    slope = sum((r - mean_r) * (v - mean_v) for r, v in rest) / sum((r - mean_r) ** 2 for r, _ in rest)
    return mean_v - slope * mean_r, slope


def line_deviation(resistances, values, reading):
    """distance of the lowest point from the line through the others, as a share of reading
    there, with the line's value at R = 0"""
    intercept, slope = line_fit(resistances, values)
    low, low_value = min(zip(resistances, values))
    return (low_value - (intercept + slope * low)) / reading, intercept


def fit_deviation(resistances, values):
    """signed distance of the lowest point from the best-fit line through every point, as the
    linearity row fits it, in % of reading"""
    slope, intercept, _ = lapmeas.fit_line(resistances, values)
    low, low_value = min(zip(resistances, values))
    return (low_value - (slope * low + intercept)) / low_value * 100


def term_errors(column, vdd, reference):
    """relative period error of each term to first order, from
    T_osc = Csw (vcm + epsilon - ground) (R + R0) / (VDD - vcm - delta)"""
    return {
        "transfer_end": column["transfer_end"] / reference,
        "ground_end": -column["ground_end"] / reference,
        "mean_sum": column["mean_sum"] / (vdd - reference),
        "vcm": (column["vcm"] - reference) * (1 / reference + 1 / (vdd - reference)),
    }


def exact_error(column, vdd, reference):
    packet = column["vcm"] + column["transfer_end"] - column["ground_end"]
    drive = vdd - column["vcm"] - column["mean_sum"]
    return packet / drive / (reference / (vdd - reference)) - 1


def analyse(columns, periods, vdd):
    """columns and periods keyed by resistance; returns the terms' and the bench's deviations"""
    keys = sorted(columns)
    if sorted(periods) != keys:
        raise ProbeError("the probes and the edges cover different columns")
    fit = lapmeas.fit_line(keys, [periods[key] for key in keys])
    offset = fit[1] / fit[0]
    reference = sum(columns[key]["vcm"] for key in keys) / len(keys)
    low = keys[0]

    # measure the bench's own deviation of the lowest column
    measured, _ = line_deviation(keys, [periods[key] for key in keys], periods[low])
    result = {"offset_ohm": offset, "linearity_pct": fit[2], "measured_pct": measured * 100,
              "measured_row_pct": fit_deviation(keys, [periods[key] for key in keys]),
              "vcm_reference": reference, "terms": {}}

    # take the series path as the intercept less the terms' own shares of it
    errors = {key: term_errors(columns[key], vdd, reference) for key in keys}
    exact = {key: exact_error(columns[key], vdd, reference) for key in keys}
    series = offset
    for _ in range(3):
        ohms = [exact[key] * (key + series) for key in keys]
        series = offset - line_fit(keys, ohms)[0]
    result["series_ohm"] = series

    # turn each term into an equivalent resistance and its share off the line
    for name, _ in TERMS + (("all", ""),):
        shares = exact if name == "all" else {key: errors[key][name] for key in keys}
        ohms = [shares[key] * (key + series) for key in keys]
        deviation, intercept = line_deviation(keys, ohms, low + offset)
        row = fit_deviation(keys, [(key + series) * (1 + shares[key]) for key in keys])
        result["terms"][name] = {"ohm": dict(zip(keys, ohms)), "offset_ohm": intercept,
                                 "deviation_pct": deviation * 100, "row_pct": row}
    result["unexplained_pct"] = result["measured_pct"] - result["terms"]["all"]["deviation_pct"]
    result["unexplained_row_pct"] = result["measured_row_pct"] - result["terms"]["all"]["row_pct"]

    # split the end-of-transfer error into the part that follows the sensor current, the part
    # that stays constant (gain only), and the rest, which bends the line
    term = result["terms"]["transfer_end"]
    intercept, slope = line_fit(keys, [term["ohm"][key] for key in keys])
    split = {}
    for key in keys:
        fitted = intercept + slope * key
        current = term["offset_ohm"] * reference / (key + series)
        constant = (fitted - term["offset_ohm"]) * reference / (key + series)
        split[key] = {"current": current, "constant": constant,
                      "rest": columns[key]["transfer_end"] - current - constant}
    result["transfer_end_split"] = split
    return result


# table of finished runs

def kohm(key):
    return f"{float(key) / 1e3:g}k"


def reanalyse(record):
    columns = {float(key): value for key, value in record["columns"].items()}
    periods = {float(key): value for key, value in record["periods"].items()}
    result = analyse(columns, periods, record["vdd"])
    result["columns"] = columns
    return result


def write_table(runs, output):
    found = probe_deck.corner_runs(runs, "transfer_term", "transfer_term.json", CORNERS)
    lines = [
        "# Transfer term at 100 kOhm",
        "",
        f"Commit {probe_deck.commit(ROOT)}, all seven analog cells extracted (capacitance only), "
        "`make transfer-term`, which runs `signoff sim runs/transfer_term.toml transfer_term --corner CORNER "
        "--samples 0 -j 1` on the linearity bench's columns and windows.",
        "",
        "Each term is turned into the period error it predicts through T_osc = Csw (vcm + epsilon - g) (R + R0) / "
        "(VDD - vcm - delta), with epsilon the top plate of Csw against vcm in the gap after each transfer phase, "
        "g the top plate in the gap after each ground phase, and delta the mean of sum against vcm over whole "
        "cycles, all over the counted periods. A term's error times R + R0 is its share of R0 in ohm. "
        "The bench column is the same figure from the counted periods themselves.",
        "",
        "## Deviation of the 100 kOhm point",
        "",
        "From the line through the other columns, and in brackets as the linearity row sees it, from the "
        "best-fit line through all four columns (the budget's 0.10 % for incomplete transfer at 100 kOhm "
        "stands against the bracketed figure).",
        "",
        "| Corner | Bench (periods) | All terms | End of transfer | End of ground | Mean of sum | vcm | Unexplained "
        "| Linearity row | CPU s |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        if corner not in found:
            lines.append(f"| {corner} | did not finish |  |  |  |  |  |  |  |  |")
            continue
        data, cpu = reanalyse(found[corner][0]), found[corner][1]
        terms = data["terms"]
        pairs = [(data["measured_pct"], data["measured_row_pct"])]
        pairs += [(terms[name]["deviation_pct"], terms[name]["row_pct"]) for name in ("all",) + NAMES]
        pairs.append((data["unexplained_pct"], data["unexplained_row_pct"]))
        cpu_text = f"{cpu:.0f}" if cpu is not None else ""
        lines.append(f"| {corner} | " + " | ".join(f"{line:+.4f} ({row:+.4f})" for line, row in pairs)
                     + f" | {data['linearity_pct']:.4f} | {cpu_text} |")
    lines.append("")
    lines.append("Figures in % of reading, positive for a longer period at 100 kOhm.")

    lines += ["", "## Terms by column", "",
              "epsilon is split into the part that follows the sensor current (a constant share of R0), the part "
              "that is constant (a gain error) and the rest, which bends the line. Voltages in mV.", "",
              "| Corner | R | f_osc MHz | Transfer phase ns | epsilon | follows current | constant | rest "
              "| epsilon spread | g | delta | vcm V |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner not in found:
            continue
        data = reanalyse(found[corner][0])
        for key, column in data["columns"].items():
            split = data["transfer_end_split"][key]
            lines.append(
                f"| {corner} | {kohm(key)} | {column['frequency'] / 1e6:.3f} | {column['transfer_width'] * 1e9:.1f} "
                f"| {column['transfer_end'] * 1e3:+.3f} | {split['current'] * 1e3:+.3f} "
                f"| {split['constant'] * 1e3:+.3f} | {split['rest'] * 1e3:+.3f} "
                f"| {column['transfer_end_spread'] * 1e3:.3f} | {column['ground_end'] * 1e3:+.3f} "
                f"| {column['mean_sum'] * 1e3:+.3f} | {column['vcm']:.4f} |")

    lines += ["", "## Recovery into the transfer phase", "",
              "Top plate against vcm at a fixed time after the transfer phase starts, mean over the counted "
              "cycles, in mV, where every cycle lasts that long.", "",
              "| Corner | R | " + " | ".join(f"{delay * 1e9:.0f} ns" for delay in RECOVERY_DELAYS) + " |",
              "|---|---|" + "---|" * len(RECOVERY_DELAYS)]
    for corner in CORNERS:
        if corner not in found:
            continue
        data = reanalyse(found[corner][0])
        for key, column in data["columns"].items():
            samples = column.get("recovery", {})
            cells = [f"{samples[repr(delay)] * 1e3:+.3f}" if repr(delay) in samples else ""
                     for delay in RECOVERY_DELAYS]
            lines.append(f"| {corner} | {kohm(key)} | " + " | ".join(cells) + " |")

    lines += ["", "## Shares of R0", "",
              "Intercept of each term's line through 200 kOhm to 1 MOhm, in ohm, beside the bench's own "
              "best-fit intercept over all four points.", "",
              "| Corner | End of transfer | End of ground | Mean of sum | vcm | All terms | Bench intercept |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner not in found:
            continue
        data = reanalyse(found[corner][0])
        shares = [data["terms"][name]["offset_ohm"] for name, _ in TERMS] + [data["terms"]["all"]["offset_ohm"]]
        lines.append(f"| {corner} | " + " | ".join(f"{value:+.0f}" for value in shares)
                     + f" | {data['offset_ohm']:+.0f} |")
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"transfer_term: wrote {output}")
    return 0 if len(found) == len(CORNERS) else 1


# bench

def bench():
    env = probe_deck.environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise ProbeError("SIGNOFF_VDD is not set")
    with open(env["netlist"]) as handle:
        plate = plate_node(handle.read())
    print(f"transfer_term: Csw's top plate is {plate} in the extracted lp_sc", flush=True)
    with open(os.path.join(ROOT, "benches", "linearity.sp")) as handle:
        text = probe_deck_text(handle.read().replace("$ROOT", ROOT), plate)
    for stale in ("edges.dat", "probes.dat"):
        if os.path.exists(os.path.join(env["dir"], stale)):
            os.remove(os.path.join(env["dir"], stale))
    probe_deck.run_deck(env, "transfer_term", text, [env["header"], env["netlist"]])

    # read the columns over the linearity bench's own counted periods
    print("transfer_term: reading the probes", flush=True)
    windows = lapmeas.read_windows(os.path.join(env["dir"], "edges.dat"))
    data = read_probes(os.path.join(env["dir"], "probes.dat"))
    columns, periods = {}, {}
    for key, times in windows.items():
        periods[key] = lapmeas.window_period(times)[0]
        columns[key] = column_figures(data, times[0], times[-1], vdd / 2)
    result = analyse(columns, periods, vdd)
    record = {"corner": env["corner"], "vdd": vdd, "plate": plate,
              "columns": {repr(key): columns[key] for key in sorted(columns)},
              "periods": {repr(key): periods[key] for key in sorted(periods)}}
    with open(os.path.join(env["dir"], "transfer_term.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    low = min(columns)
    print(f"measured_dev_pct = {result['measured_pct']:.6g}")
    for name, _ in TERMS:
        print(f"{name}_dev_pct = {result['terms'][name]['deviation_pct']:.6g}")
    print(f"predicted_dev_pct = {result['terms']['all']['deviation_pct']:.6g}")
    print(f"unexplained_dev_pct = {result['unexplained_pct']:.6g}")
    print(f"transfer_end_low_mv = {columns[low]['transfer_end'] * 1e3:.6g}")
    print(f"measured_row_pct = {result['measured_row_pct']:.6g}")
    print(f"transfer_end_row_pct = {result['terms']['transfer_end']['row_pct']:.6g}")
    print(f"error_pct = {result['linearity_pct']:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", nargs=2, metavar=("RUNS", "OUTPUT"), help="write the table of finished runs")
    args = parser.parse_args(argv)
    try:
        if args.table:
            return write_table(*args.table)
        return bench()
    except (ProbeError, lapmeas.MeasureError) as error:
        print(f"transfer_term: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
