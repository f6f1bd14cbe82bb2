import pytest

from orcham_meas import MeasureError
from orcham_meas import flow

ROUTE_DRC = """violation type: Short
\tsrcs: net:_101_ net:_102_
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_103_ net:_104_
\tbbox = ( 30.1, 40.2 ) - ( 30.3, 40.4 ) on Layer met2
"""

LAYOUT_DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>m1.2</name></category></categories>
 <items>
  <item><category>m1.2</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
  <item><category>m1.2</category><values><value>edge-pair: (2,0;3,0)/(2,1;3,1)</value></values></item>
  <item><category>m1.2</category><values><value>edge-pair: (4,0;5,0)/(4,1;5,1)</value></values></item>
 </items>
</report-database>
"""


CLEAN_LAYOUT_DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <items>
 </items>
</report-database>
"""


def corner_text(setup, hold, slew=0, antennas=0):
    return (f"setup_slack_ns {setup}\nhold_slack_ns {hold}\nmax_slew_violations {slew}\n"
            f"max_capacitance_violations 0\nmax_fanout_violations 0\n"
            f"cell_area_um2 5919.4\nantenna_violations {antennas}\n")


def write_run(tmp_path, slow, fast, drc="", layout=CLEAN_LAYOUT_DRC):
    (tmp_path / "5_route_drc.rpt").write_text(drc)
    (tmp_path / "6_drc.lyrdb").write_text(layout)
    (tmp_path / "figures_slow.txt").write_text(slow)
    (tmp_path / "figures_fast.txt").write_text(fast)
    (tmp_path / "figures_typical.txt").write_text(corner_text(29.3, 0.31)
                                                  + "power_w 5.22e-06\nleakage_power_w 2.9e-09\n")
    return ["--reports", str(tmp_path), "--figures", str(tmp_path)]


def figures_of(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.strip().splitlines())}


def test_route_drc_counts_each_violation():
    assert flow.route_drc_count(ROUTE_DRC) == 2
    assert flow.route_drc_count("") == 0


def test_route_drc_rejects_an_unread_line():
    with pytest.raises(MeasureError):
        flow.route_drc_count("Total violations: 3\n")


def test_layout_drc_counts_items():
    assert flow.layout_drc_count(LAYOUT_DRC) == 3
    assert flow.layout_drc_count(CLEAN_LAYOUT_DRC) == 0


def test_layout_drc_rejects_garbled_or_foreign_files():
    with pytest.raises(MeasureError):
        flow.layout_drc_count(LAYOUT_DRC[:200])
    with pytest.raises(MeasureError):
        flow.layout_drc_count("<report><items/></report>")
    with pytest.raises(MeasureError):
        flow.layout_drc_count("<report-database><categories/></report-database>")


def test_figures_need_every_name_and_a_finite_value():
    names = ("setup_slack_ns", "hold_slack_ns")
    assert flow.read_figures("setup_slack_ns 1.5\nhold_slack_ns -0.25\n", names) == \
        {"setup_slack_ns": 1.5, "hold_slack_ns": -0.25}
    with pytest.raises(MeasureError):
        flow.read_figures("setup_slack_ns 1.5\n", names)
    with pytest.raises(MeasureError):
        flow.read_figures("setup_slack_ns 1.5\nhold_slack_ns INF\n", names)
    with pytest.raises(MeasureError):
        flow.read_figures("setup_slack_ns 1.5\nhold_slack_ns 1e+30\n", names)
    with pytest.raises(MeasureError):
        flow.read_figures("setup_slack_ns 1.5\nhold_slack_ns\n", names)
    with pytest.raises(MeasureError):
        flow.read_figures("setup_slack_ns 1.5\nsetup_slack_ns 2\nhold_slack_ns 1\n", names)


@pytest.mark.parametrize("slow_hold, fast_hold", [(0.23, -0.15), (-0.15, 0.23)])
def test_worst_slack_over_corners_in_both_orders(tmp_path, capsys, slow_hold, fast_hold):
    arguments = write_run(tmp_path, corner_text(26.7, slow_hold), corner_text(29.0, fast_hold))
    assert flow.main(arguments) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["hold_slack_ns"] == -0.15
    assert figures["setup_slack_ns"] == 26.7
    assert figures["power_uw"] == pytest.approx(5.22)
    assert figures["area_um2"] == pytest.approx(5919.4)


def test_violations_add_up(tmp_path, capsys):
    arguments = write_run(tmp_path, corner_text(26.7, 0.2, slew=2, antennas=1),
                          corner_text(29.0, 0.1, slew=1, antennas=1), drc=ROUTE_DRC, layout=LAYOUT_DRC)
    assert flow.main(arguments) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["route_drc_violations"] == 2
    assert figures["layout_drc_violations"] == 3
    assert figures["antenna_violations"] == 1
    assert figures["electrical_violations"] == 3
    assert figures["violations"] == 9


def test_missing_report_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, corner_text(26.7, 0.2), corner_text(29.0, 0.1))
    (tmp_path / "5_route_drc.rpt").unlink()
    assert flow.main(arguments) == 2
    assert "no report" in capsys.readouterr().err
