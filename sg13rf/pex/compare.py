# ----------------------------------------------------------------------
# compare.py  own extraction against Magic's, net by net
# ----------------------------------------------------------------------

import argparse
import ast
import math
import operator
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

# One BLAS thread, set before numpy loads. A thread per core made the
# tail_mirror solves more than ten times slower on a busy machine.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

from . import resistance  # noqa: E402
from .errors import PexError  # noqa: E402
from .network import Resistor  # noqa: E402

OWN    = Path("build/pex")
MAGIC  = Path("build/extracted")
LIMIT  = 0.10
FEMTO  = 1e-15
GROUND = "0"

NUMBER  = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SUFFIX  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PARAM   = re.compile(r"\.param\s+(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}]+)\s*$", re.IGNORECASE)
SETTING = re.compile(r"([A-Za-z_]\w*)=(\S+)")

# Parameter expressions are read at the typical wire corner.
CORNER    = {"wire_corner": 0.0}
WIRE_KEYS = {"tc1", "tc2", "scale"}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


@dataclass
class Device:
    name: str
    nodes: list
    model: str


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    floating: set = field(default_factory=set)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(net_of(node) for node in device.nodes)
        for resistor in self.resistors:
            found.update((net_of(resistor.a), net_of(resistor.b)))
        for first, second, _ in self.capacitors:
            found.update((net_of(first), net_of(second)))
        return found | {net_of(node) for node in self.floating}


@dataclass
class Reach:
    terminals: int
    largest: float = None
    shared: float = None


@dataclass
class Comparison:
    cell: str
    own: Netlist
    magic: Netlist
    pairs: list
    only_own: list
    only_magic: list
    capacitance: dict
    reaches: dict
    no_pin: list
    no_terminal: list


def net_of(node):
    return node.split("__", 1)[0]


# ---------------------------------------------------------------- reading

def parse_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is no number")
    value = float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def evaluate(expression, names):
    """Value of a parameter expression of numbers, names, + - * / and brackets."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -walk(node.operand) if isinstance(node.op, ast.USub) else walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise ValueError(f"cannot evaluate {ast.unparse(node)!r}")

    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return walk(ast.parse(text.strip(), mode="eval"))
    except (SyntaxError, ZeroDivisionError) as error:
        raise ValueError(f"cannot evaluate {expression!r} ({error})") from None


def logical_lines(path):
    """(line number, text) with continuation lines joined to the line they continue."""
    lines = []
    for line_number, raw in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        text = raw.strip()
        if text.startswith("+"):
            if not lines or not lines[-1][1] or lines[-1][1].startswith("*"):
                raise PexError(f"{path}:{line_number}: continuation line follows no element: {raw!r}")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((line_number, text))
    return lines


def settings(words):
    found = {}
    for word in words:
        match = SETTING.fullmatch(word)
        if not match:
            raise ValueError(f"{word!r} is no key=value")
        found[match.group(1).lower()] = match.group(2)
    return found


def node_name(word):
    if not word or "=" in word or "{" in word or "}" in word or word.startswith("__"):
        raise ValueError(f"{word!r} is no node name")
    return word


def read_netlist(path, cell):
    """Ports, devices, wire resistors (typical ohms) and wire capacitors of .subckt cell."""
    path = Path(path)
    if not path.is_file():
        raise PexError(f"{cell}: netlist {path} does not exist")
    netlist = Netlist(path, cell)
    params, scaled, names = {}, [], set()
    state = "before"

    for line_number, text in logical_lines(path):
        if not text or text.startswith("*"):
            continue
        words = text.split()
        head = words[0].lower()
        try:
            if head == ".subckt":
                if state != "before":
                    raise ValueError("a second .subckt")
                if len(words) < 2 or words[1] != cell:
                    raise ValueError(f"the .subckt is not {cell}")
                netlist.ports = [node_name(word) for word in words[2:]]
                if len(set(netlist.ports)) != len(netlist.ports):
                    raise ValueError("a port is named twice")
                state = "inside"
            elif head == ".ends":
                if state != "inside" or words[1:] not in ([], [cell]):
                    raise ValueError(".ends without its .subckt")
                state = "after"
            elif head == ".end" and len(words) == 1 and state != "inside":
                state = "after"
            elif state != "inside":
                raise ValueError("outside .subckt")
            elif head == ".param":
                match = PARAM.match(text)
                if not match:
                    raise ValueError("cannot read the .param line")
                params[match.group(1)] = (evaluate(match.group(2), CORNER), line_number)
            else:
                if words[0].lower() in names:
                    raise ValueError(f"element {words[0]} appears twice")
                names.add(words[0].lower())
                key = read_element(netlist, words)
                if key:
                    elements = netlist.capacitors if head.startswith("cw") else netlist.resistors
                    scaled.append((elements, len(elements) - 1, key, line_number, text))
        except ValueError as error:
            raise PexError(f"{path}:{line_number}: {error}: {text!r}") from None

    if state == "before":
        raise PexError(f"{cell}: {path} holds no .subckt {cell}")
    if state == "inside":
        raise PexError(f"{path}: .subckt {cell} has no .ends")

    # scale parameters at the typical corner
    for elements, index, key, line_number, text in scaled:
        if key not in params:
            raise PexError(f"{path}:{line_number}: scale {key} is no .param of the netlist: {text!r}")
        factor, param_line = params[key]
        if not factor > 0:
            raise PexError(f"{path}:{param_line}: {key} is {factor:g} at the typical corner")
        if elements is netlist.capacitors:
            first, second, farad = elements[index]
            elements[index] = (first, second, farad * factor)
        else:
            wire = elements[index]
            elements[index] = Resistor(wire.a, wire.b, wire.ohm * factor, wire.layer)
    return netlist


def read_element(netlist, words):
    """Add one element line; returns the .param name of a wire's scale, if it has one."""
    kind = words[0].lower()
    if kind.startswith("x"):
        count = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if count < 3:
            raise ValueError("a device line needs nodes and a model")
        settings(words[count:])
        nodes = [node_name(word) for word in words[1:count - 1]]
        netlist.devices.append(Device(words[0], nodes, words[count - 1]))
        return None

    if kind.startswith("rfloat"):
        if len(words) != 4 or words[2] != GROUND:
            raise ValueError("a floating tie is NAME NODE 0 VALUE")
        parse_number(words[3])
        netlist.floating.add(node_name(words[1]))
        return None

    if kind.startswith("cw"):
        if len(words) not in (4, 5):
            raise ValueError("a wire capacitor is NAME NODE NODE VALUE [scale=...]")
        farad = parse_number(words[3])
        if farad < 0:
            raise ValueError("the capacitance is negative")
        extra = settings(words[4:])
        unknown = sorted(set(extra) - {"scale"})
        if unknown:
            raise ValueError(f"unknown capacitor setting {unknown[0]}")
        key, farad = wire_scale(extra, farad)
        netlist.capacitors.append((node_name(words[1]), node_name(words[2]), farad))
        return key

    if not kind.startswith("rw"):
        raise ValueError("not a device, wire resistor, wire capacitor or control line")
    if len(words) < 4:
        raise ValueError("a wire resistor is NAME NODE NODE VALUE")
    first, second = node_name(words[1]), node_name(words[2])
    if net_of(first) != net_of(second):
        raise ValueError(f"the resistor joins the nets {net_of(first)} and {net_of(second)}")
    ohm = parse_number(words[3])
    if not ohm > 0:
        raise ValueError("the resistance is not positive")
    extra = settings(words[4:])
    unknown = sorted(set(extra) - WIRE_KEYS)
    if unknown:
        raise ValueError(f"unknown resistor setting {unknown[0]}")
    key, ohm = wire_scale(extra, ohm)
    netlist.resistors.append(Resistor(first, second, ohm, key or ""))
    return key


def wire_scale(extra, value):
    """The .param name of a scale={NAME}, or the value times a numeric scale."""
    scale = extra.get("scale")
    if scale is None:
        return None, value
    match = re.fullmatch(r"\{(\w+)\}", scale)
    if match:
        return match.group(1), value
    factor = parse_number(scale)
    if not factor > 0:
        raise ValueError("the scale is not positive")
    return None, value * factor


# ---------------------------------------------------------------- nets

def net_capacitance(netlist):
    """Total Cw of each net; a capacitor inside one net counts for none."""
    totals = {net: 0.0 for net in netlist.nets()}
    for first, second, farad in netlist.capacitors:
        first, second = net_of(first), net_of(second)
        if first == second:
            continue
        totals[first] += farad
        totals[second] += farad
    return totals


def terminals(netlist, net):
    return [node for device in netlist.devices for node in device.nodes if net_of(node) == net]


def signature(netlist, net, label):
    """Devices on a net, each as its model and the labels of its other nets."""
    entries = []
    for device in netlist.devices:
        nets = [net_of(node) for node in device.nodes]
        for index, name in enumerate(nets):
            if name == net:
                others = sorted(label.get(other, "?") for position, other in enumerate(nets) if position != index)
                entries.append((device.model.lower(), tuple(others)))
    return tuple(sorted(entries))


def pair_nets(own, magic):
    """(own, Magic) name pairs: equal names first, then nets with the same devices.

    Nets that no label names get other names in each netlist, so they are
    told by the devices on them and the named nets those devices reach.
    """
    if own.ports != magic.ports:
        raise PexError(f"{own.cell}: ports {' '.join(own.ports)} of {own.path} differ from "
                       f"{' '.join(magic.ports)} of {magic.path}")
    own_nets, magic_nets = own.nets(), magic.nets()
    own_label = {net: net for net in own_nets & magic_nets}
    magic_label = dict(own_label)
    pairs = [(net, net) for net in sorted(own_nets & magic_nets)]

    while True:
        own_rest = [net for net in own_nets if net not in own_label and terminals(own, net)]
        magic_rest = [net for net in magic_nets if net not in magic_label and terminals(magic, net)]
        own_keys = defaultdict(list)
        magic_keys = defaultdict(list)
        for net in own_rest:
            own_keys[signature(own, net, own_label)].append(net)
        for net in magic_rest:
            magic_keys[signature(magic, net, magic_label)].append(net)
        found = [(own_keys[key][0], magic_keys[key][0]) for key in own_keys
                 if len(own_keys[key]) == 1 and len(magic_keys.get(key, [])) == 1]
        if not found:
            break
        for own_net, magic_net in found:
            own_label[own_net] = magic_net
            magic_label[magic_net] = magic_net
            pairs.append((own_net, magic_net))

    for netlist, nets, label, other in ((own, own_nets, own_label, magic), (magic, magic_nets, magic_label, own)):
        lost = sorted(net for net in nets if net not in label and terminals(netlist, net))
        if lost:
            raise PexError(f"{own.cell}: net {lost[0]} of {netlist.path} has device terminals and no counterpart "
                           f"in {other.path}")
    only_own = sorted(net for net in own_nets if net not in own_label)
    only_magic = sorted(net for net in magic_nets if net not in magic_label)
    return pairs, only_own, only_magic


def reach(netlist, net):
    """Wire resistance from the pin node to the device terminals of a net, or None without wires.

    Terminals on the pin node count as zero ohm. With equal currents at n
    terminals of which m lie off the pin, the mean is (m/n)^2 of the mean
    that shared_feed gives for the m alone.
    """
    sinks = terminals(netlist, net)
    wires = [resistor for resistor in netlist.resistors if net_of(resistor.a) == net]
    away = [node for node in sinks if node != net]
    if not wires:
        if away:
            raise PexError(f"{netlist.path}: net {net} has device terminals off its pin ({away[0]}) "
                           f"and no wire resistor")
        return Reach(len(sinks))
    if not sinks:
        return Reach(0)
    if not away:
        return Reach(len(sinks), 0.0, 0.0)

    component = joined(wires, net)
    reached = {node for resistor in component for node in (resistor.a, resistor.b)}
    if net not in reached:
        raise PexError(f"{netlist.path}: net {net} has device terminals but no wire reaches its pin node {net}")
    for node in away:
        if node not in reached:
            raise PexError(f"{netlist.path}: net {net}: terminal node {node} has no path to the pin {net}")
    try:
        single = resistance.from_node(component, net, sorted(set(away)))
        shared = resistance.shared_feed(component, net, away)
    except PexError as error:
        raise PexError(f"{netlist.path}: net {net}: {error}") from None
    return Reach(len(sinks), max(single.values()), shared * (len(away) / len(sinks)) ** 2)


def joined(resistors, start):
    """The resistors joined to node start, so that islands do not make the matrix singular."""
    touching = defaultdict(list)
    for resistor in resistors:
        touching[resistor.a].append(resistor)
        touching[resistor.b].append(resistor)
    seen, todo = {start}, [start]
    while todo:
        node = todo.pop()
        for resistor in touching[node]:
            for other in (resistor.a, resistor.b):
                if other not in seen:
                    seen.add(other)
                    todo.append(other)
    return [resistor for resistor in resistors if resistor.a in seen]


# ---------------------------------------------------------------- comparison

def compare(cell, own_dir=OWN, magic_dir=MAGIC):
    own = read_netlist(Path(own_dir) / f"{cell}.spice", cell)
    magic = read_netlist(Path(magic_dir) / f"{cell}.spice", cell)
    pairs, only_own, only_magic = pair_nets(own, magic)
    own_caps, magic_caps = net_capacitance(own), net_capacitance(magic)
    capacitance = {pair: (own_caps[pair[0]], magic_caps[pair[1]]) for pair in pairs}
    capacitance.update({(net, None): (own_caps[net], None) for net in only_own})
    capacitance.update({(None, net): (None, magic_caps[net]) for net in only_magic})

    reaches, no_pin, no_terminal = {}, [], []
    for own_net, magic_net in pairs:
        wired = any(net_of(resistor.a) == magic_net for resistor in magic.resistors)
        wired_own = any(net_of(resistor.a) == own_net for resistor in own.resistors)
        if not (wired or wired_own):
            continue
        if magic_net not in magic.ports:
            no_pin.append((own_net, magic_net))
            continue
        found = (reach(own, own_net), reach(magic, magic_net))
        if found[0].terminals == found[1].terminals == 0:
            no_terminal.append((own_net, magic_net))
            continue
        reaches[magic_net] = found
    return Comparison(cell, own, magic, pairs, only_own, only_magic, capacitance, reaches, no_pin, no_terminal)


def relative(own, magic):
    if magic == 0:
        return 0.0 if own == 0 else math.inf
    return own / magic - 1


def difference(own, magic):
    """Relative difference of own against Magic, marked * over LIMIT."""
    if own is None and magic is None:
        return "n/a"
    if own is None or magic is None:
        return f"only {'Magic' if own is None else 'own'}"
    change = relative(own, magic)
    text = "inf" if math.isinf(change) else f"{100 * change:+.1f} %"
    return text + (" *" if abs(change) > LIMIT else "")


def ohm(value):
    return "none" if value is None else f"{value:.4g}"


def label(own_net, magic_net):
    if magic_net is None or own_net in (None, magic_net):
        return magic_net or own_net
    return f"{magic_net} (own {own_net})"


def femto(value):
    return "absent" if value is None else f"{value / FEMTO:.3f}"


def report(result):
    ports = result.magic.ports
    lines = [f"==== {result.cell}  own {result.own.path}  Magic {result.magic.path}", "",
             "capacitance of each net, fF (every Cw that touches the net)"]
    rows = [("net", "own", "Magic", "difference")]
    ordered = sorted(result.pairs, key=lambda pair: (0, ports.index(pair[1])) if pair[1] in ports else (1, pair[1]))
    ordered += [(net, None) for net in result.only_own] + [(None, net) for net in result.only_magic]
    for own_net, magic_net in ordered:
        own_value, magic_value = result.capacitance[(own_net, magic_net)]
        rows.append((label(own_net, magic_net), femto(own_value), femto(magic_value),
                     difference(own_value, magic_value)))
    lines += table(rows)

    lines += ["", "wire resistance from the pin to the device terminals, ohm, typical wire corner"]
    if result.reaches:
        rows = [("net", "terminals", "largest own", "largest Magic", "difference",
                 "equal own", "equal Magic", "difference")]
        for net in [net for net in ports if net in result.reaches]:
            own_reach, magic_reach = result.reaches[net]
            rows.append((net, f"{own_reach.terminals}/{magic_reach.terminals}",
                         ohm(own_reach.largest), ohm(magic_reach.largest),
                         difference(own_reach.largest, magic_reach.largest),
                         ohm(own_reach.shared), ohm(magic_reach.shared),
                         difference(own_reach.shared, magic_reach.shared)))
        lines += table(rows)
    else:
        lines.append("no net has a wire resistor in either netlist")
    for nets, reason in ((result.no_pin, "without a pin"), (result.no_terminal, "without device terminals")):
        if nets:
            names = ", ".join(label(own_net, magic_net) for own_net, magic_net in sorted(nets, key=lambda n: n[1]))
            lines.append(f"wired nets {reason}, so without this figure: {names}")
    lines += ["", "* differs by more than 10 %.  terminals: own/Magic.  none: no wire resistor on the net.", ""]
    return "\n".join(lines)


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description="own extraction against Magic's, net by net")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--own", default=str(OWN), help="folder of the own netlists (default build/pex)")
    parser.add_argument("--magic", default=str(MAGIC), help="folder of Magic's netlists (default build/extracted)")
    args = parser.parse_args(argv)
    failed = 0
    for cell in args.cells:
        try:
            text = report(compare(cell, args.own, args.magic))
        except PexError as error:
            print(f"compare {cell}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
