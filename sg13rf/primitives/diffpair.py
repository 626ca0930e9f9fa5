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
from .hbt import tie_dummy, track_space

PORTS = ["C1", "C2", "B1", "B2", "E1", "E2", "VSS"]

SCHEMA = {
    "cell":            (str, None),
    "nx":              (int, params.between(1, 8)),
    "units_per_side":  (int, params.at_least(2)),
    "rows":            (int, params.all_of(params.at_least(2), params.even)),
    "dummies_per_end": (int, params.between(1, 4)),
    "ring_width_um":   (float, params.between(0.3, 5.0)),
    "ring_gap_um":     (float, params.between(0.3, 5.0)),
    "bus_width_um":    (float, params.between(0.3, 1.0)),
    "strap_width_um":  (float, params.between(0.3, 2.0)),
}


# ---------------------------------------------------------------- arrangement

def arrangement(units_per_side, rows, dummies_per_end):
    """Rows of roles A, B and D (dummy); A and B alternate as ABBA and BAAB."""
    per_row, remainder = divmod(2 * units_per_side, rows)
    if remainder or per_row % 4:
        raise LayoutError(f"{units_per_side} units per side do not fill {rows} rows of ABBA groups")
    grid = []
    for row in range(rows):
        first, second = ("A", "B") if row % 2 == 0 else ("B", "A")
        pattern = [first if i % 4 in (0, 3) else second for i in range(per_row)]
        grid.append(["D"] * dummies_per_end + pattern + ["D"] * dummies_per_end)
    return grid


def centroid(placements, role):
    return hbt_centroid(placements, lambda placement: placement["role"] == role, f"role {role}")


# ---------------------------------------------------------------- layout

def build(values):
    name = values["cell"]
    hbt = load(values["nx"])
    pitch_x, pitch_y = hbt.pitch_x, hbt.pitch_y
    bus = values["bus_width_um"]
    space = track_space()

    # track heights, local to a device
    middle = hbt.emitter.center[1]
    e_low = draw.Box(hbt.plate.x0, middle - space / 2 - bus, hbt.plate.x1, middle - space / 2)
    e_high = draw.Box(hbt.plate.x0, middle + space / 2, hbt.plate.x1, middle + space / 2 + bus)
    c_low = e_high.moved(0, hbt.collector.y1 - e_high.y0 + space)
    c_high = c_low.moved(0, bus + space)
    b_high = e_low.moved(0, hbt.base.y0 - e_low.y1 - space)
    b_low = b_high.moved(0, -bus - space)
    if c_high.y1 - b_low.y0 + space > pitch_y:
        raise LayoutError(f"six bus tracks of {bus} um do not fit in a row pitch of {pitch_y:g} um")

    grid = arrangement(values["units_per_side"], values["rows"], values["dummies_per_end"])
    columns = len(grid[0])
    rows = values["rows"]

    # straps over the end columns join the rows
    strap = values["strap_width_um"]
    nets = ["C1", "C2", "E1", "E2", "B1", "B2"]
    span = straps_span(len(nets), strap)
    if span > pitch_x * values["dummies_per_end"]:
        raise LayoutError("the straps do not fit over the dummy columns")
    strap_x = {end: tech.snap(hbt.center(end * pitch_x, 0)[0] - span / 2) for end in (0, columns - 1)}
    bus_x0 = min(hbt.plate.x0, strap_x[0])
    bus_x1 = max(hbt.plate.x1 + (columns - 1) * pitch_x, strap_x[columns - 1] + span)

    cell = gdstk.Cell(name)
    subckt = Subckt(name, PORTS)
    placements = []
    counts = {"A": 0, "B": 0, "D": 0}
    side = {"A": "1", "B": "2"}

    # odd rows swap the track order so both sides see the same wiring
    def row_tracks(row):
        first, second = ("1", "2") if row % 2 == 0 else ("2", "1")
        tracks = {"C" + first: c_low, "C" + second: c_high,
                  "E" + first: e_low, "E" + second: e_high,
                  "B" + first: b_high, "B" + second: b_low}
        return {net: track.moved(0, -row * pitch_y) for net, track in tracks.items()}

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
                subckt.add(f"XD{counts['D']}", ["VSS", "VSS", "VSS", "VSS"], "npn13G2", Nx=values["nx"])
                tie_dummy(cell, hbt, ox, oy)
                continue
            s = side[role]
            subckt.add(f"XQ{counts['A'] + counts['B']}", ["C" + s, "B" + s, "E" + s, "VSS"],
                       "npn13G2", Nx=values["nx"])
            connect(cell, hbt.collector, tracks["C" + s].moved(0, -oy), ox, oy, "up")
            connect(cell, hbt.base, tracks["B" + s].moved(0, -oy), ox, oy, "down")
            emitter_via(cell, hbt, tracks["E" + s].moved(0, -oy), ox, oy)

        # buses across the whole row
        for track in tracks.values():
            draw.rect(cell, "Metal3", draw.Box(bus_x0, track.y0, bus_x1, track.y1))

    top = hbt.activ.y1 - hbt.bar
    bottom = hbt.activ.y0 + hbt.bar - (rows - 1) * pitch_y
    joints = {net: [row_tracks(row)[net] for row in range(rows)] for net in nets}
    for end_column in (0, columns - 1):
        straps(cell, strap_x[end_column], nets, strap, bottom, top, joints, labels=end_column == 0)

    # guard ring around every device
    array = outline(hbt, rows, columns)
    region = array.grow(values["ring_gap_um"])
    outer = draw_ring(cell, region, values["ring_width_um"])
    ring_pin_and_ties(cell, hbt, placements, region, outer)

    info = {"placements": placements, "ring": outer, "region": region, "array": array,
            "pitch": (pitch_x, pitch_y), "area_um2": outer.width * outer.height,
            "counts": counts}
    return Built(cell, subckt, info=info)
