# ----------------------------------------------------------------------
# vga.py  current-steering VGA assembled from the primitives
# ----------------------------------------------------------------------

from .. import params
from . import vga_layout as layout
from ..netlist import Subckt
from ..primitives import cap_array, diffpair, fingers, resistor_pair, steering_quad, steering_switch, tail_mirror
from ..primitives.hbt import BETA_MIN

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "S0", "S1", "S2", "S3"]
INTERNAL = ["X1", "X2", "E1", "E2", "T", "VBH", "VBL", "VCM", "BASE1", "BASE2", "REF"]
SELECTS = [port for port in PORTS if port.startswith("S")]

SCHEMA = {
    "cell":         (str, None),
    "tail_ma":      (float, params.between(0.5, 20.0)),
    "reference_ma": (float, params.between(0.01, 2.0)),
    "fingers":      (list, fingers.check_fingers),
}

# instances, their primitives and the keys set by the block
PARTS = {
    "pair":          (diffpair,        ("tail_ma",)),
    "degeneration":  (resistor_pair,   ("current_ma",)),
    "coupling":      (cap_array,       ()),
    "bias":          (resistor_pair,   ("current_ma",)),
    "steering":      (steering_quad,   ("side_ma", "fingers")),
    "switch":        (steering_switch, ("fingers", "unit_base_current_ua")),
    "load":          (resistor_pair,   ("current_ma",)),
    "tail":          (tail_mirror,     ("ratio", "reference_current_ma")),
    "ladder_top":    (resistor_pair,   ("current_ma",)),
    "ladder_bottom": (resistor_pair,   ("current_ma",)),
    "decoupling":    (cap_array,       ()),
}

# instance pins and their nets
# A pin that is not listed joins the net of the same name. Side 1 (INP) steers
# into OUTN, so the block does not invert.
WIRING = {
    "pair":          {"C1": "X1", "C2": "X2", "B1": "BASE1", "B2": "BASE2"},
    "degeneration":  {"A1": "E1", "A2": "T", "B1": "E2", "B2": "T"},
    "coupling":      {"T1": "BASE1", "B1": "INP", "T2": "BASE2", "B2": "INN"},
    "bias":          {"A1": "VCM", "A2": "BASE1", "B1": "VCM", "B2": "BASE2"},
    "steering":      {"OUT1": "OUTN", "OUT2": "OUTP"},
    "switch":        {},
    "load":          {"A1": "VDD", "A2": "OUTN", "B1": "VDD", "B2": "OUTP"},
    "tail":          {"OUT": "T"},
    "ladder_top":    {"A1": "VDD", "A2": "VBH", "B1": "VBH", "B2": "VBL"},
    "ladder_bottom": {"A1": "VBL", "A2": "VCM", "B1": "VCM", "B2": "REF"},
    "decoupling":    {"T1": "VBH", "B1": "VSS", "T2": "VBL", "B2": "VSS", "T3": "VCM", "B3": "VSS"},
}

# capacitor groups of each array
GROUPS = {"coupling": 2, "decoupling": 3}


def set_by_block(block):
    """Keys of each instance that follow the block's tail, reference and fingers."""
    side = block["tail_ma"] / 2
    units = sum(finger["weight"] for finger in block["fingers"])
    reference = block["reference_ma"]
    return {
        "pair":          {"tail_ma": block["tail_ma"]},
        "degeneration":  {"current_ma": side},
        "coupling":      {},
        "bias":          {"current_ma": side / BETA_MIN},
        "steering":      {"side_ma": side, "fingers": block["fingers"]},
        "switch":        {"fingers": block["fingers"], "unit_base_current_ua": 1e3 * side / units / BETA_MIN},
        "load":          {"current_ma": side},
        "tail":          {"ratio": block["tail_ma"] / reference, "reference_current_ma": reference},
        "ladder_top":    {"current_ma": reference},
        "ladder_bottom": {"current_ma": reference},
        "decoupling":    {},
    }


def pin_currents(values):
    """Signed DC current of every instance pin that the block joins, in mA, by block net.

    Current leaves the net at a positive pin and enters it at a negative one.
    Each internal net balances, at its smaller instance figure where the two
    instances bound it differently; a port's label takes what a supply net
    leaves over.
    """
    child = {part: module.design_currents(values[part]) for part, (module, _) in PARTS.items()
             if hasattr(module, "design_currents")}
    name = {part: f"{values['cell']}_{part}" for part in PARTS}

    def flow(net, source, sinks):
        part, pin = source
        value = min([child[part][pin]] + [child[sink_part][sink_pin] for sink_part, sink_pin in sinks])
        return [(name[part], pin, -value)] + [(name[sink_part], sink_pin, value) for sink_part, sink_pin in sinks]

    currents = {
        "E1":    flow("E1", ("pair", "E1"), [("degeneration", "A1")]),
        "E2":    flow("E2", ("pair", "E2"), [("degeneration", "B1")]),
        "X1":    flow("X1", ("steering", "X1"), [("pair", "C1")]),
        "X2":    flow("X2", ("steering", "X2"), [("pair", "C2")]),
        "OUTN":  flow("OUTN", ("load", "A2"), [("steering", "OUT1")]),
        "OUTP":  flow("OUTP", ("load", "B2"), [("steering", "OUT2")]),
        "BASE1": flow("BASE1", ("bias", "A2"), [("pair", "B1")]),
        "BASE2": flow("BASE2", ("bias", "B2"), [("pair", "B2")]),
        "REF":   flow("REF", ("ladder_bottom", "B2"), [("tail", "REF")]),
        "VBH":   flow("VBH", ("ladder_top", "A2"), [("ladder_top", "B1")]),
        "VBL":   flow("VBL", ("ladder_top", "B2"), [("ladder_bottom", "A1")]),
        "VCM":   flow("VCM", ("ladder_bottom", "A2"), [("ladder_bottom", "B1")]),
    }

    # the tail current splits at T into the two degeneration resistors
    side = min(child["degeneration"]["A2"], child["degeneration"]["B2"], child["tail"]["OUT"] / 2)
    currents["T"] = [(name["degeneration"], "A2", -side), (name["degeneration"], "B2", -side),
                     (name["tail"], "OUT", 2 * side)]

    # the switches' base currents, and the chain's level pins they draw on
    for net in ("VBH", "VBL"):
        currents[net].append((name["switch"], net, child["switch"][net]))
    for finger in values["fingers"]:
        for line in (f"BO_{finger['name']}", f"BD_{finger['name']}"):
            currents[line] = flow(line, ("switch", line), [("steering", line)])
    currents["VCM"] += [(name["bias"], "A1", child["bias"]["A1"]), (name["bias"], "B1", child["bias"]["B1"])]

    # supplies, each fed at its port
    currents["VDD"] = [(name["load"], "A1", child["load"]["A1"]), (name["load"], "B1", child["load"]["B1"]),
                       (name["steering"], "VDD", child["steering"]["VDD"]),
                       (name["ladder_top"], "A1", child["ladder_top"]["A1"])]
    currents["VSS"] = [(name["tail"], "VSS", -child["tail"]["VSS"])]
    return currents


# ---------------------------------------------------------------- parameters

def load(path):
    """Block and instance values of a designs/vga.toml, each instance checked by its primitive."""
    data = params.read(path)
    tables = {key: data.pop(key) for key in list(data) if key in PARTS}
    values = params.check(data, SCHEMA, str(path))
    selects = [finger["select"] for finger in fingers.steered(values["fingers"])]
    if selects != SELECTS:
        raise params.ParamError(f"{path}: key 'fingers' gives the selects {', '.join(selects)}, but the block has "
                                f"{', '.join(SELECTS)}")

    # instance tables
    block_keys = set_by_block(values)
    for part, (module, keys) in PARTS.items():
        where = f"{path} [{part}]"
        if part not in tables:
            raise params.ParamError(f"{path}: missing table [{part}]")
        table = tables[part]
        if not isinstance(table, dict):
            raise params.ParamError(f"{path}: [{part}] must be a table, not {table!r}")
        for key in ("cell", *keys):
            if key in table:
                raise params.ParamError(f"{where}: key '{key}' is set by the block; remove it here")
        values[part] = params.check(dict(table, cell=f"{values['cell']}_{part}", **block_keys[part]),
                                    module.SCHEMA, where)
        if part in GROUPS and values[part]["groups"] != GROUPS[part]:
            raise params.ParamError(f"{where}: key 'groups' must be {GROUPS[part]}, not {values[part]['groups']}")
    return values


# ---------------------------------------------------------------- netlist

def instance_netlists(values, path="designs/vga.toml"):
    """The subcircuit of every instance, written by its primitive."""
    found = {}
    for part, (module, _) in PARTS.items():
        try:
            found[part] = module.netlist(values[part])
        except (ValueError, KeyError) as error:
            if part == "tail" and isinstance(error, tail_mirror.RatioError):
                raise params.ParamError(f"{path}: keys 'tail_ma' = {values['tail_ma']:g} and 'reference_ma' = "
                                        f"{values['reference_ma']:g} need a mirror ratio that [tail] cannot "
                                        f"make: {error}") from None
            raise params.ParamError(f"{path} [{part}]: {error}") from None
    return found


def netlist(values, path="designs/vga.toml"):
    """Instance subcircuits first, then the block."""
    children = instance_netlists(values, path)

    # nets of the block
    lines = [net for finger in values["fingers"] for net in (f"BO_{finger['name']}", f"BD_{finger['name']}")]
    known = set(PORTS) | set(INTERNAL) | set(lines)

    # instances
    top = Subckt(values["cell"], PORTS)
    for part, child in children.items():
        nodes = [WIRING[part].get(pin, pin) for pin in child.ports]
        stray = [node for node in nodes if node not in known]
        if stray:
            raise params.ParamError(f"{path} [{part}]: pins {', '.join(stray)} of {child.name} join no net "
                                    "of the block")
        top.add(f"X{part}", nodes, child.name)
    return [*children.values(), top]


class Built:
    """The block's layout and its netlist, the instance subcircuits first."""

    def __init__(self, values, subckts, cell=None, info=None):
        self.values = values
        self.subckts = subckts
        self.cell = cell
        self.info = {"instances": [subckt.name for subckt in subckts[:-1]], **(info or {})}


def build(values, path="designs/vga.toml"):
    subckts = netlist(values, path)
    children = {}
    for part, (module, _) in PARTS.items():
        try:
            children[part] = module.build(values[part])
        except ValueError as error:
            raise params.ParamError(f"{path} [{part}]: {error}") from None
    try:
        plan = layout.Floorplan(values, children)
    except ValueError as error:
        raise params.ParamError(f"{path}: the block's layout: {error}") from None
    return Built(values, subckts, plan.cell, plan.info())
