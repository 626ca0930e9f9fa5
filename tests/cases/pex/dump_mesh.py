# ----------------------------------------------------------------------
# dump_mesh.py  writes negative_mesh.json from a built VGA
# ----------------------------------------------------------------------
"""Runs the own extraction of build/gds/vga.gds and writes the first
polygon whose coarse mesh gives a negative element, with its ports, to
negative_mesh.json beside this file.

    PYTHONPATH=. .venv/bin/python tests/cases/pex/dump_mesh.py
"""

import json
import sys
import tempfile
from pathlib import Path

from sg13rf.pex import extract, network

OUT = Path(__file__).with_name("negative_mesh.json")


def main():
    found = []
    original = network.mesh

    def mesh(polygon, local, sheet_ohm, layer, dbu, net_name, counter, notes):
        before = len(notes)
        elements = original(polygon, local, sheet_ohm, layer, dbu, net_name, counter, notes)
        if not found and len(notes) > before and "negative" in notes[-1]:
            found.append({"net": net_name, "layer": layer, "dbu": dbu,
                          "polygon": [(point.x, point.y) for point in polygon.each_point_hull()],
                          "ports": [([(point.x, point.y) for point in shape.each_point_hull()], str(node))
                                    for shape, node in local]})
        return elements

    network.mesh = mesh
    with tempfile.TemporaryDirectory() as work:
        extract.extract("build/gds/vga.gds", "vga", "build/spice/vga.spice", work)
    if not found:
        print("no polygon gave a negative element", file=sys.stderr)
        return 1
    case = dict(about="written by tests/cases/pex/dump_mesh.py from build/gds/vga.gds", **found[0])
    OUT.write_text(json.dumps(case, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
