# ----------------------------------------------------------------------
# diffpair.py  common-centroid npn13G2 differential pair
# ----------------------------------------------------------------------

import gdstk

from .. import draw, params, tech
from ..netlist import Subckt
from .common import Built, load_device, region_box
from .guard_ring import draw_ring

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

# tracks over each row, as offsets from the device origin, in um
BUS_SPACE = 0.25
RISER_WIDTH = 1.0


class LayoutError(ValueError):
    pass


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
    points = [p["center"] for p in placements if p["role"] == role]
    if not points:
        raise LayoutError(f"no device has role {role}")
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


# ---------------------------------------------------------------- layout

def ring_bar(device_cell):
    """Width of the substrate ring that the npn13G2 PCell draws around itself."""
    layer, datatype = tech.layer("Activ.drawing")
    widest = max(device_cell.get_polygons(layer=layer, datatype=datatype),
                 key=lambda polygon: polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0])
    xs = sorted({round(x, 4) for x, _ in widest.points})
    if len(xs) < 4:
        raise LayoutError(f"{device_cell.name}: no substrate ring found on Activ")
    return xs[1] - xs[0], draw.Box(*widest.bounding_box()[0], *widest.bounding_box()[1])


def build(values):
    name = values["cell"]
    device = load_device("npn13G2", {"Nx": values["nx"]})
    bar, activ = ring_bar(device.cell)

    # rings of neighbours coincide
    pitch_x = tech.snap(activ.width - bar)
    pitch_y = tech.snap(activ.height - bar)

    collector, base = device.pins["Metal1"][1], device.pins["Metal1"][0]
    emitter = device.pins["Metal2"][0]
    plate = region_box(device.cell, "Metal2.drawing")
    bus = values["bus_width_um"]
    space = max(BUS_SPACE, tech.rule("Mn.e"))

    # track heights, local to a device
    e_low = draw.Box(plate.x0, emitter.center[1] - space / 2 - bus, plate.x1, emitter.center[1] - space / 2)
    e_high = draw.Box(plate.x0, emitter.center[1] + space / 2, plate.x1, emitter.center[1] + space / 2 + bus)
    c_low = e_high.moved(0, collector.y1 - e_high.y0 + space)
    c_high = c_low.moved(0, bus + space)
    b_high = e_low.moved(0, base.y0 - e_low.y1 - space)
    b_low = b_high.moved(0, -bus - space)
    if c_high.y1 - b_low.y0 + space > pitch_y:
        raise LayoutError(f"six bus tracks of {bus} um do not fit in a row pitch of {pitch_y:g} um")

    grid = arrangement(values["units_per_side"], values["rows"], values["dummies_per_end"])
    columns = len(grid[0])

    # straps over the end columns join the rows
    strap = values["strap_width_um"]
    nets = ["C1", "C2", "E1", "E2", "B1", "B2"]
    strap_pitch = strap + space
    span = len(nets) * strap_pitch - space
    if span > pitch_x * values["dummies_per_end"]:
        raise LayoutError("the straps do not fit over the dummy columns")
    strap_x = {end: tech.snap((activ.x0 + activ.x1) / 2 + end * pitch_x - span / 2)
               for end in (0, columns - 1)}
    bus_x0 = min(plate.x0, strap_x[0])
    bus_x1 = max(plate.x1 + (columns - 1) * pitch_x, strap_x[columns - 1] + span)
    cell = gdstk.Cell(name)
    subckt = Subckt(name, PORTS)
    placements = []
    counts = {"A": 0, "B": 0, "D": 0}
    side = {"A": "1", "B": "2"}

    # odd rows swap the track order so both sides see the same wiring
    def row_tracks(row):
        first, second = ("1", "2") if row % 2 == 0 else ("2", "1")
        return {"C" + first: c_low, "C" + second: c_high,
                "E" + first: e_low, "E" + second: e_high,
                "B" + first: b_high, "B" + second: b_low}

    for row, roles in enumerate(grid):
        oy = -row * pitch_y
        tracks = row_tracks(row)
        for column, role in enumerate(roles):
            ox = column * pitch_x
            draw.place(cell, device.cell, (ox, oy))
            counts[role] += 1
            center = ((activ.x0 + activ.x1) / 2 + ox, (activ.y0 + activ.y1) / 2 + oy)
            placements.append({"role": role, "row": row, "column": column, "center": center,
                               "origin": (ox, oy)})
            if role == "D":
                subckt.add(f"XD{counts['D']}", ["VSS", "VSS", "VSS", "VSS"], "npn13G2", Nx=values["nx"])
                tie_dummy(cell, collector, base, plate, ox, oy)
                continue
            s = side[role]
            subckt.add(f"XQ{counts['A'] + counts['B']}", ["C" + s, "B" + s, "E" + s, "VSS"],
                       "npn13G2", Nx=values["nx"])
            connect(cell, collector, tracks["C" + s], ox, oy, "up")
            connect(cell, base, tracks["B" + s], ox, oy, "down")
            emitter_via(cell, emitter, tracks["E" + s], ox, oy)

        # buses across the whole row
        for track in tracks.values():
            draw.rect(cell, "Metal3", draw.Box(bus_x0, track.y0 + oy, bus_x1, track.y1 + oy))

    top = activ.y1 - bar
    bottom = activ.y0 + bar - (values["rows"] - 1) * pitch_y
    for end_column in (0, columns - 1):
        for index, net in enumerate(nets):
            x0 = tech.snap(strap_x[end_column] + index * strap_pitch)
            strap_box = draw.rect(cell, "Metal4", draw.Box(x0, bottom, x0 + strap, top))
            for row in range(values["rows"]):
                track = row_tracks(row)[net].moved(0, -row * pitch_y)
                joint = draw.Box(strap_box.x0, track.y0, strap_box.x1, track.y1)
                draw.cut_array(cell, "Via3", joint.grow(-draw.enclosure("Via3")))
            if end_column == 0:
                draw.pin(cell, "Metal4", draw.Box(strap_box.x0, top - strap, strap_box.x1, top), net)

    # guard ring around every device
    array = draw.Box(activ.x0, activ.y0 - (values["rows"] - 1) * pitch_y,
                     activ.x1 + (columns - 1) * pitch_x, activ.y1)
    region = array.grow(values["ring_gap_um"])
    width = values["ring_width_um"]
    outer = draw_ring(cell, region, width)
    draw.pin(cell, "Metal1", draw.Box(outer.x0 + width, outer.y1 - width, outer.x1 - width, outer.y1), "VSS")
    tie_dummies_to_ring(cell, placements, plate, region, outer)

    info = {"placements": placements, "ring": outer, "region": region, "array": array,
            "pitch": (pitch_x, pitch_y), "area_um2": outer.width * outer.height,
            "counts": counts}
    return Built(cell, subckt, info=info)


# ---------------------------------------------------------------- wiring

def connect(cell, pad, track, ox, oy, direction):
    """Via1 on a device pad, an M2 riser to the track, Via2 onto the track."""
    pad = pad.moved(ox, oy)
    track = track.moved(ox, oy)
    cx = pad.center[0]
    cut = draw.Box(cx - RISER_WIDTH / 2, pad.y0, cx + RISER_WIDTH / 2, pad.y1)
    draw.rect(cell, "Metal2", cut)
    draw.cut_array(cell, "Via1", cut.grow(-draw.enclosure("Via1"), -(pad.height - tech.rule("V1.a")) / 2))
    if direction == "up":
        riser = draw.Box(cut.x0, pad.y0, cut.x1, track.y1)
    else:
        riser = draw.Box(cut.x0, track.y0, cut.x1, pad.y1)
    draw.rect(cell, "Metal2", riser)
    joint = draw.Box(cut.x0, track.y0, cut.x1, track.y1)
    draw.cut_array(cell, "Via2", joint.grow(-draw.enclosure("Via2")))


def emitter_via(cell, emitter, track, ox, oy):
    joint = draw.Box(emitter.x0, track.y0, emitter.x1, track.y1).moved(ox, oy)
    draw.cut_array(cell, "Via2", joint.grow(-draw.enclosure("Via2")))


def tie_dummy(cell, collector, base, plate, ox, oy):
    """Collector, base and emitter of a dummy joined on Metal2."""
    draw.rect(cell, "Metal2", draw.Box(plate.x0, base.y0, plate.x1, collector.y1).moved(ox, oy))
    for pad in (collector, base):
        pad = pad.moved(ox, oy)
        inset = (pad.height - tech.rule("V1.a")) / 2
        draw.cut_array(cell, "Via1", draw.Box(plate.x0 + ox, pad.y0, plate.x1 + ox, pad.y1)
                       .grow(-draw.enclosure("Via1"), -inset))


def tie_dummies_to_ring(cell, placements, plate, region, outer):
    """Metal2 from each end dummy to the side of the ring, Via1 down onto it."""
    for placement in placements:
        if placement["role"] != "D":
            continue
        ox, oy = placement["origin"]
        body = plate.moved(ox, oy)
        if placement["center"][0] < region.center[0]:
            link = draw.Box(outer.x0, body.y0, body.x0 + 0.01, body.y1)
            landing = draw.Box(outer.x0, body.y0, region.x0, body.y1)
        else:
            link = draw.Box(body.x1 - 0.01, body.y0, outer.x1, body.y1)
            landing = draw.Box(region.x1, body.y0, outer.x1, body.y1)
        draw.rect(cell, "Metal2", link)
        draw.cut_array(cell, "Via1", landing.grow(-draw.enclosure("Via1")))
