"""Drawn bias of lapperiod"""

import core

# Two mirror rows in common centroid, the diode in the middle of both
MIRROR = {"s": "x", "v": "ib_vco", "i": "ib_int", "n": "nbias", "d": "pbias"}
MIRROR_ROWS = ("vidns", "sndiv")

RES_UNITS = 4
RES_LENGTH = 56.58


def capacitor(cell, x, y, side, bottom, top):
    """Draw one MIM unit and join its bottom plate to one met2 track, its top plate to another."""
    core.mim(cell, x, y, side, side, contact=False)

    # Reach the bottom plate on a met3 tab at the right, because no via2 may sit under capm.
    tab = x + side + 0.9
    core.rect(cell, "met3", x + side, y - 0.2, tab + 0.5, y + side + 0.2)
    core.drop(cell, bottom, tab, "met3")

    # bring the top plate's track up on met4 clear of the bottom plate
    clear = top[2] < y - 1.0 or top[2] > y + side + 1.0
    via_x = x + side / 2 if clear else tab + 1.3
    core.drop(cell, top, via_x, "met4")
    core.rect(cell, "met4", x + 1.0, y + 0.195, via_x + 0.3, y + 0.8)
    core.rect(cell, "met4", via_x - 0.3, min(top[2], y + 0.195), via_x + 0.3, max(top[2], y + 0.8))
    return via_x + 0.3


def draw_bias(out):
    cell = core.layout.create_cell("lp_bias")

    # Each two units of the four share a drain, and the single unit has its own diffusion between them.
    pair = [
        (4, 2, ["nbias"] * 2, ["nsrc", "pbias", "nsrc"], False),
        (4, 2, ["nbias"], ["nbias", "vss"], False),
        (4, 2, ["nbias"] * 2, ["nsrc", "pbias", "nsrc"], False),
    ]
    logic_n = [
        (0.42, 0.15, ["en"], ["enb", "vss"], False),
        (0.42, 0.15, ["enb"], ["nbias", "vss"], False),
        (0.42, 0.15, ["enb"], ["x", "vss"], False),
        (0.42, 0.15, ["x"], ["y", "vss"], False),
        (0.42, 10, ["y"] * 4, ["x", "hold1", "hold2", "hold3", "vss"], False),
        (1, 0.5, ["y", "en"], ["pbias", "kick", "vss"], False),
    ]
    logic_p = [
        (0.84, 0.15, ["en"], ["enb", "vdd"], False),
        (0.42, 0.15, ["en"], ["pbias", "vdd"], False),
        (0.84, 0.15, ["x"], ["y", "vdd"], False),
    ]
    rows = [("n", pair), ("n", logic_n), ("p", logic_p)]
    for order in MIRROR_ROWS:
        columns = ["vdd"]
        for unit in order:
            columns += [MIRROR[unit], "vdd"]
        rows.append(("p", [(2, 4, ["pbias"] * 2 * len(order), columns, False)]))

    # stack the rows
    groups, channels, widths, top = [], [], [], 0.0
    for kind, devices in rows:
        tracks, top, width = core.row(cell, top + 1.0, devices, kind)
        groups += tracks
        channels.append(tracks)
        widths.append(width)
    right = max(widths)

    # place the start-up capacitors beside the narrow rows
    side = 5.0
    below_pair, below_n, below_p = channels[0][0], channels[1][0], channels[2][0]
    cap_x = widths[0] + 3.0
    capacitor(cell, cap_x, below_pair["vss"][2] - 1.0, side, below_pair["vss"], below_n["x"])
    cap_x = widths[2] + 3.0
    edge = capacitor(cell, cap_x, below_p["y"][2] - 1.0, side, below_p["y"], below_p["vdd"])
    right = max(right, edge)

    # fold the set resistor into a string of equal units
    nodes = ["nsrc"] + [f"r{k}" for k in range(1, RES_UNITS)] + ["vss"]
    units = core.string({"set": nodes}, ["set"] * RES_UNITS)
    bottom, top_pins, (_, ry1, _, ry2) = core.res_array(cell, right + 3.0, 4.0, RES_LENGTH, units, dummies=1)
    groups.append(core.channel(cell, bottom, ry1 - 1.0, -core.TRACK, keep=("vss", "nsrc")))
    core.channel(cell, top_pins, ry2 + 1.0, core.TRACK)

    places = core.risers(cell, groups, -1.5, order=("vss", "vdd", "pbias", "nbias", "nsrc"))
    core.ports(cell, ("vdd", "vss", "en", "ib_int", "ib_vco"), places, groups)
    core.finish(cell, core.bounds(cell), out)
