# ----------------------------------------------------------------------
# build.py  writes layouts and netlists from designs/
# ----------------------------------------------------------------------

import argparse
import shutil
import sys
import time
from pathlib import Path

import gdstk

from . import draw, netlist, params
from .blocks import vga
from .primitives.common import GDS_TIME
from .primitives import (cap_array, diffpair, guard_ring, resistor_pair, steering_quad, steering_switch,
                         tail_mirror)

PRIMITIVES = {
    "guard_ring":      guard_ring,
    "diffpair":        diffpair,
    "steering_quad":   steering_quad,
    "steering_switch": steering_switch,
    "resistor_pair":   resistor_pair,
    "tail_mirror":     tail_mirror,
    "cap_array":       cap_array,
}

# blocks, each assembled from primitives
BLOCKS = {
    "vga": vga,
}


def outputs(name, out="build"):
    """Layout, netlist and own extraction of a cell."""
    out = Path(out)
    return [out / "gds" / f"{name}.gds", out / "spice" / f"{name}.spice", out / "pex" / f"{name}.spice"]


def derived(name, out="build"):
    """Picture, extraction folder and current-check folder that later steps make from a cell's layout."""
    out = Path(out)
    return [out / "pictures" / f"{name}.png", out / "pex" / name, out / "current" / name]


def remove_outputs(name, out="build"):
    for path in outputs(name, out) + derived(name, out):
        if path.is_dir():
            shutil.rmtree(path)
        else:
            path.unlink(missing_ok=True)


def build_cell(name, designs="designs", out="build"):
    if name not in PRIMITIVES and name not in BLOCKS:
        raise params.ParamError(f"no generator for cell '{name}'")

    # Old outputs and everything made from them are removed first, because
    # signoff or the extraction would still find them after a failed build.
    remove_outputs(name, out)

    if name in BLOCKS:
        return build_block(name, designs, out)
    module = PRIMITIVES[name]
    values = params.load(Path(designs) / f"{name}.toml", module.SCHEMA)
    if values["cell"] != name:
        raise params.ParamError(f"{designs}/{name}.toml: key 'cell' is '{values['cell']}', not '{name}'")

    built = module.build(values)
    gds, spice, _ = outputs(name, out)
    built.write(gds, spice, f"{name}.spice  written by sg13rf.build from designs/{name}.toml")
    return built


def build_block(name, designs, out):
    """The block's layout and netlist."""
    module = BLOCKS[name]
    source = Path(designs) / f"{name}.toml"
    values = module.load(source)
    if values["cell"] != name:
        raise params.ParamError(f"{source}: key 'cell' is '{values['cell']}', not '{name}'")
    built = module.build(values, source)

    # Both files are written as .partial and then renamed, so a failed write
    # leaves neither behind.
    gds, spice, _ = outputs(name, out)
    targets = [gds, spice]
    partials = [target.with_name(target.name + ".partial") for target in targets]
    for path in targets:
        path.parent.mkdir(parents=True, exist_ok=True)
    try:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(built.cell, *sorted(built.cell.dependencies(True), key=lambda cell: cell.name))
        library.write_gds(str(partials[0]), timestamp=GDS_TIME)
        netlist.write(partials[1], f"{name}.spice  written by sg13rf.build from {source}", built.subckts)
        for partial, target in zip(partials, targets):
            partial.replace(target)
    except BaseException:
        for path in targets + partials:
            path.unlink(missing_ok=True)
        raise
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(description="build cells from designs/")
    parser.add_argument("cells", nargs="*", default=[*PRIMITIVES, *BLOCKS])
    parser.add_argument("--designs", default="designs")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    failed = {}
    for name in args.cells:
        start = time.monotonic()
        try:
            built = build_cell(name, args.designs, args.out)
        except Exception as error:
            failed[name] = f"{type(error).__name__}: {error}"
            print(f"build {name}: {error}", file=sys.stderr)
            continue
        size = f"{draw.layout_area(built.cell):.0f} um2"
        print(f"built {name}: {size} in {time.monotonic() - start:.1f} s")

    if failed:
        print(f"build failed for {len(failed)} of {len(args.cells)} cells:", file=sys.stderr)
        for name, reason in failed.items():
            print(f"  {name}: {reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
