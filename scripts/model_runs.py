#!/usr/bin/env python3
"""lapperiod model sweep and long records"""

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import lapmeas  # noqa: E402
import model_bench  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
WORK = os.path.join(ROOT, "build", "model")
COMMIT = []
SWEEP = [100e3, 120e3, 150e3, 180e3, 200e3, 220e3, 270e3, 300e3, 330e3, 390e3, 470e3, 560e3,
         680e3, 820e3, 1e6, 1.2e6, 1.5e6, 1.8e6, 2.2e6, 2.7e6, 3e6]


def log(message):
    print(f"model_runs: {message}", flush=True)


def source_commit():
    """short hash of the commit that the run comes from, marked where the tree has changes"""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    # the records in runs/ are outputs, not sources
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!runs"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return f"{commit} with uncommitted changes" if changes else commit


def block_parameters(corner):
    """run the model bench's block part at one corner through signoff and read its parameters"""
    folder = os.path.join(WORK, corner)
    config = os.path.join(WORK, "lapperiod_model_blocks.toml")
    log(f"{corner}: block simulations started")
    with open(os.path.join(WORK, f"{corner}.log"), "w") as output:
        code = subprocess.call(["signoff", "sim", config, "model_blocks", "--corner", corner,
                                "-j", "1", "--out", folder], cwd=ROOT, stdout=output,
                               stderr=subprocess.STDOUT)
    found = [os.path.join(path, "model_parameters.json")
             for path, _, files in os.walk(folder) if "model_parameters.json" in files]
    if code != 0 or len(found) != 1:
        raise model_bench.BenchError(f"{corner}: block simulations failed, see {WORK}/{corner}.log")
    with open(found[0]) as handle:
        record = json.load(handle)
    log(f"{corner}: block simulations finished")
    return record["parameters"], record["figures"]


def all_parameters():
    os.makedirs(WORK, exist_ok=True)

    # add the block part as a bench to a copy of the configuration, so CI never runs it
    with open(os.path.join(ROOT, "signoff", "lapperiod.toml")) as handle:
        text = handle.read()
    text += ('\n[[bench]]\nname = "model_blocks"\n'
             'command = "python3 scripts/model_bench.py --blocks-only"\n'
             'cell = ["lp_bias", "lp_divider", "lp_ladder", "lp_mux", "lp_integrator", "lp_sc", "lp_vco"]\n')
    with open(os.path.join(WORK, "lapperiod_model_blocks.toml"), "w") as handle:
        handle.write(text)

    # two corners at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(block_parameters, CORNERS))
    return dict(zip(CORNERS, results))


def parameter_table(corners):
    lines = ["| Parameter | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    names = [("csw_pf", "Csw (pF)"), ("ratio", "divider ratio a"), ("r_gate_ohm", "pad gate (ohm)"),
             ("r_array_ohm", "array switch (ohm)"), ("r_loop_ohm", "loop term (ohm)"),
             ("r0_ohm", "R0 (ohm)"), ("vos_mv", "offset (mV)"), ("alpha", "alpha")]
    for key, words in names:
        lines.append(f"| {words} | " + " | ".join(f"{corners[c][1][key]:.5g}" for c in CORNERS) + " |")
    return lines


def sweep(corners):
    rows, lines = [], []
    for corner in CORNERS:
        values = corners[corner][0]
        periods = []
        for rsens in SWEEP:
            folder = os.path.join(WORK, "sweep", corner, f"{rsens:.0f}")
            mean, deviation = model_bench.model_period(folder, values, rsens)
            periods.append(mean)
            rows.append((corner, rsens, mean, deviation))
        log(f"{corner}: {len(SWEEP)} values done")

        # best-fit lines over the specification's range and over the whole sweep
        narrow = [(r, t) for r, t in zip(SWEEP, periods) if r <= 1e6]
        slope, intercept, error = lapmeas.fit_line(*zip(*narrow))
        _, _, wide_error = lapmeas.fit_line(SWEEP, periods)
        lines.append(f"| {corner} | {periods[SWEEP.index(300e3)] * 1e6:.5f} | {slope * 1e12:.5f} | "
                     f"{intercept / slope:.0f} | {error:.2g} | {wide_error:.2g} |")

    path = os.path.join(ROOT, "runs", "model_sweep.csv")
    with open(path, "w") as handle:
        handle.write("# written by scripts/model_runs.py sweep (make model-sweep), lp_model in Icarus with "
                     f"parameters from the model bench's block simulations at each corner, commit {COMMIT[0]}\n")
        handle.write("corner,rsens_ohm,period_us,period_dev_pct\n")
        for corner, rsens, mean, deviation in rows:
            handle.write(f"{corner},{rsens:.0f},{mean * 1e6:.6f},{deviation:.3g}\n")
    log(f"wrote {path}")

    path = os.path.join(ROOT, "runs", "model_sweep.md")
    with open(path, "w") as handle:
        handle.write("\n".join([
            "# Model sweep",
            "",
            f"Run of commit {COMMIT[0]}. "
            "`make model-sweep` runs the block simulations of the model bench at each corner "
            "(`python3 scripts/model_bench.py --blocks-only` through `signoff sim`, on the extracted cells) "
            "and then lp_model in Icarus at 21 sensor values from 100 kOhm to 3 MOhm. Each period is the mean "
            "of 64 output periods after 40 periods of settling. Every figure here comes from the model, "
            "not from transistors, and runs/model_sweep.csv holds each value.",
            "",
            "| Corner | Period at 300 kOhm (us) | Slope 100 k to 1 MOhm (ps/ohm) | Intercept (ohm) "
            "| Line error 100 k to 1 MOhm (% of reading) | Line error 100 k to 3 MOhm (% of reading) |",
            "|---|---|---|---|---|---|",
            *lines,
            "",
            "The model is linear in R by construction, so its line error shows only the rounding of its "
            "time steps. The parameters that the block simulations gave are below.",
            "",
            *parameter_table(corners),
            "",
        ]))
    log(f"wrote {path}")


def records(corners):
    lines, spread_lines = [], []
    for corner in CORNERS:
        values = corners[corner][0]

        # step from 100 kOhm to 1 MOhm at 60 us, settled within 0.1 %
        folder = os.path.join(WORK, "records", corner, "step")
        edges, step_at = model_bench.run_model(folder, values, 100e3, 400, step=(1e6, 60))
        settled, final, held, _ = lapmeas.settling_time(edges, step_at, 0.001)
        lines.append(f"| {corner} | {settled * 1e6:.2f} | {final * 1e6:.5f} | {held} |")
        log(f"{corner}: step settled in {settled * 1e6:.2f} us")

        # 1000 output periods after 40 of settling
        for rsens in (300e3, 1e6):
            folder = os.path.join(WORK, "records", corner, f"{rsens:.0f}")
            mean, deviation = model_bench.model_period(folder, values, rsens, periods=1000)
            spread_lines.append(f"| {corner} | {rsens / 1e3:.0f} | {mean * 1e6:.6f} | {deviation:.2g} |")
            log(f"{corner}: {rsens / 1e3:.0f} kOhm, 1000 periods of {mean * 1e6:.6f} us")

    path = os.path.join(ROOT, "runs", "model_records.md")
    with open(path, "w") as handle:
        handle.write("\n".join([
            "# Model records",
            "",
            f"Run of commit {COMMIT[0]}. "
            "`make model-records` runs the block simulations of the model bench at each corner "
            "(`python3 scripts/model_bench.py --blocks-only` through `signoff sim`, on the extracted cells) "
            "and then lp_model in Icarus. Every figure here comes from the model, not from transistors.",
            "",
            "## Settling after a step",
            "",
            "The sensor steps from 100 kOhm to 1 MOhm 58 us after en rises. The settling time runs from the "
            "step until every output period stays within 0.1 % of the mean of the last ten.",
            "",
            "| Corner | Settling time (us) | Final period (us) | Periods held |",
            "|---|---|---|---|",
            *lines,
            "",
            "The model approaches the new period by alpha at each oscillator cycle, with alpha taken at "
            "300 kOhm. It has no slewing of the integrator, so its settling time is shorter than the "
            "transistors' and does not stand for the settling row.",
            "",
            "## Period spread",
            "",
            "Each record holds 1000 output periods after 40 periods of settling. The spread is the largest "
            "deviation of one period from the record's mean.",
            "",
            "| Corner | Sensor (kOhm) | Mean period (us) | Largest deviation (%) |",
            "|---|---|---|---|",
            *spread_lines,
            "",
            "The model carries no noise, so every period after settling is the same to within the printed "
            "resolution.",
            "",
        ]))
    log(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=("sweep", "records"))
    args = parser.parse_args(argv)

    # read the commit before any record is rewritten
    COMMIT.append(source_commit())
    try:
        corners = all_parameters()
        if args.run == "sweep":
            sweep(corners)
        else:
            records(corners)
    except (model_bench.BenchError, lapmeas.MeasureError) as error:
        print(f"model_runs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
