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


def outputs(name, out="build"):
    """Layout, netlist and own extraction of a cell."""
    out = Path(out)
    return [out / "gds" / f"{name}.gds", out / "spice" / f"{name}.spice", out / "pex" / f"{name}.spice"]


def build_cell(name, designs="designs", out="build"):
    if name not in PRIMITIVES:
        raise params.ParamError(f"no generator for cell '{name}'")

    # An old layout must not outlive a failed build, where signoff or the
    # extraction would still find it.
    for path in outputs(name, out):
        path.unlink(missing_ok=True)

    module = PRIMITIVES[name]
    values = params.load(Path(designs) / f"{name}.toml", module.SCHEMA)
    if values["cell"] != name:
        raise params.ParamError(f"{designs}/{name}.toml: key 'cell' is '{values['cell']}', not '{name}'")
    built = module.build(values)
    gds, spice, _ = outputs(name, out)
    built.write(gds, spice, f"{name}.spice  written by sg13rf.build from designs/{name}.toml")
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(description="build cells from designs/")
    parser.add_argument("cells", nargs="*", default=list(PRIMITIVES))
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
        print(f"built {name}: {built.info['area_um2']:.0f} um2 in {time.monotonic() - start:.1f} s")

    if failed:
        print(f"build failed for {len(failed)} of {len(args.cells)} cells:", file=sys.stderr)
        for name, reason in failed.items():
            print(f"  {name}: {reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
