# ----------------------------------------------------------------------
# make_cases.py  ring check cases from kit npn13G2 devices
# ----------------------------------------------------------------------

import argparse
import random
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from sg13rf import devices, draw, tech
from sg13rf.primitives.guard_ring import draw_ring

DEVICE = "npn13G2"
RING_WIDTH = 0.8
RING_GAP = 0.6
SPACE = 3.0


@dataclass
class Cases:
    paths: dict
    places: dict


def layer_box(cell, name):
    layer, datatype = tech.layer(name)
    points = [point for polygon in cell.get_polygons(layer=layer, datatype=datatype)
              for point in polygon.points]
    xs, ys = [x for x, _ in points], [y for _, y in points]
    return draw.Box(min(xs), min(ys), max(xs), max(ys))


def on_layer(cell, name):
    layer, datatype = tech.layer(name)
    return [polygon for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == (layer, datatype)]


# ---------------------------------------------------------------- rings

def ring(region, width=RING_WIDTH):
    cell = gdstk.Cell("ring")
    outer = draw_ring(cell, region, width)
    return cell, outer


def cut_gap(cell, outer, name, width=RING_WIDTH, gap=None):
    """Slot of one grid across the left bar of one ring layer."""
    gap = gap or tech.grid()
    layer, datatype = tech.layer(name)
    chosen = on_layer(cell, name)
    y = tech.snap(outer.center[1])
    slot = gdstk.rectangle((outer.x0 - 1, y), (outer.x0 + width + 1, y + gap))
    cell.remove(*chosen)
    cell.add(*gdstk.boolean(chosen, slot, "not", layer=layer, datatype=datatype))


def move_layer(cell, source, target):
    layer, datatype = tech.layer(target)
    for polygon in on_layer(cell, source):
        polygon.layer, polygon.datatype = layer, datatype


# bottom bar stops where the right bar starts, so the two meet at one point
def kiss_corner(cell, outer, width=RING_WIDTH):
    cell.remove(*on_layer(cell, "Metal1.drawing"))
    inner = outer.grow(-width)
    for box in (draw.Box(outer.x0, outer.y0, inner.x1, inner.y0),
                draw.Box(outer.x0, inner.y1, outer.x1, outer.y1),
                draw.Box(outer.x0, outer.y0, inner.x0, outer.y1),
                draw.Box(inner.x1, inner.y0, outer.x1, outer.y1)):
        draw.rect(cell, "Metal1", box)


# ---------------------------------------------------------------- files

def write(path, top, *children):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    if top is not None:
        library.add(top, *children)
    library.write_gds(str(path))
    return path


def case(name, device, origins, ring_cell=None):
    top = gdstk.Cell(name)
    for origin in origins:
        top.add(gdstk.Reference(device, origin))
    if ring_cell is not None:
        top.add(*[polygon.copy() for polygon in ring_cell.polygons])
    return top


def write_cases(folder, device_path):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    device = gdstk.read_gds(str(device_path)).top_level()[0]
    activ = layer_box(device, "Activ.drawing")
    marker = layer_box(device, "TRANS.drawing")
    pitch = tech.snap(activ.width + SPACE)
    pair = [(0, 0), (pitch, 0)]
    both = draw.Box(activ.x0, activ.y0, activ.x1 + pitch, activ.y1).grow(RING_GAP)
    first = activ.grow(RING_GAP)
    places = {"A": marker.center, "B": (marker.center[0] + pitch, marker.center[1])}
    tops = {}

    # passing rings
    cell, _ = ring(both)
    tops["closed"] = case("closed", device, pair, cell)
    cell, _ = ring(marker)
    tops["ring_on_marker"] = case("ring_on_marker", device, [(0, 0)], cell)

    # one grid gaps
    for name in ("Metal1", "Activ", "pSD"):
        cell, outer = ring(both)
        cut_gap(cell, outer, name + ".drawing")
        tops[f"gap_{name}"] = case(f"gap_{name}", device, pair, cell)
    cell, outer = ring(both)
    kiss_corner(cell, outer)
    tops["kissing_corner"] = case("kissing_corner", device, pair, cell)
    cell, _ = ring(marker.grow(-tech.grid()))
    tops["ring_over_marker"] = case("ring_over_marker", device, [(0, 0)], cell)

    # missing or partial rings
    tops["no_ring"] = case("no_ring", device, pair)
    cell, _ = ring(first)
    tops["one_ringed"] = case("one_ringed", device, pair, cell)
    cell, _ = ring(both)
    move_layer(cell, "pSD.drawing", "nSD.drawing")
    tops["nsd_ring"] = case("nsd_ring", device, pair, cell)
    cell, _ = ring(both)
    cell.remove(*on_layer(cell, "pSD.drawing"))
    tops["no_psd_ring"] = case("no_psd_ring", device, pair, cell)

    paths = {}
    for name, top in tops.items():
        paths[name] = write(folder / f"{name}.gds", top, device)

    # nothing to guard
    cell, _ = ring(draw.Box(0, 0, 10, 5))
    paths["no_device"] = write(folder / "no_device.gds", case("no_device", device, [], cell))
    lone = gdstk.Cell("marker_only")
    draw.rect(lone, "TRANS", marker)
    paths["marker_only"] = write(folder / "marker_only.gds", lone)

    # unreadable or empty
    paths["empty_cell"] = write(folder / "empty_cell.gds", gdstk.Cell("empty_cell"))
    paths["no_cell"] = write(folder / "no_cell.gds", None)
    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_bytes(random.Random(13).randbytes(4096))
    paths["truncated"] = folder / "truncated.gds"
    paths["truncated"].write_bytes(paths["closed"].read_bytes()[:-4])
    paths["two_tops"] = write(folder / "two_tops.gds", tops["closed"], device, case("spare", device, [(0, 0)]))
    return Cases(paths, places)


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="write the ring check cases into a folder")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    cases = write_cases(args.folder, devices.fetch_one(DEVICE, {"Nx": 1}))
    for name, path in cases.paths.items():
        print(f"{name:18} {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
