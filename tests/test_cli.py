import numpy as np

from orcham_meas.__main__ import main
from conftest import VDD, ramp_wave, write_table
from test_search import latch_waves


def run_search_file(tmp_path, time, decisions, start):
    """Three fires 10 us apart with the given latch decisions, judged against 101."""
    fires = [5e-6 + 10e-6 * k for k in range(3)]
    sw4, match, match_b = latch_waves(time, fires, decisions, [6e-9, 8e-9, 6e-9], start=start)
    sw3 = ramp_wave(time, [step for fire in fires for step in ((fire - 0.3e-6, VDD), (fire + 0.1e-6, 0.0))])
    row = np.full_like(time, -0.5e-6)
    write_table(tmp_path / "search.txt", {"time": time, "v(sw3)": sw3, "v(sw4)": sw4, "v(match)": match,
                                          "v(match_b)": match_b, "i(vrow)": row, "i(vio)": row / 5})
    return main(["search", "--file", str(tmp_path / "search.txt"), "--vdd", "1.8", "--expect", "101",
                 "--period", "10e-6"])


def test_search_figures_from_a_file(tmp_path, time, capsys):
    assert run_search_file(tmp_path, time, [1, 0, 1], start=0) == 0
    out = capsys.readouterr().out
    assert "correct_decisions = 3" in out
    assert "delay_ns = 8" in out
    assert "power_uw = 1.08" in out


def test_all_wrong_decisions_give_a_count_and_no_delay(tmp_path, time, capsys):
    assert run_search_file(tmp_path, time, [0, 1, 0], start=1) == 0
    captured = capsys.readouterr()
    assert "correct_decisions = 0" in captured.out
    assert "timed_fires = 0" in captured.out
    assert "delay_ns" not in captured.out
    assert "delay_ns is not given" in captured.err


def test_missing_vector_exits_non_zero(tmp_path, time, capsys):
    write_table(tmp_path / "search.txt", {"time": time, "v(sw4)": time})
    assert main(["search", "--file", str(tmp_path / "search.txt"), "--vdd", "1.8"]) == 2
    assert "missing" in capsys.readouterr().err


def test_threshold_from_a_log(tmp_path, capsys):
    (tmp_path / "run.log").write_text("trial 0.8 1\ntrial 1.0 0\nstep_mv = 40\ntrim_step_mv = 40\n")
    assert main(["threshold", "--log", str(tmp_path / "run.log"), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "error_mv = 0" in out
    assert "trim_ratio = 1" in out


def test_missing_log_exits_non_zero(tmp_path):
    assert main(["threshold", "--log", str(tmp_path / "run.log"), "--vdd", "1.8"]) == 2


def test_drift_reports_the_larger_magnitude(tmp_path, capsys):
    time = np.arange(0, 200e-6, 10e-9)
    sw2 = ramp_wave(time, [(0.5e-6, 0.0), (2e-6, VDD)], start=VDD)
    sw3 = np.zeros_like(time)
    for name, slope in (("drift_d16.txt", 10.0), ("drift_d0.txt", -30.0)):
        fg = 0.7 + slope * np.clip(time - 2e-6, 0, None)
        write_table(tmp_path / name, {"time": time, "fg": fg, "sw2": sw2, "sw3": sw3})
    files = [arg for name in ("drift_d16.txt", "drift_d0.txt") for arg in ("--file", str(tmp_path / name))]
    assert main(["drift", *files, "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "drift_d16_mv = 1.6\n" in out
    assert "drift_mv = -4.8\n" in out


def test_run_stopped_at_a_wrong_decision_gives_the_count_alone(tmp_path, time, capsys):
    """A deck that stopped after the second fire: the searches after it count as wrong."""
    fires = [5e-6, 15e-6]
    sw4, match, match_b = latch_waves(time, fires, [1, 1], [6e-9, 8e-9], start=0)
    sw3 = ramp_wave(time, [step for fire in fires for step in ((fire - 0.3e-6, VDD), (fire + 0.1e-6, 0.0))])
    row = np.full_like(time, -0.5e-6)
    write_table(tmp_path / "search.txt", {"time": time, "v(sw3)": sw3, "v(sw4)": sw4, "v(match)": match,
                                          "v(match_b)": match_b, "i(vrow)": row, "i(vio)": row / 5})
    (tmp_path / "search_stopped.txt").write_text("stopped_after = 1\n")
    assert main(["search", "--file", str(tmp_path / "search.txt"), "--vdd", "1.8", "--expect", "101",
                 "--period", "10e-6", "--stopped", str(tmp_path / "search_stopped.txt")]) == 0
    captured = capsys.readouterr()
    assert "correct_decisions = 1" in captured.out
    assert "power_uw" not in captured.out
    assert "delay_ns" not in captured.out
    assert "stopped at the wrong decision of search 1" in captured.err


def test_stop_file_that_disagrees_with_the_fires_exits_non_zero(tmp_path, time):
    run_search_file(tmp_path, time, [1, 0, 1], start=0)
    (tmp_path / "search_stopped.txt").write_text("stopped_after = 0\n")
    assert main(["search", "--file", str(tmp_path / "search.txt"), "--vdd", "1.8", "--expect", "101",
                 "--stopped", str(tmp_path / "search_stopped.txt")]) == 2


def test_unreadable_stop_file_exits_non_zero(tmp_path, time):
    run_search_file(tmp_path, time, [1, 0, 1], start=0)
    (tmp_path / "search_stopped.txt").write_text("stopped after one\n")
    assert main(["search", "--file", str(tmp_path / "search.txt"), "--vdd", "1.8", "--expect", "101",
                 "--stopped", str(tmp_path / "search_stopped.txt")]) == 2
