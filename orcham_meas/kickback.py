import numpy as np

from . import MeasureError
from .waves import crossings, value_at


def last_rise(time, value, level):
    rises = crossings(time, value, level, rising=True)
    if not len(rises):
        raise MeasureError("no rising edge found")
    return float(rises[-1])


def isolation_time(time, track, start, vdd, fraction=0.1):
    """First time after start at which the latch's track line has fallen below fraction * VDD."""
    falls = crossings(time, track, fraction * vdd, rising=False)
    falls = falls[falls > start]
    if not len(falls):
        raise MeasureError("track never falls after sw4 rises, so the latch never isolates its inputs")
    return float(falls[0])


def equalize_end(time, sw1, before, vdd, lead=5e-9):
    """A moment just before the last fall of sw1 ahead of `before`: the end of the equalize tick."""
    falls = crossings(time, sw1, vdd / 2, rising=False)
    falls = falls[falls < before]
    if not len(falls):
        raise MeasureError("sw1 never falls before the fire, so no equalize tick ends")
    return float(falls[-1]) - lead


def kick_at_zero(difference_below, difference_above, signal_below, signal_above):
    """The firing's disturbance where inv_out sits exactly at inv_ref.

    Each side gives the disturbance (fire run minus hold run) at its own amplified
    signal (hold run). Loading by the latch moves inv_out in proportion to the
    signal, so the part that a decision at the threshold sees is the straight
    line through both sides, read at zero signal.
    """
    spread = signal_above - signal_below
    if np.any(np.abs(spread) < 1e-6):
        raise MeasureError("both sides give the same signal on inv_out, so the kick cannot be split from it")
    return difference_below + (difference_above - difference_below) * (0 - signal_below) / spread


def kickback(runs, vdd, points=400):
    """Kick on inv_out against inv_ref at the fire, the inverter's gain, and the kick referred to fg.

    `runs` maps (side, shot) with side "below" or "above" and shot "hold" or
    "fire" to a table of time, fg, inv_out, inv_ref, track, sw1 and sw4. The
    window runs from sw4 rising in the fire runs to the end of the latch's input
    isolation, and the worst kick in it is kept with its sign.
    """
    for key in [(side, shot) for side in ("below", "above") for shot in ("hold", "fire")]:
        if key not in runs:
            raise MeasureError(f"no {key[0]} {key[1]} run")

    starts, ends = [], []
    for side in ("below", "above"):
        fire = runs[side, "fire"]
        rise = last_rise(fire["time"], fire["sw4"], vdd / 2)
        hold_rises = crossings(runs[side, "hold"]["time"], runs[side, "hold"]["sw4"], vdd / 2, rising=True)
        if np.any(np.abs(hold_rises - rise) < 10e-9):
            raise MeasureError(f"the {side} hold run fires too")
        starts.append(rise)
        ends.append(isolation_time(fire["time"], fire["track"], rise, vdd))
    start, stop = max(starts), max(ends)
    grid = np.linspace(start, stop, points)

    def signal(run):
        return np.interp(grid, run["time"], run["inv_out"] - run["inv_ref"])

    for run in runs.values():
        if grid[0] < run["time"][0] or grid[-1] > run["time"][-1]:
            raise MeasureError("the fire window lies outside a run")
    held = {side: signal(runs[side, "hold"]) for side in ("below", "above")}
    moved = {side: signal(runs[side, "fire"]) - held[side] for side in ("below", "above")}
    kick = kick_at_zero(moved["below"], moved["above"], held["below"], held["above"])
    worst = int(np.argmax(np.abs(kick)))

    sampled = {}
    for side in ("below", "above"):
        hold = runs[side, "hold"]
        when = equalize_end(hold["time"], hold["sw1"], start, vdd)
        sampled[side] = value_at(hold["time"], hold["fg"], when)
    step = sampled["above"] - sampled["below"]
    if abs(step) < 1e-6:
        raise MeasureError("fg ends at the same level on both sides, so no gain can be taken")
    gain = (value_at(grid, held["above"], grid[worst]) - value_at(grid, held["below"], grid[worst])) / step

    return {
        "kick_out_mv": float(kick[worst]) * 1e3,
        "amplify_gain": float(gain),
        "kickback_mv": float(kick[worst] / gain) * 1e3,
        "isolation_ns": (stop - start) * 1e9,
    }
