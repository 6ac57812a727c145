#!/usr/bin/env python3
"""lapperiod model bench"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import lapmeas  # noqa: E402

RSENS = 300e3
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


def log(message):
    print(f"model: {message}", flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} is not a file: {os.environ[name]}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.path.abspath(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


# ngspice runs

def run_deck(env, name, deck, params=None, csparams=None, needs=()):
    """run one deck in its own folder and return its name = value figures"""
    folder = os.path.join(env["dir"], name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, deck)) as handle:
        title, body = handle.read().split("\n", 1)

    # put models, cells and values ahead of the deck's own lines
    lines = [title, f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".param {key}={value!r}" for key, value in (params or {}).items()]
    lines += [f".csparam {key}={value!r}" for key, value in (csparams or {}).items()]
    text = "\n".join(lines) + "\n" + body.replace("$ROOT", ROOT)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    log(f"{name}: ngspice started")
    start = time.time()
    with open(os.path.join(folder, "run.log"), "w") as output:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                               stderr=subprocess.STDOUT)
    cpu = os.times()
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    log(f"{name}: ngspice finished in {time.time() - start:.1f} s, exit {code}"
        f" (children's CPU so far {cpu.children_user + cpu.children_system:.0f} s)")
    if code != 0:
        raise BenchError(f"{name}: ngspice exit {code}, see {folder}/run.log")
    if re.search(r"^\s*Error", text, re.MULTILINE):
        raise BenchError(f"{name}: ngspice reported an error, see {folder}/run.log")
    for key in needs:
        value = figures.get(key)
        if value is None or not math.isfinite(value):
            raise BenchError(f"{name}: no figure {key}, see {folder}/run.log")
    return figures


# summing node record of the loop deck

def read_loop(path):
    """time with sum, vcm, vctl, phg, pht, the pad and the sensor's top from wrdata's pairs"""
    rows = lapmeas.read_table(path, 14)
    times = [row[0] for row in rows]
    for row in rows:
        if any(row[column] != row[0] for column in range(2, 14, 2)):
            raise BenchError(f"{path}: the vectors do not share one time axis")
    columns = [[row[column] for row in rows] for column in range(1, 14, 2)]
    return times, columns


def crossings(times, values, level, rising):
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            found.append(times[k - 1] + (level - a) / (b - a) * (times[k] - times[k - 1]))
    return found


def sample(times, values, at):
    for k in range(1, len(times)):
        if times[k] >= at:
            share = (at - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise BenchError(f"no sample at {at:g} s")


def mean_between(times, values, start, stop):
    area = 0.0
    for k in range(1, len(times)):
        a, b = max(times[k - 1], start), min(times[k], stop)
        if b <= a:
            continue
        va = sample(times[k - 1:k + 1], values[k - 1:k + 1], a)
        vb = sample(times[k - 1:k + 1], values[k - 1:k + 1], b)
        area += (va + vb) / 2 * (b - a)
    return area / (stop - start)


def summing_node(path, vdd, rsens, ci, start):
    """sum against vcm, sensor current and switched charge over whole cycles after start"""
    times, (sum_node, vcm, vctl, ground, transfer, pad, top) = read_loop(path)
    half = vdd / 2
    cycle_starts = [t for t in crossings(times, ground, half, True) if t >= start]
    if len(cycle_starts) < 4:
        raise BenchError(f"{path}: only {len(cycle_starts)} cycles after {start:g} s")
    first, last = cycle_starts[0], cycle_starts[-1]
    cycles = len(cycle_starts) - 1
    ends = [t for t in crossings(times, transfer, half, False) if first < t < last]
    if len(ends) != cycles:
        raise BenchError(f"{path}: {len(ends)} transfer phases in {cycles} cycles")
    deviation = [s - v for s, v in zip(sum_node, vcm)]
    end_values = [sample(times, deviation, t - 1e-9) for t in ends]
    across = [a - b for a, b in zip(top, pad)]
    current = mean_between(times, across, first, last) / rsens
    drift = sample(times, vctl, last) - sample(times, vctl, first)
    cycle = (last - first) / cycles

    # charge into Csw a cycle, the sensor's share and what Ci gave up as vctl rose
    charge = current * cycle + ci * drift / cycles
    vcm_mean = mean_between(times, vcm, first, last)
    epsilon = sum(end_values) / len(end_values)
    return {
        "cycles": cycles,
        "f_mhz": 1 / cycle / 1e6,
        "delta_mv": mean_between(times, deviation, first, last) * 1e3,
        "epsilon_mv": epsilon * 1e3,
        "vcm_v": vcm_mean,
        "sensor_ua": current * 1e6,
        "gate_drop_mv": (mean_between(times, pad, first, last)
                         - mean_between(times, sum_node, first, last)) * 1e3,
        "vctl_v": mean_between(times, vctl, first, last),
        "vctl_drift_mv": drift * 1e3,
        "charge_pc": charge * 1e12,
        "csw_pf": charge / (vcm_mean + epsilon) * 1e12,
    }


# block simulations

def blocks(env, rsens=RSENS):
    vdd = env["vdd"]
    figures = {}

    divider = run_deck(env, "divider", "benches/divider.sp", needs=("ratio", "r_unit_ohm"))
    ratio = divider["ratio"]
    figures["ratio"] = ratio
    figures["ratio_error_pct"] = divider["ratio_error_pct"]
    figures["r_unit_ohm"] = divider["r_unit_ohm"]
    vcm = ratio * vdd

    # pad path and tap switch at the 100 kOhm current and a tenth, array switch at the sensor's
    # The pad path's r_gate_ohm runs from sens to sum, so it holds the series resistor.
    ladder_current = (vdd - vcm) / 100e3
    switches = run_deck(env, "switches", "benches/model/switches.sp",
                        params={"ratio": ratio, "rsens": rsens},
                        csparams={"pad_high": ladder_current, "pad_low": ladder_current / 10,
                                  "tap_high": ladder_current, "tap_low": ladder_current / 10},
                        needs=("r_gate_ohm", "r_series_ohm", "r_array_ohm", "r_tap_ohm"))
    for key in ("r_gate_ohm", "r_series_ohm", "r_array_ohm", "r_tap_ohm"):
        figures[key] = switches[key]

    # oscillator where the charge of Csw balances the sensor current, with the plan's Csw to start
    series = rsens + figures["r_gate_ohm"] + figures["r_array_ohm"]
    current = (vdd - vcm) / series
    cbig = 10e-9
    vco = run_deck(env, "vco_sc", "benches/model/vco_sc.sp", params={"ratio": ratio, "cbig": cbig},
                   csparams={"ftarget": current / (1.25e-12 * vcm), "current_target": current,
                             "vguess": 0.7, "cbig_value": cbig},
                   needs=("vctl_v", "csw_pf", "dlnf_dv", "f_top_mhz", "sum_v"))
    figures["csw_held_pf"] = vco["csw_pf"]
    figures["vctl_v"] = vco["vctl_v"]
    figures["dlnf_dv"] = vco["dlnf_dv"]
    figures["f_top_mhz"] = vco["f_top_mhz"]

    # amplifier with Ci and the summing node's load
    amplifier = run_deck(env, "integrator_ac", "benches/model/integrator_ac.sp",
                         params={"ratio": ratio, "rsens": rsens, "vctl_fixed": vco["vctl_v"]},
                         needs=("vos_mv", "ci_pf", "gbw_mhz", "cs_pf", "beta"))
    for key in ("vos_mv", "ci_pf", "gbw_mhz", "cs_pf", "beta"):
        figures[key] = amplifier[key]

    # Summing node in the loop's own conditions. Its figures settle by 8 us at slow_cold,
    # and 5 us more hold 5 cycles 15 % long.
    tstop = 13e-6
    run_deck(env, "loop", "benches/model/loop.sp",
             params={"ratio": ratio, "rsens": rsens, "vctl_fixed": vco["vctl_v"]},
             csparams={"tstop": tstop})
    loop = summing_node(os.path.join(env["dir"], "loop", "loop.dat"), vdd, rsens,
                        figures["ci_pf"] * 1e-12, 8e-6)
    for key, value in loop.items():
        figures[f"loop_{key}"] = value

    # Csw from the loop's own charge, with sum held by the integrator
    figures["csw_pf"] = loop["csw_pf"]

    # R0 from the switches and the summing node's deviation, less the offset
    vos = figures["vos_mv"] * 1e-3
    epsilon = loop["epsilon_mv"] * 1e-3
    delta = loop["delta_mv"] * 1e-3
    figures["r_loop_ohm"] = series * ((vcm + epsilon) * (vdd - vcm - vos)
                                      / ((vcm + vos) * (vdd - vcm - delta)) - 1)
    ci = figures["ci_pf"] * 1e-12
    figures["r_track_ohm"] = (1 - ratio) / ratio / (2 * math.pi * figures["gbw_mhz"] * 1e6 * ci)
    figures["r0_ohm"] = figures["r_array_ohm"] + figures["r_gate_ohm"] + figures["r_loop_ohm"]
    figures["r_series_check_ohm"] = (vdd - loop["vcm_v"] - delta) / (loop["sensor_ua"] * 1e-6) - rsens

    # loop gain per cycle as in the plan
    charge = figures["csw_pf"] * 1e-12 * vcm
    figures["alpha"] = charge / ci * abs(figures["dlnf_dv"])
    return figures


def parameters(figures, vdd):
    """lp_model parameters from the block figures"""
    return {
        "CSW": figures["csw_pf"] * 1e-12,
        "RATIO": figures["ratio"],
        "R_GATE": figures["r_gate_ohm"] - figures["r_series_ohm"],
        "R_ARRAY": figures["r_array_ohm"],
        "R_SERIES": figures["r_series_ohm"],
        "R_TAP": figures["r_tap_ohm"],
        "R_LOOP": figures["r_loop_ohm"],
        "R_UNIT": figures["r_unit_ohm"],
        "VOS": figures["vos_mv"] * 1e-3,
        "ALPHA": figures["alpha"],
        "F_TOP": figures["f_top_mhz"] * 1e6,
        "VDD": vdd,
    }


# Icarus model

def run_model(folder, values, rsens, stop_us, step=None):
    """rising edges of lp_model's out, in s, and the step time if any"""
    os.makedirs(folder, exist_ok=True)
    options = [f"-Ptb_model.{key}={value!r}" for key, value in values.items()]
    options.append(f"-Ptb_model.RSENS={float(rsens)!r}")
    options.append(f"-Ptb_model.T_STOP_US={float(stop_us)!r}")
    if step:
        options.append(f"-Ptb_model.RSTEP={float(step[0])!r}")
        options.append(f"-Ptb_model.T_STEP_US={float(step[1])!r}")
    image = os.path.join(folder, "tb_model.vvp")
    command = ["iverilog", "-g2012", "-o", image, *options,
               os.path.join(ROOT, "benches", "model", "tb_model.sv"),
               os.path.join(ROOT, "rtl", "lp_model.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed: {result.stderr.strip()}")
    edges, step_at, done = [], None, False
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["edge"]:
            edges.append(float(fields[1]) * 1e-9)
        elif fields[:1] == ["step"]:
            step_at = float(fields[1]) * 1e-9
        elif fields[:1] == ["done"]:
            done = True
        elif fields[:1] == ["error"]:
            raise BenchError(f"model: {line}")
    if not done:
        raise BenchError("the model testbench did not finish")
    return edges, step_at


def model_period(folder, values, rsens, settle=40, periods=64):
    """mean output period over 64 periods after settling, and the largest deviation in %"""
    output_period = 2 * values["CSW"] * (rsens + 6e3) * values["RATIO"] / (1 - values["RATIO"]) * 2
    stop_us = 12 + (settle + periods + 4) * output_period * 1e6
    edges, _ = run_model(folder, values, rsens, stop_us)
    if len(edges) < settle + periods + 1:
        raise BenchError(f"the model gave {len(edges)} edges, {settle + periods + 1} needed")
    return lapmeas.window_period(edges[settle:settle + periods + 1])


# converter on transistors

def converter(env):
    run_deck(env, "converter", "benches/model/converter.sp")
    _, means, deviation = lapmeas.window_table(os.path.join(env["dir"], "converter", "edges.dat"))
    return means[0], deviation


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true",
                        help="run the block simulations and write model_parameters.json only")
    args = parser.parse_args(argv)
    try:
        env = environment()
        log(f"corner {env['corner']}, vdd {env['vdd']} V")
        figures = blocks(env)
        values = parameters(figures, env["vdd"])
        with open(os.path.join(env["dir"], "model_parameters.json"), "w") as handle:
            json.dump({"corner": env["corner"], "figures": figures, "parameters": values},
                      handle, indent=2, sort_keys=True)
        if not args.blocks_only:
            model_mean, _ = model_period(os.path.join(env["dir"], "model"), values, RSENS)
            figures["t_model_us"] = model_mean * 1e6
            transistor_mean, deviation = converter(env)
            figures["t_transistor_us"] = transistor_mean * 1e6
            figures["transistor_dev_pct"] = deviation
            figures["signed_error_pct"] = 100 * (model_mean / transistor_mean - 1)
            figures["error_pct"] = abs(figures["signed_error_pct"])
    except (BenchError, lapmeas.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
