import numpy as np

from . import MeasureError
from .waves import average, crossings, value_at


def fire_windows(time, sw4, vdd):
    """(rise, fall) times of every complete sw4 pulse."""
    rises = crossings(time, sw4, vdd / 2, rising=True)
    falls = crossings(time, sw4, vdd / 2, rising=False)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            windows.append((float(rise), float(later[0])))
    return windows


def decisions(time, sw4, match, match_b, vdd, before=1e-9):
    """Latched decision at the end of each fire: 1, 0, or None where the outputs disagree."""
    result = []
    for _, fall in fire_windows(time, sw4, vdd):
        high = value_at(time, match, fall - before) > vdd / 2
        low = value_at(time, match_b, fall - before) > vdd / 2
        result.append(None if high == low else int(high))
    return result


def stopped_after(path):
    """Index of the search at which the deck stopped the run, or None if it ran to the end."""
    if not path.is_file():
        return None
    words = path.read_text().split()
    if len(words) != 3 or words[:2] != ["stopped_after", "="]:
        raise MeasureError(f"cannot read {path}: {' '.join(words)!r}")
    try:
        return int(float(words[2]))
    except ValueError:
        raise MeasureError(f"cannot read {path}: {words[2]!r} is not a search number") from None


def padded(decided, count):
    """Decisions of a run that stopped early, with None for every search it did not run."""
    if len(decided) > count:
        raise MeasureError(f"{len(decided)} fires for {count} expected decisions")
    return list(decided) + [None] * (count - len(decided))


def count_correct(decided, expected):
    if len(decided) != len(expected):
        raise MeasureError(f"{len(decided)} fires for {len(expected)} expected decisions")
    return sum(int(got == want) for got, want in zip(decided, expected))


def decision_delays(time, sw4, match, match_b, vdd, expected):
    """sw4 rise to both latch outputs on the right side, for each fire that changed them.

    A fire whose outputs were already right at its rise gives None, as does one
    that never reached the right state before sw4 fell.
    """
    windows = fire_windows(time, sw4, vdd)
    if len(windows) != len(expected):
        raise MeasureError(f"{len(windows)} fires for {len(expected)} expected decisions")
    level = vdd / 2
    delays = []
    for (rise, fall), want in zip(windows, expected):
        rising_output, falling_output = (match, match_b) if want else (match_b, match)
        if value_at(time, rising_output, rise) > level and value_at(time, falling_output, rise) < level:
            delays.append(None)
            continue
        ups = crossings(time, rising_output, level, rising=True)
        downs = crossings(time, falling_output, level, rising=False)
        ups = ups[(ups > rise) & (ups < fall)]
        downs = downs[(downs > rise) & (downs < fall)]
        right_at_end = (value_at(time, rising_output, fall) > level
                        and value_at(time, falling_output, fall) < level)
        if not right_at_end:
            delays.append(None)
            continue
        up = ups[-1] if len(ups) else rise
        down = downs[-1] if len(downs) else rise
        delays.append(float(max(up, down) - rise))
    return delays


def worst_delay(delays):
    timed = [delay for delay in delays if delay is not None]
    if not timed:
        raise MeasureError("no fire changed the latch, so no delay can be timed")
    return max(timed)


def supply_power(time, supplies, start, stop):
    """Average power delivered by bench sources, each given as (voltage, branch current)."""
    total = 0.0
    for volts, current in supplies:
        total += -volts * average(time, current, start, stop)
    return total


def power_window(time, sw3, vdd, searches, period, lead=0.5e-6):
    """Window of `searches` search periods, starting just before the first search."""
    rises = crossings(time, sw3, vdd / 2, rising=True)
    if not len(rises):
        raise MeasureError("sw3 never rises, so no search took place")
    start = float(rises[0]) - lead
    return start, start + searches * period


def expected_from(text):
    if not text or set(text) - {"0", "1"}:
        raise MeasureError(f"expected decisions must be a string of 0 and 1, got {text!r}")
    return [int(char) for char in text]


def alternating(count):
    """Decisions of the search pattern: even searches lie at the reference, odd one above it."""
    return [int(index % 2 == 0) for index in range(count)]


def as_array(values):
    return np.asarray(values, dtype=float)
