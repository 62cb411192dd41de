import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import drawn_cells  # noqa: E402
import spice_netlist  # noqa: E402

LIBERTY = """library ("cells") {
    wire_load("Small") {
      capacitance : 1.42e-05;
      slope : 8.0;
      fanout_length( 1, 20.0);
      fanout_length( 2, 30.0);
    }
    wire_load("Large") {
      slope : 50.0;
      fanout_length( 1, 200.0);
    }
    default_wire_load : "Small" ;
}
"""

SET_RC = """# cap units pf/um
set_layer_rc -layer li1 -capacitance 1.5e-04 -resistance 7e-02
set_layer_rc -layer met1 -capacitance 2.0E-04 -resistance 9e-04
set_wire_rc -signal -layer met1
set_wire_rc -clock -layer li1
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_wire_length_from_the_default_table_and_its_slope(tmp_path):
    lengths, slope = spice_netlist.wire_load_table(write(tmp_path, "cells.lib", LIBERTY))
    assert lengths == {1: 20.0, 2: 30.0} and slope == 8.0
    assert spice_netlist.wire_length(1, lengths, slope) == 20.0
    assert spice_netlist.wire_length(2, lengths, slope) == 30.0
    # beyond the table, the last length and the slope a fanout
    assert spice_netlist.wire_length(5, lengths, slope) == 54.0


def test_signal_capacitance_is_the_signal_layers(tmp_path):
    # met1 for signals, not li1 of the clock; pF/um to F/um
    assert spice_netlist.signal_capacitance(write(tmp_path, "setRC.tcl", SET_RC)) == pytest.approx(2.0e-16)


def test_wire_estimate_inputs_missing_fail(tmp_path):
    with pytest.raises(SystemExit):
        spice_netlist.wire_load_table(write(tmp_path, "a.lib", LIBERTY.replace("default_wire_load", "other")))
    with pytest.raises(SystemExit):
        spice_netlist.wire_load_table(write(tmp_path, "b.lib", LIBERTY.replace('"Small" ;', '"Tiny" ;')))
    with pytest.raises(SystemExit):
        spice_netlist.signal_capacitance(write(tmp_path, "c.tcl", SET_RC.replace("set_wire_rc -signal", "#")))
    with pytest.raises(SystemExit):
        spice_netlist.signal_capacitance(write(tmp_path, "d.tcl", SET_RC.replace("pf/um", "ff/um")))


EXTRACTED = """* NGSPICE file created from cell.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 Y A VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 A Y 0.05f
C1 Y VSUBS 0.1f
.ends
"""
KIT_ORDER = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_drawn_cell_takes_the_kits_port_order_and_keeps_its_devices():
    lines, devices = drawn_cells.convert(EXTRACTED, "sky130_fd_sc_hd__inv_1", KIT_ORDER)
    assert lines[0] == ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
    assert lines[-1] == ".ends sky130_fd_sc_hd__inv_1"
    assert devices == 2
    # junction areas kept as extracted, the substrate named as the cell's body pin
    assert "ad=0.169 pd=1.82" in lines[1]
    assert "C1 Y VNB 0.1f" in lines


def test_drawn_cell_with_other_ports_or_no_devices_fails():
    with pytest.raises(SystemExit):
        drawn_cells.convert(EXTRACTED, "sky130_fd_sc_hd__inv_1", KIT_ORDER[:-1] + ["Z"])
    with pytest.raises(SystemExit):
        drawn_cells.convert(EXTRACTED, "sky130_fd_sc_hd__inv_2", KIT_ORDER)
    devices_removed = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X"))
    with pytest.raises(SystemExit):
        drawn_cells.convert(devices_removed, "sky130_fd_sc_hd__inv_1", KIT_ORDER)
