import pytest

from orcham_meas import MeasureError, extraction

TILE = """* orcham_row, extracted by Magic
.subckt orcham_row fg bd[0] live[0] stored[0] sw3 VDD VSS
X0 xdata0_diff stored[0] live[0] VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C0 fg bd[0] 1.1f
C1 live[0] bd[0] 0.2f
C2 stored[0] live[0] 300a
C3 xdata0_diff sw3 0.05f
C4 live[0] VSS 2f
C5 bd[0]
+ sw3 0.4f
C6 fg live[0] 0.02f
C7 xlatch_hold_p xdata0_diff 0.01f
.ends
"""


def test_quiet_coupling_moves_to_ground_and_keeps_each_total():
    text, moved = extraction.ground_quiet_coupling(TILE)
    lines = text.splitlines()
    assert moved == 3
    assert "C0 fg bd[0] 1.1f" in lines
    assert "C4 live[0] VSS 2f" in lines
    assert "C5 bd[0] sw3 0.4f" in lines
    assert "C6 fg live[0] 0.02f" in lines
    assert "C7 xlatch_hold_p xdata0_diff 0.01f" in lines
    grounded = {line.split()[1]: float(line.split()[3][:-1]) for line in lines if line.startswith("Cquiet")}
    assert grounded == pytest.approx({"bd[0]": 0.2, "live[0]": 0.5, "stored[0]": 0.3,
                                      "sw3": 0.05, "xdata0_diff": 0.05})
    assert lines[-1] == ".ends"


def test_devices_stay_as_they_are():
    text, _ = extraction.ground_quiet_coupling(TILE)
    assert "X0 xdata0_diff stored[0] live[0] VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" in text.splitlines()


@pytest.mark.parametrize("text", ["", TILE.replace(".ends\n", ""), TILE.replace(" VDD VSS\n", " VDD\n", 1),
                                  TILE.replace("300a", "lots")])
def test_broken_netlist_fails(text):
    with pytest.raises(MeasureError):
        extraction.ground_quiet_coupling(text)
