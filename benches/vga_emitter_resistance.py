# ----------------------------------------------------------------------
# vga_emitter_resistance.py  fixed resistance between the pair and T
# ----------------------------------------------------------------------
"""Fixed resistance of each side of the VGA between the input pair's
emitters and the tail node T, from the block's own extraction, at every
corner of signoff/vga.limits.toml.

The wiring is run in ngspice, so each wire keeps its own corner scale and
temperature coefficient. A side's emitter wiring is the mean drop from its
emitter terminals to its degeneration ends over the side current, with the
current shared evenly among the emitters. The T wiring is the differential
drop between the two sides' far ends with equal and opposite currents, which
is the part a differential signal sees. The heads of the degeneration are
inside the rppd model, so they are taken from two lengths of one segment.

    python benches/vga_emitter_resistance.py [--netlist build/pex/vga.spice]
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "vga"
LIMITS = ROOT / "signoff" / "vga.limits.toml"
TIMEOUT_S = 300
TEST_MA = 1.0

MODELS = """.lib {kit}/libs.tech/ngspice/models/cornerRES.lib res_{res}
"""


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- netlist

def on_net(node, net):
    return node == net or node.startswith(net + "__")


def read_netlist(text, cell=CELL):
    """Parameters, wire resistors and device lines of the cell's subcircuit."""
    inside, found = False, {"params": [], "wires": [], "devices": []}
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head == ".param" and words[1].startswith("wire_"):
            found["params"].append(raw.strip())
        elif head.startswith("rw"):
            if len(words) < 4 or not re.fullmatch(r"[-+0-9.eE]+", words[3]):
                raise BenchError(f"line {number}: wire resistor without a value: {raw.strip()}")
            found["wires"].append(words)
        elif head.startswith("x"):
            found["devices"].append(words)
    if not found["wires"]:
        raise BenchError(f"the netlist holds no subcircuit {cell} with wire resistors")
    return found


def terminals(devices):
    """Emitters of each side, the degeneration's ends by side, and the mirror's drains on T."""
    emitters = {"E1": [], "E2": []}
    heads = {"E1": [], "E2": []}
    tails = {"E1": [], "E2": []}
    drains = []
    for words in devices:
        model = next((word for word in reversed(words) if "=" not in word), "")
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        if model == "npn13G2" and len(nodes) == 4:
            for side in emitters:
                if on_net(nodes[2], side):
                    emitters[side].append(nodes[2])
        elif model == "rppd" and len(nodes) == 3:
            for side in heads:
                if on_net(nodes[0], side) and on_net(nodes[1], "T"):
                    heads[side].append(nodes[0])
                    tails[side].append(nodes[1])
                elif on_net(nodes[1], side) and on_net(nodes[0], "T"):
                    heads[side].append(nodes[1])
                    tails[side].append(nodes[0])
        elif model.startswith("sg13_hv_nmos") and nodes and on_net(nodes[0], "T"):
            drains.append(nodes[0])
    for side in emitters:
        if not emitters[side]:
            raise BenchError(f"no npn13G2 emitter on net {side}")
        if not heads[side]:
            raise BenchError(f"no rppd between {side} and T")
    if not drains:
        raise BenchError("no sg13_hv_nmos drain on net T")
    return emitters, heads, tails, sorted(set(drains))


# ---------------------------------------------------------------- decks

def wiring_deck(found, sources, grounds, probes, corner):
    """Wires of E1, E2 and T, current sources, grounded ends and the probed nodes."""
    lines = ["* fixed emitter resistance", f".temp {corner['temp']}",
             f".param wire_corner = {corner['params']['wire_corner']}"]
    lines += found["params"]
    for words in found["wires"]:
        if any(on_net(words[1], net) for net in ("E1", "E2", "T")):
            lines.append(" ".join(words))
    for number, (node, value) in enumerate(sources, 1):
        lines.append(f"Itest{number} 0 {node} {value:.9g}m")
    for number, node in enumerate(grounds, 1):
        lines.append(f"Vhold{number} {node} 0 0")
    lines += [".control", "op", "print " + " ".join(f"v({node})" for node in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def head_deck(width, length, corner, kit):
    """One rppd at two lengths, each fed 1 mA, for the part of a segment that does not scale with length."""
    lines = ["* rppd heads", MODELS.format(kit=kit, res=corner["res"]).strip(), f".temp {corner['temp']}",
             f"XR1 a 0 0 rppd w={width}u l={length}u b=0 m=1",
             f"XR2 b 0 0 rppd w={width}u l={2 * length}u b=0 m=1",
             "I1 0 a 1m", "I2 0 b 1m", ".control", "op", "print v(a) v(b)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder):
    path = Path(folder) / "run.sp"
    path.write_text(deck)
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n" + spiceinit_models())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT_S, env=environment)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran over {TIMEOUT_S} s") from None
    values = {}
    for line in run.stdout.splitlines():
        match = re.match(r"\s*v\(([^)]+)\)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if run.returncode != 0 or not values:
        tail = (run.stdout + run.stderr).strip().splitlines()[-3:]
        raise BenchError(f"ngspice gave no voltages: {' | '.join(tail)}")
    return values


def spiceinit_models():
    kit = kit_root()
    folder = kit / "libs.tech" / "ngspice" / "osdi"
    return "".join(f"osdi {path}\n" for path in sorted(folder.glob("*.osdi")))


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise BenchError(f"the kit is not at {path}")
    return path


def mean(values, nodes):
    missing = [node for node in nodes if node.lower() not in values]
    if missing:
        raise BenchError(f"ngspice printed no voltage of {missing[0]}")
    return sum(values[node.lower()] for node in nodes) / len(nodes)


# ---------------------------------------------------------------- figures

def side_wiring(found, emitters, heads, corner, folder):
    """Mean drop from a side's emitters to its degeneration ends over the side current, each side, in ohm."""
    sources, grounds = [], []
    for side in ("E1", "E2"):
        sources += [(node, TEST_MA / len(emitters[side])) for node in emitters[side]]
        grounds += sorted(set(heads[side]))
    values = run_ngspice(wiring_deck(found, sources, grounds, emitters["E1"] + emitters["E2"], corner), folder)
    return {side: mean(values, emitters[side]) / (TEST_MA * 1e-3) for side in ("E1", "E2")}


def tail_wiring(found, tails, drains, corner, folder):
    """Differential drop between the two sides' T ends with equal and opposite currents, per side, in ohm."""
    sources = [(node, TEST_MA / len(tails["E1"])) for node in tails["E1"]]
    sources += [(node, -TEST_MA / len(tails["E2"])) for node in tails["E2"]]
    values = run_ngspice(wiring_deck(found, sources, drains, tails["E1"] + tails["E2"], corner), folder)
    return (mean(values, tails["E1"]) - mean(values, tails["E2"])) / (2 * TEST_MA * 1e-3)


def head_resistance(found, heads, corner, folder):
    """Heads of one side's degeneration in parallel, in ohm."""
    segment = None
    for words in found["devices"]:
        if "rppd" in words and any(on_net(word, "E1") for word in words):
            segment = dict(word.split("=", 1) for word in words if "=" in word)
            break
    if segment is None:
        raise BenchError("no degeneration segment on E1")
    width, length = (float(segment[key].rstrip("u")) for key in ("w", "l"))
    values = run_ngspice(head_deck(width, length, corner, kit_root()), folder)
    one, two = values.get("a"), values.get("b")
    if one is None or two is None:
        raise BenchError("ngspice printed no head voltages")
    head = (2 * one - two) / 1e-3
    return head / len(set(heads["E1"])), one / 1e-3 / len(set(heads["E1"]))


def corners(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    found = data.get("corner", [])
    if not found:
        raise BenchError(f"{path} holds no corner")
    return found


def figures(netlist, folder):
    found = read_netlist(Path(netlist).read_text())
    emitters, heads, tails, drains = terminals(found["devices"])
    rows = []
    for corner in corners():
        work = Path(folder) / corner["name"]
        work.mkdir(parents=True, exist_ok=True)
        wiring = side_wiring(found, emitters, heads, corner, work)
        tail = tail_wiring(found, tails, drains, corner, work)
        head, resistor = head_resistance(found, heads, corner, work)
        rows.append((corner["name"], wiring, tail, head, resistor))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="fixed resistance per side between the pair's emitters and T")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "pex" / "vga.spice"))
    args = parser.parse_args(argv)
    if not Path(args.netlist).is_file():
        print(f"no netlist at {args.netlist}; run make blocks pex-vga", file=sys.stderr)
        return 1
    try:
        with tempfile.TemporaryDirectory() as folder:
            rows = figures(args.netlist, folder)
    except BenchError as error:
        print(f"vga_emitter_resistance: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':<12}{'E1 wiring':>11}{'E2 wiring':>11}{'T wiring':>10}{'heads':>8}{'fixed':>8}{'Re':>8}  (ohm)")
    for name, wiring, tail, head, resistor in rows:
        fixed = max(wiring.values()) + tail + head
        print(f"{name:<12}{wiring['E1']:>11.3f}{wiring['E2']:>11.3f}{tail:>10.3f}{head:>8.3f}{fixed:>8.3f}"
              f"{resistor:>8.2f}")
        if not all(math.isfinite(value) for value in (*wiring.values(), tail, head)):
            print("vga_emitter_resistance: a figure is not finite", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
