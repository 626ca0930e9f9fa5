# ----------------------------------------------------------------------
# vga_layout.py  floorplan and routing of the VGA
# ----------------------------------------------------------------------

import gdstk

from .. import draw, tech
from ..density import check_cuts, check_width, least_cuts
from ..primitives.common import count_cuts

# Every instance that holds a matched pair sits on the vertical axis x = 0.
CENTRE = ["coupling", "bias", "tail", "degeneration", "pair", "steering", "load"]

# channel above each centre instance (um)
CHANNEL = {
    "coupling":     9.0,
    "bias":         3.0,
    "tail":         3.0,
    "degeneration": 3.0,
    "pair":         5.5,
    "steering":     3.0,
    "load":         3.0,
}

# space between the centre column and the instances beside it (um)
SIDE_SPACE = 4.0

# space between the chain's TopMetal2 columns and the instances they pass, and their width (um)
COLUMN_SPACE = 3.0
COLUMN_WIDTH = 3.0

# least room between the chain and the switch above it, for three runs (um)
CHAIN_GAP = 6.0

# room for the ten base-line columns between the switch and the array (um)
SWITCH_SPACE = 7.5

# pin shapes of a child, by metal
PIN_METALS = draw.STACK

TEXT_LIMIT = 1e-3


class LayoutError(ValueError):
    pass


class MissingRing(LayoutError):
    pass


# ---------------------------------------------------------------- placed instances

class Placed:
    """A child cell placed in the block, mirrored about its own axes if asked."""

    def __init__(self, part, built, origin, flip_x=False, flip_y=False):
        self.part = part
        self.built = built
        self.origin = origin
        self.sx = -1 if flip_x else 1
        self.sy = -1 if flip_y else 1
        self.local = draw.bounding_box(built.cell)
        self.pins = child_pins(built.cell)

    def point(self, x, y):
        return (self.sx * x + self.origin[0], self.sy * y + self.origin[1])

    def at(self, box):
        (x0, y0), (x1, y1) = self.point(box.x0, box.y0), self.point(box.x1, box.y1)
        return draw.Box(x0, y0, x1, y1)

    @property
    def outline(self):
        return self.at(self.local)

    def pin(self, name, metal=None):
        found = [(layer, box) for layer, box in self.pins.get(name, []) if metal in (None, layer)]
        if not found:
            raise LayoutError(f"{self.built.cell.name} has no pin {name}" + (f" on {metal}" if metal else ""))
        layer, box = found[0]
        return self.at(box)

    def place(self, cell):
        rotation = 180 if self.sx < 0 else 0
        mirror = (self.sx < 0) != (self.sy < 0)
        draw.place(cell, self.built.cell, self.origin, rotation=rotation, mirror_x=mirror)


def child_pins(cell):
    """Pin rectangles of a child cell by label, each with its metal."""
    found = {}
    for metal in PIN_METALS:
        layer, datatype = tech.layer(metal + ".pin")
        text_layer, text_type = tech.layer(metal + ".text")
        boxes = []
        for polygon in cell.get_polygons(layer=layer, datatype=datatype, depth=0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append(draw.Box(x0, y0, x1, y1))
        for label in cell.get_labels(depth=0, layer=text_layer, texttype=text_type):
            x, y = label.origin
            for box in boxes:
                if box.x0 - TEXT_LIMIT <= x <= box.x1 + TEXT_LIMIT and box.y0 - TEXT_LIMIT <= y <= box.y1 + TEXT_LIMIT:
                    found.setdefault(label.text, []).append((metal, box))
                    break
    return found


def snap_box(box):
    return draw.Box(tech.snap(box.x0), tech.snap(box.y0), tech.snap(box.x1), tech.snap(box.y1))


def span(x0, x1, y0, y1):
    return draw.Box(x0, y0, x1, y1)


# ---------------------------------------------------------------- floorplan

class Floorplan:
    """Places the primitives of designs/vga.toml and routes the block."""

    def __init__(self, values, children):
        self.values = values
        self.children = children
        self.cell = gdstk.Cell(values["cell"])
        self.placed = {}
        self.routes = {}
        self.side_ma = values["tail_ma"] / 2
        self.place_centre()
        self.place_sides()
        for placed in self.placed.values():
            placed.place(self.cell)
        self.route()

    # ------------------------------------------------------------ placement

    def put(self, part, x_centre, y_bottom, flip_x=False, flip_y=False):
        """Child placed with its outline centred on x_centre and its bottom at y_bottom."""
        built = self.children[part]
        local = draw.bounding_box(built.cell)
        sx = -1 if flip_x else 1
        sy = -1 if flip_y else 1
        ox = x_centre - sx * (local.x0 + local.x1) / 2
        oy = y_bottom - (local.y0 if sy > 0 else -local.y1)
        placed = Placed(part, built, (tech.snap(ox), tech.snap(oy)), flip_x, flip_y)
        self.placed[part] = placed
        return placed

    def place_centre(self):
        # The tail is turned so its reference pin faces the chain on the left,
        # and the degeneration and the load so their signal tracks face the pair
        # and the array.
        flips = {"tail": (True, False), "degeneration": (False, True), "load": (False, True)}
        y = 0.0
        for part in CENTRE:
            flip_x, flip_y = flips.get(part, (False, False))
            placed = self.put(part, 0.0, y, flip_x, flip_y)
            y = placed.outline.y1 + CHANNEL[part]
        self.top_y = y

    def place_sides(self):
        steering = self.placed["steering"].outline
        tail = self.placed["tail"].outline
        coupling = self.placed["coupling"].outline
        switch = draw.bounding_box(self.children["switch"].cell)
        self.put("switch", steering.x0 - SWITCH_SPACE - switch.width / 2,
                 steering.center[1] - switch.height / 2)

        # The VCM column rises left of the centre instances beside the chain,
        # and the chain stands left of it.
        centre_left = min(self.placed[part].outline.x0 for part in ("tail", "degeneration", "pair"))
        self.vcm_x = (centre_left - COLUMN_SPACE - COLUMN_WIDTH, centre_left - COLUMN_SPACE)
        left = self.vcm_x[0] - COLUMN_SPACE
        bottom = draw.bounding_box(self.children["ladder_bottom"].cell)
        top = draw.bounding_box(self.children["ladder_top"].cell)
        y = self.placed["degeneration"].outline.y0
        self.put("ladder_bottom", left - bottom.width / 2, y)
        # turned over, so its supply pin faces the switch's supply riser
        placed = self.put("ladder_top", left - top.width / 2, y + bottom.height + CHANNEL["bias"] + 4.0,
                          flip_y=True)
        if placed.outline.y1 + CHAIN_GAP > self.placed["switch"].outline.y0:
            raise LayoutError("the chain reaches up into the switch beside the array; make [ladder_top] and "
                              "[ladder_bottom] shorter or the array taller")

        # The decoupling sits beside the coupling, and further out where its
        # VBH and VBL plates would otherwise run up under the chain or the switch.
        decoupling = draw.bounding_box(self.children["decoupling"].cell)
        centre = coupling.x0 - SIDE_SPACE - decoupling.width / 2
        placed = self.put("decoupling", centre, coupling.y0, flip_x=True)
        upper = min(self.placed[part].outline.x0 for part in ("switch", "ladder_bottom", "ladder_top"))
        reach = max(placed.pin(name, "TopMetal2").x1 for name in ("T1", "T2"))
        if reach > upper - COLUMN_SPACE:
            self.put("decoupling", centre - (reach - upper + COLUMN_SPACE), coupling.y0, flip_x=True)

    # ------------------------------------------------------------ drawing

    def rect(self, layer, box):
        return draw.rect(self.cell, layer, snap_box(box))

    def stack(self, box, bottom, top):
        return draw.via_stack(self.cell, snap_box(box), bottom, top)

    def cuts(self, cut, box):
        return draw.cut_array(self.cell, cut, snap_box(box).grow(-draw.enclosure(cut)))

    def label(self, net, metal, box):
        """Name of an internal net on its metal, without a pin shape."""
        x, y = (tech.snap(value) for value in box.center)
        self.cell.add(gdstk.Label(net, (x, y), **draw.text_layer(metal)))
        self.routes.setdefault("labels", []).append((net, metal, (x, y)))

    def port(self, net, metal, box):
        draw.pin(self.cell, metal, snap_box(box), net)
        self.routes.setdefault("labels", []).append((net, metal, tuple(tech.snap(v) for v in box.center)))

    def length(self, net, value):
        self.routes.setdefault("length", {}).setdefault(net, 0.0)
        self.routes["length"][net] += value

    # ------------------------------------------------------------ routes

    def route(self):
        self.route_emitters()
        self.route_tail()
        self.route_collectors()
        self.route_outputs()
        self.route_bases()
        self.route_bias()
        self.route_chain()
        self.route_supply()
        self.route_base_lines()
        self.route_selects()
        self.route_ground()

    def route_emitters(self):
        """E1 and E2 on TopMetal1 straight down from the pair's feeds onto the degeneration's tracks."""
        pair, degeneration = self.placed["pair"], self.placed["degeneration"]
        tracks = {entry["net"]: degeneration.at(entry["box"]) for entry in degeneration.built.info["tracks"]}
        for net, track_name in (("E1", "A1"), ("E2", "B1")):
            feed = pair.pin(net, "TopMetal1")
            track = tracks[track_name]
            landing = span(max(feed.x0, track.x0), min(feed.x1, track.x1), track.y0, track.y1)
            if landing.width < 2 * draw.enclosure("TopVia1") + tech.rule("TV1.a"):
                raise LayoutError(f"the {net} feed of the pair overlaps the degeneration's track {track_name} by "
                                  f"{max(landing.width, 0):.2f} um, too little for a TopVia1 array; widen "
                                  "[pair] feed_width_um")
            self.rect("Metal5", landing)
            via4 = self.cuts("Via4", landing)
            top_via = self.cuts("TopVia1", landing)
            what = f"the {net} landing on the degeneration"
            check_cuts("Via4", self.side_ma, via4, "[degeneration] track_width_um", what)
            check_cuts("TopVia1", self.side_ma, top_via, "[degeneration] track_width_um", what)
            strap = self.rect("TopMetal1", span(feed.x0, feed.x1, track.y0, feed.y1))
            check_width("TopMetal1", self.side_ma, strap.width, "[pair] feed_width_um", what)
            self.label(net, "TopMetal1", span(feed.x0, feed.x1, track.y1, feed.y0))

    def route_tail(self):
        """T: a Metal5 plate over both tail-side tracks, fed at its centre from the mirror's output."""
        degeneration, tail = self.placed["degeneration"], self.placed["tail"]
        tracks = {entry["net"]: degeneration.at(entry["box"]) for entry in degeneration.built.info["tracks"]}
        left, right = tracks["A2"], tracks["B2"]
        plate = self.rect("Metal5", span(left.x0, right.x1, left.y0, left.y1))
        for track in (left, right):
            count = self.cuts("Via4", track)
            check_cuts("Via4", self.side_ma, count, "[degeneration] track_width_um", "a T track of the degeneration")

        # centre feed
        tail_ma = self.values["tail_ma"]
        feed_width = max(2.5, tech.snap_up(tail_ma / 15.0))
        while count_cuts("TopVia1", span(0, feed_width, plate.y0, plate.y1)) < least_cuts("TopVia1", tail_ma) \
                and feed_width < left.width:
            feed_width += tech.rule("TV1.a") + tech.rule("TV1.b")
        centre = span(-feed_width / 2, feed_width / 2, plate.y0, plate.y1)
        count = self.cuts("TopVia1", centre)
        check_cuts("TopVia1", tail_ma, count, "[degeneration] track_width_um", "the T feed")

        # mirror output up to TopMetal1, then along the plate to its centre
        # The mirror's Metal4 runs under its output pin, so the stack stands above the mirror.
        out = tail.pin("OUT", "Metal3")
        floor = tail.outline.y1 + 0.3
        landing = span(out.x0, out.x1, floor, floor + 2.5)
        self.rect("Metal3", span(out.x0, out.x1, out.y0, landing.y1))
        self.stack(landing, "Metal3", "TopMetal1")
        for cut in ("Via3", "Via4", "TopVia1"):
            check_cuts(cut, tail_ma, count_cuts(cut, landing), "[tail] out_strap_width_um", "the tail output")
        riser = self.rect("TopMetal1", span(out.x0, out.x1, landing.y0, plate.y1))
        bus = self.rect("TopMetal1", span(centre.x0, riser.x1, plate.y0, plate.y1))
        check_width("TopMetal1", tail_ma, min(riser.width, bus.height), "[tail] out_strap_width_um", "the T route")
        self.label("T", "Metal5", span(left.x0, left.x0 + 2, plate.y0, plate.y1))

    def route_collectors(self):
        """X2 on Metal4 up the centre into the array; X1 over it on TopMetal2."""
        pair, steering = self.placed["pair"], self.placed["steering"]
        c1, c2 = pair.pin("C1", "Metal4"), pair.pin("C2", "Metal4")
        x1, x2 = steering.pin("X1", "Metal4"), steering.pin("X2", "Metal4")
        strap = lambda pin: pair.at(self.strap_of(pair, pin))
        c1_strap, c2_strap = strap("C1"), strap("C2")
        array = steering.outline
        space = tech.rule("Mn.b")
        tm1_space = tech.rule("TM1.b")

        # X1 leaves the pair's strap through a stack in the channel, clear of the
        # emitter feeds. Its pads hold two by two TopVia2 cuts, which are the
        # largest resistance on the route.
        feeds_top = max(pair.pin(net, "TopMetal1").y1 for net in ("E1", "E2"))
        feeds_top = max(feeds_top, pair.at(self.top_metal_extent(pair)).y1)
        pad_size = tech.snap_up(2 * draw.enclosure("TopVia2") + 2 * tech.rule("TV2.a") + tech.rule("TV2.b"))
        middle = x1.center[0]
        pad = span(middle - pad_size / 2, middle + pad_size / 2, feeds_top + tm1_space,
                   feeds_top + tm1_space + pad_size)
        bar_bottom = array.y0
        if pad.y1 + tm1_space > bar_bottom + 1e-6:
            raise LayoutError(f"the channel above the pair is {bar_bottom - feeds_top:.2f} um, too low for the X1 "
                              "stack between the emitter feeds and the array's supply bar (CHANNEL)")
        self.rect("Metal4", span(c1_strap.x0, c1_strap.x1, c1_strap.y1 - 0.5, pad.y1))
        self.rect("Metal5", span(min(pad.x0, c1_strap.x0), pad.x1, pad.y0, pad.y1))
        via4 = self.cuts("Via4", span(c1_strap.x0, c1_strap.x1, pad.y0, pad.y1))
        check_cuts("Via4", self.side_ma, via4, "[pair] feed_width_um", "the X1 stack")
        self.stack(pad, "Metal5", "TopMetal2")
        check_cuts("TopVia1", self.side_ma, count_cuts("TopVia1", pad), "CHANNEL", "the X1 stack")

        # X1 lands in the array's free Metal5 window over its strap, under wider top pads
        window = self.free_window(steering, x1, "Metal5")
        landing = span(x1.x0, x1.x1, window[0], window[1])
        self.rect("Metal5", landing)
        count = self.cuts("Via4", landing)
        check_cuts("Via4", self.side_ma, count, "[steering] x_bus_width_um", "the X1 landing")
        top_pad = span(middle - pad_size / 2, middle + pad_size / 2, landing.center[1] - pad_size / 2,
                       landing.center[1] + pad_size / 2)
        self.rect("TopMetal1", top_pad)
        count = self.cuts("TopVia1", landing)
        check_cuts("TopVia1", self.side_ma, count, "[steering] x_bus_width_um", "the X1 landing")
        self.stack(top_pad, "TopMetal1", "TopMetal2")
        self.rect("TopMetal2", span(pad.x0, pad.x1, pad.y0, top_pad.y1))
        self.length("X1", top_pad.y1 - pad.y0)
        self.label("X1", "TopMetal2", span(pad.x0, pad.x1, pad.y1, pad.y1 + 2))

        # X2: the pair's strap up, a jog under the array's base lines, then into the strap
        jog_top = self.lowest_metal(steering, "Metal4", x2.x0 - space, c2_strap.x1 + space) - space
        jog = span(x2.x0, max(c2_strap.x1, x2.x1), jog_top - 1.0, jog_top)
        if jog.y0 < pad.y1 + space:
            raise LayoutError("no room for the X2 jog between the X1 stack and the array's base lines")
        self.rect("Metal4", span(c2_strap.x0, c2_strap.x1, c2_strap.y1 - 0.5, jog.y1))
        self.rect("Metal4", jog)
        x2_strap = steering.at(self.strap_of(steering, "X2"))
        self.rect("Metal4", span(x2.x0, x2.x1, jog.y0, x2_strap.y0 + 0.5))
        self.length("X2", x2_strap.y0 - c2_strap.y1)
        self.label("X2", "Metal4", jog)

    def route_outputs(self):
        """OUTN and OUTP on Metal4: each output strap runs the array's full height and on up onto the load's track.

        Both straps cross all four rows, so each output sees the same tracks
        of the other side, and Metal4 meets the load's Metal4 track with no
        cut in the signal path.
        """
        steering, load = self.placed["steering"], self.placed["load"]
        tracks = {entry["net"]: load.at(entry["box"]) for entry in load.built.info["tracks"]}
        straps = {net: steering.at(self.strap_of(steering, pin_name))
                  for net, pin_name in (("OUTN", "OUT1"), ("OUTP", "OUT2"))}
        bottom = min(strap.y0 for strap in straps.values())
        array_top = steering.outline.y1
        for net, track_name in (("OUTN", "A2"), ("OUTP", "B2")):
            strap, track = straps[net], tracks[track_name]
            if strap.x0 < track.x0 - 1e-6 or strap.x1 > track.x1 + 1e-6:
                raise LayoutError(f"the {net} strap of the array misses the load's track {track_name}; "
                                  "[load] and [steering] must put them over each other")
            wire = self.rect("Metal4", span(strap.x0, strap.x1, bottom, track.y1))
            check_width("Metal4", self.side_ma, wire.width, "[steering] x_bus_width_um", f"the {net} strap")
            self.length(net, track.y1 - bottom)
            self.port(net, "Metal4", span(strap.x0, strap.x1, array_top, track.y0))

    def route_bases(self):
        """BASE1 and BASE2 on TopMetal2 from the coupling capacitors up to the pair's inner base straps."""
        pair, coupling = self.placed["pair"], self.placed["coupling"]
        for net, cap_pin, base_pin in (("BASE1", "T1", "B1"), ("BASE2", "T2", "B2")):
            plate = coupling.pin(cap_pin, "TopMetal2")
            strap = self.inner_base_strap(pair, base_pin)
            # tall enough for two TopVia2 cuts, the largest resistance on the route
            height = tech.snap_up(2 * draw.enclosure("TopVia2") + 2 * tech.rule("TV2.a") + tech.rule("TV2.b"))
            pad = span(plate.x0, plate.x1, strap.center[1] - height / 2, strap.center[1] + height / 2)
            self.stack(pad, "Metal5", "TopMetal2")
            self.rect("Metal5", span(min(pad.x0, strap.x0), max(pad.x1, strap.x1), pad.y0, pad.y1))
            self.cuts("Via4", span(strap.x0, strap.x1, pad.y0, pad.y1))
            self.rect("TopMetal2", span(plate.x0, plate.x1, plate.y0, pad.y1))
            self.length(net, pad.y1 - plate.y1)
            self.label(net, "TopMetal2", pad)
            self.routes.setdefault("base_route", {})[net] = span(plate.x0, plate.x1, plate.y0, pad.y1)

    def stub(self, pin, y, width=None):
        """Metal5 from a Metal4 pin straight up or down to y, Via4 on the pin."""
        width = width or pin.width
        x0, x1 = pin.center[0] - width / 2, pin.center[0] + width / 2
        self.rect("Metal5", span(x0, x1, min(pin.y0, y), max(pin.y1, y)))
        self.cuts("Via4", span(x0, x1, pin.y0, pin.y1))

    def run(self, layer, x_from, x_to, y, width=0.5):
        """Horizontal wire centred on y."""
        return self.rect(layer, span(min(x_from, x_to), max(x_from, x_to), y - width / 2, y + width / 2))

    def drop(self, x, y, bottom, top, size=0.5):
        """Square via stack centred on (x, y)."""
        return self.stack(span(x - size / 2, x + size / 2, y - size / 2, y + size / 2), bottom, top)

    def column_landing(self, column, y, bottom, height=2.2):
        """Stack from a low metal up to a TopMetal2 column, at height y."""
        pad = span(column.x0, column.x1, y - height / 2, y + height / 2)
        self.stack(pad, bottom, "TopMetal2")
        return pad

    def route_bias(self):
        """VCM and the two bases of the bias resistors, in the channel under the bias."""
        bias, coupling = self.placed["bias"], self.placed["coupling"]
        base = self.routes["base_route"]
        floor = coupling.outline.y1
        level_base = floor + 1.5
        level_vcm = floor + 5.0

        # bases: Metal5 stubs down and Metal5 runs out to the TopMetal2 columns
        for net, pin_name in (("BASE1", "A2"), ("BASE2", "B2")):
            pin = bias.pin(pin_name, "Metal4")
            column = base[net]
            self.stub(pin, level_base - 0.25)
            self.run("Metal5", pin.center[0], column.center[0], level_base)
            self.column_landing(column, level_base, "Metal5")

        # VCM: both pins onto a Metal4 run that leaves to the left
        pins = [bias.pin(name, "Metal4") for name in ("A1", "B1")]
        for pin in pins:
            self.rect("Metal4", span(pin.x0, pin.x1, level_vcm - 0.25, pin.y1))
        self.routes["vcm_bias"] = (min(pin.x0 for pin in pins), max(pin.x1 for pin in pins), level_vcm)

    def route_chain(self):
        """VBH, VBL, VCM and REF between the chain, the decoupling, the switch, the bias and the mirror."""
        top, bottom = self.placed["ladder_top"], self.placed["ladder_bottom"]
        decoupling, tail, switch = self.placed["decoupling"], self.placed["tail"], self.placed["switch"]
        steering = self.placed["steering"]

        # TopMetal2 columns up from the decoupling's plates
        columns = {}
        for net, pin_name in (("VBH", "T1"), ("VBL", "T2"), ("VCM", "T3")):
            plate = decoupling.pin(pin_name, "TopMetal2")
            columns[net] = plate

        # lower channel: REF lowest, then VCM, then VBL
        floor = tail.outline.y1
        low = {"REF": floor + 0.6, "VCM": floor + 1.4, "VBL": floor + 2.2}
        # middle channel between the two ladders, and the gap under the switch
        mid_floor = bottom.outline.y1
        mid = {"VCM": mid_floor + 0.8, "VBH": mid_floor + 4.4}
        up_floor = top.outline.y1
        up = {"VDD": up_floor + 1.0, "VBH": up_floor + 2.6, "VBL": up_floor + 4.6}

        # REF on Metal3, under the VCM column's landings, onto the mirror's reference pin
        ref_pin = bottom.pin("B2", "Metal4")
        ref = tail.pin("REF", "Metal3")
        self.stub(ref_pin, low["REF"])
        self.drop(ref_pin.center[0], low["REF"], "Metal3", "Metal5")
        self.run("Metal3", ref_pin.center[0], ref.center[0], low["REF"])
        self.rect("Metal3", span(ref.x0, ref.x1, ref.y0, low["REF"] + 0.25))
        self.label("REF", "Metal3", span(ref.x0, ref.x1, ref.y0, ref.y1))

        # VCM: the decoupling's T3 over to the column left of the centre, the
        # ladder pins and the bias run onto it
        plate = columns["VCM"]
        vcm = span(self.vcm_x[0], self.vcm_x[1], plate.y0, plate.y1)
        self.rect("TopMetal2", span(min(vcm.x0, plate.x0), max(vcm.x1, plate.x1), plate.y0, plate.y1))
        for pin, level in ((bottom.pin("B1", "Metal4"), low["VCM"]), (bottom.pin("A2", "Metal4"), mid["VCM"])):
            self.stub(pin, level)
            self.drop(pin.center[0], level, "Metal4", "Metal5")
            self.run("Metal4", pin.center[0], vcm.center[0], level)
            self.column_landing(vcm, level, "Metal4")
        # The bias run climbs beside the decoupling first where the decoupling
        # stands higher than the run, so its landing clears the plates.
        x0, x1, level = self.routes["vcm_bias"]
        clear = decoupling.outline.y1 + 1.5
        if level < clear:
            x_jog = decoupling.outline.x1 + 1.0
            self.run("Metal4", x1, x_jog - 0.25, level)
            self.rect("Metal4", span(x_jog - 0.5, x_jog, level - 0.25, clear + 0.25))
            level = clear
            x1 = x_jog
        self.run("Metal4", x1, vcm.center[0], level)
        self.column_landing(vcm, level, "Metal4")
        self.rect("TopMetal2", span(vcm.x0, vcm.x1, vcm.y0, mid["VCM"] + 1.1))
        self.label("VCM", "TopMetal2", span(vcm.x0, vcm.x1, vcm.y1 + 3, vcm.y1 + 6))

        # VBL and VBH: ladder pins onto their columns, which run on up to the switch
        switch_top = switch.outline.y1
        riser_top = {"VBL": switch_top + 1.0, "VBH": switch_top + 2.6}
        for net, pins in (("VBL", [(bottom.pin("A1", "Metal4"), low["VBL"]), (top.pin("B2", "Metal4"), up["VBL"])]),
                          ("VBH", [(top.pin("A2", "Metal4"), mid["VBH"]), (top.pin("B1", "Metal4"), up["VBH"])])):
            column = columns[net]
            for pin, level in pins:
                self.stub(pin, level)
                self.drop(pin.center[0], level, "Metal4", "Metal5")
                self.run("Metal4", pin.center[0], column.center[0], level)
                self.column_landing(column, level, "Metal4")
            riser = switch.pin(net, "Metal3")
            level = riser_top[net]
            self.rect("Metal3", span(riser.x0, riser.x1, riser.y0, level + 0.25))
            self.drop(riser.center[0], level, "Metal3", "Metal4")
            self.run("Metal4", riser.center[0], column.center[0], level)
            self.column_landing(column, level, "Metal4")
            self.rect("TopMetal2", span(column.x0, column.x1, column.y0, level + 1.1))
            self.label(net, "TopMetal2", span(column.x0, column.x1, column.y1, column.y1 + 3))

        # the chain's supply pin onto the foot of the switch's supply riser
        pin = top.pin("A1", "Metal4")
        riser = switch.pin("VDD", "Metal3")
        level = up["VDD"]
        self.stub(pin, level)
        self.drop(pin.center[0], level, "Metal4", "Metal5")
        self.run("Metal4", pin.center[0], riser.center[0], level)
        self.rect("Metal3", span(riser.x0, riser.x1, level - 0.25, switch.outline.y0 + 1.0))
        self.drop(riser.center[0], level, "Metal3", "Metal4")

    def route_supply(self):
        """VDD: a TopMetal1 bar over the load's supply tracks, joined to the array's bars, the switch and the chain."""
        load, steering, switch = self.placed["load"], self.placed["steering"], self.placed["switch"]
        tracks = {entry["net"]: load.at(entry["box"]) for entry in load.built.info["tracks"]}
        left, right = tracks["A1"], tracks["B1"]
        supply_ma = self.values["tail_ma"] + self.values["reference_ma"] + self.side_ma * 2
        for track in (left, right):
            self.rect("Metal5", track)
            count = self.cuts("Via4", track)
            check_cuts("Via4", self.side_ma, count, "[load] track_width_um", "a supply track of the load")
            count = self.cuts("TopVia1", track)
            check_cuts("TopVia1", self.side_ma, count, "[load] track_width_um", "a supply track of the load")

        # bar and the two drops onto the array's upper bar
        array_bar = [box for box in self.shapes(steering, "TopMetal1") if box.y0 > steering.pin("X1").y1]
        array_bar = max(array_bar, key=lambda box: box.width)
        drop_width = 3.0
        drops = []
        for sign in (-1, 1):
            x_inner = sign * (load.outline.x1 + 2.0)
            x0, x1 = sorted((x_inner, x_inner + sign * drop_width))
            drops.append(self.rect("TopMetal1", span(x0, x1, array_bar.y0, left.y1)))
        west = switch.pin("VDD", "Metal3").x0 - 1.0
        bar = self.rect("TopMetal1", span(west, drops[1].x1, left.y0, left.y1))
        check_width("TopMetal1", supply_ma, bar.height, "[load] track_width_um", "the supply bar")
        self.port("VDD", "TopMetal1", span(west, west + bar.height, bar.y0, bar.y1))

        # switch supply riser
        riser = switch.pin("VDD", "Metal3")
        level = switch.outline.y1 + 4.6
        self.rect("Metal3", span(riser.x0, riser.x1, riser.y0, level))
        pad = span(riser.center[0] - 0.9, riser.center[0] + 0.9, level, level + 1.8)
        self.stack(pad, "Metal3", "TopMetal1")
        self.rect("TopMetal1", span(pad.x0, pad.x1, pad.y0, bar.y1))


    def route_base_lines(self):
        """Each switch output on Metal3 out past the switch, Metal4 to its bus height, Metal5 into the bus."""
        switch, steering = self.placed["switch"], self.placed["steering"]
        names = [name for name in steering.pins if name.startswith("BO_") or name.startswith("BD_")]
        strip = 0.39
        pitch = strip + tech.rule("Mn.b")
        x = switch.outline.x1 + 0.5
        for name in sorted(names, key=lambda name: switch.pin(name, "Metal2").x0):
            target = steering.pin(name, "Metal5")
            pin = switch.pin(name, "Metal2")
            column = span(x, x + strip, min(pin.y0, target.y0), max(pin.y1, target.y1))
            self.rect("Metal3", span(pin.x0, column.x1, pin.y0, pin.y1))
            self.cuts("Via2", pin)
            self.rect("Metal4", column)
            self.label(name, "Metal4", span(column.x0, column.x1, column.center[1] - 0.2, column.center[1] + 0.2))
            self.cuts("Via3", span(column.x0, column.x1, pin.y0, pin.y1))
            self.rect("Metal5", span(column.x0, target.x1, target.y0, target.y1))
            self.cuts("Via4", span(column.x0, column.x1, target.y0, target.y1))
            x += pitch
        if x + 0.5 > steering.outline.x0:
            raise LayoutError("the base-line columns between the switch and the array need more room (SWITCH_SPACE)")

    def route_selects(self):
        switch = self.placed["switch"]
        for name in ("S0", "S1", "S2", "S3"):
            pin = switch.pin(name, "Metal2")
            self.port(name, "Metal2", span(pin.x0 - 1.5, pin.x1, pin.y0, pin.y1))

    def route_ground(self):
        """VSS: Metal1 between the rings, the switch and the plates of the decoupling, the port over the mirror."""
        placed = self.placed

        # rings of stacked neighbours in the centre column
        for lower, upper in zip(CENTRE, CENTRE[1:]):
            self.join_rings(placed[lower], placed[upper])
        self.join_rings(placed["ladder_bottom"], placed["ladder_top"])

        # side instances: a Metal1 strap across the gap at a common height
        self.join_side(placed["decoupling"], placed["coupling"])
        self.join_side(placed["ladder_bottom"], placed["degeneration"], via=placed["tail"])

        # the switch's ground riser onto the array's ring
        switch, steering = placed["switch"], placed["steering"]
        riser = switch.pin("VSS", "Metal3")
        level = switch.outline.y1 + 1.0
        self.rect("Metal3", span(riser.x0, riser.x1, riser.y0, level + 0.5))
        self.stack(span(riser.x0, riser.x1, level - 0.5, level + 0.5), "Metal1", "Metal3")
        ring = self.ring_bars(steering)["top"]
        x_end = ring.x0 + 1.0
        self.run("Metal1", riser.x0, x_end, level, 1.0)
        self.rect("Metal1", span(x_end - 1.0, x_end, ring.y0, level + 0.5))

        # plates of the decoupling, down out of the array and onto its ring
        decoupling = placed["decoupling"]
        bars = self.ring_bars(decoupling)
        floor = bars["bottom"]
        for name in ("B1", "B2", "B3"):
            pin = decoupling.pin(name, "Metal4")
            strap = decoupling.at(self.strap_of(decoupling, name))
            self.stack(span(pin.x0, pin.x1, floor.y0, floor.y1), "Metal1", "Metal4")
            self.rect("Metal4", span(pin.x0, pin.x1, floor.y0, strap.y0 + 0.5))

        # port over the mirror's source bus
        tail = placed["tail"]
        source = tail.pin("VSS", "Metal4")
        tail_ma = self.values["tail_ma"] + self.values["reference_ma"]
        size = 2.0
        while count_cuts("TopVia1", span(0, size, 0, size)) < least_cuts("TopVia1", tail_ma):
            size += tech.rule("TV1.a") + tech.rule("TV1.b")
        pad = span(source.center[0] - size / 2, source.center[0] + size / 2,
                   source.center[1] - size / 2, source.center[1] + size / 2)
        self.stack(pad, "Metal4", "TopMetal2")
        self.port("VSS", "TopMetal2", pad)

        # inputs at the bottom edge
        coupling = placed["coupling"]
        for net, name in (("INP", "B1"), ("INN", "B2")):
            pin = coupling.pin(name, "Metal4")
            self.port(net, "Metal4", pin)

    def ring_bars(self, placed):
        """Block boxes of the outermost Metal1 bars of a child's ring."""
        shapes = self.shapes(placed, "Metal1", depth=0)
        outline = placed.outline
        bars = {}
        tolerance = 2.0
        for side in ("bottom", "top", "left", "right"):
            if side == "bottom":
                found = [s for s in shapes if s.y0 <= min(b.y0 for b in shapes) + 1e-6 and s.width > outline.width / 2]
            elif side == "top":
                found = [s for s in shapes if s.y1 >= max(b.y1 for b in shapes) - 1e-6 and s.width > outline.width / 2]
            elif side == "left":
                found = [s for s in shapes if s.x0 <= min(b.x0 for b in shapes) + 1e-6 and s.height > outline.height / 2]
            else:
                found = [s for s in shapes if s.x1 >= max(b.x1 for b in shapes) - 1e-6 and s.height > outline.height / 2]
            if not found:
                raise MissingRing(f"{placed.built.cell.name} has no Metal1 ring bar at its {side}")
            bars[side] = max(found, key=lambda s: s.width * s.height)
        return bars

    def join_rings(self, lower, upper):
        # An instance drawn without its ring has nothing to join here. The
        # ring check fails such a block, and LVS fails a ground left open.
        try:
            low, high = self.ring_bars(lower)["top"], self.ring_bars(upper)["bottom"]
        except MissingRing:
            return
        x0, x1 = max(low.x0, high.x0), min(low.x1, high.x1)
        if x1 - x0 < 1.0:
            raise LayoutError(f"the rings of {lower.part} and {upper.part} do not face each other")
        self.rect("Metal1", span(x0, x1, low.y0, high.y1))

    def join_side(self, side, centre, via=None):
        """Metal1 from a side instance's inner ring bar across to a centre instance's ring."""
        inner = self.ring_bars(side)["right"]
        target = self.ring_bars(centre)["left"]
        y0, y1 = max(inner.y0, target.y0), min(inner.y1, target.y1)
        if y1 - y0 >= 1.0:
            self.rect("Metal1", span(inner.x0, target.x1, y0, y0 + 1.0))
            return
        # no common height: across at the side's height, then along the channel above the via instance
        level = via.outline.y1 + 0.5 if via else inner.y0
        self.rect("Metal1", span(inner.x0, target.x1, max(level, inner.y0), max(level, inner.y0) + 1.0))
        self.rect("Metal1", span(target.x0, target.x1, max(level, inner.y0), target.y1))

    # ------------------------------------------------------------ geometry of children

    def shapes(self, placed, layer, depth=None):
        """Block boxes of one layer of a child, its own shapes and those of its devices."""
        number, datatype = tech.layer(layer + ".drawing" if "." not in layer else layer)
        found = []
        for polygon in placed.built.cell.get_polygons(layer=number, datatype=datatype, depth=depth):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(placed.at(draw.Box(x0, y0, x1, y1)))
        return found

    def strap_of(self, placed, pin_name):
        """Local box of the whole Metal4 strap under a pin."""
        pin = None
        for layer, box in placed.pins.get(pin_name, []):
            if layer == "Metal4":
                pin = box
        if pin is None:
            raise LayoutError(f"{placed.built.cell.name} has no Metal4 pin {pin_name}")
        number, datatype = tech.layer("Metal4.drawing")
        best = None
        for polygon in placed.built.cell.get_polygons(layer=number, datatype=datatype, depth=0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 <= pin.x0 + 1e-6 and x1 >= pin.x1 - 1e-6 and y0 <= pin.y0 + 1e-6 and y1 >= pin.y1 - 1e-6:
                if best is None or (y1 - y0) > best.height:
                    best = draw.Box(x0, y0, x1, y1)
        if best is None:
            raise LayoutError(f"{placed.built.cell.name}: no Metal4 strap under pin {pin_name}")
        return best

    def top_metal_extent(self, placed):
        """Local box of every TopMetal1 shape of a child."""
        number, datatype = tech.layer("TopMetal1.drawing")
        boxes = []
        for polygon in placed.built.cell.get_polygons(layer=number, datatype=datatype, depth=0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append(draw.Box(x0, y0, x1, y1))
        return draw.Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                        max(b.x1 for b in boxes), max(b.y1 for b in boxes))

    def free_window(self, placed, box, layer):
        """Tallest y range over box that keeps the space rule to every shape of the layer in the child."""
        space = tech.rule("Mn.b")
        blocked = sorted((shape.y0 - space, shape.y1 + space) for shape in self.shapes(placed, layer)
                         if shape.x1 > box.x0 - space and shape.x0 < box.x1 + space)
        best, low = None, box.y0
        for y0, y1 in blocked + [(box.y1, box.y1)]:
            if y0 > low:
                top = min(y0, box.y1)
                if best is None or top - low > best[1] - best[0]:
                    best = (low, top)
            low = max(low, y1)
            if low >= box.y1:
                break
        if best is None or best[1] - best[0] < 1.0:
            raise LayoutError(f"no room on {layer} over {placed.built.cell.name} at {box}")
        return (tech.snap_up(best[0]), tech.snap_down(best[1]))

    def lowest_metal(self, placed, layer, x0, x1):
        """Lowest y of the child's shapes on a layer that overlap x0..x1."""
        found = [shape.y0 for shape in self.shapes(placed, layer) if shape.x1 > x0 and shape.x0 < x1]
        if not found:
            return placed.outline.y1
        return min(found)

    def inner_base_strap(self, pair, base_pin):
        """Block box of the base strap of base_pin at the pair end nearer its side's coupling plate.

        Side 1 comes in on the right and side 2 on the left, each on the
        inner strap of its end, so the two routes are mirror images.
        """
        number, datatype = tech.layer("Metal4.drawing")
        pin = [box for layer, box in pair.pins[base_pin] if layer == "Metal4"][0]
        width = pin.width
        straps = []
        for polygon in pair.built.cell.get_polygons(layer=number, datatype=datatype, depth=0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if abs((x1 - x0) - width) < 1e-6 and (y1 - y0) > 4 * width:
                straps.append(draw.Box(x0, y0, x1, y1))
        straps.sort(key=lambda box: box.x0)
        if len(straps) != 4:
            raise LayoutError(f"the pair has {len(straps)} base straps, not two at each end")
        local = straps[1] if base_pin == "B2" else straps[2]
        return pair.at(local)

    # ------------------------------------------------------------ results

    def info(self):
        return {"placed": self.placed, "routes": self.routes, "outline": draw.bounding_box(self.cell)}
