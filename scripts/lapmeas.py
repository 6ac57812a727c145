#!/usr/bin/env python3
"""lapperiod bench measurements"""

import argparse
import math
import os
import sys

BOLTZMANN = 1.380649e-23


class MeasureError(Exception):
    pass


def read_table(path, columns):
    rows = []
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


# edge records

def edge_time(whole_us, rest_ps):
    """An edge is written as whole microseconds and the picoseconds beyond them, because
    ngspice's echo keeps six digits, which is only 1 ns past 100 us."""
    if whole_us < 0 or not 0 <= rest_ps <= 1e6 or whole_us != math.floor(whole_us):
        raise MeasureError(f"edge time {whole_us} us and {rest_ps} ps out of range")
    return whole_us * 1e-6 + rest_ps * 1e-12


def read_edges(path):
    """rising-edge times of a record without window keys"""
    return [edge_time(whole_us, rest_ps) for whole_us, rest_ps in read_table(path, 2)]


# counting windows

def read_windows(path):
    """rising-edge times grouped by window key (resistance or window number)"""
    windows = {}
    for key, whole_us, rest_ps in read_table(path, 3):
        windows.setdefault(key, []).append(edge_time(whole_us, rest_ps))
    return {key: sorted(times) for key, times in windows.items()}


def window_period(times):
    """mean period of a window and the largest single-period deviation from it, in %"""
    if len(times) < 3:
        raise MeasureError("a window needs at least three edges")
    periods = [b - a for a, b in zip(times, times[1:])]
    if min(periods) <= 0:
        raise MeasureError("repeated edge")
    mean = (times[-1] - times[0]) / len(periods)
    deviation = max(abs(period / mean - 1) for period in periods) * 100
    return mean, deviation


def window_table(path):
    keys, means, deviations = [], [], []
    for key, times in sorted(read_windows(path).items()):
        mean, deviation = window_period(times)
        keys.append(key)
        means.append(mean)
        deviations.append(deviation)
    return keys, means, max(deviations)


def windows(path):
    _, means, deviation = window_table(path)
    figures = {f"period{index + 1}_us": mean * 1e6 for index, mean in enumerate(means)}
    figures["period_dev_pct"] = deviation
    return figures


def supply(path):
    """period change between the windows at the lowest and the highest supply"""
    supplies, means, deviation = window_table(path)
    if len(supplies) != 2 or supplies[0] <= 0:
        raise MeasureError("the supply bench needs one window at each of two supplies")
    return {
        "period_lo_us": means[0] * 1e6,
        "period_hi_us": means[1] * 1e6,
        "period_change_pct": abs(means[1] / means[0] - 1) * 100,
        "period_dev_pct": deviation,
    }


def capacitance(path, light_from=None):
    """largest move of the period from the reference window (key 0) to each loaded case

    With light_from, the cases from that key on are judged apart as light loads."""
    keys, means, deviation = window_table(path)
    if len(keys) < 2 or keys[0] != 0:
        raise MeasureError("the capacitance bench needs the reference window 0 and a loaded case")
    reference = means[0]
    figures = {f"period{int(key)}_us": mean * 1e6 for key, mean in zip(keys, means)}
    heavy = [mean for key, mean in zip(keys[1:], means[1:]) if light_from is None or key < light_from]
    light = [mean for key, mean in zip(keys[1:], means[1:]) if light_from is not None and key >= light_from]
    if not heavy or (light_from is not None and not light):
        raise MeasureError("the capacitance bench needs a loaded case of each kind")
    figures["period_move_pct"] = max(abs(mean / reference - 1) for mean in heavy) * 100
    if light:
        figures["period_move_light_pct"] = max(abs(mean / reference - 1) for mean in light) * 100
    figures["period_dev_pct"] = deviation
    return figures


# best-fit line

def fit_line(resistances, periods):
    if len(resistances) != len(periods) or len(resistances) < 3:
        raise MeasureError("a line needs at least three points")
    if len(set(resistances)) != len(resistances):
        raise MeasureError("repeated resistance")
    if min(periods) <= 0:
        raise MeasureError("period not positive")
    count = len(resistances)
    mean_r = sum(resistances) / count
    mean_t = sum(periods) / count
    spread = sum((r - mean_r) ** 2 for r in resistances)
    slope = sum((r - mean_r) * (t - mean_t) for r, t in zip(resistances, periods)) / spread
    intercept = mean_t - slope * mean_r
    errors = [abs(t - (slope * r + intercept)) / t * 100 for r, t in zip(resistances, periods)]
    return slope, intercept, max(errors)


def linearity(path):
    resistances, periods, deviation = window_table(path)
    slope, intercept, error = fit_line(resistances, periods)
    if slope <= 0:
        raise MeasureError("period falls with resistance")
    return {
        "error_pct": error,
        "slope_ps_per_ohm": slope * 1e12,
        "intercept_ohm": intercept / slope,
        "period_dev_pct": deviation,
    }


# ratio of adjacent ladder taps

def ratio_error(resistances, periods):
    if len(resistances) != len(periods) or len(resistances) < 2:
        raise MeasureError("a ratio needs at least two taps")
    pairs = sorted(zip(resistances, periods))
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise MeasureError("repeated tap")
    if min(periods) <= 0:
        raise MeasureError("period not positive")
    errors = [abs((b[1] / a[1]) / (b[0] / a[0]) - 1) * 100 for a, b in zip(pairs, pairs[1:])]
    return max(errors)


def ladder(path):
    taps, periods, deviation = window_table(path)
    return {"ratio_error_pct": ratio_error(taps, periods), "period_dev_pct": deviation}


# settling after a step

def settling_time(edges, step, tolerance, final_count=10):
    """time from the step until every period stays within tolerance of the final one

    The final period is the mean of the last final_count periods, and the record
    must hold at least final_count periods after the settled point.
    """
    edges = sorted(edges)
    periods = [(edges[index], edges[index + 1] - edges[index]) for index in range(len(edges) - 1)]
    after = [(start, period) for start, period in periods if start >= step]
    if len(after) < final_count + 1:
        raise MeasureError("too few periods after the step")
    if min(period for _, period in after) <= 0:
        raise MeasureError("repeated edge")
    tail = [period for _, period in after[-final_count:]]
    final = sum(tail) / final_count
    settled_from = None
    for start, period in after:
        if abs(period / final - 1) > tolerance:
            settled_from = None
        elif settled_from is None:
            settled_from = start
    if settled_from is None or settled_from > after[-final_count][0]:
        raise MeasureError(f"period not settled {final_count} periods before the record ends")
    held = sum(1 for start, _ in after if start >= settled_from)
    deviation = max(abs(period / final - 1) for period in tail) * 100
    return settled_from - step, final, held, deviation


def settling(path, step, tolerance):
    edges = read_edges(path)
    time, final, held, deviation = settling_time(edges, step, tolerance)
    return {"time_us": time * 1e6, "final_us": final * 1e6, "periods_held": held, "period_dev_pct": deviation}


# analog noise over the counting window

def window_gain(frequency, window):
    x = math.pi * frequency * window
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def window_noise(frequencies, densities, window):
    """rms of a noise voltage averaged over window, from a one-sided density in V/rtHz"""
    if len(frequencies) < 2:
        raise MeasureError("a spectrum needs at least two points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies not rising")
    if min(densities) < 0:
        raise MeasureError("negative noise density")
    total = 0.0
    for index in range(len(frequencies) - 1):
        f0, f1 = frequencies[index], frequencies[index + 1]
        # split each span so the sinc lobes are resolved
        pieces = max(1, int(math.ceil((f1 - f0) * window * 8)))
        for piece in range(pieces):
            fa = f0 + (f1 - f0) * piece / pieces
            fb = f0 + (f1 - f0) * (piece + 1) / pieces
            da = densities[index] + (densities[index + 1] - densities[index]) * piece / pieces
            db = densities[index] + (densities[index + 1] - densities[index]) * (piece + 1) / pieces
            total += 0.5 * (da * da * window_gain(fa, window) + db * db * window_gain(fb, window)) * (fb - fa)
    return math.sqrt(total)


def sampled_noise(csw, vcm, cycles, temperature):
    """relative charge noise of cycles packets, kT/C of both phases"""
    kelvin = temperature + 273.15
    return math.sqrt(2 * BOLTZMANN * kelvin * csw * cycles) / (cycles * csw * vcm)


def resistance_noise(path, periods, period, vdd, csw, temperature):
    """noise of one count of periods output periods, each of two oscillator cycles"""
    if periods < 1 or period <= 0:
        raise MeasureError("window needs a positive count and period")
    window = periods * period
    cycles = 2 * periods
    rows = read_table(path, 2)
    frequencies = [row[0] for row in rows]
    densities = [row[1] for row in rows]
    vn = window_noise(frequencies, densities, window)
    analog = 4.5 / vdd * vn
    sampled = sampled_noise(csw, 2 * vdd / 3, cycles, temperature)
    return {
        "resolution_pct": math.hypot(analog, sampled) * 100,
        "input_uv": vn * 1e6,
        "sampled_pct": sampled * 100,
        "window_us": window * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="lapperiod bench measurements")
    commands = parser.add_subparsers(dest="command", required=True)

    line = commands.add_parser("linearity", help="best-fit line through the window periods")
    line.add_argument("table", help="resistance and rising-edge time of each window's edges")

    taps = commands.add_parser("ladder", help="worst ratio of adjacent tap periods")
    taps.add_argument("table")

    count = commands.add_parser("windows", help="mean period and largest single-period deviation of each window")
    count.add_argument("table")

    loaded = commands.add_parser("capacitance", help="period move from the reference window to each loaded case")
    loaded.add_argument("table", help="case (0 for the reference) and rising-edge time of each window's edges")
    loaded.add_argument("--light-from", type=float, help="first case of the light loads, judged apart")

    rails = commands.add_parser("supply", help="period change between two supplies")
    rails.add_argument("table", help="supply and rising-edge time of each window's edges")

    step = commands.add_parser("settling", help="settling time from rising-edge times")
    step.add_argument("edges")
    step.add_argument("--step", type=float, required=True, help="time of the step, s")
    step.add_argument("--tolerance", type=float, default=1e-3)

    noise = commands.add_parser("noise", help="resistance noise over the counting window")
    noise.add_argument("spectrum", help="frequency and input noise density in V/rtHz")
    noise.add_argument("--periods", type=int, default=64, help="output periods in one count")
    noise.add_argument("--period", type=float, required=True, help="output period at the sensor value, s")
    noise.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), required="SIGNOFF_VDD" not in os.environ)
    noise.add_argument("--csw", type=float, default=1.25e-12)
    noise.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"), required="SIGNOFF_TEMP" not in os.environ)

    args = parser.parse_args(argv)
    try:
        if args.command == "linearity":
            figures = linearity(args.table)
        elif args.command == "ladder":
            figures = ladder(args.table)
        elif args.command == "windows":
            figures = windows(args.table)
        elif args.command == "capacitance":
            figures = capacitance(args.table, args.light_from)
        elif args.command == "supply":
            figures = supply(args.table)
        elif args.command == "settling":
            figures = settling(args.edges, args.step, args.tolerance)
        else:
            figures = resistance_noise(args.spectrum, args.periods, args.period, args.vdd, args.csw, args.temp)
    except MeasureError as error:
        print(f"lapmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
