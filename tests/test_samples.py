import numpy as np
import pytest

from orcham_meas import MeasureError
from orcham_meas.samples import error_statistics, idle_drift, threshold_errors
from conftest import VDD, ramp_wave


def sample_folders(root, values):
    for (corner, number), value in values.items():
        folder = root / "spec" / "threshold" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("trial 0.9 1\n")
        (folder / "post.log").write_text(f"flip_v = 1.0\nerror_mv = {value}\n")


def test_errors_by_corner_in_sample_order(tmp_path):
    sample_folders(tmp_path, {("tt", 1): 0.5, ("tt", 2): -1.25, ("tt", 10): 2.0, ("ss_cold", 1): 0.25})
    errors = threshold_errors(tmp_path)
    assert errors == {"tt": [0.5, -1.25, 2.0], "ss_cold": [0.25]}


def test_error_read_from_run_log_when_post_log_lacks_it(tmp_path):
    folder = tmp_path / "spec" / "threshold" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("error_mv = -3.5\n")
    assert threshold_errors(tmp_path) == {"tt": [-3.5]}


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        threshold_errors(tmp_path)


def test_empty_folder_fails(tmp_path):
    (tmp_path / "spec" / "threshold" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError):
        threshold_errors(tmp_path)


@pytest.mark.parametrize("text", ["error_mv = abc\n", "flip_v = 1.0\n", "error_mv = 1\nerror_mv = 2\n", "error_mv = nan\n"])
def test_garbled_or_missing_error_fails(tmp_path, text):
    folder = tmp_path / "spec" / "threshold" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    with pytest.raises(MeasureError):
        threshold_errors(tmp_path)


def test_statistics_known_answer_both_signs():
    mean, sigma, spread = error_statistics([1.0, 3.0])
    assert (mean, sigma) == pytest.approx((2.0, 2 ** 0.5))
    assert spread == pytest.approx(2.0 + 3 * 2 ** 0.5)
    mean, sigma, spread = error_statistics([-3.0, -1.0])
    assert mean == pytest.approx(-2.0)
    assert spread == pytest.approx(2.0 + 3 * 2 ** 0.5)


def test_statistics_need_two_samples():
    with pytest.raises(MeasureError):
        error_statistics([1.0])


def test_idle_drift_known_slope_with_searches_blanked():
    time = np.arange(0, 200e-6, 10e-9)
    sw2 = ramp_wave(time, [(0.5e-6, 0.0), (2e-6, VDD)], start=VDD)
    sw3 = ramp_wave(time, [(50e-6, VDD), (50.4e-6, 0.0)])
    fg = 0.7 - 20.0 * np.clip(time - 2e-6, 0, None)
    since, relative, end = idle_drift(time, fg, sw2, sw3, VDD, 160e-6)
    assert since[0] == pytest.approx(0.3e-6, abs=20e-9)
    assert end == pytest.approx(-20.0 * 160e-6 * 1e3, rel=1e-3)
    assert relative[-1] == pytest.approx(-20.0 * (160e-6 - 0.3e-6) * 1e3, rel=1e-3)
    during = (since > 47.6e-6) & (since < 48.8e-6)
    assert np.all(np.isnan(relative[during]))
    assert np.all(np.isfinite(relative[since < 47.4e-6]))
    assert np.all(np.isfinite(relative[since > 49.0e-6]))


def test_idle_drift_without_release_fails():
    time = np.arange(0, 200e-6, 10e-9)
    sw2 = np.full_like(time, VDD)
    with pytest.raises(MeasureError):
        idle_drift(time, time, sw2, np.zeros_like(time), VDD, 160e-6)
