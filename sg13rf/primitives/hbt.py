# ----------------------------------------------------------------------
# hbt.py  npn13G2 device rows, wiring and dummies
# ----------------------------------------------------------------------

from dataclasses import dataclass

from .. import density, draw, tech
from .common import count_cuts, load_device, region_box

RISER_WIDTH = 1.0
TRACK_SPACE = 0.25

# Least npn13G2 beta used for base currents (the model gives about 300 at
# wcs and 85 C), and the margin that every wire is sized with.
BETA_MIN = 100
SIZING_MARGIN = 1.25


class LayoutError(ValueError):
    pass


@dataclass
class Hbt:
    """One npn13G2 PCell with the shapes that the wiring lands on."""
    cell: object
    collector: draw.Box
    base: draw.Box
    emitter: draw.Box
    plate: draw.Box
    activ: draw.Box
    bar: float

    # neighbours share the substrate ring that the PCell draws
    @property
    def pitch_x(self):
        return tech.snap(self.activ.width - self.bar)

    @property
    def pitch_y(self):
        return tech.snap(self.activ.height - self.bar)

    def center(self, ox, oy):
        return ((self.activ.x0 + self.activ.x1) / 2 + ox, (self.activ.y0 + self.activ.y1) / 2 + oy)


def load(nx):
    device = load_device("npn13G2", {"Nx": nx})
    bar, activ = ring_bar(device.cell)
    return Hbt(cell=device.cell,
               collector=device.pins["Metal1"][1],
               base=device.pins["Metal1"][0],
               emitter=device.pins["Metal2"][0],
               plate=region_box(device.cell, "Metal2.drawing"),
               activ=activ, bar=bar)


def ring_bar(device_cell):
    """Width and outline of the substrate ring that the npn13G2 PCell draws."""
    layer, datatype = tech.layer("Activ.drawing")
    widest = max(device_cell.get_polygons(layer=layer, datatype=datatype),
                 key=lambda polygon: polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0])
    xs = sorted({round(x, 4) for x, _ in widest.points})
    if len(xs) < 4:
        raise LayoutError(f"{device_cell.name}: no substrate ring found on Activ")
    (x0, y0), (x1, y1) = widest.bounding_box()
    return xs[1] - xs[0], draw.Box(x0, y0, x1, y1)


def track_space():
    return max(TRACK_SPACE, tech.rule("Mn.e"))


def size_width(current_ma, metal):
    """Least width of a wire that carries a current, with margin, never under the minimum width."""
    least = tech.rule("M1.a") if metal == "Metal1" else tech.rule("Mn.a")
    return max(least, density.least_width(metal, current_ma * SIZING_MARGIN))


def cuts_needed(current_ma, cut):
    return density.least_cuts(cut, current_ma * SIZING_MARGIN)


def cut_count(cut, width, height):
    """Cuts that a joint of the given metal overlap holds, none where no cut fits."""
    size, _ = draw.cut_rules(cut)
    if min(width, height) - 2 * draw.enclosure(cut) < size - 1e-9:
        return 0
    return count_cuts(cut, draw.Box(0, 0, width, height))


def joint_height(current_ma, cut, width, least):
    """Least wire width, from least up, whose joint with a crossing wire of the given width holds enough cuts."""
    need = cuts_needed(current_ma, cut)
    height = least
    while cut_count(cut, width, height) < need:
        height = tech.snap(height + tech.grid())
        if height > 50 * least + 10:
            raise LayoutError(f"no joint of {width:g} um holds {need} {cut} cuts")
    return height


# ---------------------------------------------------------------- wiring

def connect(cell, pad, track, ox, oy, direction):
    """Via1 on a device pad, a Metal2 riser to the track, Via2 onto the track."""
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


def emitter_via(cell, hbt, track, ox, oy):
    joint = draw.Box(hbt.emitter.x0, max(track.y0, hbt.plate.y0), hbt.emitter.x1,
                     min(track.y1, hbt.plate.y1)).moved(ox, oy)
    draw.cut_array(cell, "Via2", joint.grow(-draw.enclosure("Via2")))


def straps(cell, x_start, nets, width, bottom, top, joints, labels):
    """Vertical Metal4 straps, one a net, each with Via3 onto its Metal3 tracks."""
    space = track_space()
    for index, net in enumerate(nets):
        x0 = tech.snap(x_start + index * (width + space))
        strap = draw.rect(cell, "Metal4", draw.Box(x0, bottom, x0 + width, top))
        for track in joints[net]:
            joint = draw.Box(strap.x0, track.y0, strap.x1, track.y1)
            draw.cut_array(cell, "Via3", joint.grow(-draw.enclosure("Via3")))
        if labels:
            draw.pin(cell, "Metal4", draw.Box(strap.x0, top - width, strap.x1, top), net)


def straps_span(count, width):
    return count * (width + track_space()) - track_space()


# ---------------------------------------------------------------- dummies

def tie_dummy(cell, hbt, ox, oy):
    """Collector, base and emitter of a dummy joined on Metal2."""
    draw.rect(cell, "Metal2", draw.Box(hbt.plate.x0, hbt.base.y0, hbt.plate.x1, hbt.collector.y1).moved(ox, oy))
    for pad in (hbt.collector, hbt.base):
        pad = pad.moved(ox, oy)
        inset = (pad.height - tech.rule("V1.a")) / 2
        draw.cut_array(cell, "Via1", draw.Box(hbt.plate.x0 + ox, pad.y0, hbt.plate.x1 + ox, pad.y1)
                       .grow(-draw.enclosure("Via1"), -inset))


def outline(hbt, rows, columns):
    """Outer edge of the device rings of an array."""
    return draw.Box(hbt.activ.x0, hbt.activ.y0 - (rows - 1) * hbt.pitch_y,
                    hbt.activ.x1 + (columns - 1) * hbt.pitch_x, hbt.activ.y1)


def ring_pin_and_ties(cell, hbt, placements, region, outer):
    """VSS pin on the top bar of the guard ring, and every dummy tied to it."""
    width = region.x0 - outer.x0
    draw.pin(cell, "Metal1", draw.Box(outer.x0 + width, outer.y1 - width, outer.x1 - width, outer.y1), "VSS")
    tie_dummies_to_ring(cell, hbt, placements, region, outer)


def tie_dummies_to_ring(cell, hbt, placements, region, outer):
    """Metal2 from each end dummy to the side of the ring, Via1 down onto it."""
    for placement in placements:
        if not placement["dummy"]:
            continue
        ox, oy = placement["origin"]
        body = hbt.plate.moved(ox, oy)
        if placement["center"][0] < region.center[0]:
            link = draw.Box(outer.x0, body.y0, body.x0 + 0.01, body.y1)
            landing = draw.Box(outer.x0, body.y0, region.x0, body.y1)
        else:
            link = draw.Box(body.x1 - 0.01, body.y0, outer.x1, body.y1)
            landing = draw.Box(region.x1, body.y0, outer.x1, body.y1)
        draw.rect(cell, "Metal2", link)
        draw.cut_array(cell, "Via1", landing.grow(-draw.enclosure("Via1")))


def centroid(placements, match, what):
    points = [p["center"] for p in placements if match(p)]
    if not points:
        raise LayoutError(f"no device has {what}")
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
