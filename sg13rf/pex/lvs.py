# ----------------------------------------------------------------------
# lvs.py  devices from the kit's KLayout LVS deck
# ----------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import klayout.db as kdb

from .. import devices, tech
from .errors import PexError

TIMEOUT_S = 600


def deck(kit=tech.KIT):
    return tech.klayout_dir(kit) / "tech" / "lvs" / "sg13g2.lvs"


def run_deck(gds_path, cell, schematic, work_dir):
    """Run the kit's deck flat, without merging devices, and return the LVS database path."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    report = work_dir / f"{cell}.lvsdb"
    report.unlink(missing_ok=True)
    try:
        program = devices.klayout_command()
    except devices.DeviceError as error:
        raise PexError(f"{cell}: {error}") from None
    command = [program, "-b", "-r", str(deck()),
               "-rd", f"input={Path(gds_path).resolve()}",
               "-rd", f"topcell={cell}",
               "-rd", f"schematic={Path(schematic).resolve()}",
               "-rd", f"report={report.resolve()}",
               "-rd", f"target_netlist={(work_dir / f'{cell}.cir').resolve()}",
               "-rd", f"log={(work_dir / 'lvs.log').resolve()}",
               "-rd", "run_mode=flat",
               "-rd", "no_simplify=true"]
    environment = dict(os.environ, KLAYOUT_HOME=str(work_dir.resolve()))
    try:
        result = subprocess.run(command, cwd=work_dir, env=environment, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PexError(f"{cell}: the kit's LVS deck timed out after {TIMEOUT_S} s") from None
    (work_dir / "lvs.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not report.is_file():
        lines = (result.stderr or result.stdout).strip().splitlines() or ["no message"]
        raise PexError(f"{cell}: the kit's LVS deck failed ({lines[-1]})")
    return report


def read_devices(report, cell):
    """Devices of the cell in the LVS database, with their terminals' nets and shapes."""
    database = kdb.LayoutVsSchematic()
    try:
        database.read(str(report))
    except RuntimeError as error:
        raise PexError(f"{cell}: cannot read {report}: {error}") from None
    circuits = list(database.netlist().each_circuit())
    circuit = database.netlist().circuit_by_name(cell)
    if circuit is None:
        # The deck writes no circuit at all for a layout without devices.
        if circuits:
            raise PexError(f"{cell}: the LVS database holds other circuits but not {cell}")
        return []
    found = []
    for device in circuit.each_device():
        terminals = {}
        for definition in device.device_class().terminal_definitions():
            net = device.net_for_terminal(definition.id())
            if net is None:
                raise PexError(f"{cell}: terminal {definition.name} of device {device.expanded_name()} "
                               f"({device.device_class().name}) is on no net")
            reference = next(ref for ref in net.each_terminal()
                             if ref.device().id() == device.id() and ref.terminal_id() == definition.id())
            shapes = kdb.Region()
            for region in database.shapes_of_terminal(reference, kdb.ICplxTrans()).values():
                shapes += region
            terminals[definition.name] = (net.expanded_name(), shapes.merged())
        parameters = {definition.name: device.parameter(definition.id())
                      for definition in device.device_class().parameter_definitions()}
        found.append(Device(device.expanded_name(), device.device_class().name, parameters, terminals))
    return found


class Device:
    def __init__(self, name, kind, parameters, terminals):
        self.name = name
        self.kind = kind
        self.parameters = parameters
        self.terminals = terminals

    def __repr__(self):
        return f"Device({self.name}, {self.kind})"
