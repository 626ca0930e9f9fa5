# ----------------------------------------------------------------------
# build.py  writes layouts and netlists from designs/
# ----------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from . import params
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


def build_cell(name, designs="designs", out="build"):
    if name not in PRIMITIVES:
        raise params.ParamError(f"no generator for cell '{name}'")
    module = PRIMITIVES[name]
    values = params.load(Path(designs) / f"{name}.toml", module.SCHEMA)
    if values["cell"] != name:
        raise params.ParamError(f"{designs}/{name}.toml: key 'cell' is '{values['cell']}', not '{name}'")
    built = module.build(values)
    built.write(Path(out) / "gds" / f"{name}.gds", Path(out) / "spice" / f"{name}.spice",
                f"{name}.spice  written by sg13rf.build from designs/{name}.toml")
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(description="build cells from designs/")
    parser.add_argument("cells", nargs="*", default=list(PRIMITIVES))
    parser.add_argument("--designs", default="designs")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    for name in args.cells:
        start = time.monotonic()
        try:
            built = build_cell(name, args.designs, args.out)
        except Exception as error:
            print(f"build {name}: {error}", file=sys.stderr)
            return 1
        print(f"built {name}: {built.info['area_um2']:.0f} um2 in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
