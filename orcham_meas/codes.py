import math
import re
from pathlib import Path

from . import MeasureError

ERROR = re.compile(r"^error_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def sample_error(post_log):
    """error_mv of one threshold run, from its post-processing log."""
    found = ERROR.findall(Path(post_log).read_text())
    if len(found) != 1:
        raise MeasureError(f"expected one error_mv in {post_log}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"garbled error_mv in {post_log}: {found[0]!r}") from None


def sample_errors(run_folder, corner):
    """error_mv of every mismatch sample of one corner in a signoff sim folder, by sample number."""
    runs = Path(run_folder) / "spec" / "threshold"
    # signoff names a run CORNER_sample_N, or CORNER_PARAMETER_VALUE_sample_N under --at
    sample = re.compile(rf"^{re.escape(corner)}(?:_[a-z]+_[-+.0-9e]+)*_sample_(?P<sample>\d+)$")
    errors = {}
    for folder in sorted(runs.iterdir() if runs.is_dir() else []):
        match = sample.match(folder.name)
        if not match:
            continue
        post = folder / "post.log"
        if not post.is_file():
            raise MeasureError(f"sample {folder} has no post.log")
        errors[int(match.group("sample"))] = sample_error(post)
    if not errors:
        raise MeasureError(f"no {corner} samples under {runs}")
    return errors


def statistics(values):
    """Mean, sample sigma and |mean| + 3 sigma of at least two errors."""
    values = list(values)
    if len(values) < 2:
        raise MeasureError(f"need at least two samples, got {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, abs(mean) + 3 * sigma
