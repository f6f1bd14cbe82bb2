import fnmatch
import re

from . import MeasureError
from .energy import logical_lines

UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "": 1e15}
VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([afpnu]?)F?$", re.IGNORECASE)


def capacitance_ff(text):
    """A SPICE capacitance value in fF."""
    match = VALUE.match(text)
    if not match:
        raise MeasureError(f"not a capacitance: {text}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def capacitors(netlist):
    """Every two-terminal capacitor of a netlist as (net, net, fF), subcircuit calls left out."""
    found = []
    for line in logical_lines(netlist):
        words = line.split()
        if words[0][0] not in "cC" or words[0].startswith("."):
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor line too short: {line}")
        found.append((words[1], words[2], capacitance_ff(words[3])))
    return found


def coupling(netlist, node, patterns):
    """Capacitance from node to each net that matches one of the patterns, largest first.

    The node and every pattern must name a net that carries some capacitance,
    so a misspelt name fails instead of reading as no coupling.
    """
    found = capacitors(netlist)
    nets = {net for first, second, _ in found for net in (first, second)}
    if node not in nets:
        raise MeasureError(f"no capacitor on {node}")
    for pattern in patterns:
        if not any(fnmatch.fnmatchcase(net, pattern) for net in nets):
            raise MeasureError(f"no net matches {pattern}")
    terms = {}
    for first, second, value in found:
        if node not in (first, second) or first == second:
            continue
        other = second if first == node else first
        if any(fnmatch.fnmatchcase(other, pattern) for pattern in patterns):
            terms[other] = terms.get(other, 0.0) + value
    return sorted(terms.items(), key=lambda item: -item[1])
