# ----------------------------------------------------------------------
# benchrun.py  benches run standalone on a test netlist
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sg13rf import tech

BENCHES = Path(__file__).resolve().parent.parent / "benches"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def spiceinit(folder, kit=None):
    """The .spiceinit of the run folder, with the kit's settings where its models are used, and one thread.

    ngspice runs two OpenMP threads unless num_threads is set, whatever
    OMP_NUM_THREADS says. The thread count changes the iterations of a hard
    operating point, and the VGA's op bench at a 4 mA tail converged on two
    threads but failed on one, and signoff runs one.
    """
    text = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text() if kit else ""
    (Path(folder) / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def run(folder, bench, cell, netlist_text, library=None, seed=None, edits=(), timeout=120):
    """Run benches/BENCH.sp in folder on netlist_text, and return the run and its figures.

    library is (file, section) for the deck's .lib line of that file, and
    edits are (old, new) text replacements, each of which must match.
    """
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")

    # run folder
    kit = tech.kit_root()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, kit)
    (folder / f"{cell}.spice").write_text(netlist_text)

    # deck on the local netlist, with its library section and edits
    deck = (BENCHES / f"{bench}.sp").read_text()
    include = f".include ../build/spice/{cell}.spice"
    assert include in deck, f"{bench}.sp has no line {include}"
    local = f".include {cell}.spice" + (f"\n.option seed={seed}" if seed is not None else "")
    deck = deck.replace(include, local)
    if library:
        name, section = library
        deck, count = re.subn(rf"^\.lib {re.escape(name)} \S+", f".lib {name} {section}", deck, flags=re.MULTILINE)
        assert count == 1, f"{bench}.sp has no single .lib {name} line"
    for old, new in edits:
        assert old in deck, f"{bench}.sp has no text {old!r}"
        deck = deck.replace(old, new)
    (folder / "bench.sp").write_text(deck)

    # ngspice run and its printed figures
    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=kit.name)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures
