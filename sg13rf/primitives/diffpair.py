# ----------------------------------------------------------------------
# diffpair.py  common-centroid npn13G2 differential pair
# ----------------------------------------------------------------------

import gdstk

from .. import draw, params, tech
from ..netlist import Subckt
from .common import Built
from .guard_ring import draw_ring
from .hbt import LayoutError, connect, emitter_via, load, outline, ring_pin_and_ties, straps, straps_span
from .hbt import centroid as hbt_centroid
from .hbt import BETA_MIN, RISER_WIDTH, joint_height, size_width, tie_dummy, track_space

PORTS = ["C1", "C2", "B1", "B2", "E1", "E2", "VSS"]

SCHEMA = {
    "cell":            (str, None),
    "nx":              (int, params.between(1, 8)),
    "units_per_side":  (int, params.at_least(2)),
    "rows":            (int, params.all_of(params.at_least(2), params.even)),
    "dummies_per_end": (int, params.between(1, 4)),
    "ring_width_um":   (float, params.between(0.3, 5.0)),
    "ring_gap_um":     (float, params.between(0.3, 5.0)),
    "tail_ma":         (float, params.between(0.1, 20.0)),
    "feed_width_um":   (float, params.between(2.0, 20.0)),
}


def design_currents(values):
    """DC current of each pin in mA: half the tail a side, base currents at the least beta."""
    side = values["tail_ma"] / 2
    return {"E1": side, "E2": side, "C1": side, "C2": side, "B1": side / BETA_MIN, "B2": side / BETA_MIN}


# ---------------------------------------------------------------- arrangement

def arrangement(units_per_side, rows, dummies_per_end):
    """Rows of roles A, B and D (dummy); A and B alternate as ABBA and BAAB."""
    per_row, remainder = divmod(2 * units_per_side, rows)
    if remainder or per_row % 4:
        raise LayoutError(f"units_per_side = {units_per_side} and rows = {rows}: 2 x units_per_side / rows "
                          "must be a multiple of 4 (whole ABBA groups)")
    grid = []
    for row in range(rows):
        first, second = ("A", "B") if row % 2 == 0 else ("B", "A")
        pattern = [first if i % 4 in (0, 3) else second for i in range(per_row)]
        grid.append(["D"] * dummies_per_end + pattern + ["D"] * dummies_per_end)
    return grid


def centroid(placements, role):
    return hbt_centroid(placements, lambda placement: placement["role"] == role, f"role {role}")


# ---------------------------------------------------------------- netlist

def netlist(values):
    """Devices row by row in the order that build() places them."""
    subckt = Subckt(values["cell"], PORTS)
    counts = {"A": 0, "B": 0, "D": 0}
    side = {"A": "1", "B": "2"}
    for roles in arrangement(values["units_per_side"], values["rows"], values["dummies_per_end"]):
        for role in roles:
            counts[role] += 1
            if role == "D":
                subckt.add(f"XD{counts['D']}", ["VSS", "VSS", "VSS", "VSS"], "npn13G2", Nx=values["nx"])
                continue
            s = side[role]
            subckt.add(f"XQ{counts['A'] + counts['B']}", ["C" + s, "B" + s, "E" + s, "VSS"],
                       "npn13G2", Nx=values["nx"])
    return subckt


# ---------------------------------------------------------------- layout

def build(values):
    name = values["cell"]
    hbt = load(values["nx"])
    pitch_x, pitch_y = hbt.pitch_x, hbt.pitch_y
    space = track_space()
    currents = design_currents(values)
    rows = values["rows"]
    grid = arrangement(values["units_per_side"], rows, values["dummies_per_end"])
    columns = len(grid[0])
    per_row = len(grid[0]) - 2 * values["dummies_per_end"]

    # Collector tracks carry the row's share of a side from the centre
    # outwards, so each half holds half of it.
    side_per_row = currents["C1"] / rows
    base_width = joint_height(currents["B1"], "Via2", RISER_WIDTH, size_width(currents["B1"], "Metal3"))

    # the centre gap between the two middle columns holds the collector straps
    plate = hbt.plate
    centre_column = values["dummies_per_end"] + per_row // 2
    gap_x0 = plate.x1 + (centre_column - 1) * pitch_x + space
    gap_x1 = plate.x0 + centre_column * pitch_x - space
    collector_strap = tech.snap_down((gap_x1 - gap_x0 - space) / 2)
    strap_need = size_width(currents["C1"] / 2, "Metal4")
    if collector_strap < strap_need:
        raise LayoutError(f"tail_ma = {values['tail_ma']:g} needs collector straps of {strap_need:g} um, "
                          f"but the centre gap holds {collector_strap:g} um")

    # Each row's collector track meets its strap with the whole row current.
    collector_width = joint_height(side_per_row, "Via3", collector_strap,
                                   size_width(side_per_row / 2, "Metal3"))

    # tracks of one row, local to a device
    c_low = draw.Box(plate.x0, hbt.collector.y1 + space, plate.x1, hbt.collector.y1 + space + collector_width)
    c_high = c_low.moved(0, collector_width + space)
    b_high = draw.Box(plate.x0, hbt.base.y0 - space - base_width, plate.x1, hbt.base.y0 - space)
    b_low = b_high.moved(0, -base_width - space)
    if c_high.y1 + space > b_low.y0 + pitch_y:
        raise LayoutError(f"tail_ma = {values['tail_ma']:g}: collector tracks of {collector_width:g} um "
                          f"and base tracks of {base_width:g} um do not fit in a row pitch of {pitch_y:g} um")

    # emitter straps on Metal5, one a side, split evenly about the plate centre
    middle = tech.snap(plate.center[1])
    strap_height = tech.snap_down((pitch_y - 2 * space) / 2)
    e_upper = draw.Box(plate.x0, middle + space / 2, plate.x1, middle + space / 2 + strap_height)
    e_lower = draw.Box(plate.x0, middle - space / 2 - strap_height, plate.x1, middle - space / 2)

    # base straps over the end columns
    base_strap = joint_height(currents["B1"], "Via3", base_width, size_width(currents["B1"], "Metal4"))
    span = straps_span(2, base_strap)
    strap_x = {end: tech.snap(hbt.center(end * pitch_x, 0)[0] - span / 2) for end in (0, columns - 1)}
    row_x0 = min(plate.x0, strap_x[0])
    row_x1 = max(plate.x1 + (columns - 1) * pitch_x, strap_x[columns - 1] + span)

    cell = gdstk.Cell(name)
    placements = []
    counts = {"A": 0, "B": 0, "D": 0}
    side = {"A": "1", "B": "2"}

    # Odd rows swap the collector and base track order so both sides see the
    # same wiring; every row has E1 above the plates and E2 below, so the
    # array turned by 180 degrees maps side 1 onto side 2.
    def row_tracks(row):
        first, second = ("1", "2") if row % 2 == 0 else ("2", "1")
        tracks = {"C" + first: c_low, "C" + second: c_high, "B" + first: b_high, "B" + second: b_low}
        return {net: track.moved(0, -row * pitch_y) for net, track in tracks.items()}

    def emitter_strap(net, row):
        return (e_upper if net == "E1" else e_lower).moved(0, -row * pitch_y)

    for row, roles in enumerate(grid):
        oy = -row * pitch_y
        tracks = row_tracks(row)
        for column, role in enumerate(roles):
            ox = column * pitch_x
            draw.place(cell, hbt.cell, (ox, oy))
            counts[role] += 1
            placements.append({"role": role, "dummy": role == "D", "row": row, "column": column,
                               "center": hbt.center(ox, oy), "origin": (ox, oy)})
            if role == "D":
                tie_dummy(cell, hbt, ox, oy)
                continue
            s = side[role]
            connect(cell, hbt.collector, tracks["C" + s].moved(0, -oy), ox, oy, "up")
            connect(cell, hbt.base, tracks["B" + s].moved(0, -oy), ox, oy, "down")
            emitter_stack(cell, plate.moved(ox, oy), emitter_strap("E" + s, row).moved(ox, 0))

        for track in tracks.values():
            draw.rect(cell, "Metal3", draw.Box(row_x0, track.y0, row_x1, track.y1))
        first_plate = plate.x0 + values["dummies_per_end"] * pitch_x
        last_plate = plate.x1 + (columns - 1 - values["dummies_per_end"]) * pitch_x
        for net in ("E1", "E2"):
            strap = emitter_strap(net, row)
            draw.rect(cell, "Metal5", draw.Box(first_plate, strap.y0, last_plate, strap.y1))

    top = hbt.activ.y1 - hbt.bar
    bottom = hbt.activ.y0 + hbt.bar - (rows - 1) * pitch_y
    joints = {net: [row_tracks(row)[net] for row in range(rows)] for net in ("B1", "B2")}
    for end_column in (0, columns - 1):
        straps(cell, strap_x[end_column], ["B1", "B2"], base_strap, bottom, top, joints, labels=end_column == 0)

    # collector straps in the centre gap, pins halfway down
    array_middle = (top + bottom) / 2
    for index, net in enumerate(("C1", "C2")):
        x0 = tech.snap(gap_x0 + index * (collector_strap + space))
        ends = [row_tracks(row)[net] for row in range(rows)]
        box = draw.rect(cell, "Metal4", draw.Box(x0, min(t.y0 for t in ends), x0 + collector_strap,
                                                 max(t.y1 for t in ends)))
        for track in ends:
            draw.cut_array(cell, "Via3", draw.Box(box.x0, track.y0, box.x1, track.y1).grow(-draw.enclosure("Via3")))
        draw.pin(cell, "Metal4", draw.Box(box.x0, array_middle - collector_strap / 2, box.x1,
                                          array_middle + collector_strap / 2), net)

    # emitter feeds on TopMetal1 over the centre, pins halfway down
    feed = values["feed_width_um"]
    feed_space = tech.rule("TM1.b")
    centre_x = (gap_x0 + gap_x1) / 2
    for net, x0 in (("E1", centre_x - feed_space / 2 - feed), ("E2", centre_x + feed_space / 2)):
        ends = [emitter_strap(net, row) for row in range(rows)]
        box = draw.rect(cell, "TopMetal1", draw.Box(x0, min(e.y0 for e in ends), x0 + feed, max(e.y1 for e in ends)))
        for strap in ends:
            draw.cut_array(cell, "TopVia1", draw.Box(box.x0, strap.y0, box.x1, strap.y1).grow(-draw.enclosure("TopVia1")))
        draw.pin(cell, "TopMetal1", draw.Box(box.x0, array_middle - feed / 2, box.x1, array_middle + feed / 2), net)

    # guard ring around every device
    array = outline(hbt, rows, columns)
    region = array.grow(values["ring_gap_um"])
    outer = draw_ring(cell, region, values["ring_width_um"])
    ring_pin_and_ties(cell, hbt, placements, region, outer)

    info = {"placements": placements, "ring": outer, "region": region, "array": array,
            "pitch": (pitch_x, pitch_y), "counts": counts, "currents": currents}
    return Built(cell, netlist(values), info=info)


def emitter_stack(cell, plate, strap):
    """Plate to its emitter strap: Metal3 and Metal4 over the plate, Metal4 on to the strap."""
    draw.rect(cell, "Metal3", plate)
    draw.cut_array(cell, "Via2", plate.grow(-draw.enclosure("Via2")))
    draw.cut_array(cell, "Via3", plate.grow(-draw.enclosure("Via3")))
    pad = draw.Box(plate.x0, min(plate.y0, strap.y0), plate.x1, max(plate.y1, strap.y1))
    draw.rect(cell, "Metal4", pad)
    draw.cut_array(cell, "Via4", draw.Box(plate.x0, strap.y0, plate.x1, strap.y1).grow(-draw.enclosure("Via4")))
