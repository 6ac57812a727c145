#!/usr/bin/env python3
"""Probe decks on the configured cells"""

import glob
import json
import os
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class ProbeError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ProbeError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise ProbeError(f"{name} is not a file: {os.environ[name]}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.path.abspath(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
    }


def subcircuit(text, name):
    """lines of one .subckt in a netlist, continuation lines joined"""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    start = None
    for index, line in enumerate(joined):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            start = index
        elif start is not None and fields and fields[0].lower() == ".ends":
            return joined[start:index + 1]
    raise ProbeError(f"no complete .subckt {name} in the netlist")


def replace_line(text, pattern, replacement, what):
    """replace exactly one line that matches pattern, or fail naming what was looked for"""
    lines = text.split("\n")
    hits = [index for index, line in enumerate(lines) if re.match(pattern, line)]
    if len(hits) != 1:
        raise ProbeError(f"expected one line with {what} in the deck, found {len(hits)}")
    lines[hits[0]] = replacement
    return "\n".join(lines)


def run_deck(env, name, body, includes):
    """write a deck below the given includes, run ngspice in the bench folder and return its figures"""
    title, _, rest = body.partition("\n")
    if re.search(r"\$(?!&)[A-Za-z]", rest):
        raise ProbeError(f"{name}: unset placeholder in the deck")
    deck = os.path.join(env["dir"], name + ".sp")
    with open(deck, "w") as handle:
        handle.write(title + "\n")
        handle.write("".join(f".include {path}\n" for path in includes))
        handle.write(rest)
    with open(os.path.join(env["dir"], ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    print(f"{name}: ngspice started", flush=True)
    log = os.path.join(env["dir"], name + ".log")
    with open(log, "w") as output:
        code = subprocess.call(["ngspice", "-b", deck], cwd=env["dir"], stdout=output, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if code != 0 or errors:
        raise ProbeError(f"{name}: ngspice failed ({errors[0] if errors else 'exit ' + str(code)})")
    print(f"{name}: ngspice finished", flush=True)

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# records of finished runs

def commit(root):
    """short commit of the tree, marked where the cells, layouts or benches differ from it"""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "layout", "benches", "scripts",
                                  "runs/*.toml"], cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        raise ProbeError("git could not name the commit")
    return head + (" with uncommitted changes" if changed.strip() else "")


def corner_runs(runs, bench, result, labels):
    """each run's result file and CPU seconds, by label; a run that did not finish is left out"""
    found = {}
    for label in labels:
        paths = glob.glob(os.path.join(runs, label, "spec", bench, "*", result))
        if len(paths) != 1:
            continue
        with open(paths[0]) as handle:
            data = json.load(handle)
        cpu = None
        try:
            with open(os.path.join(runs, label + ".time")) as handle:
                fields = handle.read().split()
            cpu = float(fields[-2]) + float(fields[-1])
        except (OSError, ValueError, IndexError):
            pass
        found[label] = (data, cpu)
    if not found:
        raise ProbeError(f"no finished {bench} run under {runs}")
    return found
