# ----------------------------------------------------------------------
# test_vga_layout.py  VGA floorplan, routes, labels and rings
# ----------------------------------------------------------------------

import re

import gdstk
import klayout.db as kdb
import pytest

import sizes
from sg13rf import params, tech
from sg13rf.blocks import vga
from sg13rf.checks import rings
from sg13rf.pex import connect

GRID = 0.005

# instances whose two halves are matched, and how a placement names its half
HALVES = {
    "pair":         lambda placement: placement["role"] if placement["role"] in "AB" else None,
    "degeneration": lambda placement: placement["role"] if placement["role"] in "AB" else None,
    "load":         lambda placement: placement["role"] if placement["role"] in "AB" else None,
    "bias":         lambda placement: placement["role"] if placement["role"] in "AB" else None,
    "steering":     lambda placement: None if placement["dummy"] else placement["side"],
    "coupling":     lambda placement: placement["group"],
}

# resistors drawn as mirror images, whose halves lie side by side
SIDE_BY_SIDE = {"degeneration", "load"}

INTERNAL = ["X1", "X2", "E1", "E2", "T", "VBH", "VBL", "VCM"]


@pytest.fixture(scope="module", params=list(sizes.FOLDERS))
def source(request):
    return sizes.FOLDERS[request.param] / "vga.toml"


@pytest.fixture(scope="module")
def block(source):
    return vga.build(vga.load(source), source)


@pytest.fixture(scope="module")
def gds(block, tmp_path_factory):
    path = tmp_path_factory.mktemp("vga") / "vga.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(block.cell, *block.cell.dependencies(True))
    library.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def nets(gds):
    layout, top = connect.read_layout(gds, "vga")
    connect.flatten_blocks(layout, top)
    return connect.nets(layout, top)


# ---------------------------------------------------------------- symmetry

def centroids(placed, half_of):
    """Block centroid of each half of an instance's devices."""
    sums = {}
    for placement in placed.built.info["placements"]:
        half = half_of(placement)
        if half is None:
            continue
        x, y = placed.point(*placement["center"])
        total = sums.setdefault(half, [0.0, 0.0, 0])
        total[0] += x
        total[1] += y
        total[2] += 1
    return {half: (x / count, y / count) for half, (x, y, count) in sums.items()}


def mirror_error(first, second, side_by_side):
    """Distance of second from the mirror image of first about x = 0."""
    error = abs(-first[0] - second[0])
    if side_by_side:
        error = max(error, abs(first[1] - second[1]))
    return error


@pytest.mark.parametrize("part", sorted(HALVES))
def test_matched_halves_mirror_about_the_axis(block, part):
    found = centroids(block.info["placed"][part], HALVES[part])
    assert len(found) == 2, found
    first, second = found.values()
    assert mirror_error(first, second, part in SIDE_BY_SIDE) <= GRID, (part, found)
    assert mirror_error(second, first, part in SIDE_BY_SIDE) <= GRID, (part, found)


@pytest.mark.parametrize("first, second", [((-3.0, 1.0), (3.01, 1.0)), ((3.01, 1.0), (-3.0, 1.0)),
                                           ((-3.0, 1.0), (3.0, 1.01)), ((-3.0, 1.01), (3.0, 1.0))])
def test_mirror_error_sees_a_shift_in_either_half(first, second):
    assert mirror_error(first, second, True) > GRID
    assert mirror_error(second, first, True) > GRID


# ---------------------------------------------------------------- outputs

def top_region(cell, layer_name):
    layer, datatype = tech.layer(layer_name + ".drawing")
    region = kdb.Region()
    for polygon in cell.get_polygons(layer=layer, datatype=datatype, depth=0):
        region.insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in polygon.points]).to_itype(0.001))
    return region.merged()


def route_length(block, nets, net, layer="Metal4"):
    """Drawn length of a net's route on one layer of the top cell: its area over its width."""
    wire = top_region(block.cell, layer) & nets[net].shapes[layer]
    pieces = [piece.bbox() for polygon in wire.each() for piece in polygon.decompose_trapezoids()]
    width = min(min(box.width(), box.height()) for box in pieces) * 0.001
    return wire.area() * 1e-6 / width


def test_outputs_have_equal_drawn_length(block, nets):
    lengths = {net: route_length(block, nets, net) for net in ("OUTN", "OUTP")}
    assert min(lengths.values()) > 5.0, lengths
    assert abs(lengths["OUTN"] - lengths["OUTP"]) <= 0.01 * max(lengths.values()), lengths


# ---------------------------------------------------------------- labels

@pytest.mark.parametrize("net", vga.PORTS + INTERNAL)
def test_label_lies_on_metal_of_its_net(block, nets, net):
    assert net in nets and nets[net].labelled and nets[net].labels, net

    # every instance pin that the netlist puts on the net touches its metal
    placed = block.info["placed"]
    touched = 0
    for part, wiring in vga.WIRING.items():
        child = placed[part]
        for pin, target in list(wiring.items()) + [(name, name) for name in child.pins if name not in wiring]:
            if target != net or pin not in child.pins:
                continue
            metal, box = child.pins[pin][0]
            box = child.at(box)
            spot = kdb.Region(kdb.DBox(box.x0, box.y0, box.x1, box.y1).to_itype(0.001))
            assert not nets[net].shapes[metal].interacting(spot).is_empty(), (net, part, pin)
            touched += 1
    assert touched >= 1, net


# ---------------------------------------------------------------- parameters

@pytest.mark.parametrize("pattern, text, named", [
    (r"^(\[pair\](?:\n.*)*?\n)feed_width_um\s*=.*$", r"\1feed_width_um = 2.0", "[pair] feed_width_um"),
    (r"^(\[tail\](?:\n.*)*?\n)out_strap_width_um\s*=.*$", r"\1out_strap_width_um = 1.0", "[tail]"),
])
def test_layout_refusal_names_its_key(tmp_path, source, pattern, text, named):
    changed, count = re.subn(pattern, text, source.read_text(), flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "vga.toml"
    path.write_text(changed)
    with pytest.raises(params.ParamError) as error:
        vga.build(vga.load(path), path)
    assert named in str(error.value)


# ---------------------------------------------------------------- rings

def test_block_rings_closed(block, gds):
    result = rings.check(gds)
    assert result.passed, result.lines()
    devices = sum(line.split()[-1] == "npn13G2" or " npn13G2 " in f" {line} "
                  for subckt in block.subckts[:-1] for line in subckt.lines)
    assert result.devices == devices


def test_block_without_the_pair_ring_fails(gds, tmp_path):
    layout = kdb.Layout()
    layout.read(str(gds))
    pair = layout.cell("vga_pair")
    pair.shapes(layout.layer(*tech.layer("Activ.drawing"))).clear()
    copy = tmp_path / "vga.gds"
    layout.write(str(copy))
    result = rings.check(copy)
    assert not result.passed
    assert any("open ring" in line for line in result.lines())
