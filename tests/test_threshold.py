import pytest

from orcham_meas import MeasureError
from orcham_meas.threshold import error_mv, flip_point, read_log

LOG = """ngspice chatter
trial 0.9 1
trial 1.35 0
step_mv = 45.2
trim_step_mv = 40.1
trial 1.125 1
trial 1.2375 0
"""


def test_log_is_read():
    trials, step, trim_step = read_log(LOG)
    assert trials == [(0.9, 1), (1.35, 0), (1.125, 1), (1.2375, 0)]
    assert step == 45.2
    assert trim_step == 40.1


@pytest.mark.parametrize("text", [LOG.replace("step_mv = 45.2\n", ""), LOG + "step_mv = 40\n",
                                  LOG.replace("trial 0.9 1", "trial 0.9 2"), LOG.replace("step_mv = 45.2", "step_mv = x"),
                                  LOG.replace("trim_step_mv = 40.1\n", ""), LOG + "trim_step_mv = 40\n",
                                  LOG.replace("trim_step_mv = 40.1", "trim_step_mv = x")])
def test_garbled_logs_fail(text):
    with pytest.raises(MeasureError):
        read_log(text)


def test_repeated_trial_that_agrees_is_kept():
    trials, _, _ = read_log(LOG + "trial 1.35 0\n")
    assert trials.count((1.35, 0)) == 2
    assert flip_point(trials) == pytest.approx(1.18125)


def test_flip_lies_between_the_last_match_and_the_first_miss():
    trials, _, _ = read_log(LOG)
    assert flip_point(trials) == pytest.approx(1.18125)
    assert flip_point(list(reversed(trials))) == pytest.approx(1.18125)


@pytest.mark.parametrize("trials", [[], [(1.0, 1), (2.0, 1)], [(1.0, 0), (2.0, 0)], [(1.0, 0), (2.0, 1)],
                                    [(1.8, 0), (0.0, 1), (0.9, 1), (1.8, 1)]])
def test_unbracketed_or_reversed_trials_fail(trials):
    with pytest.raises(MeasureError):
        flip_point(trials)


def test_error_is_zero_at_half_a_unit_and_signed():
    assert error_mv(0.9, 1.8, 45.0, 45.0) == pytest.approx(0.0)
    assert error_mv(1.08, 1.8, 45.0, 45.0) == pytest.approx(4.5)
    assert error_mv(0.72, 1.8, 45.0, 45.0) == pytest.approx(-4.5)
    # half-size trim capacitor needs twice the voltage for the same charge
    assert error_mv(2.16, 1.8, 45.0, 22.5) == pytest.approx(4.5)


def test_trim_smaller_than_a_drawn_unit_leaves_no_error():
    # the drawn unit couples 10 % more to fg than the trim unit, so the flip
    # sits 10 % above VDD / 2 while the threshold itself is right
    assert error_mv(0.99, 1.8, 49.5, 45.0) == pytest.approx(0.0)
    assert error_mv(0.9, 1.8, 49.5, 45.0) == pytest.approx(-2.25)


def test_unit_and_trim_steps_are_not_swapped():
    assert error_mv(1.08, 1.8, 45.0, 30.0) == pytest.approx(-4.5)
    assert error_mv(1.08, 1.8, 30.0, 45.0) == pytest.approx(12.0)


@pytest.mark.parametrize("step, trim_step", [(0.0, 45.0), (45.0, 0.0), (-45.0, 45.0), (45.0, -1.0)])
def test_non_positive_steps_fail(step, trim_step):
    with pytest.raises(MeasureError):
        error_mv(0.9, 1.8, step, trim_step)
