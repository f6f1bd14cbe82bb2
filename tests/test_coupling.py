import pytest

from orcham_meas import MeasureError, coupling

NETLIST = """* extracted
.subckt tile fg live[0] live[1] sw4 VSS
X0 a fg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 fg live[0] 0.02f
C1 live[1] fg 30a
C2 fg VSS 5.0f
C3 fg live[0] 0.015f
C4 sw4
+ fg 0.004f
C5 live[0] sw4 1f
.ends
"""


def test_sums_each_line_and_orders_largest_first():
    terms = coupling.coupling(NETLIST, "fg", ["live[[]*]", "sw4"])
    assert [net for net, _ in terms] == ["live[0]", "live[1]", "sw4"]
    assert dict(terms)["live[0]"] == pytest.approx(0.035)
    assert dict(terms)["live[1]"] == pytest.approx(0.03)
    assert dict(terms)["sw4"] == pytest.approx(0.004)


def test_leaves_out_nets_that_match_no_pattern():
    terms = coupling.coupling(NETLIST, "fg", ["sw4"])
    assert terms == [("sw4", pytest.approx(0.004))]


def test_units_scale_by_their_prefix():
    assert coupling.capacitance_ff("2p") == pytest.approx(2000.0)
    assert coupling.capacitance_ff("30a") == pytest.approx(0.03)
    assert coupling.capacitance_ff("1.5e-15") == pytest.approx(1.5)


def test_missing_node_fails():
    with pytest.raises(MeasureError):
        coupling.coupling(NETLIST, "fgr", ["sw4"])


def test_pattern_that_matches_nothing_fails():
    with pytest.raises(MeasureError):
        coupling.coupling(NETLIST, "fg", ["stored[[]*]"])


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        coupling.coupling("C0 fg sw4 lots\n", "fg", ["sw4"])


def test_command_prints_total_and_fails_without_netlist(tmp_path, capsys):
    from orcham_meas.__main__ import main

    path = tmp_path / "tile.spice"
    path.write_text(NETLIST)
    assert main(["coupling", "--netlist", str(path), "--lines", "live[[]*]", "sw4"]) == 0
    assert "fg_coupling_ff = 0.069" in capsys.readouterr().out
    assert main(["coupling", "--netlist", str(tmp_path / "none.spice"), "--lines", "sw4"]) == 2
