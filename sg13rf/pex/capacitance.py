# ----------------------------------------------------------------------
# capacitance.py  klayout-pex capacitance of a built cell
# ----------------------------------------------------------------------
"""Net capacitances of a built cell from the 2.5D engine of klayout-pex.

Capacitance to the substrate (kpex's VSUBS) is keyed (net, "0"), every coupling (net_a, net_b) with net_a < net_b.
Nets are named by their labels, and a net without a label keeps the LVS name that KLayout gives it (such as $6).
"""

import json
import math
import os
import re
import signal
import subprocess
from pathlib import Path

from .errors import PexError

ROOT   = Path(__file__).resolve().parents[2]
KPEX   = ROOT / ".venv-pex" / "bin" / "kpex"
KIT    = "ihp-sg13g2"
GROUND = "0"

# The CSV table is read rather than the SPICE netlist, because the netlist folds the substrate into
# the net of the taps (VSS). Note that kpex rounds the table to 0.001 fF.
SUBSTRATE     = "VSUBS"
HEADER        = "Device;Net1;Net2;Capacitance [fF]"
FEMTO         = 1e-15
CAPACITOR_ROW = re.compile(r"C\d+")
RESISTOR_ROW  = re.compile(r"R\d+")


# Capacitors that the deck extracts as devices are left to their models (--blackbox), because the
# schematic holds them. Plates it does not recognise are extracted as wiring.
def command(gds_path, cell, out_dir, program=KPEX):
    return [str(program), "extract",
            "--pdk", KIT,
            "--2.5D",
            "--mode", "CC",
            "--threads", "1",
            "--blackbox", "True",
            "--cache-lvs", "False",
            "--gds", str(Path(gds_path).resolve()),
            "--cell", cell,
            "--out-dir", str(Path(out_dir).resolve())]


def table_path(gds_path, cell, out_dir):
    return Path(out_dir) / f"{Path(gds_path).stem}__{cell}" / f"{cell}_k25d_pex_netlist.csv"


def extract_caps(gds_path, cell, work_dir, timeout_s=600, program=KPEX):
    """Run kpex on one cell in its own run folder and return its capacitances in farads."""
    program = Path(program)
    if not (program.is_file() and os.access(program, os.X_OK)):
        raise PexError(f"{cell}: kpex is not installed at {program} (see requirements-pex.txt)")
    if not Path(gds_path).is_file():
        raise PexError(f"{cell}: no layout at {gds_path}")

    # A table left by an earlier run would pass for this one's, so a run folder is used once.
    work_dir = Path(work_dir)
    out_dir = work_dir / "kpex"
    if out_dir.exists():
        raise PexError(f"{cell}: run folder {work_dir} was used before")
    work_dir.mkdir(parents=True, exist_ok=True)

    # single thread, own KLayout settings
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1",
                       KLAYOUT_HOME=str(work_dir.resolve()))

    # kpex starts klayout for its LVS, so the whole process group is ended on a time-out.
    log = work_dir / "kpex.out"
    with open(log, "w", encoding="utf-8") as output:
        process = subprocess.Popen(command(gds_path, cell, out_dir, program), cwd=work_dir, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise PexError(f"{cell}: kpex timed out after {timeout_s} s (log in {log})") from None
    if status != 0:
        lines = log.read_text(encoding="utf-8", errors="replace").strip().splitlines() or ["no message"]
        raise PexError(f"{cell}: kpex exited with status {status} ({lines[-1].strip()}, log in {log})")

    return parse_caps(table_path(gds_path, cell, out_dir), cell)


def parse_caps(path, cell):
    """Read the CSV netlist of a 2.5D run into {(net_a, net_b): farads}."""
    path = Path(path)
    if not path.is_file():
        raise PexError(f"{cell}: kpex wrote no capacitance table {path}")
    lines = path.read_text(encoding="utf-8").splitlines()
    if not lines or not lines[0].startswith(HEADER):
        raise PexError(f"{cell}: {path.name} has no capacitance section")

    caps = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = parse_row(line)
        except ValueError as error:
            raise PexError(f"{cell}: {path.name} line {number} cannot be parsed ({error}): {line!r}") from None
        if row is not None:
            key, farads = row
            caps[key] = caps.get(key, 0.0) + farads

    if not caps:
        raise PexError(f"{cell}: {path.name} has no capacitance section")
    return caps


def parse_row(line):
    """One capacitor row as ((net_a, net_b), farads), or None for a resistor row."""
    fields = line.split(";")
    if len(fields) != 5:
        raise ValueError(f"{len(fields)} fields, not 5")
    device, first, second, capacitance, resistance = (field.strip() for field in fields)

    if RESISTOR_ROW.fullmatch(device) and not capacitance and is_number(resistance):
        return None
    if not CAPACITOR_ROW.fullmatch(device) or resistance:
        raise ValueError("not a capacitor row")
    if not is_number(capacitance) or float(capacitance) < 0:
        raise ValueError(f"bad capacitance {capacitance!r}")
    for net in (first, second):
        if not net or any(character.isspace() for character in net) or net == GROUND:
            raise ValueError(f"bad net name {net!r}")
    if first == second:
        raise ValueError("both ends on one net")

    farads = float(capacitance) * FEMTO
    if second == SUBSTRATE:
        return (first, GROUND), farads
    if first == SUBSTRATE:
        return (second, GROUND), farads
    return tuple(sorted((first, second))), farads


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def mim_plate_density(program=KPEX):
    """Plate capacitance per um2 of the MIM dielectric in klayout-pex's own stack, in F/um2."""
    tables = sorted(Path(program).resolve().parents[1].glob("lib/python*/site-packages/klayout_pex_protobuf/"
                                                             f"{KIT}_tech.pb.json"))
    if len(tables) != 1:
        raise PexError(f"klayout-pex's {KIT} stack is not found beside {program}")
    for layer in json.loads(tables[0].read_text())["process_stack"]["layers"]:
        dielectric = layer.get("conformal_dielectric_layer")
        if layer.get("name") == "ismim" and dielectric:
            return 8.8541878128e-18 * float(dielectric["dielectric_k"]) / float(dielectric["thickness_over_metal"])
    raise PexError(f"klayout-pex's stack {tables[0]} has no MIM dielectric ismim")
