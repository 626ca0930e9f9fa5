# ----------------------------------------------------------------------
# steering_quad.py  cascode current-steering npn13G2 array
# ----------------------------------------------------------------------

import re

import gdstk

from .. import draw, params, tech
from ..netlist import Subckt
from .common import Built
from .guard_ring import draw_ring
from .hbt import LayoutError, centroid, connect, emitter_via, load, outline, ring_pin_and_ties, straps
from .hbt import straps_span, tie_dummy, track_space

ROWS = 4
NAME = re.compile(r"[a-z][a-z0-9]*")


def check_fingers(fingers):
    if not fingers:
        return "must list at least one finger"
    names = []
    for finger in fingers:
        if not isinstance(finger, dict) or sorted(finger) != ["name", "weight"]:
            return f"entries need exactly the keys name and weight, not {finger!r}"
        name, weight = finger["name"], finger["weight"]
        if not isinstance(name, str) or not NAME.fullmatch(name):
            return f"has a bad finger name {name!r}"
        if not isinstance(weight, int) or isinstance(weight, bool) or weight < 1:
            return f"finger {name} needs a whole weight of at least 1, not {weight!r}"
        names.append(name)
    if len(set(names)) != len(names):
        return f"names a finger twice: {names}"
    odd = [f["name"] for f in fingers if f["weight"] % 2]
    if len(odd) > 1:
        return f"has more than one finger of odd weight ({', '.join(odd)}), so no common centroid exists"
    return None


SCHEMA = {
    "cell":            (str, None),
    "nx":              (int, params.between(1, 8)),
    "fingers":         (list, check_fingers),
    "dummies_per_end": (int, params.between(1, 4)),
    "ring_width_um":   (float, params.between(0.3, 5.0)),
    "ring_gap_um":     (float, params.between(0.3, 5.0)),
    "bus_width_um":    (float, params.between(0.3, 1.0)),
    "strap_width_um":  (float, params.between(0.3, 2.0)),
    "line_width_um":   (float, params.between(0.3, 1.0)),
}


def ports(fingers):
    lines = []
    for finger in fingers:
        lines += [f"BO_{finger['name']}", f"BD_{finger['name']}"]
    return ["X1", "X2", "OUT1", "OUT2", "VDD"] + lines + ["VSS"]


# ---------------------------------------------------------------- arrangement

def columns(fingers):
    """Finger of each unit column; every finger holds mirror pairs of columns."""
    total = sum(f["weight"] for f in fingers)
    order = [None] * total
    middle = (total - 1) // 2
    for finger in fingers:
        if finger["weight"] % 2:
            order[middle] = finger["name"]
    pairs = total // 2
    need = {f["name"]: f["weight"] // 2 for f in fingers}
    given = {name: 0 for name in need}

    # nearest pair first, each pair to the finger furthest behind its share
    for index in range(pairs):
        name = max(need, key=lambda n: (need[n] * (index + 1) / pairs - given[n], need[n]))
        given[name] += 1
        left = middle - 1 - index if total % 2 else middle - index
        order[left] = order[total - 1 - left] = name
    return order


def arrangement(fingers, dummies_per_end):
    """Rows of (role, finger, side); rows 0 and 1 are side 1, rows 2 and 3 side 2.

    A unit column holds O and D of one finger on side 1, one above the other,
    and the point mirror of each device is the same finger and role on side 2.
    """
    order = columns(fingers)
    total = len(order)
    grid = [[None] * total for _ in range(ROWS)]
    units = {}
    for column, name in enumerate(order):
        unit = units.get(name, 0)
        units[name] = unit + 1
        top, bottom = ("O", "D") if unit % 2 == 0 else ("D", "O")
        mirror = total - 1 - column
        grid[0][column] = (top, name, 1)
        grid[1][column] = (bottom, name, 1)
        grid[3][mirror] = (top, name, 2)
        grid[2][mirror] = (bottom, name, 2)
    dummy = ("D", None, 0)
    return [[dummy] * dummies_per_end + row + [dummy] * dummies_per_end for row in grid]


# ---------------------------------------------------------------- layout

def build(values):
    name = values["cell"]
    fingers = values["fingers"]
    hbt = load(values["nx"])
    pitch_x, pitch_y = hbt.pitch_x, hbt.pitch_y
    bus = values["bus_width_um"]
    line = values["line_width_um"]
    space = track_space()

    # tracks of one row, local to a device
    middle = hbt.emitter.center[1]
    emitter_track = draw.Box(hbt.plate.x0, middle - bus / 2, hbt.plate.x1, middle + bus / 2)
    low = draw.Box(hbt.plate.x0, hbt.collector.y1 + space, hbt.plate.x1, hbt.collector.y1 + space + bus)
    high = low.moved(0, bus + space)
    jog = draw.Box(hbt.plate.x0, hbt.base.y0 - space - bus, hbt.plate.x1, hbt.base.y0 - space)
    if high.y1 - jog.y0 + space > pitch_y:
        raise LayoutError(f"tracks of {bus} um do not fit in a row pitch of {pitch_y:g} um")

    grid = arrangement(fingers, values["dummies_per_end"])
    count = len(grid[0])
    dummies = values["dummies_per_end"]

    # straps over the end columns join the rows
    strap = values["strap_width_um"]
    nets = ["X1", "X2", "OUT1", "OUT2", "VDD"]
    span = straps_span(len(nets), strap)
    if span > pitch_x * dummies - 2 * space:
        raise LayoutError("the straps do not fit over the dummy columns")
    strap_x = {end: tech.snap(hbt.center(end * pitch_x, 0)[0] - span / 2) for end in (0, count - 1)}
    track_x0 = min(hbt.plate.x0, strap_x[0])
    track_x1 = max(hbt.plate.x1 + (count - 1) * pitch_x, strap_x[count - 1] + span)

    # base lines, two a unit column
    offset = hbt.activ.width / 2 - hbt.bar - space - line
    if offset - line / 2 < hbt.plate.width / 2 + space or 2 * (offset + line / 2) + space > pitch_x:
        raise LayoutError(f"base lines of {line} um do not fit in a column pitch of {pitch_x:g} um")

    def row_tracks(row):
        side = "1" if row < 2 else "2"
        out, supply = (low, high) if row % 2 == 0 else (high, low)
        tracks = {"X" + side: emitter_track, "OUT" + side: out, "VDD": supply}
        return {net: track.moved(0, -row * pitch_y) for net, track in tracks.items()}

    cell = gdstk.Cell(name)
    subckt = Subckt(name, ports(fingers))
    placements = []
    lines = {}
    index = 0
    top = hbt.activ.y1 - hbt.bar
    bottom = hbt.activ.y0 + hbt.bar - (ROWS - 1) * pitch_y

    for row, roles in enumerate(grid):
        oy = -row * pitch_y
        tracks = row_tracks(row)
        for column, (role, finger, side) in enumerate(roles):
            ox = column * pitch_x
            draw.place(cell, hbt.cell, (ox, oy))
            placements.append({"role": role, "finger": finger, "side": side, "dummy": finger is None,
                               "row": row, "column": column, "center": hbt.center(ox, oy),
                               "origin": (ox, oy)})
            if finger is None:
                subckt.add(f"XD{row}_{column}", ["VSS"] * 4, "npn13G2", Nx=values["nx"])
                tie_dummy(cell, hbt, ox, oy)
                continue
            index += 1
            collector = f"OUT{side}" if role == "O" else "VDD"
            base = f"B{role}_{finger}"
            subckt.add(f"XQ{index}", [collector, base, f"X{side}", "VSS"], "npn13G2", Nx=values["nx"])
            connect(cell, hbt.collector, tracks[collector].moved(0, -oy), ox, oy, "up")
            emitter_via(cell, hbt, tracks[f"X{side}"].moved(0, -oy), ox, oy)

            # base to its line: riser, Metal3 jog, Via3
            cx = hbt.center(ox, oy)[0]
            x_line = cx - offset if role == "O" else cx + offset
            line_box = lines.get((column, role))
            if line_box is None:
                line_box = draw.rect(cell, "Metal4", draw.Box(x_line - line / 2, bottom, x_line + line / 2, top))
                lines[(column, role)] = (line_box, finger)
            else:
                line_box = line_box[0]
            connect(cell, hbt.base, jog, ox, oy, "down")
            here = jog.moved(ox, oy)
            stub = draw.Box(min(line_box.x0, cx - 0.5), here.y0, max(line_box.x1, cx + 0.5), here.y1)
            draw.rect(cell, "Metal3", stub)
            draw.cut_array(cell, "Via3", draw.Box(line_box.x0, here.y0, line_box.x1, here.y1)
                           .grow(-draw.enclosure("Via3")))

        for track in tracks.values():
            draw.rect(cell, "Metal3", draw.Box(track_x0, track.y0, track_x1, track.y1))

    joints = {net: [] for net in nets}
    for row in range(ROWS):
        for net, track in row_tracks(row).items():
            joints[net].append(track)
    for end in (0, count - 1):
        straps(cell, strap_x[end], nets, strap, bottom, top, joints, labels=end == 0)

    # Metal5 buses, one a base line, over the array
    bus_names = [port for port in ports(fingers) if port.startswith("B")]
    y = top - 2 * strap - space
    for bus_name in bus_names:
        box = draw.rect(cell, "Metal5", draw.Box(track_x0, y - bus, track_x1, y))
        role, finger = bus_name[1], bus_name[3:]
        for (column, line_role), (line_box, line_finger) in lines.items():
            if line_role == role and line_finger == finger:
                draw.cut_array(cell, "Via4", draw.Box(line_box.x0, box.y0, line_box.x1, box.y1)
                               .grow(-draw.enclosure("Via4")))
        draw.pin(cell, "Metal5", draw.Box(track_x0, box.y0, track_x0 + 2 * bus, box.y1), bus_name)
        y -= bus + space
    if y < bottom:
        raise LayoutError("the base-line buses do not fit over the array")

    # guard ring around every device
    array = outline(hbt, ROWS, count)
    region = array.grow(values["ring_gap_um"])
    outer = draw_ring(cell, region, values["ring_width_um"])
    ring_pin_and_ties(cell, hbt, placements, region, outer)

    info = {"placements": placements, "ring": outer, "region": region, "array": array,
            "pitch": (pitch_x, pitch_y), "area_um2": outer.width * outer.height}
    return Built(cell, subckt, info=info)


def finger_centroid(placements, finger, role, side=None):
    return centroid(placements,
                    lambda p: p["finger"] == finger and p["role"] == role and side in (None, p["side"]),
                    f"finger {finger} role {role}")
