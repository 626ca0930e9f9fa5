# ----------------------------------------------------------------------
# mos.py  MOS PCells placed by their Activ corner
# ----------------------------------------------------------------------

from .. import draw, tech
from .common import boxes, load_device


class Part:
    """A kit device and the shapes that the wiring needs, in its own frame."""

    def __init__(self, name, settings):
        device = load_device(name, settings)
        self.cell = device.cell
        self.activ = max(boxes(self.cell, "Activ.drawing"), key=lambda box: box.width * box.height)
        self.columns = sorted(boxes(self.cell, "Metal1.drawing"), key=lambda box: box.x0)
        self.gates = sorted(boxes(self.cell, "GatPoly.drawing"), key=lambda box: box.x0)
        self.implant = boxes(self.cell, "pSD.drawing")
        self.buried = boxes(self.cell, "nBuLay.drawing")
        contacts = boxes(self.cell, "Cont.drawing")
        self.column_contacts = [sum(1 for cut in contacts if column.x0 <= cut.center[0] <= column.x1
                                    and column.y0 <= cut.center[1] <= column.y1) for column in self.columns]


class Placed:
    """A part placed with its Activ lower-left corner at (x, y)."""

    def __init__(self, cell, part, x, y):
        self.part = part
        self.dx = tech.snap(x - part.activ.x0)
        self.dy = tech.snap(y - part.activ.y0)
        draw.place(cell, part.cell, (self.dx, self.dy))

    def box(self, box):
        return box.moved(self.dx, self.dy)

    @property
    def activ(self):
        return self.box(self.part.activ)

    def columns(self):
        return [self.box(box) for box in self.part.columns]

    def gates(self):
        return [self.box(box) for box in self.part.gates]
