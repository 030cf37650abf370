"""KOTAR input core layout"""
import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
PCELLS = ROOT / "build" / "gds" / "pcells"

# layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PSD = (14, 0)
GRID = 0.005
TGO = (44, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# cut size, space and enclosure for each via level (5 is TopVia1)
CUT = {1: (0.19, 0.29, 0.05), 2: (0.19, 0.29, 0.05), 3: (0.19, 0.29, 0.05),
       4: (0.19, 0.29, 0.05), 5: (0.42, 0.42, 0.42)}

# devices, one PCell each
DEVICES = {
    "q1": ("npn13G2", {"Nx": 10}),
    "rf": ("rppd", {"w": "10u", "l": "1.44u"}),
    "unit": ("rppd", {"w": "2u", "l": "0.615u"}),
    "rt": ("rppd", {"w": "8u", "l": "1.3u"}),
    "rs": ("rhigh", {"w": "1u", "l": "73u"}),
    "cap": ("cmim", {"w": "60u", "l": "60u"}),
    "m2": ("nmosHV", {"w": "200u", "l": "0.45u", "ng": "20"}),
    "sw": ("nmosHV", {"w": "80u", "l": "0.45u", "ng": "16"}),
}

# divider array, positions 1 to 45 between dummies at 0 and 46
UNIT_PITCH = 2.6
R1_CHAIN = [5, 13, 19, 27, 33, 41]
R2A_CHAIN = [37, 30, 23, 16, 9]
R2B_CHAIN = [8, 7, 6, 4, 3, 2, 1] + [p for p in range(10, 46) if p not in R1_CHAIN + R2A_CHAIN]
CHAIN = R1_CHAIN + R2A_CHAIN + R2B_CHAIN

# Every end of every divider link lands on its track through the same Via1 field,
# so the wiring scales every unit alike, adjacent or not.
FIELD_COLUMNS = 5
FIELD_ROWS = 8
TRACK_HEIGHT = 0.29 + 0.48 * (FIELD_ROWS - 1)
TRACK_GAP = 0.3
FINGER = (-0.15, 2.15)

# Q1 row
Q1_PITCH = 24.0
DESCENT = (7.3, 9.3)
BASE_PADS = ((-0.9, 7.0), (9.6, 17.5))

lib = gdstk.Library("kotar", unit=1e-6, precision=1e-9)
top = lib.new_cell("kotar_core")
CUTS = {level: set() for level in VIA}


def pcell(key):
    """Draw one kit PCell through KLayout's Python, or reuse the one drawn before."""
    name, params = DEVICES[key]
    path = PCELLS / f"{key}.gds"
    stamp = PCELLS / f"{key}.json"
    if not path.exists() or not stamp.exists() or json.loads(stamp.read_text()) != [name, params]:
        python = os.environ.get("PYTHON_EXE", "python3")
        subprocess.run([python, str(ROOT / "layout" / "pcell.py"), name, json.dumps(params), str(path)],
                       check=True)
        stamp.write_text(json.dumps([name, params]))
    source = gdstk.read_gds(str(path))
    cell = source.top_level()[0]
    cell.name = f"kotar_core_{key}"
    for dependency in cell.dependencies(True):
        dependency.name = f"kotar_core_{key}_{dependency.name}"
        lib.add(dependency)
    lib.add(cell)
    return cell


def place(cell, x, y, rotation=0.0, mirror=False):
    top.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=mirror))


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def snap(value):
    return round(value / GRID) * GRID


def positions(low, high, size, space):
    """Cut origins along one axis: on the global pitch where two or more fit, else centred."""
    pitch = size + space
    first = math.ceil((low - 1e-9) / pitch)
    last = math.floor((high - size + 1e-9) / pitch)
    if last - first >= 1:
        return [round(k * pitch, 3) for k in range(first, last + 1)]
    if high - low >= size - 1e-9:
        return [snap((low + high - size) / 2)]
    return []


def cuts(level, x0, y0, x1, y1):
    """Fill a rectangle with via cuts, keeping the enclosure of both metals."""
    size, space, margin = CUT[level]
    xs = positions(x0 + margin, x1 - margin, size, space)
    ys = positions(y0 + margin, y1 - margin, size, space)
    if not xs or not ys:
        raise ValueError(f"no room for a via{level} cut in {x0, y0, x1, y1}")
    for x in xs:
        for y in ys:
            CUTS[level].add((x, y))
    return len(xs) * len(ys)


def draw_cuts():
    """Draw every cut once; cuts from overlapping requests share the global pitch."""
    for level, origins in CUTS.items():
        size, space, _ = CUT[level]
        ordered = sorted(origins)
        for (xa, ya), (xb, yb) in zip(ordered, ordered[1:]):
            if xa == xb and 0 < yb - ya < size + space - 1e-6:
                raise ValueError(f"via{level} cuts too close at {xa}, {ya}")
        for x, y in ordered:
            box(VIA[level], x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high):
    """Metal on every level from low to high over one rectangle, with full via arrays."""
    count = {}
    for level in range(low, high + 1):
        box(METAL[level], x0, y0, x1, y1)
    for level in range(low, high):
        count[level] = cuts(level, x0, y0, x1, y1)
    return count


def name_net(level, name, x, y):
    """Text label that names an inner net as the schematic does."""
    top.add(gdstk.Label(name, (x, y), layer=METAL[level][0], texttype=25))


def pin(level, name, x0, y0, x1, y1):
    box(PIN[level], x0, y0, x1, y1)
    top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=PIN[level][0],
                        texttype=PIN[level][1]))


def ptap(x0, y0, x1, y1):
    """Substrate tie strip on Metal1."""
    box(ACTIV, x0, y0, x1, y1)
    box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    box(METAL[1], x0, y0, x1, y1)
    pitch = 0.16 + 0.2
    n = int((x1 - x0 - 0.14 + 0.2) / pitch)
    m = int((y1 - y0 - 0.14 + 0.2) / pitch)
    left = (x0 + x1 - (n * pitch - 0.2)) / 2
    bottom = (y0 + y1 - (m * pitch - 0.2)) / 2
    for i in range(n):
        for j in range(m):
            box(CONT, left + i * pitch, bottom + j * pitch, left + i * pitch + 0.16, bottom + j * pitch + 0.16)


def nmos_hv(cell, x, y, ng, finger, bottom_height, top_height, gate_reach):
    """Place an HV nMOS, join its even strips below and odd strips above on Metal2
    and its gates on a poly bar above, ending on a Metal1 bar that runs gate_reach
    beyond the last strip (to the left where negative)."""
    place(cell, x, y)
    strips = [x + 0.07 + 0.83 * k + 0.08 for k in range(ng + 1)]
    low, high = y + 0.1, y + finger - 0.05

    # even strips to the lower plate, odd to the upper
    # Each strip runs on Metal1 and Metal2 over the whole finger, so that no strip
    # carries its current on Metal1 alone.
    for k, centre in enumerate(strips):
        if k % 2 == 0:
            y0, y1 = low, y + finger - top_height - 0.35
        else:
            y0, y1 = y + bottom_height + 0.35, high
        box(METAL[1], centre - 0.145, low, centre + 0.145, high)
        box(METAL[2], centre - 0.145, y0, centre + 0.145, y1)
        cuts(1, centre - 0.145, y0, centre + 0.145, y1)
    left, right = strips[0] - 0.25, strips[-1] + 0.25
    lower = (left, y + bottom_height)
    upper = (left, y + finger - top_height)

    # gate bar above the channel, inside thick oxide
    gates = [x + 0.34 + 0.83 * k for k in range(ng)]
    box(GATPOLY, gates[0], y + finger + 0.18, gates[-1] + 0.45, y + finger + 0.58)
    for g in gates:
        box(CONT, g + 0.145, y + finger + 0.30, g + 0.305, y + finger + 0.46)
    end = right + gate_reach if gate_reach > 0 else left + gate_reach
    box(METAL[1], min(gates[0] + 0.1, end), y + finger + 0.25, max(gates[-1] + 0.35, end),
        y + finger + 0.51)
    box(TGO, x - 0.27, y - 0.52, x + 0.83 * ng + 0.57, y + finger + 0.92)
    return left, right, lower, upper, (end, y + finger + 0.25, y + finger + 0.51)


def field(level, x0, y0, x1, y1, columns, rows):
    """A fixed array of via cuts centred in a rectangle, the same wherever it lands."""
    size, space, margin = CUT[level]
    pitch = size + space
    width, height = (columns - 1) * pitch + size, (rows - 1) * pitch + size
    if width > x1 - x0 - 2 * margin + 1e-9 or height > y1 - y0 - 2 * margin + 1e-9:
        raise ValueError(f"no room for {columns} x {rows} via{level} cuts in {x0, y0, x1, y1}")
    left, bottom = snap((x0 + x1 - width) / 2), snap((y0 + y1 - height) / 2)
    for i in range(columns):
        for j in range(rows):
            CUTS[level].add((round(left + i * pitch, 3), round(bottom + j * pitch, 3)))
    return columns * rows


def ring_contacts(x0, y0, x1, y1):
    """One column of contacts along a strip of the P+ ring."""
    pitch = 0.16 + 0.2
    count = int((y1 - y0 - 0.14 + 0.2) / pitch)
    bottom = (y0 + y1 - (count * pitch - 0.2)) / 2
    centre = (x0 + x1) / 2
    for j in range(count):
        box(CONT, centre - 0.08, bottom + j * pitch, centre + 0.08, bottom + j * pitch + 0.16)
    return count


def link_name(index):
    """Net between CHAIN[index - 1] and CHAIN[index], as the schematic names it."""
    r1, r2a = len(R1_CHAIN), len(R2A_CHAIN)
    if index < r1:
        return f"r1_{index}"
    if index == r1:
        return "d"
    if index < r1 + r2a:
        return f"r2a_{index - r1}"
    if index == r1 + r2a:
        return "m"
    return f"r2b_{index - r1 - r2a}"


def divider_wiring():
    """Links of the divider chain (name, side, low, high) and its two terminals.
    The chain starts at VSS on the bottom head of its first unit, and its links
    alternate between the top and bottom heads."""
    links = []
    for index in range(1, len(CHAIN)):
        side = "top" if index % 2 else "bottom"
        a, b = sorted((CHAIN[index - 1], CHAIN[index]))
        links.append((link_name(index), side, a, b))
    last_side = "top" if (len(CHAIN) - 1) % 2 else "bottom"
    terminals = [("vss", "bottom", CHAIN[0]), ("x", "top" if last_side == "bottom" else "bottom", CHAIN[-1])]
    return links, terminals


def assign_tracks(spans, depth):
    """Give each span (side, net, low, high) one of depth tracks on its side, so that spans
    on one track do not overlap and no unit reaches further than depth - 1 tracks out
    over both its heads together. A unit's wiring then differs from another's by at most
    one finger of depth - 1 tracks."""
    spans = sorted(spans, key=lambda span: (span[2], span[3]))
    ends = {}
    for side, net, low, high in spans:
        for p in (low, high):
            ends.setdefault(p, []).append(net)
    level = {}

    def free(side, low, high, k):
        return all(level.get(net) != k or s != side or h < low or high < l for s, net, l, h in spans)

    def reach(p):
        return sum(level[net] for net in ends[p] if net in level)

    def place_from(index):
        if index == len(spans):
            return True
        side, net, low, high = spans[index]
        for k in range(depth):
            if not free(side, low, high, k):
                continue
            level[net] = k
            if reach(low) <= depth - 1 and reach(high) <= depth - 1 and place_from(index + 1):
                return True
            del level[net]
        return False

    if not place_from(0):
        raise ValueError(f"the divider links do not fit on {depth} tracks a side")
    return level


def build():
    q1, rf, unit = pcell("q1"), pcell("rf"), pcell("unit")
    rt, rs, cap = pcell("rt"), pcell("rs"), pcell("cap")
    m2, switch = pcell("m2"), pcell("sw")
    centre = 66.325
    drawn = {"rf_e_via1": [], "rf_vss_via1": [], "links": {}, "terminals": {}}

    # VSS bus with its substrate ties, and the VSS trunk at the left edge
    stack(0, 0, 129, 4.4, 1, 6)
    ptap(1, 0.8, 128, 1.6)
    pin(3, "vss", centre - 2, 2.5, centre + 2, 4.0)

    # Rf, four units about the centre, VSS below and E above
    # Rf is 11.1 ohm, so both heads get wide metal and full via arrays.
    rf_y = 8.0
    rf_offsets = (-22.25, -10.75, 0.75, 12.25)
    for offset in rf_offsets:
        x = centre + offset
        place(rf, x, rf_y)
        box(METAL[1], x + 0.02, 4.0, x + 9.98, rf_y - 0.13)
        vss_cuts = stack(x + 0.02, 4.0, x + 9.98, rf_y - 0.5, 1, 3)
        box(METAL[1], x + 0.02, rf_y + 1.57, x + 9.98, 14.3)
        e_cuts = stack(x + 0.02, rf_y + 1.95, x + 9.98, 14.3, 1, 3)
        drawn["rf_e_via1"].append(e_cuts.get(1, 0))
        drawn["rf_vss_via1"].append(vss_cuts.get(1, 0))
    print(f"kotar_core: each Rf unit has {e_cuts.get(1, 0)} Via1 cuts on its E side and "
          f"{vss_cuts.get(1, 0)} on its VSS side")

    # E strap over the Rf heads
    stack(10, rf_y + 1.95, 123, 14.3, 2, 5)

    # TopMetal1 on the strap, kept 2 um below the X plate's
    stack(10, rf_y + 1.95, 123, 12.6, 5, 6)
    pin(3, "e", centre - 2, 12.0, centre + 2, 14.0)

    # Q1 row: bases below on the X plate, collectors above on the C1 strap
    q1_y = 19.5
    q1_x = [10 + Q1_PITCH * i for i in range(5)]
    plate_top = q1_y + 4.0
    base_cuts = []
    for x in q1_x:
        place(q1, x, q1_y)
        stack(x - 0.925, q1_y - 0.785, x + 17.575, q1_y + 0.77, 2, 3)
        stack(x + DESCENT[0], 14.3, x + DESCENT[1], q1_y - 0.785, 2, 3)

        # base bar fed along its length from a Metal1 plate, stacked up to the X plate
        box(METAL[1], x - 0.975, 14.6, x + 17.625, q1_y - 1.02)
        count = {1: 0, 2: 0, 3: 0}
        for a, b in BASE_PADS:
            for level, n in stack(x + a, 14.7, x + b, q1_y - 1.2, 1, 4).items():
                count[level] += n
        base_cuts.append(count)
        for a, b in ((-0.5, 0.7), (8.0, 9.0), (16.0, 17.2)):
            box(METAL[1], x + a, q1_y + 1.02, x + b, 24.0)
    box(METAL[1], 8, 14.6, 134, 15.9)
    stack(8, 24.0, 124, 25.6, 1, 2)
    drawn["base_cuts"] = base_cuts

    # X plate over the row on Metal4 to TopMetal1, with the pin at its centre
    stack(8, 14.6, 131, plate_top, 4, 6)
    pin(4, "x", centre - 2, q1_y - 1.0, centre + 2, q1_y + 1.0)

    # Q1's substrate rings: contacts on both sides, a Metal3 strap up to the ties at 40.8
    ring_cont = []
    sides = [(q1_x[0] - 4.8, q1_x[0] - 2.65)]
    sides += [(x + 19.3, x + Q1_PITCH - 2.65) for x in q1_x[:-1]]
    sides += [(q1_x[-1] + 19.3, q1_x[-1] + 21.3)]
    for left, right in sides:
        box(METAL[1], left, q1_y - 3.13, right, q1_y + 3.58)
        strap = (left + right) / 2 - 0.7, (left + right) / 2 + 0.7
        stack(strap[0], q1_y - 2.9, strap[1], q1_y + 3.35, 1, 3)
        box(METAL[3], strap[0], q1_y - 2.9, strap[1], 41.6)
        stack(strap[0], 40.8, strap[1], 41.6, 1, 3)
    for x in q1_x:
        for ring in ((x - 3.15, x - 2.65), (x + 19.3, x + 19.8)):
            ring_cont.append(ring_contacts(ring[0], q1_y - 3.13, ring[1], q1_y + 3.58))
    drawn["ring_contacts"] = ring_cont

    # cascode M2 over the centre of the row
    m2_x, m2_y = centre - 8.45, 27.8
    left, right, lower, upper, gate = nmos_hv(m2, m2_x, m2_y, 20, 10, 3.0, 3.5, 2.0)
    box(METAL[2], left, 24.0, right, lower[1] + 0.05)
    box(METAL[2], left, upper[1] - 0.05, right, m2_y + 11.8)
    pin(2, "c2", left + 2, m2_y + 10.5, right - 2, m2_y + 11.5)
    box(METAL[1], gate[0] - 1.4, gate[1] - 0.15, gate[0], gate[1] + 0.85)
    stack(gate[0] - 1.4, gate[1] - 0.15, gate[0], gate[1] + 0.85, 1, 2)
    pin(2, "vg2", gate[0] - 1.3, gate[1], gate[0] - 0.1, gate[1] + 0.7)

    # substrate ties between the cascode and the divider, both tied to the trunk
    ptap(6, 40.8, 127, 41.6)
    box(METAL[1], 127, 40.8, 129, 41.6)
    stack(0, 40.8, 6, 41.6, 1, 4)
    stack(0, 0, 3, 4.4, 1, 4)

    # divider tracks, both channels
    links, terminals = divider_wiring()
    spans = {"top": [], "bottom": []}
    for net, side, a, b in links:
        spans[side].append((net, a, b))
    edge = {"vss": (-4, None), "x": (None, 50)}
    for net, side, p in terminals:
        low, high = edge[net]
        spans[side].append((net, p if low is None else low, p if high is None else high))
    assigned = assign_tracks([(side, net, low, high) for side in spans for net, low, high in spans[side]], 3)
    levels = {side: {net: assigned[net] for net, _, _ in spans[side]} for side in spans}
    depth = {side: max(levels[side].values()) + 1 for side in spans}
    pitch = TRACK_HEIGHT + TRACK_GAP
    x0 = centre - 23 * UNIT_PITCH - 1.0
    array_y = snap(41.6 + 0.6 + depth["bottom"] * pitch - TRACK_GAP + 0.43)

    def unit_x(p):
        return x0 + p * UNIT_PITCH

    def band(side, level):
        if side == "bottom":
            top_edge = array_y - 0.43 - level * pitch
            return top_edge - TRACK_HEIGHT, top_edge
        bottom_edge = array_y + 1.045 + level * pitch
        return bottom_edge, bottom_edge + TRACK_HEIGHT

    def finger(p, side, level):
        """Metal1 from a unit head out to its track, and the Via1 field there."""
        y0, y1 = band(side, level)
        if side == "bottom":
            box(METAL[1], unit_x(p) + FINGER[0], y0, unit_x(p) + FINGER[1], array_y - 0.13)
        else:
            box(METAL[1], unit_x(p) + FINGER[0], array_y + 0.745, unit_x(p) + FINGER[1], y1)
        return field(1, unit_x(p) + FINGER[0], y0, unit_x(p) + FINGER[1], y1, FIELD_COLUMNS, FIELD_ROWS)

    def track(x_low, x_high, y0, y1):
        stack(x_low, y0, x_high, y1, 2, 4)

    for p in range(47):
        place(unit, unit_x(p), array_y)

    # Close the implant and salicide gaps between units, which are narrower than their spacing rules
    array_left, array_right = x0 - 0.2, x0 + 46 * UNIT_PITCH + 2.2
    box(PSD, array_left, array_y - 0.61, array_right, array_y + 1.225)
    box(EXTBLOCK, array_left, array_y - 0.61, array_right, array_y + 1.225)
    box(SALBLOCK, array_left, array_y, array_right, array_y + 0.615)

    for net, side, a, b in links:
        level = levels[side][net]
        y0, y1 = band(side, level)
        cuts_a, cuts_b = finger(a, side, level), finger(b, side, level)
        track(unit_x(a) + FINGER[0], unit_x(b) + FINGER[1], y0, y1)
        name_net(2, net, (unit_x(a) + unit_x(b)) / 2 + 1.0, (y0 + y1) / 2)
        drawn["links"][net] = (side, level, a, b, cuts_a, cuts_b)

    # R1 returns to the VSS trunk on a track of its own, X leaves for the X trunk
    for net, side, p in terminals:
        level = levels[side][net]
        y0, y1 = band(side, level)
        count = finger(p, side, level)
        if net == "vss":
            track(0, unit_x(p) + FINGER[1], y0, y1)
        else:
            track(unit_x(p) + FINGER[0], 134, y0, y1)
        name_net(2, net, unit_x(p) + 1.0, (y0 + y1) / 2)
        drawn["terminals"][net] = (side, level, p, count, (y0, y1))

    # D pin at the middle of its link
    side, level, a, b, _, _ = drawn["links"]["d"]
    y0, y1 = band(side, level)
    middle = (unit_x(a) + unit_x(b)) / 2 + 1.0
    pin(3, "d", middle - 0.5, y0 + 0.2, middle + 0.5, y1 - 0.2)

    # dummies, both ends on the substrate ties
    top_head = array_y + 1.045
    for p, bar in ((0, -1.0), (46, 2.4)):
        ux = unit_x(p)
        box(METAL[1], ux + bar, 40.8, ux + bar + 0.6, top_head)
        box(METAL[1], min(ux + bar, ux + 0.02), array_y - 0.43, max(ux + bar + 0.6, ux + 1.98), array_y - 0.13)
        box(METAL[1], min(ux + bar, ux + 0.02), array_y + 0.745, max(ux + bar + 0.6, ux + 1.98), top_head)

    # range switch MR from M to X, and the capacitor switch beside it
    channel_top = band("top", depth["top"] - 1)[1]
    switch_y = snap(channel_top + 3.5)
    left, right, lower, upper, mr_gate = nmos_hv(switch, 60.0, switch_y, 16, 5, 1.5, 1.5, 4.0)

    # MR's M plate drops on Metal5 to the M link, clear of the top tracks
    side, level, a, b, _, _ = drawn["links"]["m"]
    m_y0, m_y1 = band(side, level)
    pad_y = (channel_top + 0.6, switch_y - 0.6)
    box(METAL[2], left, pad_y[0], right, lower[1] + 0.05)
    stack(left, pad_y[0], right, pad_y[1], 2, 5)
    m_x = (unit_x(a) + FINGER[0], unit_x(b) + FINGER[1])
    box(METAL[5], m_x[0], pad_y[0], right, pad_y[1])
    box(METAL[5], m_x[0], m_y0, m_x[1], pad_y[1])
    cuts(4, m_x[0], m_y0, m_x[1], m_y1)

    box(METAL[2], left, upper[1] - 0.05, right, switch_y + 6.3)
    box(METAL[3], left, switch_y + 5.3, 134, switch_y + 6.3)
    cuts(2, left, switch_y + 5.3, right, switch_y + 6.3)
    left, right, lower, upper, ms_gate = nmos_hv(switch, 84.0, switch_y, 16, 5, 1.5, 1.5, -4.0)
    box(METAL[1], mr_gate[0] - 0.5, mr_gate[1], ms_gate[0] + 0.5, mr_gate[2])
    pin(1, "mrg", mr_gate[0], mr_gate[1], ms_gate[0], mr_gate[2])

    # plate S of the switched capacitors rises on Metal5 from the switch
    riser = (99.0, 102.0)
    box(METAL[2], left, switch_y, riser[1], lower[1] + 0.05)
    stack(riser[0], switch_y, riser[1], lower[1] + 0.05, 2, 5)

    # substrate ties above the switches, with the switch to VSS
    ties_y = switch_y + 7.5
    ptap(6, ties_y, 127, ties_y + 0.8)
    stack(0, ties_y, 6, ties_y + 0.8, 1, 4)
    box(METAL[2], left, upper[1] - 0.05, right, ties_y + 0.8)
    cuts(1, left, ties_y, right, ties_y + 0.8)

    # X rail to the termination resistor
    rail_y = ties_y + 2.0
    box(METAL[3], 10.02, rail_y, 134, rail_y + 1.0)

    # plate bleed, horizontal, S at its right end and VSS at its left
    bleed_y = rail_y + 2.5
    bleed_x = 101.0
    place(rs, bleed_x, bleed_y, rotation=math.pi / 2)
    box(METAL[1], bleed_x + 0.15, bleed_y + 0.02, bleed_x + 1.4, bleed_y + 0.98)
    stack(bleed_x + 0.4, bleed_y, bleed_x + 1.8, bleed_y + 1.0, 1, 5)
    box(METAL[5], riser[0], switch_y, riser[1], bleed_y + 1.0)
    box(METAL[1], bleed_x - 74.4, bleed_y + 0.02, bleed_x - 73.15, bleed_y + 0.98)
    box(METAL[1], bleed_x - 74.4, ties_y, bleed_x - 73.8, bleed_y + 0.98)

    # termination resistor, X below and T above
    place(rt, 10.0, bleed_y)
    box(METAL[1], 10.02, rail_y, 17.98, bleed_y - 0.13)
    stack(10.02, rail_y, 17.98, rail_y + 1.0, 1, 3)
    box(METAL[1], 10.02, bleed_y + 1.43, 17.98, bleed_y + 4.0)
    stack(10.02, bleed_y + 2.0, 17.98, bleed_y + 4.0, 1, 6)

    # capacitors: termination at the lower left, the three switched ones joined
    cap_y = bleed_y + 6.0
    for x, y in ((2.0, cap_y), (64.0, cap_y), (2.0, cap_y + 62), (64.0, cap_y + 62)):
        place(cap, x, y)
    box(METAL[6], 10.02, bleed_y + 2.0, 17.98, cap_y + 5.0)
    box(METAL[5], riser[0], bleed_y, riser[1], cap_y)
    box(METAL[5], 74.0, cap_y + 60.0, 114.0, cap_y + 62.0)
    box(METAL[5], 62.0, cap_y + 72.0, 64.0, cap_y + 112.0)
    box(METAL[6], 74.0, cap_y + 59.0, 114.0, cap_y + 63.0)
    box(METAL[6], 61.0, cap_y + 72.0, 65.0, cap_y + 112.0)

    # X trunk at the right edge, from the base plate to the capacitors
    stack(131.0, 14.6, 134.0, cap_y + 10.0, 4, 6)
    stack(131.0, 14.6, 134.0, 15.9, 1, 4)
    for y0, y1 in ((switch_y + 5.3, switch_y + 6.3), (rail_y, rail_y + 1.0)):
        cuts(3, 131.0, y0, 134.0, y1)
    stack(131.0, cap_y + 5.0, 134.0, cap_y + 10.0, 4, 6)
    box(METAL[6], 123.0, cap_y + 5.0, 134.0, cap_y + 10.0)

    # VSS trunk at the left edge, up to the termination capacitor
    # R1's current returns down it, so it is doubled up to TopMetal1 below the capacitors
    box(METAL[4], 0, 0, 3.0, cap_y + 60.0)
    stack(0, 0, 3.0, cap_y - 2.0, 4, 6)
    cuts(4, 1.4, cap_y, 3.0, cap_y + 60.0)
    drawn.update(cap_y=cap_y, switch_y=switch_y, array_y=array_y, depth=depth, levels=levels, unit_x=unit_x, band=band, q1_x=q1_x,
                 q1_y=q1_y, plate_top=plate_top, centre=centre, rf_offsets=rf_offsets, rf_y=rf_y)
    return drawn


# sheet resistance (ohm/sq) and cut resistance (ohm), typical and high end
SHEET = {"typical": {1: 0.110, 2: 0.088, 6: 0.018, "cut": 9.0, "top_cut": 2.2},
         "bound": {1: 0.135, 2: 0.103, 6: 0.021, "cut": 20.0, "top_cut": 4.0}}

# worst DC current of each path over the three corners (mA), from the operating points
CURRENT = {"r1": 1.25, "rf": 5.9, "q1": 0.58}
UNIT_OHM = 114.7
RF_OHM = 11.1


def parallel(*sheets):
    return 1.0 / sum(1.0 / value for value in sheets)


def through(cut, count):
    """Resistance of count cuts in parallel; none is an open path."""
    return cut / count if count else math.inf


def divider_figures(drawn, corner):
    """Series wiring of every divider unit: its two ends and half of each of its tracks."""
    sheet = SHEET[corner]
    pitch = TRACK_HEIGHT + TRACK_GAP
    width = FINGER[1] - FINGER[0]
    track_sheet = parallel(sheet[2], sheet[2], sheet[2]) / TRACK_HEIGHT

    def end(level, cuts_count):
        near = 0.15 + level * pitch
        return (sheet[1] * (near + TRACK_HEIGHT / 3) / width + through(sheet["cut"], cuts_count))

    share = {p: 0.0 for p in CHAIN}
    links = {}
    for net, (side, level, a, b, cuts_a, cuts_b) in drawn["links"].items():
        run = (b - a) * UNIT_PITCH * track_sheet
        ends = end(level, cuts_a), end(level, cuts_b)
        links[net] = ends[0] + ends[1] + run
        share[a] += ends[0] + run / 2
        share[b] += ends[1] + run / 2

    # terminals: VSS through its own track and the doubled trunk to the bus, X to its trunk
    unit_x = drawn["unit_x"]
    trunk_sheet = parallel(sheet[2], sheet[2], sheet[6]) / 3.0
    terminal = {}
    for net, (side, level, p, cuts_count, (y0, y1)) in drawn["terminals"].items():
        if net == "vss":
            run = (unit_x(p) + 1.0 - 1.5) * track_sheet + (y0 + y1) / 2 * trunk_sheet
        else:
            run = (132.5 - unit_x(p) - 1.0) * track_sheet + ((y0 + y1) / 2 - drawn["plate_top"]) * trunk_sheet
        share[p] += end(level, cuts_count)
        terminal[net] = run

    groups = {"r1": R1_CHAIN, "r2a": R2A_CHAIN, "r2b": R2B_CHAIN}
    total = {name: sum(UNIT_OHM + share[p] for p in chain) for name, chain in groups.items()}
    total["r1"] += terminal["vss"]
    total["r2b"] += terminal["x"]
    ratio = (total["r2a"] + total["r2b"]) / total["r1"]
    ratio_a = total["r2a"] / total["r1"]
    return {"share": share, "links": links, "terminal": terminal,
            "ratio_error": ratio / ((len(R2A_CHAIN) + len(R2B_CHAIN)) / len(R1_CHAIN)) - 1,
            "ratio_a_error": ratio_a / (len(R2A_CHAIN) / len(R1_CHAIN)) - 1}


def strap_drop(pin_half, taps, sheet_per_um):
    """Drop per ampere from a centred pin to each tap of equal current along one half of a strap."""
    drops, position, voltage = [], pin_half, 0.0
    remaining = 1.0 / 2
    for tap in sorted(taps):
        voltage += remaining * (tap - position) * sheet_per_um
        drops.append(voltage)
        position = tap
        remaining -= 1.0 / (2 * len(taps))
    return drops


def rf_figures(drawn, corner):
    """Rf's wiring as the worst unit's drop over the whole current, units sharing it equally."""
    sheet = SHEET[corner]
    units = len(drawn["rf_offsets"])
    taps = sorted(offset + 5.0 for offset in drawn["rf_offsets"] if offset > 0)
    e_sheet = 1.0 / (4 * 4.35 / sheet[2] + 2.65 / sheet[6])
    vss_sheet = parallel(sheet[1], sheet[2], sheet[2], sheet[2], sheet[2], sheet[6]) / 4.4
    e_cuts = min(drawn["rf_e_via1"])
    head_e = sheet[1] * (0.28 + 4.35 / 3) / 9.96 + through(sheet["cut"], e_cuts) + parallel(sheet[2], sheet[2]) * 4.35 / 3 / 9.96
    head_vss = sheet[1] * 3.32 / 9.96
    e_strap = strap_drop(2.0, taps, e_sheet)[-1]
    vss_bus = strap_drop(2.0, taps, vss_sheet)[-1]
    parts = {"e_head": head_e / units, "vss_head": head_vss / units, "e_strap": e_strap, "vss_bus": vss_bus}
    parts["total"] = sum(parts.values())
    return parts


def base_figures(drawn, corner):
    """X pin to the farthest Q1 base: the plate, then both via stacks of that device in parallel."""
    sheet = SHEET[corner]
    plate = parallel(sheet[2], sheet[2], sheet[6]) / (drawn["plate_top"] - 14.6)
    worst = {}
    for index, x in enumerate(drawn["q1_x"]):
        stacks = drawn["base_cuts"][index]
        vias = sum(through(sheet["cut"], stacks[level]) for level in (1, 2, 3))
        pads = [x + (a + b) / 2 for a, b in BASE_PADS]
        distance = sum(abs(pad - drawn["centre"]) - 2.0 for pad in pads) / len(pads)
        width = sum(b - a for a, b in BASE_PADS)
        metal1 = sheet[1] * ((drawn["q1_y"] - 1.2 - 14.7) / 3 + 0.2) / width
        worst[index] = max(distance, 0) * plate + vias + metal1
    return worst


def wiring(drawn, verbose):
    for corner in ("typical", "bound"):
        divider = divider_figures(drawn, corner)
        share = divider["share"]
        low, high = min(share.values()), max(share.values())
        print(f"kotar_core: divider {corner}: unit wiring {low:.3f} to {high:.3f} ohm "
              f"({100 * low / UNIT_OHM:.2f} to {100 * high / UNIT_OHM:.2f}% of a unit), "
              f"(R2a + R2b) / R1 {100 * divider['ratio_error']:+.3f}%, R2a / R1 {100 * divider['ratio_a_error']:+.3f}%")
        rf = rf_figures(drawn, corner)
        print(f"kotar_core: Rf wiring {corner}: {rf['total']:.4f} ohm ({100 * rf['total'] / RF_OHM:.2f}% of Rf); "
              + ", ".join(f"{name} {value:.4f}" for name, value in rf.items() if name != "total"))
        base = base_figures(drawn, corner)
        print(f"kotar_core: X to Q1 base {corner}: " + ", ".join(f"q1{'abcde'[i]} {value:.3f}" for i, value in base.items())
              + " ohm")
        if verbose:
            for net, value in divider["links"].items():
                side, level, a, b, cuts_a, cuts_b = drawn["links"][net]
                print(f"  link {net}: units {a} and {b}, {side} level {level}, {cuts_a} + {cuts_b} Via1, {value:.3f} ohm")
            for p in CHAIN:
                print(f"  unit {p}: {share[p]:.3f} ohm")
            for net, value in divider["terminal"].items():
                print(f"  terminal {net}: {value:.3f} ohm beyond its unit's field")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "kotar_core.gds"))
    parser.add_argument("--wiring", action="store_true", help="print the wiring of every divider link and unit")
    args = parser.parse_args()
    PCELLS.mkdir(parents=True, exist_ok=True)
    drawn = build()
    draw_cuts()
    lib.write_gds(args.out)
    print(f"kotar_core: wrote {args.out}")
    wiring(drawn, args.wiring)


if __name__ == "__main__":
    main()
