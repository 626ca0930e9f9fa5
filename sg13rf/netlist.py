# ----------------------------------------------------------------------
# netlist.py  SPICE subcircuit writer
# ----------------------------------------------------------------------

import re

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_!]*")


class NetlistError(ValueError):
    pass


class Subckt:
    def __init__(self, name, ports):
        check_name(name, "subcircuit")
        for port in ports:
            check_name(port, "port")
        if len(set(ports)) != len(ports):
            raise NetlistError(f"subcircuit {name} lists a port twice: {ports}")
        self.name = name
        self.ports = list(ports)
        self.lines = []
        self.names = set()

    def add(self, name, nodes, model, **params):
        """Add an X instance of a kit device or of another subcircuit."""
        check_name(name, "instance")
        if not name.upper().startswith("X"):
            name = "X" + name
        if name.upper() in self.names:
            raise NetlistError(f"subcircuit {self.name} has two instances named {name}")
        for node in nodes:
            check_name(node, "node")
        check_name(model, "model")
        for key in params:
            check_name(key, "parameter")
        self.names.add(name.upper())
        words = [name, *nodes, model] + [f"{key}={format_value(value)}" for key, value in params.items()]
        self.lines.append(" ".join(words))
        return name

    def text(self):
        out = [f".subckt {self.name} {' '.join(self.ports)}"]
        out += self.lines
        out.append(f".ends {self.name}")
        return "\n".join(out) + "\n"


def check_name(name, kind):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise NetlistError(f"bad {kind} name {name!r}")


def format_value(value):
    if isinstance(value, bool):
        raise NetlistError(f"boolean parameter value {value!r}")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}"
    text = str(value)
    if not text or any(ch.isspace() for ch in text):
        raise NetlistError(f"bad parameter value {value!r}")
    return text


def write(path, title, subckts):
    body = [f"* {title}", ""]
    for subckt in subckts:
        body.append(subckt.text())
    text = "\n".join(body)
    with open(path, "w") as handle:
        handle.write(text)
    return text
