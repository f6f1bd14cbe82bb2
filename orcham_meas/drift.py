from . import MeasureError
from .waves import crossings, value_at


def drift_mv(time, fg, sw2, sw3, vdd, interval, rest=1e-6, guard=50e-9):
    """fg's change at idle over one interval from the first auto-zero release.

    A release is sw2 rising after it fell for an auto-zero; a rise at power-up,
    before any fall, is not one. fg keeps settling capacitively for a few
    microseconds after the inverter powers down, so the window opens at rest,
    just before the first search (or rest after the release if no search
    comes), and both ends are in the idle state. The change over that window is
    scaled up to the whole interval.
    """
    falls = crossings(time, sw2, vdd / 2, rising=False)
    if not len(falls):
        raise MeasureError("sw2 never falls, so no auto-zero took place")
    releases = crossings(time, sw2, vdd / 2, rising=True)
    releases = releases[releases > falls[0]]
    if not len(releases):
        raise MeasureError("sw2 never rises after the auto-zero, so it was not released")
    release = float(releases[0])
    stop = release + interval
    searches = crossings(time, sw3, vdd / 2, rising=True)
    searches = searches[(searches > release) & (searches < stop)]
    start = float(searches[0]) - guard if len(searches) else release + rest
    if start < release + rest:
        raise MeasureError(f"the first search comes {(start - release) * 1e9:.0f} ns after the release, "
                           "before fg is at rest")
    for when in (start, stop):
        if value_at(time, sw3, when) > vdd / 2:
            raise MeasureError(f"sw3 is high at {when:.4g} s, so fg is not at idle")
    later = releases[releases > release]
    if len(later) and later[0] < stop:
        raise MeasureError("a second auto-zero falls inside the drift interval")
    change = value_at(time, fg, stop) - value_at(time, fg, start)
    return change * interval / (stop - start) * 1e3


def largest(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no drift values")
    return max(values, key=abs)
