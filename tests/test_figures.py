import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "datasheet"))

from figures import RunError, core_source, main, read_figures  # noqa: E402


def write_log(path, text):
    path.write_text(text)
    return path


def test_figures_and_time_from_a_log(tmp_path):
    log = write_log(tmp_path / "noise.tt.log",
                    "noise tt: fg_reset_uv=122.32, noise_3sigma_mv=0.41229, range_v=0.8..0.9\n"
                    "Not a sign-off.\nexit 0 after 12 s\n")
    figures, seconds = read_figures(log, "noise", "tt")
    assert figures == [("fg_reset_uv", "122.32"), ("noise_3sigma_mv", "0.41229"), ("range_v", "0.8..0.9")]
    assert seconds == 12


@pytest.mark.parametrize("text", [
    "noise tt: fg_reset_uv=122.32\n",
    "noise tt: fg_reset_uv=122.32\nexit 1 after 3 s\n",
    "noise tt: fg_reset_uv=none\nexit 0 after 3 s\n",
    "noise tt: no line 'name = number' was printed\nexit 0 after 3 s\n",
    "noise tt: a=1, b=2 and 3 more\nexit 0 after 3 s\n",
    "noise ss_cold: a=1\nexit 0 after 3 s\n",
    "SIGNOFF ERROR: bad configuration\nexit 2 after 1 s\n",
])
def test_broken_run_fails(tmp_path, text):
    log = write_log(tmp_path / "noise.tt.log", text)
    with pytest.raises(RunError):
        read_figures(log, "noise", "tt")


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunError):
        read_figures(tmp_path / "noise.tt.log", "noise", "tt")


def cells(tmp_path, text):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)
    return tmp_path


def test_core_source(tmp_path):
    assert core_source(cells(tmp_path / "a", "* orcham_core, extracted by Magic\n.subckt orcham_core fg\n"),
                       "noise", "tt") == "extracted"
    assert core_source(cells(tmp_path / "b", ".subckt orcham_core fg\n"), "noise", "tt") == "schematic"
    assert core_source(cells(tmp_path / "c", ".subckt sa_latch inp inn\n"), "noise", "tt") == "no core"
    with pytest.raises(RunError):
        core_source(tmp_path / "d", "noise", "tt")


def test_table_fails_on_any_broken_run(tmp_path):
    logs, folders = tmp_path / "logs", tmp_path / "runs"
    logs.mkdir()
    write_log(logs / "noise.tt.log", "noise tt: a=1\nexit 0 after 5 s\n")
    cells(folders / "noise.tt", "* orcham_core, extracted by Magic\n")
    out = tmp_path / "figures.md"
    arguments = ["--logs", str(logs), "--folders", str(folders), "--out", str(out)]
    assert main(arguments + ["noise.tt"]) == 0
    assert "| noise | tt | a | 1 | extracted | 5 |" in out.read_text()
    assert main(arguments + ["noise.tt", "kickback.tt"]) == 1
