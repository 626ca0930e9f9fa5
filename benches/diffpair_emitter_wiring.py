# ----------------------------------------------------------------------
# diffpair_emitter_wiring.py  pin-to-emitter wiring of the pair
# ----------------------------------------------------------------------
"""Runs the pair at its operating point on the extracted netlist and
prints the wiring resistance from each emitter pin to its emitters.

The resistance of a side is the mean drop from the emitter terminals to the
pin over the side current, which is the resistance that adds to the
degeneration when every device carries its share.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "diffpair"
SIDES = ("E1", "E2")
TIMEOUT_S = 600

DECK = """diffpair emitter wiring
.include {header}
.include {netlist}

Vdd  vdd 0 3.3
Vb1  b1  0 1.5
Vb2  b2  0 1.5
Rl1  vdd c1 470
Rl2  vdd c2 470
Xdut c1 c2 b1 b2 e1 e2 0 {cell}
Vm1  e1 m1 0
Vm2  e2 m2 0
Re1  m1 t 14
Re2  m2 t 14
It   t  0 6m

.control
op
print i(vm1) i(vm2) v(e1) v(e2) {probes}
.endc
.end
"""


class BenchError(Exception):
    pass


def emitter_nodes(netlist_text, cell=CELL):
    """Emitter node of every npn13G2 in the cell, grouped by the pin net it belongs to."""
    lines = join_continuations(netlist_text)
    inside = False
    found = {side: [] for side in SIDES}
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        model = next((word for word in words[1:] if word.lower().startswith("npn13g2")), None)
        if model is None:
            continue
        nodes = words[1:words.index(model)]
        if len(nodes) != 4:
            raise BenchError(f"npn13G2 line with {len(nodes)} nodes: {line}")
        emitter = nodes[2]
        net = emitter.split("__")[0]
        if net in found:
            found[net].append(emitter)
    for side in SIDES:
        if not found[side]:
            raise BenchError(f"no npn13G2 emitter on {side} in .subckt {cell}")
    return found


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif not raw.startswith("*"):
            lines.append(raw)
    return lines


def node_name(node):
    return f"xdut.{node}".lower()


def probe(node, side):
    """The voltage to print for an emitter node; one on the pin node is the pin itself."""
    return f"v({side.lower()})" if node == side else f"v({node_name(node)})"


def parse_values(output, names):
    """name = value pairs that ngspice's print gives, every name once."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def wiring(values, nodes):
    """Mean emitter-to-pin drop over the side current, for each side."""
    result = {}
    for side, meter in (("E1", "i(vm1)"), ("E2", "i(vm2)")):
        current = values[meter]
        if current <= 0:
            raise BenchError(f"side {side} carries no current ({current:g} A)")
        pin = values[f"v({side.lower()})"]
        drops = [values[probe(node, side)] - pin for node in nodes[side]]
        result[side] = sum(drops) / len(drops) / current
    return result


def figures(resistance):
    first, second = resistance["E1"], resistance["E2"]
    largest = max(first, second)
    difference = 100 * abs(first - second) / largest if largest > 0 else 0.0
    return {"wiring_e1_ohm": first, "wiring_e2_ohm": second, "wiring_max_ohm": largest,
            "wiring_diff_pct": difference}


def run(header, netlist, work):
    nodes = emitter_nodes(Path(netlist).read_text())
    probes = sorted({probe(node, side) for side in SIDES for node in nodes[side]} - {"v(e1)", "v(e2)"})
    deck = Path(work) / "emitter_wiring.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, cell=CELL, probes=" ".join(probes)))
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out after {TIMEOUT_S} s") from None
    (Path(work) / "emitter_wiring.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise BenchError(f"ngspice failed on {deck}")
    values = parse_values(result.stdout, ["i(vm1)", "i(vm2)", "v(e1)", "v(e2)"] + probes)
    return figures(wiring(values, nodes))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = os.environ.get("SIGNOFF_DIR", ".")
        for name, value in run(header, netlist, work).items():
            print(f"{name} = {value:.6g}")
    except (BenchError, KeyError, OSError) as error:
        print(f"diffpair_emitter_wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
