"""Drawn oscillator of lapperiod"""

from pathlib import Path

import core

SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "lp_vco.spice"

# Rows from bottom to top, each a list of diffusions. A diffusion is a chain of
# devices in series order, optionally with the net of its first column.
ROWS = [
    ("n", [("xmenn",), ("xms1", "xms2"), ("xms3",), ("xmrst",), ("xmsetn",)]),
    ("p", [("xmenp",), ("xmpd",), ("xmvi",), ("xms4", "xms5"), ("xms6",), ("xmsetp",)]),
    # reset latch as a mirrored pair, then the ground request and the non-overlap gates
    ("n", [("xmq5", "xmq6", "vss"), ("xmq4",), ("xmqb4", "xmqb3", "qb"),
           ("xmgr3", "xmgr4", "vss"), ("xmgrn",),
           ("xmx3", "xmx4", "vss"), ("xmg4",), ("xmg3",)]),
    ("p", [("xmq1", "xmq2", "xmq3"), ("xmqb2", "xmqb1"),
           ("xmgr1", "xmgr2"), ("xmgrp",),
           ("xmx1", "xmx2"), ("xmg2", "xmg1")]),
    # gap delays and one-shot around the mirrors that starve them
    ("n", [("xmxd1n",), ("xmxd2n",), ("xmxd2e",), ("xmxd3n",), ("xmxd4n",),
           ("xmgd1n",), ("xmgd2n",), ("xmgd3n",), ("xmgd4n",),
           ("xmos1e",), ("xmos1n",), ("xmos1v",), ("xmos2n",)]),
    # starved-delay and one-shot mirrors beside the bias diode, fingers parallel to it
    ("n", [("xmos1b*4", "oss"), ("xmxd2b*8", "xd2s"), ("xmbias",), ("xmgd2b*8", "gd2s"), ("xmbcap*2", "vss")]),
    ("p", [("xmxd1p",), ("xmxd2p",), ("xmxd3p",), ("xmxd4p",),
           ("xmgd1p",), ("xmgd2p",), ("xmgd3p",), ("xmgd4p",),
           ("xmos1p",), ("xmos2p",), ("xcxd*2",), ("xcgd*2",), ("xcos*4",)]),
    # ramp reset driver, phase and output buffers
    ("n", [("xmr1n", "xmr2n", "rst1"), ("xmb1n", "xmb2n", "gph_b"),
           ("xmphgn", "xmphgbn", "phg"), ("xmphtn", "xmphtbn", "pht"),
           ("xmo1n",), ("xmo2n",)]),
    ("p", [("xmr1p", "xmr2p", "rst1"), ("xmb1p", "xmb2p", "gph_b"),
           ("xmphgp", "xmphgbp", "phg"), ("xmphtp", "xmphtbp", "pht"),
           ("xmo1p",), ("xmo2p",)]),
    # toggle, master pairs then slave pairs, each pair mirrored about its shared supply
    ("n", [("xtmsn1", "xtmsn2", "xtmrn2", "xtmrn1", "ms"),
           ("xtmqn1", "xtmqn2", "xtmqbn3", "xtmqbn2", "xtmqbn1", "mq"),
           ("xtssn1", "xtssn2", "xtssn3", "xtsrn2", "xtsrn1", "ss"),
           ("xtsqn1", "xtsqn2", "xtsqbn3", "xtsqbn2", "xtsqbn1", "tq")]),
    ("p", [("xtmsp1", "xtmsp2", "xtmrp2", "xtmrp1", "vdd"),
           ("xtmqp1", "xtmqp2", "xtmqbp2", "xtmqbp1", "xtmqbp3", "vdd"),
           ("xtssp3", "xtssp1", "xtssp2", "xtsrp2", "xtsrp1", "ss"),
           ("xtsqp1", "xtsqp2", "xtsqbp2", "xtsqbp1", "xtsqbp3", "vdd")]),
]
# Risers nearest the rows go to the Schmitt output, whose weak pull-up must release set within the
# ground phase, and to the starved and pulse nodes, whose load sets the phase timing, each between
# quiet risers. The bias line lies farthest out.
NEAR = ("trig", "vss", "xd2", "vdd", "gd2", "en_b", "osn", "ramp", "set", "xd2s", "gd2s", "oss", "xd1", "gd1",
        "xd3", "gd3", "clear", "xfer", "gph", "xfer_late", "gph_late", "ground", "ground_b", "q", "qb")
# Track order in every channel: each starved node runs between nets of the other delay,
# which are static while it falls.
TRACKS = ("xd1", "gd2", "xd3", "gd1", "xd2", "gd3", "xd2s", "osn", "xfer_late", "gd2s", "oss", "gph_late", "clear")
PORTS = ("vdd", "vss", "en", "vctl", "ib", "phg", "phg_b", "pht", "pht_b", "out")

# column pitch of fingers with different gates, so that their contact pads clear each other
SPREAD_SD = 0.45


def devices():
    """Read each transistor's drain, gate, source, kind, w and l from the schematic."""
    table = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("x") or "fet_01v8" not in line:
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        kind = "n" if "nfet" in words[5] else "p"
        table[words[0]] = (words[1], words[2], words[3], kind, float(params["w"]), float(params["l"]),
                           words[5].endswith("_lvt"))
    return table


def chain(table, names):
    """Return w, l, the gate of each finger, the net of each column and lvt of one diffusion.

    A name written NAME*N is one device drawn as N fingers of w/N.
    """
    start = None
    if names[-1].split("*")[0] not in table:
        names, start = names[:-1], names[-1]
    split = [(name.split("*")[0], int(name.split("*")[1]) if "*" in name else 1) for name in names]
    first = table[split[0][0]]
    width = first[4] / split[0][1]
    if start is None:
        start = first[0] if len(names) == 1 else next(n for n in (first[0], first[2]) if n not in table[split[1][0]][::2])
    columns, gates = [start], []
    for name, fingers in split:
        drain, gate, source, _, w, l, lvt = table[name]
        assert (w / fingers, l, lvt) == (width, first[5], first[6]), f"vco: {name} differs in size within its diffusion"
        for _ in range(fingers):
            assert columns[-1] in (drain, source), f"vco: {name} does not continue its diffusion"
            columns.append(source if columns[-1] == drain else drain)
            gates.append(gate)
    return width, first[5], gates, columns, first[6]


def ordered(nets):
    return sorted(nets, key=lambda net: (TRACKS.index(net) if net in TRACKS else len(TRACKS), net))


def draw_vco(out):
    cell = core.layout.create_cell("lp_vco")
    table = devices()
    rows = [(kind, [chain(table, names) for names in diffusions]) for kind, diffusions in ROWS]
    drawn = [name.split("*")[0] for _, diffusions in ROWS for names in diffusions for name in names
             if name.split("*")[0] in table]
    assert sorted(drawn) == sorted(table), "vco: the rows do not hold every transistor once"

    # route a net only where it has more than one column, or is a gate or a port
    uses = {}
    for _, diffusions in rows:
        for _, _, gates, columns, _ in diffusions:
            for net in columns:
                uses[net] = uses.get(net, 0) + 1
            for net in gates:
                uses[net] = uses.get(net, 0) + 2
    routed = {net for net, count in uses.items() if count > 1} | set(PORTS)

    # stack the rows
    groups, top, right, ramp_track, vss_track = [], 0.0, 0.0, None, None
    for kind, diffusions in rows:
        tracks, top, width = core.row(cell, top + 1.0, diffusions, kind, routed=routed, order=ordered,
                                      spread=SPREAD_SD)
        groups += tracks
        right = max(right, width)
        if ramp_track is None and "ramp" in tracks[0]:
            ramp_track, vss_track = tracks[0]["ramp"], tracks[0]["vss"]
    nets = {net for tracks in groups for net in tracks}
    far = [net for net in ("en", "ib") if net in nets]
    order = list(NEAR) + sorted(nets - set(NEAR) - set(far)) + far
    places = core.risers(cell, groups, -1.5, order=order)

    # place the timing capacitor beside the rows, bottom plate on vss and top plate on ramp
    side = 10.0
    cap_x, cap_y = right + 3.0, ramp_track[2] + 3.0
    core.mim(cell, cap_x, cap_y, side, side)
    core.drop(cell, vss_track, cap_x + side + 1.33, "met3")
    core.rect(cell, "met3", cap_x + side + 1.0, vss_track[2] - 0.25, cap_x + side + 1.66, cap_y)
    core.drop(cell, ramp_track, cap_x + 2.5, "met4")
    core.rect(cell, "met4", cap_x + 2.0, ramp_track[2] - 0.25, cap_x + 3.0, cap_y + 1.0)

    core.ports(cell, PORTS, places, groups)
    core.finish(cell, core.bounds(cell), out)
