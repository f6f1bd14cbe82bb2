import re

from . import MeasureError

TRIAL = re.compile(r"^trial\s+(\S+)\s+(\S+)\s*$")
STEP = re.compile(r"^step_mv\s*=\s*(\S+)\s*$")
TRIM_STEP = re.compile(r"^trim_step_mv\s*=\s*(\S+)\s*$")


def read_log(text):
    """Trim trials ("trial VOLTS DECISION"), the unit step and the trim step from a threshold bench log."""
    trials, steps, trim_steps = [], [], []
    for line in text.splitlines():
        line = line.strip()
        match = TRIAL.match(line)
        if match:
            try:
                volts, decision = float(match.group(1)), int(match.group(2))
            except ValueError:
                raise MeasureError(f"garbled trial line: {line!r}") from None
            if decision not in (0, 1):
                raise MeasureError(f"trial decision must be 0 or 1: {line!r}")
            trials.append((volts, decision))
        for pattern, found, name in ((STEP, steps, "step"), (TRIM_STEP, trim_steps, "trim step")):
            match = pattern.match(line)
            if match:
                try:
                    found.append(float(match.group(1)))
                except ValueError:
                    raise MeasureError(f"garbled {name} line: {line!r}") from None
    if len(steps) != 1:
        raise MeasureError(f"expected one step_mv line, found {len(steps)}")
    if len(trim_steps) != 1:
        raise MeasureError(f"expected one trim_step_mv line, found {len(trim_steps)}")
    return trials, steps[0], trim_steps[0]


def flip_point(trials):
    """Trim voltage at which the decision turns from match (1) to no match (0).

    A larger trim voltage pulls fg further down, so every trial below the flip
    must read 1 and every trial above it 0.
    """
    if not trials:
        raise MeasureError("no trim trials")
    ordered = sorted(trials)
    ones = [volts for volts, decision in ordered if decision == 1]
    zeros = [volts for volts, decision in ordered if decision == 0]
    if not ones or not zeros:
        raise MeasureError("the trim range never brackets the flip")
    if max(ones) >= min(zeros):
        raise MeasureError("trials are not monotonic in the trim voltage")
    return (max(ones) + min(zeros)) / 2


def error_mv(flip_volts, vdd, step_mv, trim_step_mv):
    """Node-referred threshold error from the trim charge at the flip.

    Ideally the decision turns when the trim moves fg by half a unit step. The
    trim's own step at full swing scales the flip voltage onto fg, so a trim
    capacitor that differs from a drawn unit (which also couples to fg through
    its plate line) leaves no error of its own.
    """
    if step_mv <= 0:
        raise MeasureError(f"unit step must be positive, got {step_mv}")
    if trim_step_mv <= 0:
        raise MeasureError(f"trim step must be positive, got {trim_step_mv}")
    return flip_volts / vdd * trim_step_mv - 0.5 * step_mv
