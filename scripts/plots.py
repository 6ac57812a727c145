#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).parent))
import lapmeas

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def edges_file(run, bench, corner):
    path = Path(run) / "spec" / bench / corner / "edges.dat"
    if not path.exists():
        raise lapmeas.MeasureError(f"{path} is missing")
    return path


def read_model_sweep(path):
    """model periods by corner from runs/model_sweep.csv"""
    sweep = {}
    try:
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
        for record in csv.DictReader(lines):
            sweep.setdefault(record["corner"], []).append(
                (float(record["rsens_ohm"]), float(record["period_us"])))
    except (OSError, KeyError, ValueError) as error:
        raise lapmeas.MeasureError(f"{path}: {error}")
    if not sweep:
        raise lapmeas.MeasureError(f"{path}: no data")
    return {corner: sorted(points) for corner, points in sweep.items()}


def small_figure():
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: wrote {path}")


# period against resistance, transistors and model

def plot_period(run, model_sweep, out):
    figure, axes = small_figure()
    for corner in CORNERS:
        points = model_sweep.get(corner)
        if points:
            axes.plot([r / 1e3 for r, _ in points], [t for _, t in points], color=COLORS[corner],
                      linewidth=1, label=f"model, {corner}")
    for bench in ["linearity", "linearity_wide"]:
        for corner in CORNERS:
            path = Path(run) / "spec" / bench / corner / "edges.dat"
            if not path.exists():
                continue
            keys, means, _ = lapmeas.window_table(path)
            axes.plot([k / 1e3 for k in keys], [m * 1e6 for m in means], "o", color=COLORS[corner],
                      markersize=4, label=f"transistors, {corner}" if bench == "linearity" else None)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("sensor resistance (kOhm)")
    axes.set_ylabel("output period (us)")
    axes.legend(fontsize=7)
    save(figure, out / "period_vs_resistance.png")


# error from the best-fit line at each corner

def plot_linearity(run, out):
    figure, axes = small_figure()
    for corner in CORNERS:
        keys, means, _ = lapmeas.window_table(edges_file(run, "linearity", corner))
        slope, intercept, _ = lapmeas.fit_line(keys, means)
        errors = [(t - (slope * r + intercept)) / t * 100 for r, t in zip(keys, means)]
        axes.plot([k / 1e3 for k in keys], errors, "o-", color=COLORS[corner], markersize=4, label=corner)
    axes.axhline(0.5, color="gray", linestyle="--", linewidth=0.8)
    axes.axhline(-0.5, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("sensor resistance (kOhm)")
    axes.set_ylabel("error from best-fit line (% of reading)")
    axes.legend(fontsize=7)
    save(figure, out / "linearity_error.png")


# period after a step from 100 kOhm to 1 MOhm

def plot_settling(run, step, out):
    figure, axes = small_figure()
    for corner in CORNERS:
        edges = sorted(lapmeas.read_edges(edges_file(run, "settling", corner)))
        time, final, _, _ = lapmeas.settling_time(edges, step, 1e-3)
        after = [(a, b - a) for a, b in zip(edges, edges[1:]) if a >= step]
        axes.plot([(a - step) * 1e6 for a, _ in after], [abs(p / final - 1) * 100 for _, p in after], "o-",
                  color=COLORS[corner], markersize=3, label=f"{corner}, settled at {time * 1e6:.1f} us")
    axes.axhline(0.1, color="gray", linestyle="--", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_xlabel("time after the step (us)")
    axes.set_ylabel("period error from final value (%)")
    axes.legend(fontsize=7)
    save(figure, out / "settling.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("run", help="run folder, for example build/signoff/lapperiod")
    parser.add_argument("--model", default="runs/model_sweep.csv", help="model sweep table")
    parser.add_argument("--step", type=float, default=12e-6, help="time of the settling step, s")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        plot_period(args.run, read_model_sweep(args.model), out)
        plot_linearity(args.run, out)
        plot_settling(args.run, args.step, out)
    except lapmeas.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
