# ----------------------------------------------------------------------
# tail_mirror.py  binary-leg sg13_hv_nmos tail current mirror
# ----------------------------------------------------------------------

import itertools

import gdstk

from .. import devices, draw, params, tech
from ..density import check_cuts, check_width
from ..netlist import Subckt
from ..params import on_step
from .common import Built, count_cuts, cuts, overlap, span, um
from .guard_ring import draw_ring
from .mos import Part, Placed

MODEL = "sg13_hv_nmos"
PCELL = "nmosHV"
PORTS = ["REF", "OUT", "VSS"]
MAX_LEGS = 8
MAX_WEIGHT = 64


class LayoutError(ValueError):
    pass


class RatioError(ValueError):
    pass


# ---------------------------------------------------------------- parameters

def length_check(value):
    low = tech.rule("Gat.a3")
    return None if low - 1e-9 <= value <= 10.0 else f"must lie from {low:g} (Gat.a3) to 10, not {value}"


def positive(value):
    return None if value > 0 else f"must be positive, not {value}"


def odd(value):
    return None if value % 2 == 1 else f"must be odd, not {value}"


def leg_list(value):
    if not value:
        return "must hold at least one leg"
    if len(value) > MAX_LEGS:
        return f"must hold at most {MAX_LEGS} legs, not {len(value)}"
    for weight in value:
        if not isinstance(weight, int) or isinstance(weight, bool) or not 1 <= weight <= MAX_WEIGHT:
            return f"must hold integer weights from 1 to {MAX_WEIGHT}, not {weight!r}"
    return None


SCHEMA = {
    "cell":                 (str, None),
    "finger_width_um":      (float, params.all_of(params.between(1.0, 20.0), on_step)),
    "length_um":            (float, length_check),
    "unit_fingers":         (int, params.between(1, 16)),
    "ref_units":            (int, params.between(1, 16)),
    "legs":                 (list, leg_list),
    "ratio":                (float, positive),
    "rows":                 (int, params.all_of(params.between(1, 9), odd)),
    "dummy_fingers":        (int, params.between(1, 8)),
    "ring_width_um":        (float, params.between(0.5, 5.0)),
    "ring_gap_um":          (float, params.between(0.3, 5.0)),
    "bus_width_um":         (float, params.between(0.5, 5.0)),
    "track_width_um":       (float, params.between(0.3, 2.0)),
    "strap_width_um":       (float, params.between(0.5, 3.0)),
    "out_strap_width_um":   (float, params.between(0.5, 6.0)),
    "reference_current_ma": (float, params.between(0.001, 10.0)),
}


# ---------------------------------------------------------------- legs

def joined_legs(legs, ref_units, ratio):
    """Indices of the legs whose units sum to ratio x ref_units.

    Of several sets with that sum, the one with the fewest legs wins, then
    the one with the heavier legs.
    """
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)):
        raise RatioError(f"ratio must be a number, not {ratio!r}")
    if ratio <= 0:
        raise RatioError(f"ratio must be positive, not {ratio}")
    target = ratio * ref_units
    if abs(target - round(target)) > 1e-9:
        raise RatioError(f"ratio {ratio:g} x ref_units {ref_units} is not a whole number of units")
    target = round(target)
    choices = []
    for count in range(1, len(legs) + 1):
        for chosen in itertools.combinations(range(len(legs)), count):
            if sum(legs[index] for index in chosen) == target:
                choices.append(chosen)
        if choices:
            break
    if not choices:
        possible = sorted({sum(legs[i] for i in chosen) / ref_units
                           for count in range(1, len(legs) + 1)
                           for chosen in itertools.combinations(range(len(legs)), count)})
        raise RatioError(f"no set of legs {legs} makes ratio {ratio:g} ({target} units over {ref_units}); "
                         f"the legs make ratios from {possible[0]:g} to {possible[-1]:g}")
    best = max(choices, key=lambda chosen: sorted((legs[index] for index in chosen), reverse=True))
    return list(best)


def roles(values):
    """Role of every label: ref, joined, tied, filler or dummy."""
    joined = joined_legs(values["legs"], values["ref_units"], values["ratio"])
    table = {"ref": "ref", "filler": "filler", "dummy": "dummy"}
    for index in range(len(values["legs"])):
        table[f"leg{index}"] = "joined" if index in joined else "tied"
    return table


def design_currents(values):
    """Reference into REF, ratio times it into OUT, both out at VSS."""
    reference = values["reference_current_ma"]
    output = values["ratio"] * reference
    return {"REF": reference, "OUT": output, "VSS": reference + output}


# ---------------------------------------------------------------- arrangement

def interleave(pairs):
    """Pair labels spread evenly along one half row, the lightest leg first on ties."""
    total = sum(pairs.values())
    slots = []
    for order, (label, count) in enumerate(pairs.items()):
        for index in range(count):
            slots.append(((index + 0.5) * total / count, count, order, label))
    return [label for *_, label in sorted(slots)]


def arrangement(ref_units, legs, rows):
    """Unit labels in rows of equal length, point-symmetric about the centre.

    The 1-D sequence is mirror-symmetric and folded row by row, so a unit
    and its mirror are point mirrors in the array. The first odd unit
    (the reference's, when ref_units is odd) takes the centre. Each further
    odd unit sits beside the centre, k columns to the right, with a filler
    at its mirror.
    """
    counts = {"ref": ref_units}
    counts.update({f"leg{index}": weight for index, weight in enumerate(legs)})
    singles = [label for label, count in counts.items() if count % 2]
    centre, others = singles[:1], singles[1:]
    pairs = {label: count // 2 for label, count in counts.items() if count // 2}
    used = 2 * sum(pairs.values()) + len(centre) + 2 * len(others)
    columns = -(-used // rows)
    while (rows * columns - used) % 2:
        columns += 1
    spare = (rows * columns - used) // 2

    paired = interleave(pairs) + ["filler"] * spare
    right = others + paired
    left = ["filler"] * len(others) + paired
    sequence = left[::-1] + centre + right
    return [sequence[row * columns:(row + 1) * columns] for row in range(rows)]


def promised_offsets(ref_units, legs):
    """Centroid offset of each leg from the centre, in column pitches, as the arrangement intends."""
    counts = {"ref": ref_units}
    counts.update({f"leg{index}": weight for index, weight in enumerate(legs)})
    singles = [label for label, count in counts.items() if count % 2]
    offsets = {label: 0.0 for label in counts}
    for step, label in enumerate(singles[1:], start=1):
        offsets[label] = step / counts[label]
    return offsets


def centroid(placements, labels):
    chosen = [placement for placement in placements if placement["label"] in labels]
    if not chosen:
        raise LayoutError(f"no unit has a label in {sorted(labels)}")
    count = len(chosen)
    return (sum(placement["center"][0] for placement in chosen) / count,
            sum(placement["center"][1] for placement in chosen) / count)


# ---------------------------------------------------------------- netlist

def nodes(role):
    """Drain, gate, source and bulk of a unit by its role."""
    return {"ref":    ["REF", "REF", "VSS", "VSS"],
            "joined": ["OUT", "REF", "VSS", "VSS"]}.get(role, ["VSS"] * 4)


def netlist(values):
    subckt = Subckt(values["cell"], PORTS)
    table = roles(values)
    finger, length, fingers = values["finger_width_um"], values["length_um"], values["unit_fingers"]
    grid = arrangement(values["ref_units"], values["legs"], values["rows"])
    numbers = {}
    for row in grid:
        for label in row:
            number = numbers[label] = numbers.get(label, -1) + 1
            subckt.add(f"X{label}_{number}", nodes(table[label]), MODEL,
                       w=um(finger * fingers), l=um(length), ng=fingers, m=1)
    dummy_fingers = values["dummy_fingers"]
    for row in range(len(grid)):
        for side in ("left", "right"):
            subckt.add(f"Xdummy_{row}_{side}", nodes("dummy"), MODEL,
                       w=um(finger * dummy_fingers), l=um(length), ng=dummy_fingers, m=1)
    return subckt


# ---------------------------------------------------------------- kit devices

def unit_settings(values):
    return {"w": um(values["finger_width_um"] * values["unit_fingers"]), "l": um(values["length_um"]),
            "ng": str(values["unit_fingers"])}


def dummy_settings(values):
    return {"w": um(values["finger_width_um"] * values["dummy_fingers"]), "l": um(values["length_um"]),
            "ng": str(values["dummy_fingers"])}


# ---------------------------------------------------------------- floor plan

class Plan:
    """Heights of one row, from the rules, relative to the bottom of its Activ.

    Bottom up: tie strip, VSS band (Metal2), gate track (Metal2) under the
    poly bar, then the devices with four Metal2 tracks over them (VSS, OUT,
    REF, VSS). The upper VSS track runs on into the band of the next row.
    """

    def __init__(self, values, unit):
        finger = self.finger = unit.activ.height
        track, bus = values["track_width_um"], values["bus_width_um"]
        self.tie = values["ring_width_um"]
        space = tech.rule("Mn.e")
        landing = tech.rule("V1.a") + 2 * tech.rule("V1.c1")

        # gate zone
        poly_bottom = min(box.y0 for box in unit.gates) - unit.activ.y0
        self.poly_top = max(box.y1 for box in unit.gates) - unit.activ.y1
        self.contact_top = tech.snap(min(poly_bottom - tech.rule("Cnt.d"), -tech.rule("Cnt.e"),
                                         -(tech.rule("M1.e") + tech.rule("M1.c1"))))
        self.contact_bottom = tech.snap(self.contact_top - tech.rule("Cnt.a"))
        self.bar_bottom = tech.snap(self.contact_bottom - tech.rule("Cnt.d"))
        self.strip_top = tech.snap(self.contact_top + tech.rule("M1.c1"))
        self.gate_track = (tech.snap(self.contact_bottom - track), self.contact_bottom)
        self.band_top = tech.snap(self.gate_track[0] - space)
        self.strip_bottom = tech.snap(self.band_top - landing)
        self.tie_top = tech.snap(self.strip_bottom - tech.rule("M1.e"))
        self.tie_bottom = tech.snap(self.tie_top - self.tie)

        # row pitch that keeps the tie strip clear of the row below
        implant = tech.rule("pSD.c1") + max(tech.rule("pSD.d"), tech.rule("pSD.j"), tech.rule("pSD.j1"))
        clear = max(tech.rule("Act.b"), implant, self.poly_top + tech.rule("Gat.d"), tech.rule("M1.e"))
        self.pitch = tech.snap_up(finger + clear - self.tie_bottom)

        # ring clearance outside the thick oxide (TGO.a, TGO.b, TGO.c)
        self.oxide = self.poly_top + tech.rule("TGO.c")
        self.top_clear = tech.snap_up(max(clear, self.oxide + tech.rule("TGO.b")))
        self.side_clear = tech.snap_up(max(values["ring_gap_um"], tech.rule("TGO.a") + tech.rule("TGO.b")))

        # device tracks
        # Snapped before the comparison, so a finger exactly at the limit is not
        # refused on float rounding, and snapped down, so the spaces keep Mn.e.
        vss = tech.snap_down((finger - bus - track - 3 * space) / 2)
        if vss < tech.snap(2 * landing):
            raise LayoutError(f"finger_width_um {finger:g} leaves {vss:.2f} um for each VSS track; "
                              f"widen the fingers or narrow bus_width_um and track_width_um")
        self.tracks = {"VSS_low": (0.0, vss)}
        self.tracks["OUT"] = (tech.snap(vss + space), tech.snap(vss + space + bus))
        self.tracks["REF"] = (tech.snap(self.tracks["OUT"][1] + space), tech.snap(self.tracks["OUT"][1] + space + track))
        self.tracks["VSS_high"] = (tech.snap(finger - vss), finger)

        # device spacing for Activ and the Via1 landings on the edge columns
        inset = unit.columns[0].center[0] - unit.activ.x0
        self.device_space = tech.snap_up(max(tech.rule("Act.b"),
                                             tech.rule("M1.e") + 2 * max(0.0, landing / 2 - inset)))


# ---------------------------------------------------------------- current density

def check_currents(values, unit, plan, grid, table):
    """Every DC wire and cut array against the design currents.

    Series parts are held to their whole current. The VSS straps and their
    cuts, which share the source current, are held to an even share.
    """
    currents = design_currents(values)
    unit_ma = currents["REF"] / values["ref_units"]
    finger_ma = unit_ma / values["unit_fingers"]
    what = (f"reference_current_ma {values['reference_current_ma']:g}, ratio {values['ratio']:g}, "
            f"ref_units {values['ref_units']}")
    fingers = "reference_current_ma, ref_units and unit_fingers"

    # device columns
    # An inner column serves two fingers, so every column is held to two fingers' current.
    for column, contacts in zip(unit.columns, unit.column_contacts):
        check_width("Metal1", 2 * finger_ma, column.width, fingers, f"a source or drain column ({what})")
        check_cuts("Cont", 2 * finger_ma, contacts, fingers, f"the contacts of a column ({what})")
    landing = tech.rule("V1.a") + 2 * tech.rule("V1.c1")
    for net, keys in (("OUT", "bus_width_um"), ("REF", "track_width_um"),
                      ("VSS_low", "finger_width_um, bus_width_um and track_width_um")):
        low, high = plan.tracks[net]
        count = count_cuts("Via1", draw.Box(0, 0, landing, high - low))
        check_cuts("Via1", 2 * finger_ma, count, keys, f"a column landing on the {net} track ({what})")

    # row tracks and their cuts to the straps
    out_strap, strap = values["out_strap_width_um"], values["strap_width_um"]
    for labels in grid:
        for net, role, keys, width, joint in (
                ("OUT", "joined", "bus_width_um", values["bus_width_um"], out_strap),
                ("REF", "ref", "track_width_um", values["track_width_um"], strap)):
            row_ma = sum(1 for label in labels if table[label] == role) * unit_ma
            check_width("Metal2", row_ma, width, keys, f"the {net} track of a row ({what})")
            count = count_cuts("Via2", draw.Box(0, 0, joint, width))
            check_cuts("Via2", row_ma, count, f"{keys} and {'out_' if net == 'OUT' else ''}strap_width_um",
                       f"the {net} strap over a row ({what})")
    low, high = plan.tracks["VSS_low"]
    check_width("Metal2", unit_ma, high - low, "finger_width_um, bus_width_um and track_width_um",
                f"a VSS track between two straps ({what})")

    # straps, and the Metal4 bar fed from both sides to the VSS pin
    check_width("Metal3", currents["OUT"], out_strap, "out_strap_width_um", f"the OUT strap ({what})")
    check_width("Metal3", currents["REF"], strap, "strap_width_um", f"the REF strap ({what})")
    straps = len(grid[0]) + 1
    share = currents["VSS"] / straps
    check_width("Metal3", share, strap, "strap_width_um", f"a VSS strap at an even share ({what})")
    check_cuts("Via3", share / len(grid), count_cuts("Via3", draw.Box(0, 0, strap, plan.finger)),
               "strap_width_um and finger_width_um", f"a VSS strap over a row at an even share ({what})")
    check_width("Metal4", currents["VSS"] / 2, plan.finger, "finger_width_um",
                f"the VSS bar of the pin, fed from both sides ({what})")


# ---------------------------------------------------------------- layout

def unit_part(settings):
    part = Part(PCELL, settings)
    if len(part.columns) != len(part.gates) + 1:
        raise LayoutError(f"{part.cell.name}: {len(part.gates)} gates but {len(part.columns)} Metal1 columns")
    return part


def build(values):
    name = values["cell"]
    table = roles(values)
    grid = arrangement(values["ref_units"], values["legs"], values["rows"])
    devices.fetch([(PCELL, unit_settings(values)), (PCELL, dummy_settings(values))])
    unit, dummy = unit_part(unit_settings(values)), unit_part(dummy_settings(values))
    plan = Plan(values, unit)
    check_currents(values, unit, plan, grid, table)

    cell = gdstk.Cell(name)

    # devices, one row at a time
    placements, rows = [], []
    for row, labels in enumerate(grid):
        oy = row * plan.pitch
        x, placed = 0.0, []
        for column, label in enumerate(["dummy"] + labels + ["dummy"]):
            part = dummy if label == "dummy" else unit
            device = Placed(cell, part, x, oy)
            placed.append(device)
            placements.append({"row": row, "column": column, "label": label, "role": table[label],
                               "dummy": label == "dummy", "center": device.activ.center,
                               "activ": device.activ})
            x = device.activ.x1 + plan.device_space
        rows.append({"oy": oy, "placed": placed, "labels": ["dummy"] + labels + ["dummy"]})

    # guard ring
    left = rows[0]["placed"][0].activ.x0
    right = rows[0]["placed"][-1].activ.x1
    bottom = plan.tie_top
    top = (len(grid) - 1) * plan.pitch + plan.finger + plan.top_clear
    region = draw.Box(tech.snap(left - plan.side_clear), bottom, tech.snap(right + plan.side_clear), top)
    ring = draw_ring(cell, region, plan.tie)

    # Metal2 tracks, bands and tie strips of every row
    boundaries = [tech.snap((first.activ.x1 + second.activ.x0) / 2)
                  for first, second in zip(rows[0]["placed"], rows[0]["placed"][1:])]
    bands = []
    for index, row in enumerate(rows):
        oy = row["oy"]
        for net in ("VSS_low", "OUT", "REF"):
            low, high = plan.tracks[net]
            draw.rect(cell, "Metal2", span((left, right), (oy + low, oy + high)))
        low, high = plan.gate_track
        draw.rect(cell, "Metal2", span((left, right), (oy + low, oy + high)))

        # band from the VSS track below (or the ring) up to the gate track
        band_bottom = rows[index - 1]["oy"] + plan.tracks["VSS_high"][0] if index else ring.y0
        band = draw.rect(cell, "Metal2", span((ring.x0, ring.x1), (band_bottom, oy + plan.band_top)))
        bands.append(band)

        # tie strip
        # The bottom ring bar serves as the tie of the first row. The other
        # ties are drawn inside the thick oxide.
        if index:
            tie = span((left, right), (oy + plan.tie_bottom, oy + plan.tie_top))
            draw_tie(cell, tie)
        else:
            tie = span((region.x0, region.x1), (ring.y0, region.y0))
        cuts(cell, "Via1", tie)

    # band above the last row
    last = rows[-1]["oy"]
    top_band = draw.rect(cell, "Metal2", span((ring.x0, ring.x1), (last + plan.tracks["VSS_high"][0], ring.y1)))
    bands.append(top_band)
    cuts(cell, "Via1", span((region.x0, region.x1), (region.y1, ring.y1)))

    # unit columns and gates
    for row in rows:
        for device, label in zip(row["placed"], row["labels"]):
            wire_unit(cell, plan, device, table[label], row["oy"])

    # Metal3 VSS straps at every device boundary
    size = values["strap_width_um"]
    straps = []
    for x in boundaries:
        strap = draw.rect(cell, "Metal3", draw.Box(x - size / 2, ring.y0, x + size / 2, ring.y1))
        straps.append(strap)
        for band in bands:
            cuts(cell, "Via2", overlap(strap, band))
        for row in rows:
            low, high = plan.tracks["VSS_low"]
            cuts(cell, "Via2", overlap(strap, span((left, right), (row["oy"] + low, row["oy"] + high))))

    # OUT strap over the left dummy, REF strap over the right
    out_center = rows[0]["placed"][0].activ.center[0]
    out_size = values["out_strap_width_um"]
    out_bottom = plan.tracks["OUT"][0]
    out_strap = draw.rect(cell, "Metal3", draw.Box(out_center - out_size / 2, out_bottom,
                                                   out_center + out_size / 2, ring.y1))
    ref_center = rows[0]["placed"][-1].activ.center[0]
    ref_strap = draw.rect(cell, "Metal3", draw.Box(ref_center - size / 2, plan.gate_track[0],
                                                   ref_center + size / 2, ring.y1))
    clearance = tech.rule("Mn.e")
    if out_strap.x1 + clearance > straps[0].x0 or ref_strap.x0 - clearance < straps[-1].x1:
        raise LayoutError("the OUT and REF straps do not fit over the end dummies; "
                          "raise dummy_fingers or narrow out_strap_width_um and strap_width_um")

    # OUT and REF straps to their tracks
    for row in rows:
        oy = row["oy"]
        low, high = plan.tracks["OUT"]
        cuts(cell, "Via2", overlap(out_strap, span((left, right), (oy + low, oy + high))))
        for low, high in (plan.tracks["REF"], plan.gate_track):
            cuts(cell, "Via2", overlap(ref_strap, span((left, right), (oy + low, oy + high))))

    # Metal4 bars over the rows, on every VSS strap
    bars = []
    for row in rows:
        bar = draw.rect(cell, "Metal4", span((left, right), (row["oy"], row["oy"] + plan.finger)))
        bars.append(bar)
        for strap in straps:
            cuts(cell, "Via3", overlap(strap, bar))

    # thick oxide over the devices and inner ties
    oxide = tech.rule("TGO.a")
    draw.rect(cell, "ThickGateOx", draw.Box(left - oxide, -plan.oxide, right + oxide, last + plan.finger + plan.oxide))

    # pins
    middle = bars[len(bars) // 2]
    cx, cy = tech.snap((left + right) / 2), tech.snap(middle.center[1])
    draw.pin(cell, "Metal4", draw.Box(cx - size, cy - size, cx + size, cy + size), "VSS")
    draw.pin(cell, "Metal3", draw.Box(out_strap.x0, ring.y1 - out_size, out_strap.x1, ring.y1), "OUT")
    draw.pin(cell, "Metal3", draw.Box(ref_strap.x0, ring.y1 - size, ref_strap.x1, ring.y1), "REF")

    outline = draw.bounding_box(cell)
    pitch_x = tech.snap(unit.activ.width + plan.device_space)
    info = {"placements": placements, "grid": grid, "roles": table, "plan": plan, "ring": ring,
            "outline": outline, "pitch_x": pitch_x,
            "center": (cx, tech.snap((rows[0]["oy"] + last + plan.finger) / 2)),
            "joined": joined_legs(values["legs"], values["ref_units"], values["ratio"])}
    return Built(cell, netlist(values), info=info)


def draw_tie(cell, box):
    """ptap strip between two rows."""
    draw.rect(cell, "Activ", box)
    draw.rect(cell, "Metal1", box)
    draw.rect(cell, "pSD", box.grow(tech.rule("pSD.c1")))
    draw.cut_array(cell, "Cont", box.grow(-tech.rule("Cnt.c")))


def wire_unit(cell, plan, device, role, oy):
    """Sources to VSS, drains to the track of the role, gates by a poly bar and Metal1 strip."""
    drain = {"ref": ["REF"], "joined": ["OUT"]}.get(role, ["VSS_low", "VSS_high"])
    landing = tech.rule("V1.a") / 2 + tech.rule("V1.c1")
    for index, column in enumerate(device.columns()):
        nets = ["VSS_low", "VSS_high"] if index % 2 == 0 else drain
        x = column.center[0]
        for net in nets:
            low, high = plan.tracks[net]
            box = draw.rect(cell, "Metal1", draw.Box(x - landing, oy + low, x + landing, oy + high))
            cuts(cell, "Via1", box)

    gates = device.gates()
    draw.rect(cell, "GatPoly", draw.Box(gates[0].x0, oy + plan.bar_bottom,
                                        gates[-1].x1, min(box.y0 for box in gates)))
    enclosure = tech.rule("Cnt.d")
    for gate in gates:
        draw.cut_array(cell, "Cont", draw.Box(gate.x0 + enclosure, oy + plan.contact_bottom,
                                              gate.x1 - enclosure, oy + plan.contact_top))
    strip = draw.rect(cell, "Metal1", draw.Box(gates[0].x0, oy + plan.strip_bottom,
                                               gates[-1].x1, oy + plan.strip_top))
    if role in ("ref", "joined"):
        low, high = plan.gate_track
    else:
        low, high = plan.strip_bottom, plan.band_top
    cuts(cell, "Via1", draw.Box(strip.x0, oy + low, strip.x1, oy + high))
