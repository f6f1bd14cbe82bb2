import numpy as np
import pytest

from orcham_meas import MeasureError
from orcham_meas import energy
from conftest import VDD, ramp_wave

ROW = """.subckt orcham_row a b
+ sw3 VDD VSS
* DRIVERS
xdata0 a b sw3 bd[0] VDD VSS xor_driver
xoffset VDD sw3 bo VDD VSS ref_driver
xcore fg bd[0] bo
+ sw3 VDD VSS orcham_core
xlatch inv_ref inv_out sw4 match match_b VDD VSS sa_latch
xwires fg bd[0] VSS orcham_wires
.ends orcham_row
"""

TICK = 100e-9
SEARCH = 2e-6


def test_split_gives_each_block_its_supply():
    text = energy.split_supplies(ROW)
    lines = text.splitlines()
    assert lines[0] == ".subckt orcham_row_split a b sw3 VDD_DRIVERS VDD_CORE VDD_LATCH VSS"
    assert "xdata0 a b sw3 bd[0] VDD_DRIVERS VSS xor_driver" in lines
    assert "xoffset VDD_DRIVERS sw3 bo VDD_DRIVERS VSS ref_driver" in lines
    assert "xcore fg bd[0] bo sw3 VDD_CORE VSS orcham_core" in lines
    assert "xlatch inv_ref inv_out sw4 match match_b VDD_LATCH VSS sa_latch" in lines
    assert lines[-1] == ".ends orcham_row_split"
    assert " VDD " not in text


def test_split_refuses_an_unknown_block_on_vdd():
    with pytest.raises(MeasureError):
        energy.split_supplies(ROW.replace("xwires fg bd[0] VSS", "xextra fg bd[0] VDD"))


@pytest.mark.parametrize("text", ["", ROW.replace(".ends orcham_row\n", ""), ROW.replace(" VDD VSS\n", " VSS\n", 1)])
def test_split_refuses_a_broken_netlist(text):
    with pytest.raises(MeasureError):
        energy.split_supplies(text)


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
