# ----------------------------------------------------------------------
# steering_quad.py  cascode current-steering npn13G2 array
# ----------------------------------------------------------------------

import gdstk

from .. import draw, params, tech
from ..netlist import Subckt
from .common import Built
from .fingers import check_fingers
from .guard_ring import draw_ring
from .hbt import BETA_MIN, RISER_WIDTH, LayoutError, centroid, connect, cut_count, cuts_needed, emitter_via
from .hbt import joint_height, load, outline, ring_pin_and_ties, size_width, tie_dummy, track_space

ROWS = 4


SCHEMA = {
    "cell":            (str, None),
    "nx":              (int, params.between(1, 8)),
    "fingers":         (list, check_fingers),
    "dummies_per_end": (int, params.between(1, 4)),
    "ring_width_um":   (float, params.between(0.3, 5.0)),
    "ring_gap_um":     (float, params.between(0.3, 5.0)),
    "side_ma":         (float, params.between(0.1, 20.0)),
    "x_bus_width_um":  (float, params.between(2.0, 4.0)),
    "bus_width_um":    (float, params.between(0.3, 1.0)),
    "line_width_um":   (float, params.between(0.3, 1.0)),
    "supply_strap_um": (float, params.between(1.64, 5.0)),
    "supply_bar_um":   (float, params.between(1.64, 10.0)),
}


def design_currents(values):
    """DC current of each pin in mA, with every unit at its on current, which bounds every code."""
    fingers = values["fingers"]
    total = sum(finger["weight"] for finger in fingers)
    unit = values["side_ma"] / total
    currents = {"X1": 2 * total * unit, "X2": 2 * total * unit, "OUT1": total * unit, "OUT2": total * unit,
                "VDD": 2 * total * unit}
    for finger in fingers:
        for role in "OD":
            currents[f"B{role}_{finger['name']}"] = 2 * finger["weight"] * unit / BETA_MIN
    return currents


def ports(fingers):
    lines = []
    for finger in fingers:
        lines += [f"BO_{finger['name']}", f"BD_{finger['name']}"]
    return ["X1", "X2", "OUT1", "OUT2", "VDD"] + lines + ["VSS"]


# ---------------------------------------------------------------- arrangement

def columns(fingers):
    """Finger of each unit column, or None for a hole.

    The columns of every finger pair up about the centre. The first finger of
    odd weight takes the centre column. The k-th further one puts its odd
    unit k columns right of the centre and leaves a hole at the mirror
    column. Without a finger of odd weight the centre is a hole. A finger of
    weight 0 has no column.
    """
    used = [finger for finger in fingers if finger["weight"]]
    odd = [finger["name"] for finger in used if finger["weight"] % 2]
    singles = odd[1:]
    need = {finger["name"]: finger["weight"] // 2 for finger in used}
    pairs = sum(need.values())
    total = 2 * (pairs + len(singles)) + 1
    middle = (total - 1) // 2

    # centre and single odd units
    order = [None] * total
    order[middle] = odd[0] if odd else None
    for step, name in enumerate(singles, start=1):
        order[middle + step] = name

    # pairs, nearest first, each to the finger furthest behind its share
    given = {name: 0 for name in need}
    for index in range(pairs):
        name = max(need, key=lambda candidate: (need[candidate] * (index + 1) / pairs - given[candidate],
                                                need[candidate]))
        given[name] += 1
        left = middle - 1 - len(singles) - index
        order[left] = order[total - 1 - left] = name
    return order


def arrangement(fingers, dummies_per_end):
    """Rows of (role, finger, side), with rows 0 and 1 on side 1 and rows 2 and 3 on side 2.

    A unit column holds O and D of one finger on side 1, one above the other,
    and the point mirror of each device is the same finger and role on side 2.
    A hole holds dummies on side 1 and at its mirror on side 2.
    """
    order = columns(fingers)
    total = len(order)
    grid = [[None] * total for _ in range(ROWS)]
    dummy = ("D", None, 0)
    units = {}
    for column, name in enumerate(order):
        mirror = total - 1 - column
        if name is None:
            grid[0][column] = grid[1][column] = grid[3][mirror] = grid[2][mirror] = dummy
            continue
        unit = units.get(name, 0)
        units[name] = unit + 1
        top, bottom = ("O", "D") if unit % 2 == 0 else ("D", "O")
        grid[0][column] = (top, name, 1)
        grid[1][column] = (bottom, name, 1)
        grid[3][mirror] = (top, name, 2)
        grid[2][mirror] = (bottom, name, 2)
    return [[dummy] * dummies_per_end + row + [dummy] * dummies_per_end for row in grid]


# ---------------------------------------------------------------- netlist

def netlist(values):
    """Devices row by row in the order that build() places them."""
    fingers = values["fingers"]
    subckt = Subckt(values["cell"], ports(fingers))
    index = 0
    for row, roles in enumerate(arrangement(fingers, values["dummies_per_end"])):
        for column, (role, finger, side) in enumerate(roles):
            if finger is None:
                subckt.add(f"XD{row}_{column}", ["VSS"] * 4, "npn13G2", Nx=values["nx"])
                continue
            index += 1
            collector = f"OUT{side}" if role == "O" else "VDD"
            subckt.add(f"XQ{index}", [collector, f"B{role}_{finger}", f"X{side}", "VSS"], "npn13G2",
                       Nx=values["nx"])
    return subckt


# ---------------------------------------------------------------- layout

def build(values):
    name = values["cell"]
    fingers = values["fingers"]
    units = sum(finger["weight"] for finger in fingers)
    hbt = load(values["nx"])
    pitch_x, pitch_y = hbt.pitch_x, hbt.pitch_y
    line = values["line_width_um"]
    space = track_space()
    unit = values["side_ma"] / units
    currents = design_currents(values)
    plate = hbt.plate

    grid = arrangement(fingers, values["dummies_per_end"])
    count = len(grid[0])
    dummies = values["dummies_per_end"]
    centre = dummies + (count - 2 * dummies - 1) // 2

    # base lines and the free slot between them
    offset = hbt.activ.width / 2 - hbt.bar - space - line
    if offset - line / 2 < plate.width / 2 + space or 2 * (offset + line / 2) + space > pitch_x:
        raise LayoutError(f"line_width_um = {line:g}: two base lines do not fit in a column pitch of {pitch_x:g} um")
    slot = tech.snap_down(2 * (offset - line / 2 - space))

    # X bus and base jogs of one row
    middle = plate.center[1]
    x_bus = values["x_bus_width_um"]
    x_track = draw.Box(plate.x0, middle - x_bus / 2, plate.x1, middle + x_bus / 2)
    jog_width = joint_height(unit / BETA_MIN, "Via2", RISER_WIDTH, size_width(unit / BETA_MIN, "Metal3"))
    jog = draw.Box(plate.x0, hbt.base.y0 - space - jog_width, plate.x1, hbt.base.y0 - space)
    if jog.y1 + space > x_track.y0:
        raise LayoutError(f"x_bus_width_um = {x_bus:g}: the X bus runs into the base jogs")

    # output and supply track widths
    # An output track is fed from one strap, so its longer side carries every
    # output unit of that side of the row. A supply track is fed from both
    # ends but splits its current unevenly, and is sized for the dump units
    # of the fuller half of its row.
    middle_column = (count - 1) / 2
    out_units = supply_units = 0
    for row in range(ROWS):
        strap_column = centre - 1 if row < 2 else centre + 1
        outputs_at = [column for column, (role, finger, _) in enumerate(grid[row]) if finger and role == "O"]
        dumps_at = [column for column, (role, finger, _) in enumerate(grid[row]) if finger and role == "D"]
        out_units = max(out_units, sum(1 for column in outputs_at if column < strap_column),
                        sum(1 for column in outputs_at if column > strap_column))
        supply_units = max(supply_units, sum(1 for column in dumps_at if column <= middle_column),
                           sum(1 for column in dumps_at if column >= middle_column))
    out_width = joint_height(currents["OUT1"] / 2, "Via3", slot, size_width(out_units * unit, "Metal3"))
    supply = values["supply_strap_um"]
    vdd_width = joint_height(supply_units * unit, "Via3", supply, size_width(supply_units * unit, "Metal3"))

    # output and supply tracks of one row
    # The supply track is pushed up against the base jogs of the next row,
    # and OUT sits halfway between it and the X bus.
    vdd_track = draw.Box(plate.x0, jog.y0 + pitch_y - space - vdd_width, plate.x1, jog.y0 + pitch_y - space)
    out_y0 = tech.snap((x_track.y1 + vdd_track.y0 - out_width) / 2)
    out_track = draw.Box(plate.x0, out_y0, plate.x1, out_y0 + out_width)
    if out_track.y0 - x_track.y1 < space or out_track.y0 < hbt.collector.y1 + space:
        raise LayoutError(f"x_bus_width_um = {x_bus:g}, side_ma = {values['side_ma']:g} and supply_strap_um = "
                          f"{supply:g}: the output and supply tracks do not fit in a row pitch of {pitch_y:g} um")

    def row_tracks(row):
        side = "1" if row < 2 else "2"
        tracks = {"X" + side: x_track, "OUT" + side: out_track, "VDD": vdd_track}
        return {net: track.moved(0, -row * pitch_y) for net, track in tracks.items()}

    cell = gdstk.Cell(name)
    placements = []
    lines = {}
    top = hbt.activ.y1 - hbt.bar
    bottom = hbt.activ.y0 + hbt.bar - (ROWS - 1) * pitch_y
    first_plate = plate.x0 + dummies * pitch_x
    last_plate = plate.x1 + (count - 1 - dummies) * pitch_x
    outputs = []
    supplies = []

    # devices, row by row
    for row, roles in enumerate(grid):
        oy = -row * pitch_y
        tracks = row_tracks(row)
        for column, (role, finger, side) in enumerate(roles):
            ox = column * pitch_x
            draw.place(cell, hbt.cell, (ox, oy))
            placements.append({"role": role, "finger": finger, "side": side, "dummy": finger is None,
                               "hole": finger is None and dummies <= column < count - dummies,
                               "row": row, "column": column, "center": hbt.center(ox, oy),
                               "origin": (ox, oy)})
            if finger is None:
                tie_dummy(cell, hbt, ox, oy)
                continue

            # collector and emitter
            collector = f"OUT{side}" if role == "O" else "VDD"
            connect(cell, hbt.collector, tracks[collector].moved(0, -oy), ox, oy, "up")
            emitter_via(cell, hbt, tracks[f"X{side}"].moved(0, -oy), ox, oy)

            # base line of the column
            cx = hbt.center(ox, oy)[0]
            x_line = cx - offset if role == "O" else cx + offset
            line_box = lines.get((column, role))
            if line_box is None:
                line_box = draw.rect(cell, "Metal4", draw.Box(x_line - line / 2, bottom, x_line + line / 2, top))
                lines[(column, role)] = (line_box, finger)
            else:
                line_box = line_box[0]

            # base to its line by riser, Metal3 jog and Via3
            connect(cell, hbt.base, jog, ox, oy, "down")
            here = jog.moved(ox, oy)
            stub = draw.Box(min(line_box.x0, cx - 0.5), here.y0, max(line_box.x1, cx + 0.5), here.y1)
            draw.rect(cell, "Metal3", stub)
            draw.cut_array(cell, "Via3", draw.Box(line_box.x0, here.y0, line_box.x1, here.y1)
                           .grow(-draw.enclosure("Via3")))

        # X and output tracks of the row
        draw.rect(cell, "Metal3", draw.Box(first_plate, tracks[f"X{'1' if row < 2 else '2'}"].y0, last_plate,
                                           tracks[f"X{'1' if row < 2 else '2'}"].y1))
        output = tracks[f"OUT{'1' if row < 2 else '2'}"]
        outputs.append(draw.rect(cell, "Metal3", draw.Box(first_plate, output.y0, last_plate, output.y1)))

    # X and output straps in the centre slots
    def slot_box(column, first_row, last_row, net):
        cx = hbt.center(column * pitch_x, 0)[0]
        ends = [row_tracks(row)[net] for row in (first_row, last_row)]
        return draw.Box(cx - slot / 2, min(end.y0 for end in ends), cx + slot / 2, max(end.y1 for end in ends))

    for net, column, rows in (("X1", centre, (0, 1)), ("X2", centre, (2, 3)),
                              ("OUT1", centre - 1, (0, 1)), ("OUT2", centre + 1, (2, 3))):
        box = draw.rect(cell, "Metal4", slot_box(column, rows[0], rows[1], net))
        for row in rows:
            track = row_tracks(row)[net]
            joint = draw.Box(box.x0, track.y0, box.x1, track.y1)
            need = cuts_needed(currents[net] / 2, "Via3")
            if cut_count("Via3", joint.width, joint.height) < need:
                raise LayoutError(f"side_ma = {values['side_ma']:g}: the {net} strap meets its track with fewer "
                                  f"than {need} Via3 cuts")
            draw.cut_array(cell, "Via3", joint.grow(-draw.enclosure("Via3")))

        pin_y = (row_tracks(rows[0])[net].center[1] + row_tracks(rows[1])[net].center[1]) / 2
        draw.pin(cell, "Metal4", draw.Box(box.x0, pin_y - slot / 2, box.x1, pin_y + slot / 2), net)
        if box.width < size_width(currents[net] / 2, "Metal4"):
            raise LayoutError(f"side_ma = {values['side_ma']:g}: the {net} strap of {box.width:g} um is too narrow")

    # guard ring
    array = outline(hbt, ROWS, count)
    region = array.grow(values["ring_gap_um"])
    outer = draw_ring(cell, region, values["ring_width_um"])

    # supply strap and via stack sizes
    if supply < size_width(currents["VDD"] / 2, "TopMetal1"):
        raise LayoutError(f"supply_strap_um = {supply:g} is too narrow for half of {currents['VDD']:.3g} mA")
    track_end = supply_units * unit
    try:
        stack = joint_height(track_end, "TopVia1", supply, vdd_width)
    except LayoutError as error:
        raise LayoutError(f"supply_strap_um = {supply:g}: {error}") from None
    for cut in ("Via3", "Via4"):
        if cut_count(cut, supply, vdd_width if cut == "Via3" else stack) < cuts_needed(track_end, cut):
            raise LayoutError(f"supply_strap_um = {supply:g}: the supply stacks hold too few {cut} cuts")

    # supply bars, straps and tracks
    # The TopMetal1 bars over the top and bottom of the ring join the two end straps.
    bar = values["supply_bar_um"]
    bars = [draw.Box(outer.x0, region.y1, outer.x1, region.y1 + bar),
            draw.Box(outer.x0, region.y0 - bar, outer.x1, region.y0)]
    for box in bars:
        supplies.append(draw.rect(cell, "TopMetal1", box))
    for end in (0, count - 1):
        cx = hbt.center(end * pitch_x, 0)[0]
        strap = draw.rect(cell, "TopMetal1", draw.Box(cx - supply / 2, bars[1].y0, cx + supply / 2, bars[0].y1))
        supplies.append(strap)
        for row in range(ROWS):
            track = row_tracks(row)["VDD"]
            middle_y = tech.snap(track.center[1])
            pad = draw.Box(strap.x0, middle_y - stack / 2, strap.x1, middle_y + stack / 2)
            draw.rect(cell, "Metal4", pad)
            draw.rect(cell, "Metal5", pad)
            draw.cut_array(cell, "Via3", draw.Box(strap.x0, track.y0, strap.x1, track.y1).grow(-draw.enclosure("Via3")))
            draw.cut_array(cell, "Via4", pad.grow(-draw.enclosure("Via4")))
            draw.cut_array(cell, "TopVia1", pad.grow(-draw.enclosure("TopVia1")))
    for row in range(ROWS):
        track = row_tracks(row)["VDD"]
        draw.rect(cell, "Metal3", draw.Box(hbt.center(0, 0)[0] - supply / 2, track.y0,
                                           hbt.center((count - 1) * pitch_x, 0)[0] + supply / 2, track.y1))
    middle_x = (outer.x0 + outer.x1) / 2
    draw.pin(cell, "TopMetal1", draw.Box(middle_x - bar / 2, bars[0].y0, middle_x + bar / 2, bars[0].y1), "VDD")

    # Metal5 base bus slots over the X buses
    # Both sides use the same slots.
    bus = values["bus_width_um"]
    per_x_bus = int((x_bus + space) / (bus + space) + 1e-9)
    bus_names = [port for port in ports(fingers) if port.startswith("B")]
    half = len(bus_names) // 2
    if half > 2 * per_x_bus:
        raise LayoutError(f"fingers, bus_width_um = {bus:g} and x_bus_width_um = {x_bus:g}: "
                          f"{len(bus_names)} base buses do not fit over the X buses")
    slots = [(row, k) for row in (0, 1) for k in range(per_x_bus)][:half]
    slots += [(row + 2, k) for row, k in slots]

    # base buses and their cuts to the base lines
    bus_x0 = hbt.center(0, 0)[0] - supply / 2
    bus_x1 = hbt.center((count - 1) * pitch_x, 0)[0] + supply / 2
    for bus_name, (row, k) in zip(bus_names, slots):
        track = row_tracks(row)["X1" if row < 2 else "X2"]
        used = per_x_bus * bus + (per_x_bus - 1) * space
        y0 = tech.snap(track.center[1] + used / 2 - bus - k * (bus + space))
        box = draw.rect(cell, "Metal5", draw.Box(bus_x0, y0, bus_x1, y0 + bus))
        role, finger = bus_name[1], bus_name[3:]
        for (column, line_role), (line_box, line_finger) in lines.items():
            if line_role == role and line_finger == finger:
                draw.cut_array(cell, "Via4", draw.Box(line_box.x0, box.y0, line_box.x1, box.y1)
                               .grow(-draw.enclosure("Via4")))
        draw.pin(cell, "Metal5", draw.Box(bus_x0, box.y0, bus_x0 + 2 * bus, box.y1), bus_name)

    # ring pin and dummy ties
    ring_pin_and_ties(cell, hbt, [placement for placement in placements if not placement["hole"]], region, outer)
    tie_holes(cell, hbt, placements, region, outer)

    info = {"placements": placements, "ring": outer, "region": region, "array": array,
            "pitch": (pitch_x, pitch_y), "currents": currents,
            "outputs": outputs, "supplies": supplies, "centre_column": centre}
    return Built(cell, netlist(values), info=info)


def tie_holes(cell, hbt, placements, region, outer):
    """Metal2 from each hole dummy straight up (side 1) or down (side 2) to the ring, Via1 onto it.

    The end dummies reach the ring sideways on Metal2, which from a hole
    would cross the emitter plates of the row. A hole fills both rows of its
    side in its column, so the run up or down meets no other net.
    """
    runs = {}
    for placement in placements:
        if placement["hole"]:
            ox, oy = placement["origin"]
            body = draw.Box(hbt.plate.x0, hbt.base.y0, hbt.plate.x1, hbt.collector.y1).moved(ox, oy)
            runs.setdefault((placement["column"], placement["row"] < ROWS // 2), []).append(body)

    # one run and one landing for the two dummies of a hole
    for (_, up), bodies in runs.items():
        x0, x1 = bodies[0].x0, bodies[0].x1
        if up:
            link = draw.Box(x0, min(body.y0 for body in bodies), x1, outer.y1)
            landing = draw.Box(x0, region.y1, x1, outer.y1)
        else:
            link = draw.Box(x0, outer.y0, x1, max(body.y1 for body in bodies))
            landing = draw.Box(x0, outer.y0, x1, region.y0)
        draw.rect(cell, "Metal2", link)
        draw.cut_array(cell, "Via1", landing.grow(-draw.enclosure("Via1")))


def finger_centroid(placements, finger, role, side=None):
    return centroid(placements,
                    lambda placement: (placement["finger"] == finger and placement["role"] == role
                                       and side in (None, placement["side"])),
                    f"finger {finger} role {role}")
