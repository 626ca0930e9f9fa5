# ----------------------------------------------------------------------
# __main__.py  own extraction of built cells into build/pex
# ----------------------------------------------------------------------

import argparse
import shutil
import sys
import time
from pathlib import Path

from . import capacitance, extract
from . import stack as stacks
from .errors import PexError


def extract_cell(cell, build, itf=None, kpex=capacitance.KPEX):
    build = Path(build)

    # old netlist and work folder
    output = build / "pex" / f"{cell}.spice"
    output.unlink(missing_ok=True)
    work = build / "pex" / cell
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    gds = build / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise PexError(f"{cell}: layout {gds} does not exist")

    # extraction, written as .partial and renamed when complete
    stack = stacks.load(itf)
    result = extract.extract(gds, cell, build / "spice" / f"{cell}.spice", work, stack, kpex)
    text = extract.netlist_text(result, stack, f"{cell}.spice  own extraction of {gds} by sg13rf.pex")
    partial = output.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(output)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="own extraction: wire resistance and capacitance of built cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    failed = 0
    for cell in args.cells:
        start = time.monotonic()
        try:
            result = extract_cell(cell, args.build)
        except Exception as error:
            print(f"pex {cell}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"extracted {cell}: {len(result.devices)} devices, {len(result.resistors)} resistors, "
              f"{len(result.capacitors)} capacitors in {time.monotonic() - start:.1f} s")
        for note in result.notes:
            print(f"  note: {cell}: {note}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
