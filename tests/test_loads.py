import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loads  # noqa: E402
import measure  # noqa: E402

NETLIST = """* two cells
.subckt other wwl0 vss
C1 wwl0 vss 9e-15
.ends other
.subckt column wwl0 rwl0 bl vss
X1 bl wwl0 q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw1 wwl0 vss 1.5e-16
Cw2 bl wwl0
+ 0.5f
Cw3 rwl0 vss 4e-16
.ends column
"""


def test_wire_capacitance_sums_every_capacitor_on_the_net():
    assert loads.wire_capacitance(NETLIST, "wwl0") == pytest.approx(2.0e-16)
    assert loads.wire_capacitance(NETLIST, "rwl0") == pytest.approx(4.0e-16)
    # the other subcircuit's capacitor on a net of the same name is not the column's
    assert loads.wire_capacitance(NETLIST, "wwl0", cell="other") == pytest.approx(9e-15)


def test_wire_capacitance_of_a_schematic_fails():
    schematic = ".subckt column wwl0 vss\nX1 a wwl0 b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends column\n"
    with pytest.raises(measure.MeasureError):
        loads.wire_capacitance(schematic, "wwl0")
    with pytest.raises(measure.MeasureError):
        loads.wire_capacitance(NETLIST, "wwl0", cell="missing")


def test_spice_numbers():
    assert loads.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert loads.spice_number("3meg") == pytest.approx(3e6)
    assert loads.spice_number("1e-16") == pytest.approx(1e-16)
    with pytest.raises(measure.MeasureError):
        loads.spice_number("w=1")


def test_charge_known_answer():
    # 2 uA for 5 ns of a 10 ns trace, taken over part of it
    time = [k * 1e-9 for k in range(11)]
    current = [2e-6 if 2 <= k <= 6 else 0.0 for k in range(11)]
    assert loads.charge(time, current, 2e-9, 6e-9) == pytest.approx(8e-15)
    assert loads.charge(time, current, 7e-9, 10e-9) == pytest.approx(0.0, abs=1e-25)
    assert loads.charge(time, current, 6.5e-9, 7e-9) == pytest.approx(0.25e-15)
    with pytest.raises(measure.MeasureError):
        loads.charge(time, current, 5e-9, 20e-9)


def test_column_width_missing_layout_fails(tmp_path):
    with pytest.raises(loads.BenchError):
        loads.column_width_um(str(tmp_path / "none.gds"))


CONTROL = """* control
.subckt kalvault_ctrl clk we wsel0 w0_0 vddh vss
Xclock clk write_q vss vss vddh vddh write_clk sky130_fd_sc_hd__or2b_4
X1 write_clk en0 vss vss vddh vddh wsel0 sky130_fd_sc_hd__nor2_1
X2 write_clk en1 vss vss vddh vddh w0_0 sky130_fd_sc_hd__nor2_1
X3 clk en2 vss vss vddh vddh rsel0 sky130_fd_sc_hd__nor2_1
cwire_write_clk write_clk vss 30f
cwire_clk clk vss 50f
.ends kalvault_ctrl
"""


def test_write_clock_load_counts_its_gates_and_its_wire():
    # two gates of 2 fF on the write clock and 30 fF of wire; the read gate on clk is not its load
    assert loads.write_clock_load(CONTROL, 2e-15) == pytest.approx(34e-15)
    assert loads.write_clock_load(CONTROL, 3e-15) == pytest.approx(36e-15)


def test_write_clock_load_without_gates_or_wire_fails():
    with pytest.raises(measure.MeasureError):
        loads.write_clock_load(CONTROL.replace("cwire_write_clk write_clk vss 30f\n", ""), 2e-15)
    with pytest.raises(measure.MeasureError):
        loads.write_clock_load(CONTROL.replace("write_clk", "other_clk"), 2e-15)
    with pytest.raises(measure.MeasureError):
        loads.write_clock_load(CONTROL.replace("kalvault_ctrl", "other"), 2e-15)
