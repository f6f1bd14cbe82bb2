import re

from . import MeasureError
from .coupling import capacitance_ff
from .energy import logical_lines

# Nets whose coupling may move to ground: the input lines, held by their sources
# through every bench, and the plate drivers' inner logic nodes. A coupling that
# also touches a sensitive node (fg, the inverter outputs, the core's and the
# latch's inner nets) is always kept.
QUIET = re.compile(r"^(live|stored|ref)\[\d+\]$|^x(data|ref|offset)\d*_")
SENSITIVE = re.compile(r"^(fg|inv_out|inv_ref)$|^x(core|latch)_")


def ground_quiet_coupling(text, ground="VSS", name="orcham_row"):
    """The extraction with the quiet nets' coupling capacitors moved to ground.

    Such a capacitor is replaced by one from each of its two nets to ground, so
    every net keeps its total capacitance. All other elements stay as they are.
    Returns the new netlist and the number of capacitors moved.
    """
    body, inside, found, moved = [], False, False, 0
    grounded = {}
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if ground not in words:
                raise MeasureError(f"{name} has no port {ground}")
            inside, found = True, True
            body.append(line)
            continue
        if inside and keyword == ".ends":
            for index, (net, value) in enumerate(sorted(grounded.items())):
                body.append(f"Cquiet{index} {net} {ground} {value:.6g}f")
            inside = False
            body.append(line)
            continue
        if inside and keyword.startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"capacitor line too short: {line}")
            first, second = words[1], words[2]
            value = capacitance_ff(words[3])
            quiet = QUIET.match(first) or QUIET.match(second)
            sensitive = SENSITIVE.match(first) or SENSITIVE.match(second)
            if ground not in (first, second) and quiet and not sensitive:
                for net in (first, second):
                    grounded[net] = grounded.get(net, 0.0) + value
                moved += 1
                continue
        body.append(line)
    if not found:
        raise MeasureError(f"no subcircuit {name}")
    if inside:
        raise MeasureError(f"{name} has no .ends")
    return "\n".join(body) + "\n", moved
