import numpy as np
import pytest

from orcham_meas import MeasureError
from orcham_meas.drift import drift_mv, largest
from conftest import VDD, ramp_wave


def drift_waves(release, slope, searches=()):
    time = np.arange(0, 200e-6, 10e-9)
    sw2 = ramp_wave(time, [(0.5e-6, 0.0), (release, VDD)], start=VDD)
    sw3 = ramp_wave(time, [step for when in searches for step in ((when, VDD), (when + 0.4e-6, 0.0))])
    fg = 0.7 + slope * np.clip(time - release, 0, None)
    return time, fg, sw2, sw3


def test_known_slope_both_signs():
    time, fg, sw2, sw3 = drift_waves(2e-6, -25.0, searches=[10e-6, 20e-6])
    assert drift_mv(time, fg, sw2, sw3, VDD, 160e-6) == pytest.approx(-25.0 * 160e-6 * 1e3, rel=1e-3)
    time, fg, sw2, sw3 = drift_waves(2e-6, 12.5)
    assert drift_mv(time, fg, sw2, sw3, VDD, 160e-6) == pytest.approx(12.5 * 160e-6 * 1e3, rel=1e-3)


def test_settling_before_the_first_search_is_left_out():
    time, fg, sw2, sw3 = drift_waves(2e-6, -25.0, searches=[5e-6, 20e-6])
    fg = fg + 1.5e-3 * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / 0.5e-6))
    assert drift_mv(time, fg, sw2, sw3, VDD, 160e-6) == pytest.approx(-25.0 * 160e-6 * 1e3, abs=0.01)


def test_search_right_after_the_release_fails():
    time, fg, sw2, sw3 = drift_waves(2e-6, 1.0, searches=[2.5e-6])
    with pytest.raises(MeasureError):
        drift_mv(time, fg, sw2, sw3, VDD, 160e-6)


def test_end_inside_a_search_fails():
    time, fg, sw2, sw3 = drift_waves(2e-6, 1.0, searches=[161.9e-6])
    with pytest.raises(MeasureError):
        drift_mv(time, fg, sw2, sw3, VDD, 160e-6)


def test_no_release_fails():
    time = np.arange(0, 200e-6, 10e-9)
    sw2 = ramp_wave(time, [(0.5e-6, 0.0)], start=VDD)
    with pytest.raises(MeasureError):
        drift_mv(time, time, sw2, np.zeros_like(time), VDD, 160e-6)


@pytest.mark.parametrize("values, worst", [([-4.0, 8.0], 8.0), ([8.0, -4.0], 8.0), ([3.0, -7.5], -7.5), ([-7.5, 3.0], -7.5)])
def test_largest_keeps_sign(values, worst):
    assert largest(values) == worst


def test_power_up_rise_of_sw2_is_not_a_release():
    time = np.arange(0, 200e-6, 10e-9)
    sw2 = ramp_wave(time, [(0.15e-6, VDD), (0.5e-6, 0.0), (2e-6, VDD)], start=0.0)
    fg = 0.7 + 20.0 * np.clip(time - 2e-6, 0, None)
    sw3 = np.zeros_like(time)
    assert drift_mv(time, fg, sw2, sw3, VDD, 160e-6) == pytest.approx(20.0 * 160e-6 * 1e3, rel=1e-3)


def test_sw2_that_never_falls_fails():
    time = np.arange(0, 200e-6, 10e-9)
    with pytest.raises(MeasureError):
        drift_mv(time, time, np.full_like(time, VDD), np.zeros_like(time), VDD, 160e-6)
