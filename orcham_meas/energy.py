import re

import numpy as np

from . import MeasureError
from .waves import crossings

SUPPLY_PORTS = ("VDD_DRIVERS", "VDD_CORE", "VDD_LATCH")
TICKS = ("auto_zero", "equalize", "amplify", "fire", "return", "idle")


def logical_lines(text):
    """SPICE lines with their + continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


# block of a net in the tile's flat extraction, by the prefix that the instance
# path gives its inner nets, then by the row's own nets
EXTRACTED_BLOCKS = (
    (re.compile(r"^xcore_"), "VDD_CORE"),
    (re.compile(r"^xlatch_"), "VDD_LATCH"),
    (re.compile(r"^(xdata|xref|xoffset)"), "VDD_DRIVERS"),
    (re.compile(r"^(bd|br)\[\d+\]$|^bo$"), "VDD_DRIVERS"),
    (re.compile(r"^(fg|inv_out|inv_ref|sw1|sw2)$"), "VDD_CORE"),
    (re.compile(r"^(match|match_b|sw4|sw3_core)$"), "VDD_LATCH"),
    (re.compile(r"^(stored|live|ref)\[\d+\]$|^sw3$"), "VDD_DRIVERS"),
)


def block_of(nets):
    """The supply of a device or capacitor from the nets it touches, or None."""
    for pattern, supply in EXTRACTED_BLOCKS:
        if any(pattern.match(net) for net in nets):
            return supply
    return None


def split_extracted(text, name="orcham_row", new_name="orcham_row_split"):
    """A copy of the tile's flat extraction with one supply port for each block.

    Each device or capacitor on VDD is given to the block that its other nets
    belong to (the core's inner nets before the latch's, the latch's before the
    drivers'). An element between VDD and VSS alone, such as a dummy device or
    the rails' own capacitance, carries no charge and stays with the core.
    Anything else on VDD that names no block is an error.
    """
    body, inside, found = [], False, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if "VDD" not in words:
                raise MeasureError(f"{name} has no VDD port")
            ports = []
            for word in words[2:]:
                ports.extend(SUPPLY_PORTS if word == "VDD" else [word])
            body.append(" ".join([".subckt", new_name] + ports))
            inside, found = True, True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            body.append(f".ends {new_name}")
            inside = False
            continue
        if "VDD" in words:
            if keyword.startswith("x"):
                nets = [word for word in words[1:] if "=" not in word][:-1]
            elif keyword.startswith("c"):
                nets = words[1:3]
            else:
                raise MeasureError(f"element of unknown kind on VDD: {line}")
            others = [net for net in nets if net != "VDD"]
            supply = block_of(others)
            if supply is None and set(others) <= {"VSS"}:
                supply = "VDD_CORE"
            if supply is None:
                raise MeasureError(f"line of no known block uses VDD: {line}")
            line = " ".join(supply if word == "VDD" else word for word in words)
        body.append(line)
    if not found:
        raise MeasureError(f"no subcircuit {name}")
    if inside:
        raise MeasureError(f"{name} has no .ends")
    return "\n".join(body) + "\n"


def tick_bounds(time, wires, vdd):
    """Times at which any phase wire crosses VDD / 2, in order, with the run's ends."""
    edges = [time[0], time[-1]]
    for wave in wires.values():
        edges.extend(crossings(time, wave, vdd / 2, rising=True))
        edges.extend(crossings(time, wave, vdd / 2, rising=False))
    return np.unique(np.asarray(edges, dtype=float))


def tick_kind(levels, after_fire):
    """Tick name from the phase wires' levels in the middle of a span."""
    if levels["sw4"]:
        return "fire"
    if levels["sw1"] and levels["sw3"]:
        return "equalize"
    if levels["sw3"]:
        return "amplify"
    if levels["sw1"]:
        return "auto_zero"
    return "return" if after_fire else "idle"


def energy_split(time, wires, currents, vdd, start, stop, tick=100e-9):
    """Supply energy in joules for each (block, tick) within [start, stop].

    wires holds sw1, sw3 and sw4 at the row, currents the branch current of each
    block's source (negative while the source delivers). The first tick after a
    fire, when the plates return to their idle levels, is counted as return.
    """
    for name in ("sw1", "sw3", "sw4"):
        if name not in wires:
            raise MeasureError(f"phase wire {name} is missing")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the waveform")
    fire_ends = crossings(time, wires["sw4"], vdd / 2, rising=False)
    bounds = np.concatenate((tick_bounds(time, wires, vdd), fire_ends + tick))
    bounds = np.unique(np.concatenate(([start, stop], bounds[(bounds > start) & (bounds < stop)])))
    split = {(block, kind): 0.0 for block in currents for kind in TICKS}
    for low, high in zip(bounds[:-1], bounds[1:]):
        middle = (low + high) / 2
        levels = {name: np.interp(middle, time, wave) > vdd / 2 for name, wave in wires.items()}
        recent = fire_ends[(fire_ends <= middle) & (fire_ends > middle - tick)]
        kind = tick_kind(levels, after_fire=len(recent) > 0)
        for block, current in currents.items():
            split[block, kind] += -vdd * integral(time, current, low, high)
    if not any(split.values()):
        raise MeasureError("no supply charge in the window")
    return split


def integral(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def table(split, searches, blocks):
    """Markdown table of picojoules per search, ticks down and blocks across."""
    if searches <= 0:
        raise MeasureError("no searches in the window")
    lines = ["| Tick | " + " | ".join(blocks) + " | Total |",
             "|---" * (len(blocks) + 2) + "|"]
    for kind in TICKS:
        values = [split[block, kind] / searches * 1e12 for block in blocks]
        lines.append(f"| {kind} | " + " | ".join(f"{value:.3f}" for value in values)
                     + f" | {sum(values):.3f} |")
    totals = [sum(split[block, kind] for kind in TICKS) / searches * 1e12 for block in blocks]
    lines.append("| total | " + " | ".join(f"{value:.3f}" for value in totals)
                 + f" | {sum(totals):.3f} |")
    return "\n".join(lines)
