import re
from pathlib import Path

import numpy as np

from . import MeasureError
from .drift import drift_mv
from .waves import crossings

SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
ERROR = re.compile(r"^\s*error_mv\s*=\s*(\S+)\s*$")


def sample_error(folder):
    """error_mv of one threshold sample, from the post's log or, failing that, the run's log."""
    found = []
    for name in ("post.log", "run.log"):
        path = Path(folder) / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = ERROR.match(line)
            if match:
                try:
                    found.append(float(match.group(1)))
                except ValueError:
                    raise MeasureError(f"{path}: garbled line {line.strip()!r}") from None
        if found:
            break
    if len(found) != 1:
        raise MeasureError(f"{folder}: expected one error_mv line, found {len(found)}")
    if not np.isfinite(found[0]):
        raise MeasureError(f"{folder}: error_mv is not a number")
    return found[0]


def threshold_errors(run_folder):
    """error_mv of every sample in a signoff run folder, by corner and sample number."""
    bench = Path(run_folder) / "spec" / "threshold"
    if not bench.is_dir():
        raise MeasureError(f"no threshold runs in {bench}")
    errors = {}
    for folder in sorted(bench.iterdir()):
        match = SAMPLE.match(folder.name)
        if not folder.is_dir() or not match:
            continue
        corner, number = match.group(1), int(match.group(2))
        errors.setdefault(corner, {})[number] = sample_error(folder)
    if not errors:
        raise MeasureError(f"no mismatch samples in {bench}")
    return {corner: [values[number] for number in sorted(values)] for corner, values in errors.items()}


def error_statistics(values):
    """Mean, sigma and abs(mean) + 3 sigma of a set of samples, sigma with n - 1."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError("a sigma needs at least two samples")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def idle_drift(time, fg, sw2, sw3, vdd, interval, settle=300e-9, guard=0.5e-6):
    """fg in mV against its level just after the release, over one refresh interval, with searches blanked.

    Times are counted from the release. Points from `guard` before sw3 rises to
    `guard` after it falls are NaN, so a plot breaks its line there and leaves out
    the plate edges. drift_mv opens its own window later, at rest, and scales
    it to the interval, so the last point differs from it by the settling.
    """
    falls = crossings(time, sw2, vdd / 2, rising=False)
    releases = crossings(time, sw2, vdd / 2, rising=True)
    releases = releases[releases > falls[0]] if len(falls) else releases[:0]
    if not len(releases):
        raise MeasureError("sw2 never rises after an auto-zero, so fg was never released")
    release = float(releases[0])
    end = drift_mv(time, fg, sw2, sw3, vdd, interval)

    inside = (time >= release + settle) & (time <= release + interval)
    since = time[inside] - release
    level = np.interp(release + settle, time, fg)
    relative = (fg[inside] - level) * 1e3
    blank = sw3 > vdd / 2
    for rise in crossings(time, sw3, vdd / 2, rising=True):
        falls = crossings(time, sw3, vdd / 2, rising=False)
        later = falls[falls > rise]
        stop = later[0] if len(later) else time[-1]
        blank |= (time > rise - guard) & (time < stop + guard)
    relative[blank[inside]] = np.nan
    return since, relative, end
