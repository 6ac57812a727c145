#!/usr/bin/env python3
"""Supply current at 100 kOhm, converter and counter."""

import os
import re
import resource
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import lapmeas  # noqa: E402

CELLS_HD = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
COUNTER = os.path.join(ROOT, "build", "lp_counter.spice")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def run_deck(name, values, includes, folder):
    """Write one deck below the corner's header, run it and return its printed figures."""
    with open(os.path.join(ROOT, "benches", name + ".sp")) as stream:
        text = stream.read()
    for key, value in values.items():
        text = text.replace(key, value)
    if "$" in text.replace("$&", ""):
        raise BenchError(f"{name}: unset placeholder in the deck")
    title, _, body = text.partition("\n")
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as stream:
        stream.write(title + "\n")
        stream.write("".join(f".include {path}\n" for path in includes))
        stream.write(body)

    log = os.path.join(folder, name + ".log")
    print(f"isupply: running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"isupply: {name} took {cpu:.1f} CPU s", flush=True)
    with open(log) as stream:
        output = stream.read()
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({errors[0] if errors else 'exit ' + str(result.returncode)})")
    figures = {}
    for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.M):
        figures[key] = float(value)
    return figures


def main():
    # refuse a counter netlist that was not extracted from the routed layout
    with open(COUNTER) as stream:
        if "extracted by Magic" not in stream.readline():
            raise BenchError(f"{COUNTER} is not the extracted counter, run make counter-netlist")

    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(SPICEINIT)
    edges = os.path.join(folder, "edges.dat")
    if os.path.exists(edges):
        os.remove(edges)

    # converter with its select drivers, current over 4 settled periods
    converter = run_deck("isupply", {"$ROOT": ROOT, "$CELLS_HD": CELLS_HD}, [header, netlist], folder)
    for figure in ("converter_ua", "period_us"):
        if figure not in converter:
            raise BenchError(f"isupply: {figure} was not printed")
    window = lapmeas.windows(edges)

    # routed counter from its extracted layout, out at the converter's period
    period = converter["period_us"] * 1e-6
    values = {
        "$ROOT": ROOT,
        "$OUT_PERIOD": f"{period:.6g}",
        "$OUT_WIDTH": f"{period / 2 - 2e-9:.6g}",
        "$STOP_TIME": f"{100e-9 + period:.6g}",
    }
    counter = run_deck("isupply_counter", values, [header], folder)
    if "counter_ua" not in counter:
        raise BenchError("isupply_counter: counter_ua was not printed")

    print(f"converter_ua = {converter['converter_ua']:.6g}")
    print(f"counter_ua = {counter['counter_ua']:.6g}")
    print(f"idd_ua = {converter['converter_ua'] + counter['counter_ua']:.6g}")
    print(f"period_us = {converter['period_us']:.6g}")
    print(f"period_dev_pct = {window['period_dev_pct']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, BenchError, lapmeas.MeasureError) as error:
        print(f"isupply: {error}", file=sys.stderr)
        sys.exit(1)
