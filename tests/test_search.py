import numpy as np
import pytest

from orcham_meas import MeasureError
from orcham_meas import search
from conftest import VDD, ramp_wave

FIRES = [5e-6, 15e-6, 25e-6]
TICK = 100e-9


def latch_waves(time, fires, decided, delays, start=0):
    sw4 = ramp_wave(time, [step for fire in fires for step in ((fire, VDD), (fire + TICK, 0.0))])
    match_steps, state = [], start
    for fire, value, delay in zip(fires, decided, delays):
        if value != state:
            match_steps.append((fire + delay, VDD * value))
            state = value
    match = ramp_wave(time, match_steps, start=VDD * start)
    match_b = VDD - match
    return sw4, match, match_b


def test_decisions_and_count(time):
    sw4, match, match_b = latch_waves(time, FIRES, [1, 0, 1], [5e-9] * 3)
    decided = search.decisions(time, sw4, match, match_b, VDD)
    assert decided == [1, 0, 1]
    assert search.count_correct(decided, [1, 0, 1]) == 3
    assert search.count_correct(decided, [1, 1, 1]) == 2


def test_outputs_that_agree_are_no_decision(time):
    sw4, match, _ = latch_waves(time, FIRES, [1, 0, 1], [5e-9] * 3)
    assert search.decisions(time, sw4, match, match, VDD) == [None, None, None]


def test_fire_count_must_match():
    with pytest.raises(MeasureError):
        search.count_correct([1, 0], [1, 0, 1])


@pytest.mark.parametrize("delays", [[3e-9, 7e-9, 4e-9], [7e-9, 3e-9, 4e-9], [4e-9, 3e-9, 7e-9]])
def test_worst_delay_whatever_the_order(time, delays):
    sw4, match, match_b = latch_waves(time, FIRES, [1, 0, 1], delays)
    timed = search.decision_delays(time, sw4, match, match_b, VDD, [1, 0, 1])
    assert timed == pytest.approx(delays, abs=0.02e-9)
    assert search.worst_delay(timed) == pytest.approx(7e-9, abs=0.02e-9)


def test_delay_counts_from_the_rising_edge(time):
    # a measure taken from the falling edge of sw4 would read about 95 ns less
    sw4, match, match_b = latch_waves(time, FIRES, [1, 0, 1], [40e-9] * 3)
    timed = search.decision_delays(time, sw4, match, match_b, VDD, [1, 0, 1])
    assert search.worst_delay(timed) == pytest.approx(40e-9, abs=0.02e-9)


def test_unchanged_and_wrong_fires_are_not_timed(time):
    sw4, match, match_b = latch_waves(time, FIRES, [1, 1, 0], [5e-9, 5e-9, 9e-9])
    timed = search.decision_delays(time, sw4, match, match_b, VDD, [1, 0, 0])
    assert timed[0] == pytest.approx(5e-9, abs=0.02e-9)
    assert timed[1] is None
    assert timed[2] == pytest.approx(9e-9, abs=0.02e-9)


def test_no_timed_fire_fails():
    with pytest.raises(MeasureError):
        search.worst_delay([None, None])


def test_power_of_known_currents(time):
    row = np.full_like(time, -1e-6)
    drivers = np.full_like(time, -0.25e-6)
    power = search.supply_power(time, [(1.8, row), (1.8, drivers)], 1e-6, 31e-6)
    assert power == pytest.approx(1.8 * 1.25e-6)


def test_power_averages_pulses(time):
    pulses = np.where((time % 10e-6) < 1e-6, -10e-6, 0.0)
    power = search.supply_power(time, [(2.0, pulses)], 0.0, 30e-6)
    assert power == pytest.approx(2.0e-6, rel=1e-3)


def test_power_window_starts_before_the_first_search(time):
    sw3 = ramp_wave(time, [(3e-6, VDD), (3.4e-6, 0.0), (13e-6, VDD), (13.4e-6, 0.0)])
    start, stop = search.power_window(time, sw3, VDD, 2, 10e-6)
    assert start == pytest.approx(2.5001e-6, abs=1e-9)
    assert stop == pytest.approx(22.5001e-6, abs=1e-9)


def test_power_window_needs_a_search(time):
    with pytest.raises(MeasureError):
        search.power_window(time, np.zeros_like(time), VDD, 2, 10e-6)


def test_expected_patterns():
    assert search.alternating(4) == [1, 0, 1, 0]
    assert search.expected_from("0110") == [0, 1, 1, 0]
    with pytest.raises(MeasureError):
        search.expected_from("01x")
