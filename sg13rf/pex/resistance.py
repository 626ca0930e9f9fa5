# ----------------------------------------------------------------------
# resistance.py  effective resistance in an extracted network
# ----------------------------------------------------------------------

import numpy as np

from .errors import PexError


def conductance_matrix(resistors):
    nodes = sorted({node for resistor in resistors for node in (resistor.a, resistor.b)})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for resistor in resistors:
        if resistor.ohm <= 0:
            raise PexError(f"resistor {resistor.a} {resistor.b} has no positive value ({resistor.ohm})")
        first, second = index[resistor.a], index[resistor.b]
        conductance = 1.0 / resistor.ohm
        matrix[first, first] += conductance
        matrix[second, second] += conductance
        matrix[first, second] -= conductance
        matrix[second, first] -= conductance
    return index, matrix


def from_node(resistors, source, sinks):
    """Resistance from source to each sink alone, every other node left open."""
    index, matrix = conductance_matrix(resistors)
    for node in [source, *sinks]:
        if node not in index:
            raise PexError(f"node {node} is not in the network")
    ground = index[source]
    keep = [position for position in range(len(index)) if position != ground]
    reduced = matrix[np.ix_(keep, keep)]
    found = {}
    for sink in sinks:
        if sink == source:
            raise PexError(f"node {sink} is both ends")
        current = np.zeros(len(keep))
        current[keep.index(index[sink])] = 1.0
        try:
            voltage = np.linalg.solve(reduced, current)
        except np.linalg.LinAlgError:
            raise PexError(f"node {sink} is not joined to {source}") from None
        found[sink] = float(voltage[keep.index(index[sink])])
    return found


def between(resistors, first, second):
    return from_node(resistors, first, [second])[second]


def shared_feed(resistors, source, sinks):
    """Mean voltage at the sinks when 1 A leaves the source split equally among them."""
    index, matrix = conductance_matrix(resistors)
    for node in [source, *sinks]:
        if node not in index:
            raise PexError(f"node {node} is not in the network")
    if not sinks:
        raise PexError(f"no sinks for {source}")
    ground = index[source]
    keep = [position for position in range(len(index)) if position != ground]
    current = np.zeros(len(keep))
    for sink in sinks:
        current[keep.index(index[sink])] += 1.0 / len(sinks)
    try:
        voltage = np.linalg.solve(matrix[np.ix_(keep, keep)], current)
    except np.linalg.LinAlgError:
        raise PexError(f"the sinks are not all joined to {source}") from None
    return float(np.mean([voltage[keep.index(index[sink])] for sink in sinks]))
