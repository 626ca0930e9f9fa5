# ----------------------------------------------------------------------
# steering_quad_outputs.py  output-net capacitance of the steering array
# ----------------------------------------------------------------------
"""Prints the capacitance of OUT1 and OUT2 to every other net, from the
capacitors of the extracted netlist at the corner's wire_corner. Device
capacitance is in the models and is not counted."""

import ast
import math
import operator
import os
import re
import sys
from pathlib import Path

CELL      = "steering_quad"
OUTPUTS   = ("OUT1", "OUT2")
SUFFIX    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
PARAM     = re.compile(r"\.param\s+(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}]+)\s*$", re.IGNORECASE)
SETTING   = re.compile(r"(\w+)=(\S+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class BenchError(Exception):
    pass


def value(word):
    """A SPICE number: 1.5e-15, 1.5f, 15fF."""
    text = word.lower()
    if text.endswith("ff"):
        text = text[:-1]
    try:
        return float(text)
    except ValueError:
        pass
    for suffix, scale in SUFFIX.items():
        if text.endswith(suffix):
            try:
                return float(text[:-len(suffix)]) * scale
            except ValueError:
                break
    raise BenchError(f"cannot read the value {word!r}")


def net_of(node):
    return node.split("__")[0]


# ---------------------------------------------------------------- scale parameters

def evaluate(expression, names, params, seen=()):
    """A .param expression of numbers, names, + - * / and brackets; params are read as needed."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name in names:
                return names[name]
            if name in params and name not in seen:
                return evaluate(params[name], names, params, seen + (name,))
            raise BenchError(f"{name} is not set in {expression}")
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -walk(node.operand) if isinstance(node.op, ast.USub) else walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise BenchError(f"cannot evaluate {expression}")

    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return walk(ast.parse(text.strip(), mode="eval"))
    except (SyntaxError, ZeroDivisionError):
        raise BenchError(f"cannot evaluate {expression}") from None


def scale_of(words, params, wire_corner):
    """The scale of a capacitor line: 1, a number, or a .param at the corner's wire_corner."""
    settings = {}
    for word in words:
        match = SETTING.fullmatch(word)
        if not match:
            raise BenchError(f"cannot read the setting {word!r}")
        settings[match.group(1).lower()] = match.group(2)
    unknown = sorted(set(settings) - {"scale"})
    if unknown:
        raise BenchError(f"unknown capacitor setting {unknown[0]}")
    if "scale" not in settings:
        return 1.0
    names = {} if wire_corner is None else {"wire_corner": wire_corner}
    scale = evaluate(settings["scale"], names, params)
    if not (scale > 0 and math.isfinite(scale)):
        raise BenchError(f"the scale {settings['scale']} is {scale:g}")
    return scale


# ---------------------------------------------------------------- capacitance

def output_caps(text, cell=CELL, wire_corner=None):
    """Capacitance of each output net to every other net, in F, at wire_corner."""
    inside = found_cell = False
    totals = {net: 0.0 for net in OUTPUTS}
    params, capacitors = {}, []
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found_cell = found_cell or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head == ".param":
            match = PARAM.match(raw.strip())
            if not match:
                raise BenchError(f"cannot read the .param line: {raw}")
            params[match.group(1).lower()] = match.group(2)
            continue
        if not head.startswith("c"):
            continue
        if len(words) < 4:
            raise BenchError(f"capacitor line without a value: {raw}")
        capacitors.append(words)
    if not found_cell:
        raise BenchError(f"no .subckt {cell} in the netlist")

    # capacitors once every .param of the cell is known
    for words in capacitors:
        first, second = net_of(words[1]), net_of(words[2])
        farad = value(words[3]) * scale_of(words[4:], params, wire_corner)
        if first == second:
            continue
        for net in OUTPUTS:
            if net in (first, second):
                totals[net] += farad
    for net in OUTPUTS:
        if totals[net] <= 0:
            raise BenchError(f"the netlist gives {net} no capacitance")
    return totals


def figures(totals):
    first, second = (totals[net] * 1e15 for net in OUTPUTS)
    return {"out1_cap_ff": first, "out2_cap_ff": second, "out_cap_max_ff": max(first, second),
            "out_cap_diff_ff": abs(first - second)}


def corner_value(environment):
    text = environment.get("SIGNOFF_WIRE_CORNER")
    if text is None:
        raise BenchError("SIGNOFF_WIRE_CORNER is not set, so the corner's capacitance scale is unknown")
    try:
        wire_corner = float(text)
    except ValueError:
        wire_corner = math.nan
    if not math.isfinite(wire_corner):
        raise BenchError(f"SIGNOFF_WIRE_CORNER is {text!r}, not a number")
    return wire_corner


def main():
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        wire_corner = corner_value(os.environ)
        for name, number in figures(output_caps(netlist.read_text(), wire_corner=wire_corner)).items():
            print(f"{name} = {number:.6g}")
    except (BenchError, KeyError, OSError) as error:
        print(f"steering_quad_outputs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
