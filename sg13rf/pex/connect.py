# ----------------------------------------------------------------------
# connect.py  nets of the wiring, from the drawn shapes
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import tech
from .errors import PexError

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}


# datatype of every text layer of the kit
TEXT_DATATYPE = 25

# Half width of the port square at a label that lies on no pin shape, in
# database units.
PIN_HALF = 100


@dataclass
class Net:
    name: str
    labelled: bool
    shapes: dict
    labels: list = field(default_factory=list)


def read_layout(gds_path, cell):
    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise PexError(f"{cell}: cannot read {gds_path}: {error}") from None
    if not layout.has_cell(cell):
        raise PexError(f"{cell}: {gds_path} holds no cell {cell}")
    return layout, layout.cell(cell)


def flatten_blocks(layout, top):
    """Bring the shapes of a block's instances into its top cell, and keep the devices as cells.

    Labels of the instances are dropped first, because the block names its
    nets with labels of its own.
    """
    children = [layout.cell(index) for index in top.each_child_cell()]
    if not any(child.child_cells() for child in children):
        return False
    texts = [index for index in layout.layer_indexes() if layout.get_info(index).datatype == TEXT_DATATYPE]
    for child in children:
        for index in texts:
            child.shapes(index).clear()
    top.flatten(1, True)
    return True


def nets(layout, top):
    """Nets of poly, contacts, metals and vias, named by the text labels of the top cell."""
    cell = top.name
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    extractor.threads = 1

    def polygons(name, purpose="drawing"):
        return extractor.make_polygon_layer(layout.layer(*tech.layer(f"{name}.{purpose}")), f"{name}.{purpose}")

    for metal in METALS:
        if not polygons(metal, "res").is_empty():
            raise PexError(f"{cell}: {metal}.res marks a metal resistor, which the extraction does not model")

    layers = {}
    resistor_bodies = polygons("PolyRes") + polygons("RES")
    layers["GatPoly"] = polygons("GatPoly") + polygons("GatPoly", "filler") - resistor_bodies
    layers["Cont"] = polygons("Cont")
    for metal in METALS:
        layers[metal] = polygons(metal) + polygons(metal, "filler") - polygons(metal, "slit")
    for cut in CUTS:
        layers[cut] = polygons(cut)
    for name, region in layers.items():
        if name in ("GatPoly",) or name in METALS:
            extractor.register(region, name)

    extractor.connect(layers["GatPoly"])
    extractor.connect(layers["Cont"])
    extractor.connect(layers["GatPoly"], layers["Cont"])
    extractor.connect(layers["Cont"], layers["Metal1"])
    for metal in METALS:
        extractor.connect(layers[metal])
    for cut, (bottom, top_metal) in CUTS.items():
        extractor.connect(layers[cut])
        extractor.connect(layers[bottom], layers[cut])
        extractor.connect(layers[cut], layers[top_metal])
    texts = {}
    for metal in METALS:
        texts[metal] = extractor.make_text_layer(layout.layer(*tech.layer(f"{metal}.text")), f"{metal}.text")
        extractor.connect(layers[metal], texts[metal])
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(cell)
    if circuit is None:
        raise PexError(f"{cell}: the wiring extraction gave no circuit {cell}")

    labels = top_labels(layout, top)
    pins = {metal: kdb.Region(top.shapes(layout.layer(*tech.layer(f"{metal}.pin")))).merged() for metal in METALS}
    found = {}
    for net in circuit.each_net():
        shapes = {name: extractor.shapes_of_net(net, region, True).merged() for name, region in layers.items()}
        if all(region.is_empty() for region in shapes.values()):
            continue
        labelled = bool(net.name)
        name = net.name if labelled else f"net_{net.cluster_id}"
        if name in found:
            raise PexError(f"{cell}: net {name} is drawn in two pieces that nothing joins")
        entry = Net(name, labelled, shapes)
        if labelled:
            for metal, point in labels.get(name, []):
                spot = kdb.Region(kdb.Box(point, point).enlarged(1, 1))
                if shapes[metal].interacting(spot).is_empty():
                    continue
                pin = pins[metal].interacting(spot) & shapes[metal]
                entry.labels.append((metal, pin if not pin.is_empty() else spot.sized(PIN_HALF) & shapes[metal]))
            if not entry.labels:
                raise PexError(f"{cell}: label {name} lies on no {name} metal of the top cell")
        found[name] = entry
    return found


def top_labels(layout, top):
    labels = {}
    for metal in METALS:
        index = layout.find_layer(*tech.layer(f"{metal}.text"))
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                labels.setdefault(text.string, []).append((metal, kdb.Point(text.x, text.y)))
    return labels


# ---------------------------------------------------------------- annotated copy

def inner_point(region):
    """A point inside the first polygon of a region."""
    polygon = next(iter(region.merged().each()))
    piece = polygon.decompose_trapezoids()[0]
    return piece.bbox().center()


def annotate(layout, top, found, path):
    """Copy of the layout with a label on every unlabelled net and every n-well.

    The kit's deck and klayout-pex then name those nets as the wiring
    extraction does, so their devices and capacitors can be joined by name.
    """
    wells = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("NWell.drawing")))).merged()
    for net in found.values():
        if net.labelled:
            continue
        metal = next((name for name in METALS if not net.shapes[name].is_empty()), None)
        if metal is None:
            raise PexError(f"{top.name}: unlabelled net {net.name} has no metal to carry a label")
        point = inner_point(net.shapes[metal])
        top.shapes(layout.layer(*tech.layer(f"{metal}.text"))).insert(kdb.Text(net.name, point.x, point.y))
    for number, well in enumerate(wells.each(), 1):
        point = inner_point(kdb.Region(well))
        top.shapes(layout.layer(*tech.layer("NWell.text"))).insert(kdb.Text(f"well_{number}", point.x, point.y))
    layout.write(str(path))
    return path
