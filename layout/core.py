"""Drawn core of lapperiod"""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "polyres": (66, 13),
    "rpm": (86, 20), "boundary": (235, 4),
}
PIN = {"met1": 68, "met2": 69, "met3": 70, "met4": 71}

# cut size, spacing, lower and upper enclosure of each contact
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.2, 0.2, 0.085, 0.065),
    "via3": (0.2, 0.2, 0.09, 0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
VIAS = ["mcon", "via", "via2", "via3"]

TRACK = 0.7
SD = 0.29
RES_W, RES_PITCH = 1.41, 2.0

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """Fill a box with a centred grid of square cuts."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
    y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via(cell, x, y, low, high):
    """Stack single vias from layer low to layer high, centred on x, y."""
    for level in range(STACK.index(low), STACK.index(high)):
        name = VIAS[level]
        size, _, below, above = CUTS[name]
        half = size / 2
        rect(cell, name, x - half, y - half, x + half, y + half)
        for metal, margin in ((STACK[level], below), (STACK[level + 1], above)):
            mx, my = margin if isinstance(margin, tuple) else (margin, margin)
            if metal in ("met3", "met4"):
                # pad up to the minimum area of met3 and met4
                mx, my = max(mx, 0.25 - half), max(my, 0.25 - half)
            rect(cell, metal, x - half - mx, y - half - my, x + half + mx, y + half + my)


def label(cell, metal, x, y, name):
    layer = layout.layer(PIN[metal], 16)
    cell.shapes(layer).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.shapes(layer).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def ring(cell, x1, y1, x2, y2, kind):
    """Draw a substrate (ptap) or well (ntap) ring on li, with met1 on its sides."""
    width = 0.5
    implant = "psdm" if kind == "ptap" else "nsdm"
    sides = ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width))
    for k, (bx1, by1, bx2, by2) in enumerate(sides):
        rect(cell, "tap", bx1, by1, bx2, by2)
        rect(cell, "li", bx1, by1, bx2, by2)
        rect(cell, implant, bx1 - 0.13, by1 - 0.13, bx2 + 0.13, by2 + 0.13)
        inset = 0.165 if k < 2 else 0.17
        cuts(cell, "licon", bx1 + 0.165, by1 + inset, bx2 - 0.165, by2 - inset, 0.17, 0.17)
    for sx in (x1, x2 - width):
        cuts(cell, "mcon", sx + 0.165, y1 + width, sx + width - 0.165, y2 - width, 0.17, 0.19)
        rect(cell, "met1", sx + 0.1, y1 + width - 0.06, sx + width - 0.1, y2 - width + 0.06)
    if kind == "ntap":
        rect(cell, "nwell", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)


def resistor(cell, x, y, length):
    """Draw one res_high_po unit of w 1.41 with its heads; returns the head pins."""
    half = RES_W / 2
    rect(cell, "poly", x - half, y - 2.08, x + half, y + length + 2.08)
    rect(cell, "polyres", x - half, y, x + half, y + length)
    rect(cell, "npc", x - 0.8, y - 2.175, x + 0.8, y + length + 2.175)
    for base, sign in ((y, -1), (y + length, 1)):
        rect(cell, "li", x - half, base - sign * 0.08, x + half, base + sign * 2.08)
        for cx in (-0.45, 0.26):
            rect(cell, "licon", x + cx, base, x + cx + 0.19, base + sign * 2.0)
        cuts(cell, "mcon", x - 0.625, min(base, base + sign * 2.0), x + 0.625, max(base, base + sign * 2.0), 0.17, 0.19)
        rect(cell, "met1", x - 0.655, base - sign * 0.055, x + 0.655, base + sign * 2.05)
    return {"bottom": (x, y - 2.05), "top": (x, y + length + 2.05)}


def channel(cell, pins, y0, step, span=None, keep=()):
    """Route pins on met2 tracks stacked from y0 by step; met1 stubs reach each track.

    pins are (net, x, y, width) with the met1 stub starting at y. Nets listed
    in keep get their own track over the whole span, the others share tracks.
    """
    nets = {}
    for net, x, y, width in pins:
        nets.setdefault(net, []).append((x, y, width))
    order = [n for n in keep if n in nets] + sorted((n for n in nets if n not in keep),
                                                    key=lambda n: min(p[0] for p in nets[n]))
    tracks, ends = {}, []
    for net in order:
        xs = [p[0] for p in nets[net]]
        x1, x2 = (span if net in keep and span else (min(xs), max(xs)))
        x1, x2 = min(x1, min(xs)) - 0.3, max(x2, max(xs)) + 0.3
        slot = len(ends)
        if net not in keep:
            slot = next((k for k, end in enumerate(ends) if end is not None and end < x1 - 0.5), len(ends))
        if slot == len(ends):
            ends.append(None)
        if net not in keep:
            ends[slot] = x2
        yt = y0 + step * slot
        rect(cell, "met2", x1, yt - 0.15, x2, yt + 0.15)
        tracks[net] = (x1, x2, yt)
        for x, y, width in nets[net]:
            rect(cell, "met1", x - width / 2, y, x + width / 2, yt + (0.15 if step > 0 else -0.15))
            via(cell, x, yt, "met1", "met2")
    return tracks


def res_array(cell, x, y, length, units, dummies=2):
    """Draw a row of resistor units with dummies at both ends inside a ptap ring.

    units are (bottom net, top net). Dummies are tied to the ring, so LVS drops them.
    """
    count = len(units) + 2 * dummies
    x_ring1, x_ring2 = x, x + (count + 1) * RES_PITCH
    y_ring1, y_ring2 = y - 3.5, y + length + 3.5
    ring(cell, x_ring1, y_ring1, x_ring2, y_ring2, "ptap")
    rect(cell, "rpm", x + RES_PITCH / 2, y - 2.28, x_ring2 - RES_PITCH / 2, y + length + 2.28)
    rect(cell, "psdm", x_ring1, y_ring1, x_ring2, y_ring2)
    bottom, top = [], []
    for k in range(count):
        ux = x + (k + 1) * RES_PITCH
        heads = resistor(cell, ux, y, length)
        if k < dummies or k >= count - dummies:
            side = x_ring1 + 0.25 if k < dummies else x_ring2 - 0.25
            for end, (_, hy) in heads.items():
                rect(cell, "met1", side, hy, ux, hy + (1.9 if end == "bottom" else -1.9))
            continue
        net_bottom, net_top = units[k - dummies]
        bottom.append((net_bottom, ux, heads["bottom"][1], 0.5))
        top.append((net_top, ux, heads["top"][1], 0.5))
    bottom.append(("vss", x_ring1 + 0.25, y_ring1 + 0.5, 0.3))
    return bottom, top, (x_ring1, y_ring1, x_ring2, y_ring2)


def string(nets, columns):
    """Order the units of series strings into columns, alternating their direction.

    nets maps each leg to its node list; columns lists the leg of each column.
    """
    used = {leg: 0 for leg in nets}
    units = []
    for leg in columns:
        k = used[leg]
        used[leg] += 1
        a, b = nets[leg][k], nets[leg][k + 1]
        units.append((a, b) if k % 2 == 0 else (b, a))
    return units


def mos(cell, x, y, w, l, gates, columns, kind, lvt=False, sd=SD):
    """Draw one multi-finger transistor; returns its source-drain and gate pins.

    gates lists the net of each finger, columns the net of each diffusion column.
    Consecutive fingers on one net share a poly bar above the channel, and sd is
    the width of each diffusion column between fingers.
    """
    count = len(gates)
    x_end = x + count * l + (count + 1) * sd
    rect(cell, "diff", x, y, x_end, y + w)
    rect(cell, "nsdm" if kind == "n" else "psdm", x - 0.13, y - 0.13, x_end + 0.13, y + w + 0.13)
    if lvt:
        rect(cell, "lvtn", x - 0.2, y - 0.35, x_end + 0.2, y + w + 0.35)
    below = []
    for k, net in enumerate(columns):
        cx = x + sd / 2 + k * (l + sd)
        cuts(cell, "licon", cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06, 0.17, 0.17)
        rect(cell, "li", cx - 0.085, y - 0.02, cx + 0.085, y + w + 0.02)
        cuts(cell, "mcon", cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06, 0.17, 0.19)
        rect(cell, "met1", cx - 0.145, y, cx + 0.145, y + w)
        below.append((net, cx, y + w / 2, 0.29))
    bar = y + w + 0.2
    for k in range(count):
        gx = x + sd + k * (l + sd)
        rect(cell, "poly", gx, y - 0.13, gx + l, bar + 0.37)
    above, k = [], 0
    while k < count:
        end = k
        while end + 1 < count and gates[end + 1] == gates[k]:
            end += 1
        gx1, gx2 = x + sd + k * (l + sd), x + sd + end * (l + sd) + l
        grow = max(0.0, (0.37 - (gx2 - gx1)) / 2)
        gx1, gx2 = gx1 - grow, gx2 + grow
        rect(cell, "poly", gx1, bar, gx2, bar + 0.37)
        cuts(cell, "licon", gx1 + 0.05, bar + 0.1, gx2 - 0.05, bar + 0.27, 0.17, 0.17)
        rect(cell, "li", gx1 - 0.03, bar + 0.1, gx2 + 0.03, bar + 0.27)
        cuts(cell, "mcon", gx1 + 0.05, bar + 0.1, gx2 - 0.05, bar + 0.27, 0.17, 0.19)
        rect(cell, "met1", gx1 - 0.03, bar + 0.04, gx2 + 0.03, bar + 0.33)
        above.append((gates[k], (gx1 + gx2) / 2, bar + 0.2, 0.29))
        k = end + 1
    rect(cell, "npc", x, bar, x_end, bar + 0.37)
    return below, above, x_end


def row(cell, y, devices, kind, x=0.0, routed=None, order=sorted, spread=None):
    """Place transistors side by side in one ring and route them to met2 tracks.

    devices are (w, l, gates, columns, lvt). Source-drain tracks lie below the
    ring, gate tracks above. Returns the tracks and the top of the row. Only the
    source-drain nets in routed get a track where routed is given, order sorts
    the tracks, and spread widens the columns of a short device whose fingers
    have gates of their own, so that their contact pads clear each other.
    """
    supply = "vss" if kind == "n" else "vdd"
    sd_nets = {supply} | {n for d in devices for n in d[3] if routed is None or n in routed}
    gate_nets = {n for d in devices for n in d[2]}
    ring_y1 = y + len(sd_nets) * TRACK + 0.6
    base = ring_y1 + 1.5
    height = max(d[0] for d in devices)
    ring_y2 = base + height + 1.6
    cursor, below, above = x + 2.0, [], []
    for w, l, gates, columns, lvt in devices:
        sd = SD
        if spread and l < 0.5 and any(a != b for a, b in zip(gates, gates[1:])):
            sd = spread
        pins_below, pins_above, cursor = mos(cell, cursor, base, w, l, gates, columns, kind, lvt, sd)
        below += [pin for pin in pins_below if routed is None or pin[0] in routed]
        above += pins_above
        cursor += 1.2
    ring(cell, x, ring_y1, cursor + 0.8, ring_y2, "ptap" if kind == "n" else "ntap")
    below.append((supply, x + 0.25, ring_y1 + 0.6, 0.3))
    tracks = channel(cell, below, ring_y1 - 0.6, -TRACK, keep=[supply] + order(sd_nets - {supply}))
    tracks_above = channel(cell, above, ring_y2 + 0.8, TRACK, keep=order(gate_nets))
    top = ring_y2 + 0.8 + len(gate_nets) * TRACK
    return [tracks, tracks_above], top, cursor + 0.8


def risers(cell, groups, x0, order=()):
    """Join the tracks of every net that has more than one on a met3 riser left of x0."""
    nets = {}
    for tracks in groups:
        for net, track in tracks.items():
            nets.setdefault(net, []).append(track)
    joined = [n for n in order if n in nets] + sorted(n for n in nets if n not in order and len(nets[n]) > 1)
    places = {}
    for k, net in enumerate(joined):
        rx = x0 - k * 1.0
        ys = [t[2] for t in nets[net]]
        rect(cell, "met3", rx - 0.25, min(ys) - 0.25, rx + 0.25, max(ys) + 0.25)
        for x1, x2, yt in nets[net]:
            rect(cell, "met2", rx - 0.3, yt - 0.15, x1, yt + 0.15)
            via(cell, rx, yt, "met2", "met3")
        places[net] = (rx, min(ys), max(ys))
    return places


def mim(cell, x, y, w, l, contact=True):
    """Draw one cap_mim_m3_1 unit; the bottom plate contact strip lies at its right.

    The top plate is contacted along its lower edge only. Magic counts every met4
    over met3 as wiring capacitance, also over capm, so a full met4 plate would
    add some 4 % to each unit in the extracted netlist.
    """
    rect(cell, "capm", x, y, x + w, y + l)
    rect(cell, "met3", x - 0.2, y - 0.2, x + w + (1.66 if contact else 0.2), y + l + 0.2)
    cuts(cell, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + 0.7, 0.2, 0.2)
    rect(cell, "met4", x + 0.195, y + 0.195, x + w - 0.195, y + 0.8)
    if not contact:
        return
    cuts(cell, "via3", x + w + 1.3, y + 0.2, x + w + 1.5, y + l - 0.2, 0.2, 0.2)
    rect(cell, "met4", x + w + 1.16, y + 0.06, x + w + 1.64, y + l - 0.06)


def drop(cell, track, x, layer):
    """Extend a met2 track to x and stack vias up to layer there."""
    x1, x2, yt = track
    rect(cell, "met2", min(x1, x - 0.3), yt - 0.15, max(x2, x + 0.3), yt + 0.15)
    via(cell, x, yt, "met2", layer)


def ports(cell, names, places, groups):
    """Label each port on its riser, or on its only track."""
    for net in names:
        if net in places:
            rx, ry, _ = places[net]
            label(cell, "met3", rx, ry, net)
        else:
            track = next(t[net] for t in groups if net in t)
            label(cell, "met2", track[0] + 0.3, track[2], net)


def mim_array(cell, x, y, side, pitch, columns, rows):
    """Draw a grid of equal MIM units with their bottom plates strapped on met3.

    The top plates of a row are strapped along their lower edges on met4, and
    the straps run on to x - 3 for a spine on the left.
    """
    for i in range(columns):
        for j in range(rows):
            ux, uy = x + i * pitch, y + j * pitch
            mim(cell, ux, uy, side, side, contact=False)
            mid_x, mid_y = ux + side / 2, uy + side / 2
            if i + 1 < columns:
                rect(cell, "met3", mid_x, mid_y - 1.0, mid_x + pitch, mid_y + 1.0)
            if j + 1 < rows:
                rect(cell, "met3", mid_x - 1.0, mid_y, mid_x + 1.0, mid_y + pitch)
    for j in range(rows):
        uy = y + j * pitch
        rect(cell, "met4", x - 3.5, uy + 0.195, x + (columns - 1) * pitch + side / 2, uy + 0.8)


def bounds(cell):
    box = cell.dbbox()
    return (box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5)


def finish(cell, box, out):
    rect(cell, "boundary", *box)
    path = out / f"{cell.name}.gds"
    cell.write(str(path))
    print(f"core: wrote {path} ({box[2] - box[0]:.1f} x {box[3] - box[1]:.1f} um)")


# ladder
def draw_ladder(out):
    cell = layout.create_cell("lp_ladder")
    length = 215.9
    taps = {2: "t1", 4: "t2", 8: "t3", 16: "t4"}
    nodes = ["lb"] + [taps.get(k, f"n{k}") for k in range(1, 17)]
    units = string({"a": nodes}, ["a"] * 16)
    bottom, top, (x1, y1, x2, y2) = res_array(cell, 0, 0, length, units)
    low = channel(cell, bottom, y1 - 1.0, -TRACK, keep=("vss",), span=(x1, x2))
    channel(cell, top, y2 + 1.0, TRACK)
    for net in ("vss", "lb", "t1", "t2", "t3", "t4"):
        label(cell, "met2", low[net][0] + 0.3, low[net][2], net)
    finish(cell, bounds(cell), out)


# divider
def draw_divider(out):
    cell = layout.create_cell("lp_divider")
    legs = {
        "a": ["vdd"] + [f"n{k}" for k in range(1, 6)] + ["vcm"],
        "b": ["vcm"] + [f"n{k}" for k in range(7, 12)] + ["mid"],
        "c": ["mid"] + [f"n{k}" for k in range(13, 18)] + ["vss"],
    }
    units = string(legs, list("abccba" * 3))
    bottom, top, (x1, y1, x2, y2) = res_array(cell, 0, 0, 215.9, units)
    low = channel(cell, bottom, y1 - 1.0, -TRACK, keep=("vss", "vdd", "vcm"), span=(x1, x2))
    channel(cell, top, y2 + 1.0, TRACK)
    for net in ("vdd", "vcm", "vss"):
        label(cell, "met2", low[net][0] + 0.3, low[net][2], net)
    finish(cell, bounds(cell), out)


# switched capacitor
def draw_sc(out):
    cell = layout.create_cell("lp_sc")
    n_tracks, top, _ = row(cell, 0, [
        (1, 0.15, ["phg"], ["vss", "top"], False),
        (1, 0.15, ["pht"], ["top", "sum"], False),
    ], "n")
    p_tracks, top, right = row(cell, top + 1.0, [
        (0.42, 0.15, ["phg_b"], ["vss", "top"], False),
        (4, 0.35, ["pht_b"], ["top", "sum"], True),
    ], "p")
    groups = n_tracks + p_tracks
    places = risers(cell, groups, -1.5, order=("sum", "top", "vss"))
    side = 24.4
    cap_x, cap_y = right + 3.0, top + 2.0
    mim(cell, cap_x, cap_y, side, side)
    rect(cell, "met3", cap_x + side + 1.0, n_tracks[0]["vss"][2] - 0.25, cap_x + side + 1.66, cap_y)
    drop(cell, n_tracks[0]["vss"], cap_x + side + 1.33, "met3")
    rect(cell, "met4", cap_x + 2.0, n_tracks[0]["top"][2] - 0.25, cap_x + 3.0, cap_y + 1.0)
    drop(cell, n_tracks[0]["top"], cap_x + 2.5, "met4")
    ports(cell, ("vdd", "vss", "sum", "phg", "phg_b", "pht", "pht_b"), places, groups)
    finish(cell, bounds(cell), out)


# integrator
def draw_integrator(out):
    cell = layout.create_cell("lp_integrator")
    # The diode takes the first finger, and each drain column below serves two fingers.
    drains = ["vctl", "vctl", "vctl", "tail", "vctl", "vctl", "vctl", "vctl", "tail", "vctl", "vctl", "vctl"]
    bias_columns = ["ib"] + [n for d in drains for n in ("vss", d)] + ["vss"]
    pair_gates = [g for g in "abbaabba" for _ in range(2)]
    pair_columns = ["tail"]
    for g in "abbaabba":
        pair_columns += ["d1" if g == "a" else "d2", "tail"]
    rows = [
        ("n", [(4, 4, ["ib"] * 25, bias_columns, False)]),
        ("n", [(10, 5, ["vcm" if g == "a" else "sum" for g in pair_gates], pair_columns, False)]),
        ("n", [(0.42, 0.15, ["en"], ["en_b", "vss"], False),
               (0.42, 0.15, ["en_b"], ["ib", "vss"], False),
               (1, 0.5, ["en_b"], ["vctl", "sum"], False)]),
        ("p", [(0.84, 0.15, ["en"], ["en_b", "vdd"], False),
               (0.42, 0.15, ["en"], ["d1", "vdd"], False),
               (1, 0.5, ["en"], ["vctl", "sum"], False)]),
        ("p", [(8, 4, ["d2"] * 4, ["d2", "vdd", "d1", "vdd", "d2"], True)]),
        ("p", [(1.5, 1, ["d1"] * 20, ["vdd", "vctl"] * 10 + ["vdd"], True)]),
    ]
    groups, top, right = [], 0.0, 0.0
    for kind, devices in rows:
        tracks, top, width = row(cell, top + 1.0, devices, kind)
        groups += tracks
        right = max(right, width)

    # place the nulling resistor
    res_x = right + 3.0
    bottom, top_pins, (_, ry1, rx2, ry2) = res_array(cell, res_x, 4.0, 210.0, [("d1", "comp")], dummies=1)
    groups.append(channel(cell, bottom, ry1 - 1.0, -TRACK, keep=("vss", "d1")))
    comp = channel(cell, top_pins, ry2 + 1.0, TRACK)["comp"]
    places = risers(cell, groups, -1.5, order=("sum", "vcm", "d1", "d2", "tail", "vctl", "ib"))

    # draw Ci and the Miller capacitors
    side, pitch = 20.0, 23.5
    cap_x, cap_y = rx2 + 3.0, 4.0
    mim_array(cell, cap_x, cap_y, side, pitch, 7, 7)
    miller_y = cap_y + 7 * pitch
    for i in (1, 4):
        mim(cell, cap_x + i * pitch, miller_y, 21.0, 21.0, contact=False)
        rect(cell, "met3", cap_x + i * pitch + 9.0, miller_y - pitch + 10.0, cap_x + i * pitch + 11.0, miller_y + 1.0)
    rect(cell, "met4", cap_x + pitch - 2.0, miller_y + 0.195, cap_x + 4 * pitch + 10.0, miller_y + 0.8)
    drop(cell, comp, cap_x + pitch - 1.5, "met4")
    rect(cell, "met4", cap_x + pitch - 2.0, miller_y + 0.195, cap_x + pitch - 1.0, comp[2])

    # join Ci to the rows on a met4 spine
    sum_track = groups[3]["sum"]
    drop(cell, sum_track, cap_x - 3.0, "met4")
    rect(cell, "met4", cap_x - 3.5, min(sum_track[2], cap_y), cap_x - 2.5, cap_y + 6 * pitch + 0.8)
    vctl_track = groups[0]["vctl"]
    drop(cell, vctl_track, cap_x - 1.5, "met3")
    rect(cell, "met3", cap_x - 2.0, vctl_track[2] - 0.25, cap_x - 1.0, cap_y + 1.0)
    rect(cell, "met3", cap_x - 2.0, cap_y, cap_x + 1.0, cap_y + 1.0)
    ports(cell, ("vdd", "vss", "en", "vcm", "sum", "vctl", "ib"), places, groups)
    finish(cell, bounds(cell), out)


# mux
def draw_mux(out):
    cell = layout.create_cell("lp_mux")
    taps = [(50, 0.5, [f"sel{k}b"] * 2, ["vdd", f"t{k}", "vdd"], False) for k in range(1, 5)]
    logic_p = [(2, 0.15, ["sel0"], ["sel0b", "vdd"], False)]
    logic_p += [(0.42, 0.15, [f"sel{k}"], [a, b], False)
                for k, a, b in ((1, "vdd", "nor1"), (2, "nor1", "nor2"), (3, "nor2", "nor3"), (4, "nor3", "ladb"))]
    logic_p += [(0.42, 0.15, ["ladb"], ["lad", "vdd"], False)]
    logic_p += [(1, 0.15, [f"sel{k}"], [f"sel{k}b", "vdd"], False) for k in range(1, 5)]
    logic_n = [(1, 0.15, ["sel0"], ["sel0b", "vss"], False),
               (2, 0.15, ["sel0"], ["sens", "mid0"], False),
               (0.42, 1, ["sel0"], ["mid0", "inner0"], False),
               (0.42, 1, ["sel0b"], ["mid0", "vss"], False)]
    logic_n += [(0.42, 0.15, [f"sel{k}"], ["ladb", "vss"], False) for k in range(1, 5)]
    logic_n += [(0.42, 0.15, ["ladb"], ["lad", "vss"], False),
                (2, 0.15, ["lad"], ["lb", "midl"], False),
                (0.42, 1, ["lad"], ["midl", "sum"], False),
                (0.42, 1, ["ladb"], ["midl", "vss"], False)]
    logic_n += [(0.42, 0.15, [f"sel{k}"], [f"sel{k}b", "vss"], False) for k in range(1, 5)]
    gates = []
    for far, mid, near in (("sens", "mid0", "inner0"), ("lb", "midl", "sum")):
        gates.append((40, 0.35, ["sel0b" if far == "sens" else "ladb"] * 10,
                      [far, mid, far, mid, far, mid, near, mid, near, mid, near], True))
    groups, top = [], 0.0
    for kind, devices in (("p", taps), ("p", logic_p), ("n", logic_n), ("p", gates)):
        tracks, top, _ = row(cell, top + 1.0, devices, kind)
        groups += tracks

    # place the pad series resistor above the gates
    length = 20.5
    bottom, top_pins, (_, ry1, _, ry2) = res_array(cell, 0.0, top + 7.0, length, [("inner0", "sum")], dummies=1)
    groups.append(channel(cell, bottom, ry1 - 1.0, -TRACK, keep=("vss", "inner0")))
    groups.append(channel(cell, top_pins, ry2 + 1.0, TRACK))
    places = risers(cell, groups, -1.5, order=("sum", "vss", "vdd"))
    names = ["vdd", "vss", "sens", "lb", "t1", "t2", "t3", "t4"] + [f"sel{k}" for k in range(5)] + ["sum"]
    ports(cell, names, places, groups)
    finish(cell, bounds(cell), out)
