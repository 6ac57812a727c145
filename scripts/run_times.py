#!/usr/bin/env python3
"""Wall time of each simulation in a sign-off run"""

import sys
from pathlib import Path


def run_times(run):
    """seconds from each deck's writing to its log's last write, by bench and corner or sample"""
    times = {}
    # a deck runs from run.sp to run.log, a command bench from command.log.cmd to command.log
    starts = sorted(Path(run).glob("spec/*/*/run.sp")) + sorted(Path(run).glob("spec/*/*/command.log.cmd"))
    for deck in starts:
        log = deck.with_name("run.log" if deck.name == "run.sp" else "command.log")
        if not log.exists():
            raise FileNotFoundError(f"{log} is missing")
        bench, where = deck.parent.parent.name, deck.parent.name
        times.setdefault(bench, {})[where] = log.stat().st_mtime - deck.stat().st_mtime
    if not times:
        raise FileNotFoundError(f"{run}: no simulation folders")
    return times


def main(argv):
    if len(argv) != 1:
        print("usage: run_times.py build/signoff/NAME", file=sys.stderr)
        return 1
    try:
        times = run_times(argv[0])
    except OSError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print("| Bench | tt | slow_cold | fast_hot | Mismatch samples at tt |")
    print("|---|---|---|---|---|")
    for bench, runs in sorted(times.items()):
        corners = [f"{runs[c]:.0f}" if c in runs else "" for c in ("tt", "slow_cold", "fast_hot")]
        samples = [seconds for where, seconds in runs.items() if "sample" in where]
        spread = f"{len(samples)} runs, {min(samples):.0f} to {max(samples):.0f}" if samples else ""
        print(f"| {bench} | " + " | ".join(corners) + f" | {spread} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
