import numpy as np
import pytest

from orcham_meas import MeasureError
from orcham_meas import energy
from conftest import VDD, ramp_wave

TICK = 100e-9
SEARCH = 2e-6


TILE = """* orcham_row, extracted by Magic
.subckt orcham_row bd[0] live[0] sw3 sw4 match VDD VSS
X0 xdata0_diff stored[0] live[0] VDD sky130_fd_pr__pfet_01v8 ad=0.13 pd=1.05 as=0.12 ps=1.42 w=0.42 l=0.15
X1 bd[0] sw3 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X2 VDD xcore_xinverter_power_b xcore_xinverter_main_top
+ VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 match xlatch_set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
X4 inv_out xlatch_track_b xlatch_hold_n VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1.75
C0 VDD fg 0.96f
C1 sw4 VDD 0.5f
C2 VDD VSS 20f
.ends
"""


def test_split_extracted_gives_each_element_its_block():
    lines = energy.split_extracted(TILE).splitlines()
    assert lines[0] == ".subckt orcham_row_split bd[0] live[0] sw3 sw4 match VDD_DRIVERS VDD_CORE VDD_LATCH VSS"
    assert lines[1].startswith("X0 xdata0_diff stored[0] live[0] VDD_DRIVERS ")
    assert lines[2].startswith("X1 bd[0] sw3 VDD_DRIVERS VDD_DRIVERS ")
    assert lines[3].startswith("X2 VDD_CORE xcore_xinverter_power_b xcore_xinverter_main_top VDD_CORE ")
    assert lines[4].startswith("X3 match xlatch_set_b VDD_LATCH VDD_LATCH ")
    assert lines[5].startswith("X4 inv_out xlatch_track_b xlatch_hold_n VDD_LATCH ")
    assert lines[6].startswith("X5 VDD_CORE VDD_CORE VDD_CORE VDD_CORE ")
    assert lines[7:10] == ["C0 VDD_CORE fg 0.96f", "C1 sw4 VDD_LATCH 0.5f", "C2 VDD_CORE VSS 20f"]
    assert lines[-1] == ".ends orcham_row_split"


def test_split_extracted_refuses_vdd_on_an_unknown_net():
    with pytest.raises(MeasureError):
        energy.split_extracted(TILE.replace("C1 sw4 VDD", "C1 somewhere VDD"))


@pytest.mark.parametrize("text", ["", TILE.replace(".ends\n", ""), TILE.replace(" VDD VSS\n", " VSS\n", 1)])
def test_split_extracted_refuses_a_broken_netlist(text):
    with pytest.raises(MeasureError):
        energy.split_extracted(text)


def search_wires(time, starts):
    sw1 = ramp_wave(time, [step for start in starts for step in ((start, VDD), (start + TICK, 0.0))])
    sw3 = ramp_wave(time, [step for start in starts for step in ((start, VDD), (start + 4 * TICK, 0.0))])
    sw4 = ramp_wave(time, [step for start in starts for step in ((start + 3 * TICK, VDD), (start + 4 * TICK, 0.0))])
    return {"sw1": sw1, "sw3": sw3, "sw4": sw4}


def pulse_current(time, windows, amps):
    current = np.zeros_like(time)
    for low, high in windows:
        current[(time >= low) & (time < high)] = -amps
    return current


def test_split_by_tick_has_known_answer():
    time = np.arange(0, 10e-6, 0.5e-9)
    starts = [1e-6, 1e-6 + SEARCH, 1e-6 + 2 * SEARCH]
    wires = search_wires(time, starts)
    inverter = pulse_current(time, [(start + 20e-9, start + 60e-9) for start in starts], 2e-6)
    latch = pulse_current(time, [(start + 3 * TICK + 20e-9, start + 3 * TICK + 30e-9) for start in starts], 5e-6)
    plates = pulse_current(time, [(start + 4 * TICK + 10e-9, start + 4 * TICK + 20e-9) for start in starts], 1e-6)
    split = energy.energy_split(time, wires, {"core": inverter, "latch": latch, "drivers": plates},
                                VDD, 0.5e-6, 0.5e-6 + 3 * SEARCH)
    assert split["core", "equalize"] == pytest.approx(3 * VDD * 2e-6 * 40e-9, rel=0.02)
    assert split["latch", "fire"] == pytest.approx(3 * VDD * 5e-6 * 10e-9, rel=0.02)
    assert split["drivers", "return"] == pytest.approx(3 * VDD * 1e-6 * 10e-9, rel=0.05)
    assert split["core", "amplify"] == pytest.approx(0.0, abs=1e-18)
    assert split["drivers", "idle"] == pytest.approx(0.0, abs=1e-18)


def test_blocks_keep_their_own_charge_in_both_orders():
    time = np.arange(0, 4e-6, 0.5e-9)
    wires = search_wires(time, [1e-6])
    small = pulse_current(time, [(1.02e-6, 1.06e-6)], 1e-6)
    large = pulse_current(time, [(1.02e-6, 1.06e-6)], 3e-6)
    for first, second in ((small, large), (large, small)):
        split = energy.energy_split(time, wires, {"a": first, "b": second}, VDD, 0.5e-6, 3e-6)
        ratio = split["b", "equalize"] / split["a", "equalize"]
        assert ratio == pytest.approx(3.0 if first is small else 1 / 3, rel=0.01)


def test_auto_zero_and_idle_ticks():
    time = np.arange(0, 4e-6, 0.5e-9)
    sw1 = ramp_wave(time, [(1e-6, VDD), (1.4e-6, 0.0)])
    wires = {"sw1": sw1, "sw3": np.zeros_like(time), "sw4": np.zeros_like(time)}
    current = pulse_current(time, [(1.1e-6, 1.2e-6), (2.5e-6, 2.6e-6)], 1e-6)
    split = energy.energy_split(time, wires, {"core": current}, VDD, 0.5e-6, 3.5e-6)
    assert split["core", "auto_zero"] == pytest.approx(VDD * 1e-6 * 100e-9, rel=0.02)
    assert split["core", "idle"] == pytest.approx(VDD * 1e-6 * 100e-9, rel=0.02)


def test_missing_wire_and_window_outside_fail():
    time = np.arange(0, 4e-6, 0.5e-9)
    wires = search_wires(time, [1e-6])
    current = pulse_current(time, [(1.02e-6, 1.06e-6)], 1e-6)
    with pytest.raises(MeasureError):
        energy.energy_split(time, {"sw1": wires["sw1"], "sw3": wires["sw3"]}, {"core": current}, VDD, 0.5e-6, 3e-6)
    with pytest.raises(MeasureError):
        energy.energy_split(time, wires, {"core": current}, VDD, 0.5e-6, 5e-6)
    with pytest.raises(MeasureError):
        energy.energy_split(time, wires, {"core": np.zeros_like(time)}, VDD, 0.5e-6, 3e-6)


def test_table_sums_per_search():
    split = {(block, kind): 0.0 for block in ("a", "b") for kind in energy.TICKS}
    split["a", "fire"] = 4e-12
    split["b", "idle"] = 2e-12
    lines = energy.table(split, 2, ["a", "b"]).splitlines()
    assert lines[-1] == "| total | 2.000 | 1.000 | 3.000 |"
    with pytest.raises(MeasureError):
        energy.table(split, 0, ["a", "b"])
