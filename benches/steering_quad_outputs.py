# ----------------------------------------------------------------------
# steering_quad_outputs.py  output-net capacitance of the steering array
# ----------------------------------------------------------------------
"""Prints the capacitance of OUT1 and OUT2 to every other net, from the
capacitors of the extracted netlist. Device capacitance is in the models
and is not counted."""

import os
import sys
from pathlib import Path

CELL = "steering_quad"
OUTPUTS = ("OUT1", "OUT2")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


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


def output_caps(text, cell=CELL):
    """Capacitance of each output net to every other net, in F."""
    inside = found_cell = False
    totals = {net: 0.0 for net in OUTPUTS}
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
        if not inside or not head.startswith("c"):
            continue
        if len(words) < 4:
            raise BenchError(f"capacitor line without a value: {raw}")
        first, second = net_of(words[1]), net_of(words[2])
        farad = value(words[3])
        if first == second:
            continue
        for net in OUTPUTS:
            if net in (first, second):
                totals[net] += farad
    if not found_cell:
        raise BenchError(f"no .subckt {cell} in the netlist")
    for net in OUTPUTS:
        if totals[net] <= 0:
            raise BenchError(f"the netlist gives {net} no capacitance")
    return totals


def figures(totals):
    first, second = (totals[net] * 1e15 for net in OUTPUTS)
    return {"out1_cap_ff": first, "out2_cap_ff": second, "out_cap_max_ff": max(first, second),
            "out_cap_diff_ff": abs(first - second)}


def main():
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for name, number in figures(output_caps(netlist.read_text())).items():
            print(f"{name} = {number:.6g}")
    except (BenchError, KeyError, OSError) as error:
        print(f"steering_quad_outputs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
