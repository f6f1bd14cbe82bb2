import pytest

from orcham_meas import MeasureError
from orcham_meas.model import deck_text, need, parasitic_ff, read_echoes, step_errors, worst

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trip_v = 0.85641
fg_near             =  8.875578e-01
row_step_mv 0 = 51.009
fg_near             =  8.874056e-01
row_step_mv 15 = 51.2233
"""


def test_echoes_are_read_by_name_and_index():
    figures = read_echoes(LOG)
    assert need(figures, "trip_v") == 0.85641
    assert need(figures, ("row_step_mv", 0)) == 51.009
    assert need(figures, ("row_step_mv", 15)) == 51.2233


@pytest.mark.parametrize("key", ["fg_near", "leak_pa", ("row_step_mv", 7)])
def test_repeated_or_missing_figures_fail(key):
    with pytest.raises(MeasureError):
        need(read_echoes(LOG), key)


def test_garbled_figure_fails():
    with pytest.raises(MeasureError):
        read_echoes("trip_v = 0.8x\n")


def test_parasitic_is_total_less_the_units():
    # 16 data units of 10 fF and 379 fF in all leave 379 - 315 = 64 fF
    assert parasitic_ff(379.0, 160.0) == pytest.approx(64.0)


@pytest.mark.parametrize("total, data", [(300.0, 160.0), (0.0, 160.0), (379.0, -160.0)])
def test_impossible_capacitances_fail(total, data):
    with pytest.raises(MeasureError):
        parasitic_ff(total, data)


def test_error_is_model_minus_row_and_worst_keeps_its_sign():
    errors = step_errors({0: 51.0, 7: 51.0, 15: 51.0}, {0: 50.5, 7: 51.2, 15: 53.0})
    assert errors == pytest.approx({0: 0.5, 7: -0.2, 15: -2.0})
    assert worst(errors) == pytest.approx(-2.0)
    assert worst({0: 3.0, 7: -1.0}) == 3.0
    assert worst({0: -1.0, 7: 3.0}) == 3.0


def test_distances_must_agree():
    with pytest.raises(MeasureError):
        step_errors({0: 51.0, 7: 51.0}, {0: 51.0, 15: 51.0})


def test_deck_gets_models_and_cells_after_its_title():
    text = deck_text("Title line\n.include $ROOT/spice/orcham_row.spice\n.end\n", "/run/h.spice", "/run/c.spice", "/repo")
    lines = text.splitlines()
    assert lines[:3] == ["Title line", ".include /run/h.spice", ".include /run/c.spice"]
    assert ".include /repo/spice/orcham_row.spice" in lines
