# ----------------------------------------------------------------------
# rings.py  npn13G2 devices inside closed substrate rings
# ----------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import tech

DEVICE = "npn13G2"
MARKER = "TRANS.drawing"
EMITTER = "EmWind.drawing"
RING_LAYERS = ("Activ.drawing", "pSD.drawing", "Metal1.drawing")

# HEADER record, stream version follows
GDS_HEADER = bytes.fromhex("00060002")


class RingError(RuntimeError):
    pass


@dataclass
class Result:
    path: Path
    cell: str = ""
    devices: int = 0
    open: list = field(default_factory=list)
    error: str = ""

    @property
    def passed(self):
        return not self.error and not self.open

    def lines(self):
        if self.error:
            return [f"FAIL {self.path}: {self.error}"]
        lines = [f"{self.cell}: open ring, {DEVICE} at ({x:.3f}, {y:.3f}) um "
                 f"lies in no closed ring of Activ, pSD and Metal1" for x, y in self.open]
        if not self.devices:
            lines.append(f"PASS {self.path}: {self.cell}, no {DEVICE} device, nothing to guard")
        elif self.open:
            lines.append(f"FAIL {self.path}: {self.cell}, {len(self.open)} of {counted(self.devices)} "
                         f"outside a closed ring")
        else:
            lines.append(f"PASS {self.path}: {self.cell}, {counted(self.devices)}, "
                         f"each inside a closed ring")
        return lines


def counted(number):
    return f"{number} {DEVICE} device" + ("" if number == 1 else "s")


# ---------------------------------------------------------------- reading

def read(path):
    """Layout and its single top cell; a file that is not a whole GDS is refused."""
    path = Path(path)
    if not path.is_file():
        raise RingError("file does not exist")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise RingError("not a GDS file (no HEADER record at the start)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError("cannot be read: " + str(error).split(", in file")[0]) from None
    tops = layout.top_cells()
    if not tops:
        raise RingError("holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RingError(f"has {len(tops)} top cells ({names}), so the cell to check is unclear")
    top = tops[0]
    if top.bbox().empty():
        raise RingError(f"top cell {top.name} is empty")
    return layout, top


def shapes(layout, top, name, kit):
    """Flat region of one kit layer under the top cell."""
    index = layout.find_layer(*tech.layer(name, kit))
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


# ---------------------------------------------------------------- devices and rings

# Only the npn13G2 family draws TRANS, one shape over each device, and the
# emitter window sits inside it. The L and V variants match too and are held
# to the same rule.
def find_devices(layout, top, kit=tech.KIT):
    markers = shapes(layout, top, MARKER, kit).merged()
    windows = shapes(layout, top, EMITTER, kit)
    return list(markers.interacting(windows).each())


# Kissing corners are split, so a ring joined only at a corner point has no hole.
# The PCell's own Activ and pSD ring carries no Metal1 and drops out here.
def ring_holes(layout, top, kit=tech.KIT):
    activ, implant, metal = (shapes(layout, top, name, kit) for name in RING_LAYERS)
    ring = (activ & implant & metal).merged(True, 0)
    holes = []
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            holes.append(kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole)))))
    return holes


def enclosed(device, holes):
    body = kdb.Region(device)
    return any((body - hole).is_empty() for hole in holes)


def check(path, kit=tech.KIT):
    result = Result(Path(path))
    try:
        layout, top = read(path)
        result.cell = top.name
        devices = find_devices(layout, top, kit)
        holes = ring_holes(layout, top, kit) if devices else []
    except (RingError, tech.TechError) as error:
        result.error = str(error)
        return result
    result.devices = len(devices)
    for device in devices:
        if not enclosed(device, holes):
            center = device.bbox().center()
            result.open.append((center.x * layout.dbu, center.y * layout.dbu))
    result.open.sort()
    return result


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sg13rf.checks.rings",
        description=f"fail unless every {DEVICE} lies inside a closed ring of Activ, pSD and Metal1")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    args = parser.parse_args(argv)
    failed = 0
    for path in args.files:
        result = check(path)
        for line in result.lines():
            print(line)
        failed += not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
