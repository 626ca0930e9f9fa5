# ----------------------------------------------------------------------
# stack.py  interconnect file and wire corner data
# ----------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from .errors import PexError

CORNER_FILE = Path(__file__).with_name("wire_corners.toml")

# Conductors and cuts that the extraction reads, bottom up. Both contact kinds
# are drawn on Cont and told apart by what lies under the cut.
CONDUCTORS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["ContIntActiv", "Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
CUT_LAYER = {"ContIntActiv": "Cont", "Cont": "Cont"}

# Area capacitances of the corner file's [area_capacitance] table, bottom up
CAPACITANCE_TABLE = "area_capacitance"
AREA_CAPACITANCES = ["Metal1-Activ", "Metal1-Substrate", "Metal1-Metal2", "Metal2-Metal3", "Metal3-Metal4",
                     "Metal4-Metal5", "TopMetal1-Metal5", "TopMetal2-TopMetal1"]

ENTRY = re.compile(r"^(CONDUCTOR|VIA|DIELECTRIC)\s+(\w+)\s*\{([^{}]*)\}\s*$")
SETTING = re.compile(r"(\w+)\s*=\s*([^\s{}=]+)")


@dataclass(frozen=True)
class Conductor:
    name: str
    sheet_ohm: float


@dataclass(frozen=True)
class Via:
    name: str
    bottom: str
    top: str
    area_um2: float
    cut_ohm: float


@dataclass(frozen=True)
class Spread:
    minimum: float
    typical: float
    maximum: float
    tc_ppm: float

    def scale_terms(self):
        """(a, b) of 1 + a c + b c^2, which gives min, typ and max at c = -1, 0, 1."""
        up = self.maximum / self.typical - 1
        down = 1 - self.minimum / self.typical
        return round((up + down) / 2, 9), round((up - down) / 2, 9)


@dataclass
class Stack:
    conductors: dict
    vias: dict
    spreads: dict
    capacitances: dict

    def cut_layer(self, via):
        return CUT_LAYER.get(via, via)

    def capacitance_spread(self):
        return capacitance_spread(self.capacitances)


def capacitance_spread(capacitances):
    """Spread about 1 from the smallest min/typ and the largest max/typ of any entry."""
    if not capacitances:
        raise PexError("no area capacitances to take the wiring capacitance spread from")
    low = min(entry.minimum / entry.typical for entry in capacitances.values())
    high = max(entry.maximum / entry.typical for entry in capacitances.values())
    return Spread(low, 1.0, high, 0.0)


def itf_file(kit=tech.KIT):
    return tech.kit_root(kit) / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


# ---------------------------------------------------------------- interconnect file

def read_itf(path):
    path = Path(path)
    if not path.is_file():
        raise PexError(f"interconnect file {path} does not exist")
    conductors, vias = {}, {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("TECHNOLOGY"):
            continue
        match = ENTRY.match(line)
        if not match:
            raise PexError(f"{path}:{number}: cannot read '{raw.strip()}'")
        kind, name, body = match.groups()
        settings = dict(SETTING.findall(body))
        if kind == "DIELECTRIC":
            continue
        try:
            if kind == "CONDUCTOR":
                conductors[name] = Conductor(name, float(settings["RPSQ"]))
            else:
                vias[name] = Via(name, settings["FROM"], settings["TO"], float(settings["AREA"]),
                                 float(settings["RPV"]))
        except (KeyError, ValueError) as error:
            raise PexError(f"{path}:{number}: {kind} {name} has no readable {error}") from None
    for via in vias.values():
        for end in (via.bottom, via.top):
            if end not in conductors:
                raise PexError(f"{path}: via {via.name} joins {end}, which the file defines no conductor for")
    return conductors, vias


def read_corner_file(path):
    path = Path(path)
    if not path.is_file():
        raise PexError(f"wire corner file {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PexError(f"wire corner file {path} cannot be read: {error}") from None


def number(entry, key):
    """A finite number of an entry; TOML strings and booleans are refused."""
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(repr(key))
    return float(value)


def read_spread(entry, tc=True):
    return Spread(number(entry, "min"), number(entry, "typ"), number(entry, "max"),
                  number(entry, "tc_ppm") if tc else 0.0)


def read_spreads(path=CORNER_FILE):
    data = read_corner_file(path)
    spreads = {}
    for name, entry in data.items():
        if name == CAPACITANCE_TABLE:
            continue
        try:
            spread = read_spread(entry)
        except (KeyError, TypeError, ValueError) as error:
            raise PexError(f"wire corner file {path}: layer {name} has no readable {error}") from None
        if not 0 < spread.minimum <= spread.typical <= spread.maximum:
            raise PexError(f"wire corner file {path}: layer {name} is not ordered min <= typ <= max")
        spreads[name] = spread
    return spreads


def read_capacitances(path=CORNER_FILE):
    """Area capacitance of every pair in AREA_CAPACITANCES, in aF/um2, in the file's order."""
    table = read_corner_file(path).get(CAPACITANCE_TABLE)
    if not isinstance(table, dict):
        raise PexError(f"wire corner file {path} has no [{CAPACITANCE_TABLE}] table")
    capacitances = {}
    for name, entry in table.items():
        if name not in AREA_CAPACITANCES:
            raise PexError(f"wire corner file {path}: area capacitance {name} is not one of {AREA_CAPACITANCES}")
        try:
            spread = read_spread(entry, tc=False)
        except (KeyError, TypeError, ValueError) as error:
            raise PexError(f"wire corner file {path}: area capacitance {name} has no readable {error}") from None
        if not 0 < spread.minimum <= spread.typical <= spread.maximum:
            raise PexError(f"wire corner file {path}: area capacitance {name} is not ordered min <= typ <= max")
        capacitances[name] = spread
    for name in AREA_CAPACITANCES:
        if name not in capacitances:
            raise PexError(f"wire corner file {path} has no area capacitance {name}")
    return capacitances


def load(itf_path=None, corner_path=CORNER_FILE):
    conductors, vias = read_itf(itf_path or itf_file())
    spreads = read_spreads(corner_path)
    capacitances = read_capacitances(corner_path)
    for name in CONDUCTORS:
        if name not in conductors:
            raise PexError(f"interconnect file defines no conductor {name}")
    for name in VIAS:
        if name not in vias:
            raise PexError(f"interconnect file defines no via {name}")
    for name in CONDUCTORS + VIAS:
        if name not in spreads:
            raise PexError(f"wire corner file has no entry for {name}")
        typical = conductors[name].sheet_ohm if name in conductors else vias[name].cut_ohm
        if abs(spreads[name].typical / typical - 1) > 0.01:
            raise PexError(f"{name}: typical {spreads[name].typical} in the wire corner file differs from "
                           f"{typical} in the interconnect file")
    for name in VIAS:
        via = vias[name]
        if CONDUCTORS.index(via.top) <= CONDUCTORS.index(via.bottom):
            raise PexError(f"via {name} runs from {via.bottom} down to {via.top}")
    return Stack({name: conductors[name] for name in CONDUCTORS}, {name: vias[name] for name in VIAS}, spreads,
                 capacitances)
