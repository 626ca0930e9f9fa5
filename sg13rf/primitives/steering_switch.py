# ----------------------------------------------------------------------
# steering_switch.py  base-line level switches with select inverters
# ----------------------------------------------------------------------

from collections import defaultdict

import gdstk

from .. import devices, draw, params, tech
from ..density import check_cuts, check_width
from ..netlist import Subckt
from ..params import on_step, rule_between
from .common import Built, count_cuts, cuts, overlap, span, um, union
from .fingers import check_fingers, steered
from .mos import Part, Placed

PASS = "sg13_hv_pmos"
PULL_DOWN = "sg13_hv_nmos"
MAX_LENGTH = 2.0


class LayoutError(ValueError):
    pass


# ---------------------------------------------------------------- parameters

SCHEMA = {
    "cell":                    (str, None),
    "fingers":                 (list, check_fingers),
    "unit_width_um":           (float, params.all_of(params.between(1.0, 10.0), on_step)),
    "pass_length_um":          (float, rule_between("Gat.a4", MAX_LENGTH)),
    "inverter_nmos_width_um":  (float, params.all_of(params.between(0.5, 4.0), on_step)),
    "inverter_nmos_length_um": (float, rule_between("Gat.a3", MAX_LENGTH)),
    "inverter_pmos_width_um":  (float, params.all_of(params.between(0.5, 4.0), on_step)),
    "inverter_pmos_length_um": (float, rule_between("Gat.a4", MAX_LENGTH)),
    "track_width_um":          (float, params.between(0.3, 1.0)),
    "strap_width_um":          (float, params.between(0.5, 2.0)),
    "unit_base_current_ua":    (float, params.between(0.001, 1000.0)),
}

# A finger of weight w drives w unit devices on each side of the steering
# array from each of its two lines.
UNITS_PER_WEIGHT = 2


# ---------------------------------------------------------------- circuit

def fingers(values):
    """Base finger first, then f0, f1, ..., each with its nets."""
    base = values["fingers"][0]
    result = [{"name": "base", "weight": base["weight"], "select": None, "complement": None,
               "output": "BO_base", "dump": "BD_base"}]
    for finger in steered(values["fingers"]):
        name = finger["name"]
        result.append({"name": name, "weight": finger["weight"], "select": finger["select"],
                       "complement": "SB" + name[1:], "output": f"BO_{name}", "dump": f"BD_{name}"})
    return result


def switches(finger):
    """Pass devices of a finger as (line, level, gate), in layout order; none at weight 0."""
    if finger["weight"] == 0:
        return []
    if finger["select"] is None:
        return [("output", "VBH", "VSS"), ("dump", "VBL", "VSS")]
    select, complement = finger["select"], finger["complement"]
    return [("output", "VBH", complement), ("dump", "VBL", complement),
            ("dump", "VBH", select), ("output", "VBL", select)]


def ports(values):
    table = fingers(values)
    selects = [finger["select"] for finger in table if finger["select"]]
    lines = [net for finger in table for net in (finger["output"], finger["dump"])]
    return selects + ["VBH", "VBL"] + lines + ["VDD", "VSS"]


def netlist(values):
    subckt = Subckt(values["cell"], ports(values))
    unit, length = values["unit_width_um"], values["pass_length_um"]
    for finger in fingers(values):
        weight, name = finger["weight"], finger["name"]
        for line, level, gate in switches(finger):
            subckt.add(f"X{line}_{level}_{name}", [finger[line], gate, level, "VDD"], PASS,
                       w=um(unit * weight), l=um(length), ng=weight, m=1)
        if finger["select"] is None:
            continue
        select, complement = finger["select"], finger["complement"]
        subckt.add(f"Xinverter_nmos_{name}", [complement, select, "VSS", "VSS"], PULL_DOWN,
                   w=um(values["inverter_nmos_width_um"]), l=um(values["inverter_nmos_length_um"]),
                   ng=1, m=1)
        subckt.add(f"Xinverter_pmos_{name}", [complement, select, "VDD", "VDD"], PASS,
                   w=um(values["inverter_pmos_width_um"]), l=um(values["inverter_pmos_length_um"]),
                   ng=1, m=1)
    return subckt


def design_currents(values):
    """Base currents, as if every pass device carried the full load of its line at once.

    A line's load is its finger's units times the base current of one unit.
    The inverters are static and carry none.
    """
    currents = defaultdict(float)
    for finger in fingers(values):
        load = finger["weight"] * UNITS_PER_WEIGHT * values["unit_base_current_ua"] * 1e-3
        for line, level, _ in switches(finger):
            currents[finger[line]] += load
            currents[level] += load
    return dict(currents)


# ---------------------------------------------------------------- kit devices

def pass_settings(values, weight):
    """One finger per unit, so the width follows the weight exactly."""
    return {"w": um(values["unit_width_um"] * weight), "l": um(values["pass_length_um"]), "ng": str(weight)}


def inverter_settings(values, kind):
    return {"w": um(values[f"inverter_{kind}_width_um"]), "l": um(values[f"inverter_{kind}_length_um"]),
            "ng": "1"}


def tie_settings(length):
    return {"w": um(length), "l": um(tech.rule("NBL.a"))}


# ---------------------------------------------------------------- wiring helpers

def square(x, y, half):
    return draw.Box(x - half, y - half, x + half, y + half)


def via1_landing(cell, x, y):
    """Via1 on a Metal1 landing that encloses it by the endcap on every side."""
    size = tech.rule("V1.a")
    landing = draw.rect(cell, "Metal1", square(x, y, size / 2 + tech.rule("V1.c1")))
    draw.rect(cell, "Via1", square(x, y, size / 2))
    return landing


# ---------------------------------------------------------------- floor plan

class Plan:
    """Row heights and left-part columns, all from the rules.

    One row per finger. Bottom up: gate zone (poly bars, select and
    complement tracks), device zone (four tracks over the pass devices), tie
    zone (ptap, ntap strip). Left to right: ptap and inverter nmos,
    complement jog, inverter pmos, VDD, VBH and VBL straps, pass devices.
    """

    def __init__(self, values):
        unit = values["unit_width_um"]
        track = self.track = values["track_width_um"]
        strap = self.strap = values["strap_width_um"]
        space = tech.rule("Mn.e")
        self.ptap = Part("ptap1", tie_settings(tech.rule("NBL.a")))
        self.nmos = Part("nmosHV", inverter_settings(values, "nmos"))
        self.pmos = Part("pmosHV", inverter_settings(values, "pmos"))
        if max(self.nmos.activ.height, self.pmos.activ.height) > unit:
            raise LayoutError("inverter_nmos_width_um and inverter_pmos_width_um must not exceed unit_width_um")

        # device zone, four tracks from the bottom
        pitch = unit / 4
        landing = tech.rule("V1.a") / 2 + tech.rule("V1.c1")
        if pitch < track + space or pitch / 2 < landing:
            raise LayoutError(f"four tracks of track_width_um {track} do not fit on unit_width_um {unit}")
        self.tracks = {}
        for index, net in enumerate(["output", "dump", "VBL", "VBH"]):
            center = tech.snap(pitch * (index + 0.5))
            self.tracks[net] = (center - track / 2, center + track / 2)

        # gate zone: contacts clear of Activ and of the column ends, tracks below them
        poly_end = min(box.y0 for part in (self.nmos, self.pmos) for box in part.gates)
        self.contact_top = tech.snap(min(poly_end - tech.rule("Cnt.d"), -tech.rule("Cnt.e"),
                                         -(tech.rule("M1.e") + tech.rule("M1.c1"))))
        self.contact_bottom = tech.snap(self.contact_top - tech.rule("Cnt.a"))
        self.bar_bottom = tech.snap(self.contact_bottom - tech.rule("Cnt.d"))
        self.strip_top = tech.snap(self.contact_top + tech.rule("M1.c1"))
        self.complement_track = (self.contact_bottom - track, self.contact_bottom)
        select_top = tech.snap(self.complement_track[0] - space)
        self.select_track = (select_top - track, select_top)
        self.zone_bottom = self.select_track[0]

        # tie zone, with the ntap's nBuLay clear of the pass P+ (NBL.f)
        probe = Part("ntap1", tie_settings(tech.rule("NBL.a")))
        overhang = probe.activ.y0 - union(probe.buried).y0
        implant_top = max(box.y1 for box in self.pmos.implant) - self.pmos.activ.y0
        self.tie_bottom = tech.snap_up(max(unit + tech.rule("NBL.f") + overhang,
                                           unit + implant_top + tech.rule("pSD.d1")))
        self.tie_top = self.tie_bottom + tech.rule("NBL.a")
        tie_metal_top = self.tie_bottom + max(box.y1 for box in self.ptap.columns) - self.ptap.activ.y0
        self.pitch = tech.snap_up(tie_metal_top + max(tech.rule("M1.e"), space) - self.zone_bottom)

        # left part, the jog clear of the VSS and VDD straps
        nmos_right = self.nmos.activ.width
        nearest = tech.snap_up(nmos_right + tech.rule("NW.d1")) + tech.rule("NW.c1")
        jog_left = tech.snap_up(max((nmos_right + nearest - track) / 2, strap + space))
        self.jog = (jog_left, jog_left + track)
        self.pmos_x = max(nearest, tech.snap_up(self.jog[1] + space))
        self.well_left = self.pmos_x - tech.rule("NW.c1")
        self.straps = {"VSS": (0.0, strap), "VDD": (self.pmos_x, self.pmos_x + strap)}
        self.straps["VBH"] = tuple(x + strap + space for x in self.straps["VDD"])
        self.straps["VBL"] = tuple(x + strap + space for x in self.straps["VBH"])
        pmos_right = self.pmos_x + self.pmos.activ.width
        implant_gap = 2 * tech.rule("pSD.c") + tech.rule("pSD.b")
        self.pass_x = tech.snap_up(max(self.straps["VBL"][1] + space, pmos_right + implant_gap))

        # pass devices side by side: Activ space, and the landings on their edge columns
        column = self.pmos.columns[0]
        inset = column.center[0] - self.pmos.activ.x0
        self.device_space = tech.snap_up(max(tech.rule("Act.b"),
                                             tech.rule("M1.e") + 2 * max(0.0, landing - inset)))


# ---------------------------------------------------------------- current density

def check_currents(values):
    """Every DC wire and cut array of the pass devices against the design currents.

    A pass device has a finger per unit device, so its columns carry the
    same current whatever the unit width.
    """
    currents = design_currents(values)
    track, strap = values["track_width_um"], values["strap_width_um"]
    what = f"unit_base_current_ua {values['unit_base_current_ua']:g}"
    joint = count_cuts("Via2", draw.Box(0, 0, strap, track))
    for finger in fingers(values):
        if not switches(finger):
            continue
        load = finger["weight"] * UNITS_PER_WEIGHT * values["unit_base_current_ua"] * 1e-3
        part = Part("pmosHV", pass_settings(values, finger["weight"]))
        column_ma = 2 * load / finger["weight"]
        where = f"a pass column of {finger['name']} ({what})"
        for column, contacts in zip(part.columns, part.column_contacts):
            check_width("Metal1", column_ma, column.width, "unit_base_current_ua", where)
            check_cuts("Cont", column_ma, contacts, "unit_base_current_ua", where)
        # via1_landing draws a single cut
        check_cuts("Via1", column_ma, 1, "unit_base_current_ua", where)
        for line in ("output", "dump"):
            check_width("Metal2", currents[finger[line]], track, "track_width_um", f"the {finger[line]} track ({what})")
        for level in ("VBH", "VBL"):
            row_ma = sum(load for _, name, _ in switches(finger) if name == level)
            check_width("Metal2", row_ma, track, "track_width_um", f"the {level} track of {finger['name']} ({what})")
            check_cuts("Via2", row_ma, joint, "track_width_um and strap_width_um",
                       f"the {level} strap over the row of {finger['name']} ({what})")
    for level in ("VBH", "VBL"):
        check_width("Metal3", currents[level], strap, "strap_width_um", f"the {level} strap ({what})")


# ---------------------------------------------------------------- layout

def build(values):
    name = values["cell"]
    table = fingers(values)
    tie = tech.rule("NBL.a")
    devices.fetch([("ptap1", tie_settings(tie)), ("ntap1", tie_settings(tie)),
                   ("nmosHV", inverter_settings(values, "nmos")), ("pmosHV", inverter_settings(values, "pmos"))]
                  + [("pmosHV", pass_settings(values, finger["weight"])) for finger in table if switches(finger)])
    plan = Plan(values)
    check_currents(values)
    cell = gdstk.Cell(name)
    placed, pins, rows = [], [], []

    # pass devices; a finger of weight 0 has none, but keeps its row and inverter
    for row, finger in enumerate(table):
        part = Part("pmosHV", pass_settings(values, finger["weight"])) if switches(finger) else None
        x, oy = plan.pass_x, row * plan.pitch
        entries = []
        for line, level, gate in switches(finger):
            device = Placed(cell, part, x, oy)
            entries.append({"device": device, "line": line, "level": level, "gate": gate})
            placed.append({"finger": finger["name"], "weight": finger["weight"], "line": line,
                           "net": finger[line], "level": level, "gate": gate, "cell": part.cell.name,
                           "activ": device.activ})
            x = device.activ.x1 + plan.device_space
        rows.append({"finger": finger, "oy": oy, "entries": entries, "part": part,
                     "end": entries[-1]["device"].activ.x1 if entries else plan.pass_x})

    # ntap strips reach the longest row, so they are drawn in one more run
    end = max(row["end"] for row in rows)
    strip = tie_settings(tech.snap_up(end - plan.pmos_x))
    devices.fetch([("ntap1", strip)])
    ntap_part = Part("ntap1", strip)
    actives = [entry["device"].activ for row in rows for entry in row["entries"]]

    for row in rows:
        finger, oy = row["finger"], row["oy"]
        entries = row["entries"]
        if entries:
            implant = union([entry["device"].box(box) for entry in entries for box in row["part"].implant])
            draw.rect(cell, "pSD", implant)
        wire_channels(cell, plan, finger, oy, entries, row["end"], pins)
        groups = wire_gates(cell, plan, finger, oy, entries)

        # ties
        tie_y = oy + plan.tie_bottom
        ptap = Placed(cell, plan.ptap, 0.0, tie_y)
        ptap_metal = ptap.box(union(plan.ptap.columns))
        draw.via_stack(cell, ptap_metal, "Metal1", "Metal3")
        ntap = Placed(cell, ntap_part, plan.pmos_x, tie_y)
        ntap_metal = ntap.box(union(ntap_part.columns))
        draw.via_stack(cell, span(plan.straps["VDD"], (ntap_metal.y0, ntap_metal.y1)), "Metal1", "Metal3")
        actives += [ptap.activ, ntap.activ]

        if finger["select"] is None:
            # base finger: both gates to VSS
            band = span(plan.straps["VSS"], shifted(plan.complement_track, oy))
            draw.rect(cell, "Metal2", draw.Box(band.x0, band.y0, groups[0]["strip"].x1, band.y1))
            cuts(cell, "Via2", band)
        else:
            nmos, pmos = draw_inverter(cell, plan, finger, oy, groups, pins)
            actives += [nmos.activ, pmos.activ]
            tie_sources(cell, nmos, pmos, ptap_metal, ntap_metal)

    # straps over every row
    top = (len(table) - 1) * plan.pitch + plan.tie_top
    for net, x_range in plan.straps.items():
        bar = draw.rect(cell, "Metal3", span(x_range, (plan.zone_bottom, top)))
        pins.append(("Metal3", draw.Box(bar.x0, bar.y1 - plan.strap, bar.x1, bar.y1), net))

    # one NWell over every pmos and ntap, thick oxide over every device
    margin = tech.rule("NW.c1")
    right = max(end + margin, plan.pmos_x + ntap_part.activ.width + tech.rule("NW.e1"))
    draw.rect(cell, "NWell", draw.Box(plan.well_left, -margin, right, top + tech.rule("NW.e1")))
    draw.rect(cell, "ThickGateOx", union(actives).grow(margin))

    for metal, box, net in pins:
        draw.pin(cell, metal, box, net)

    outline = draw.bounding_box(cell)
    info = {"devices": placed, "plan": plan, "outline": outline,
            "inverters": [finger["name"] for finger in table if finger["select"]]}
    return Built(cell, netlist(values), info=info)


def shifted(y_range, oy):
    return (y_range[0] + oy, y_range[1] + oy)


def wire_channels(cell, plan, finger, oy, entries, end, pins):
    """Sources to the level tracks, drains to the line tracks; lines end in pins."""
    reach = {}

    # a finger of weight 0 keeps its line pins, on stubs as long as a pin
    if not entries:
        for net in ("output", "dump"):
            reach[net] = (plan.pass_x, plan.pass_x + plan.strap)
    for entry in entries:
        for index, column in enumerate(entry["device"].columns()):
            net = entry["level"] if index % 2 == 0 else entry["line"]
            low, high = shifted(plan.tracks[net], oy)
            landing = via1_landing(cell, column.center[0], tech.snap((low + high) / 2))
            left, right = reach.get(net, (landing.x0, landing.x1))
            reach[net] = (min(left, landing.x0), max(right, landing.x1))
    for net, (left, right) in reach.items():
        band = shifted(plan.tracks[net], oy)
        if net in plan.straps:
            joint = span(plan.straps[net], band)
            cuts(cell, "Via2", joint)
            draw.rect(cell, "Metal2", span((joint.x0, right), band))
            continue
        track = draw.rect(cell, "Metal2", span((left, max(right, end)), band))
        pins.append(("Metal2", draw.Box(track.x1 - plan.strap, track.y0, track.x1, track.y1), finger[net]))


def gate_strip(cell, plan, gates, oy):
    """Poly bar under the fingers, a contact on each, Metal1 down over both gate tracks."""
    size = tech.rule("Cnt.a")
    draw.rect(cell, "GatPoly", draw.Box(gates[0].x0, oy + plan.bar_bottom,
                                        gates[-1].x1, min(box.y0 for box in gates)))
    for gate in gates:
        x = gate.center[0]
        draw.rect(cell, "Cont", draw.Box(x - size / 2, oy + plan.contact_bottom,
                                         x + size / 2, oy + plan.contact_top))
    edge = size / 2 + tech.rule("M1.c1")
    return draw.rect(cell, "Metal1", draw.Box(gates[0].center[0] - edge, oy + plan.zone_bottom,
                                              gates[-1].center[0] + edge, oy + plan.strip_top))


def wire_gates(cell, plan, finger, oy, entries):
    """Neighbours with one gate net share a strip, dropped onto its track."""
    groups = []
    for entry in entries:
        if groups and groups[-1]["gate"] == entry["gate"]:
            groups[-1]["gates"] += entry["device"].gates()
        else:
            groups.append({"gate": entry["gate"], "gates": entry["device"].gates()})
    for group in groups:
        group["strip"] = gate_strip(cell, plan, group["gates"], oy)
        track = plan.select_track if group["gate"] == finger["select"] else plan.complement_track
        cuts(cell, "Via1", span((group["strip"].x0, group["strip"].x1), shifted(track, oy)))
    return groups


def draw_inverter(cell, plan, finger, oy, groups, pins):
    """Inverter of one finger: drains joined on Metal2, complement down a Metal3 jog."""
    nmos = Placed(cell, plan.nmos, 0.0, oy)
    pmos = Placed(cell, plan.pmos, plan.pmos_x, oy)
    select = next((group for group in groups if group["gate"] == finger["select"]), None)
    complement = next((group for group in groups if group["gate"] == finger["complement"]), None)

    # gates onto the select track, which runs from the left edge
    size = tech.rule("V1.a")
    select_band = shifted(plan.select_track, oy)
    for device in (nmos, pmos):
        strip = gate_strip(cell, plan, device.gates(), oy)
        draw.rect(cell, "Via1", square(strip.center[0], sum(select_band) / 2, size / 2))
    left = -tech.rule("NW.c1")
    if select:
        right = select["strip"].x1
    else:
        right = tech.snap_up(max(strip.x1, strip.center[0] + size / 2 + draw.enclosure("Via1")))
    draw.rect(cell, "Metal2", span((left, right), select_band))
    pins.append(("Metal2", span((left, 0.0), select_band), finger["select"]))

    # drains, jog and complement track
    y = tech.snap(oy + min(nmos.activ.height, pmos.activ.height) / 2)
    first = via1_landing(cell, nmos.columns()[-1].center[0], y)
    last = via1_landing(cell, pmos.columns()[0].center[0], y)
    link = draw.rect(cell, "Metal2", draw.Box(first.x0, y - plan.track / 2, last.x1, y + plan.track / 2))
    if complement is None:
        # no pass devices, so the complement ends at the drains
        return nmos, pmos
    band = shifted(plan.complement_track, oy)
    track = draw.rect(cell, "Metal2", span((plan.jog[0], complement["strip"].x1), band))
    jog = draw.rect(cell, "Metal3", span(plan.jog, (band[0], link.y1)))
    cuts(cell, "Via2", overlap(jog, link))
    cuts(cell, "Via2", overlap(jog, track))
    return nmos, pmos


def tie_sources(cell, nmos, pmos, ptap_metal, ntap_metal):
    """Inverter sources straight up to the ties on Metal1."""
    overlap_length = tech.rule("M1.a")
    for source, tie in ((nmos.columns()[0], ptap_metal), (pmos.columns()[-1], ntap_metal)):
        draw.rect(cell, "Metal1", draw.Box(source.x0, source.y1 - overlap_length,
                                           source.x1, tie.y0 + overlap_length))
