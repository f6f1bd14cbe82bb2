import re
from pathlib import Path

from . import MeasureError
from .samples import sample_error


def sample_errors(run_folder, corner):
    """error_mv of every mismatch sample of one corner in a signoff sim folder, by sample number."""
    runs = Path(run_folder) / "spec" / "threshold"
    # signoff names a run CORNER_sample_N, or CORNER_PARAMETER_VALUE_sample_N under --at
    sample = re.compile(rf"^{re.escape(corner)}(?:_[a-z]+_[-+.0-9e]+)*_sample_(?P<sample>\d+)$")
    errors = {}
    for folder in sorted(runs.iterdir() if runs.is_dir() else []):
        match = sample.match(folder.name)
        if match:
            errors[int(match.group("sample"))] = sample_error(folder)
    if not errors:
        raise MeasureError(f"no {corner} samples under {runs}")
    return errors
