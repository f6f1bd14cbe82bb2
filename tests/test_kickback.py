import numpy as np
import pytest

from orcham_meas import MeasureError
from orcham_meas.__main__ import main
from orcham_meas.kickback import kickback
from conftest import VDD, ramp_wave, write_table

TRIP = 0.85
GAIN = -30.0
RISE = 3.5e-6


def one_run(fg, fire, kick, load=0.0):
    """A measured search with fg held at `fg`; a fire adds `kick` plus `load` times the signal."""
    time = np.arange(3.0e-6, 3.7e-6, 0.05e-9)
    sw1 = ramp_wave(time, [(3.2e-6, VDD), (3.3e-6, 0.0)])
    sw4 = ramp_wave(time, [(RISE, VDD), (3.6e-6, 0.0)] if fire else [])
    track = ramp_wave(time, [(RISE + 0.5e-9, 0.0)] if fire else [], start=VDD)
    signal = GAIN * (fg - TRIP) * np.ones_like(time)
    if fire:
        step = np.clip((time - RISE) / 0.3e-9, 0, 1)
        signal = signal + kick * step + load * signal * np.clip((time - RISE) / 1e-9, 0, 1)
    return {"time": time, "fg": np.full_like(time, fg), "inv_out": TRIP + signal,
            "inv_ref": np.full_like(time, TRIP), "track": track, "sw1": sw1, "sw4": sw4}


def runs_for(kick, load=0.0, below=TRIP - 2.5e-3, above=TRIP + 2.5e-3):
    return {("below", "hold"): one_run(below, False, kick), ("below", "fire"): one_run(below, True, kick, load),
            ("above", "hold"): one_run(above, False, kick), ("above", "fire"): one_run(above, True, kick, load)}


def test_known_kick_and_gain():
    figures = kickback(runs_for(4e-3), VDD)
    assert figures["kick_out_mv"] == pytest.approx(4.0, rel=1e-2)
    assert figures["amplify_gain"] == pytest.approx(GAIN, rel=1e-2)
    assert figures["kickback_mv"] == pytest.approx(4.0 / GAIN, rel=1e-2)


def test_negative_kick_refers_to_a_positive_step_on_fg():
    figures = kickback(runs_for(-4e-3), VDD)
    assert figures["kick_out_mv"] == pytest.approx(-4.0, rel=1e-2)
    assert figures["kickback_mv"] == pytest.approx(4.0 / 30.0, rel=1e-2)


def test_load_in_proportion_to_the_signal_is_not_a_kick():
    figures = kickback(runs_for(2e-3, load=0.3), VDD)
    assert figures["kick_out_mv"] == pytest.approx(2.0, rel=2e-2)


def test_sides_in_either_order_give_the_same_answer():
    swapped = runs_for(4e-3, below=TRIP + 2.5e-3, above=TRIP - 2.5e-3)
    figures = kickback(swapped, VDD)
    assert figures["amplify_gain"] == pytest.approx(GAIN, rel=1e-2)
    assert figures["kickback_mv"] == pytest.approx(4.0 / GAIN, rel=1e-2)


def test_missing_run_fails():
    runs = runs_for(4e-3)
    del runs["above", "hold"]
    with pytest.raises(MeasureError):
        kickback(runs, VDD)


def test_hold_run_that_fires_fails():
    runs = runs_for(4e-3)
    runs["below", "hold"] = runs["below", "fire"]
    with pytest.raises(MeasureError):
        kickback(runs, VDD)


def test_equal_sides_fail():
    with pytest.raises(MeasureError):
        kickback(runs_for(4e-3, below=TRIP, above=TRIP), VDD)


def test_command_reads_the_four_files(tmp_path, capsys):
    for (side, shot), run in runs_for(4e-3).items():
        write_table(tmp_path / f"kick_{side}_{shot}.txt", run)
    assert main(["kickback", "--prefix", str(tmp_path / "kick"), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "kick_out_mv = 4" in out
    assert "amplify_gain = -30" in out


def test_command_with_a_missing_file_exits_non_zero(tmp_path, capsys):
    for (side, shot), run in runs_for(4e-3).items():
        if shot == "hold":
            write_table(tmp_path / f"kick_{side}_{shot}.txt", run)
    assert main(["kickback", "--prefix", str(tmp_path / "kick"), "--vdd", "1.8"]) == 2
    assert "no waveform file" in capsys.readouterr().err
