# ==============================================================================
# test_ctrl_spice.py  netlist reading and the clock gate check
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ctrl_spice", ROOT / "rtl" / "ctrl_spice.py")
ctrl_spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctrl_spice)


def test_gated_clock_and_tie_cell(cases):
    cells = ctrl_spice.read_netlist(cases / "ctrl_gated.v")
    ctrl_spice.check_clock(cells)
    spice = ctrl_spice.write_spice(cells, ctrl_spice.read_cell_pins(ctrl_spice.CELL_LIBRARY), "ctrl_gated.v",
                                   ctrl_spice.read_wire_load(ctrl_spice.LIBERTY))
    assert "x_4_ EN CLK VSS VSS VDD VDD clock sky130_fd_sc_hd__and2_2" in spice
    assert "x_5_ VSS VSS VDD VDD one _5__lo sky130_fd_sc_hd__conb_1" in spice
    assert "x_6_ clock one EN VSS VSS VDD VDD RDY sky130_fd_sc_hd__dfrtp_2" in spice


@pytest.mark.parametrize("name", ["ctrl_ungated.v", "ctrl_nand_clock.v"])
def test_clock_not_from_an_and_of_en_fails(cases, name):
    with pytest.raises(ctrl_spice.NetlistError, match="clock"):
        ctrl_spice.check_clock(ctrl_spice.read_netlist(cases / name))


def test_ripple_stages_and_clock_gate_pass(cases):
    cells = ctrl_spice.read_netlist(cases / "ctrl_ripple.v")
    ctrl_spice.check_clock(cells)
    spice = ctrl_spice.write_spice(cells, ctrl_spice.read_cell_pins(ctrl_spice.CELL_LIBRARY), "ctrl_ripple.v",
                                   ctrl_spice.read_wire_load(ctrl_spice.LIBERTY))
    assert "x_7_ clock run_n VSS VSS VDD VDD gated sky130_fd_sc_hd__dlclkp_1" in spice
    assert "x_11_ first_n one run VSS VSS VDD VDD RDY sky130_fd_sc_hd__dfrtp_1" in spice


@pytest.mark.parametrize("change, message", [
    # a ripple stage that EN low does not hold in reset
    ((".D(first_n), .Q(first), .RESET_B(run)", ".D(first_n), .Q(first), .RESET_B(one)"), "not held in reset"),
    # a flop on a ripple clock that EN low does not hold in reset
    ((".D(one), .Q(RDY), .RESET_B(run)", ".D(one), .Q(RDY), .RESET_B(one)"), "_11_ on ripple clock"),
    (("sky130_fd_sc_hd__dfrtp_1 _11_ (.CLK(first_n), .D(one), .Q(RDY), .RESET_B(run))",
      "sky130_fd_sc_hd__dfxtp_1 _11_ (.CLK(first_n), .D(one), .Q(RDY))"), "_11_ on ripple clock"),
    # a stage clocked from a gate that is not an inverter or buffer
    (("sky130_fd_sc_hd__inv_2 _10_", "sky130_fd_sc_hd__clkinv_2 _10_"), "clkinv_2"),
    # the clock gate fed by the ungated clock
    ((".CLK(clock), .GATE(run_n)", ".CLK(CLK), .GATE(run_n)"), "0 drivers"),
])
def test_ripple_stage_faults_fail(cases, tmp_path, change, message):
    netlist = tmp_path / "ctrl.v"
    text = (cases / "ctrl_ripple.v").read_text()
    assert change[0] in text
    netlist.write_text(text.replace(*change))
    with pytest.raises(ctrl_spice.NetlistError, match=message):
        ctrl_spice.check_clock(ctrl_spice.read_netlist(netlist))


def test_open_flop_pin_fails(cases, tmp_path):
    netlist = tmp_path / "ctrl.v"
    netlist.write_text((cases / "ctrl_gated.v").read_text().replace(".RESET_B(EN)", ""))
    cells = ctrl_spice.read_netlist(netlist)
    with pytest.raises(ctrl_spice.NetlistError, match="RESET_B is not connected"):
        ctrl_spice.write_spice(cells, ctrl_spice.read_cell_pins(ctrl_spice.CELL_LIBRARY), "ctrl.v",
                               ctrl_spice.read_wire_load(ctrl_spice.LIBERTY))


# ------------------------------------------------------------------------------
# Wire loads
# ------------------------------------------------------------------------------
LIBERTY_HEAD = """library (cells) {
    capacitive_load_unit(1.0000000000, "pf");
    wire_load("Small") {
      capacitance : 2.0e-05;
      resistance : 0.07;
      slope : 10.0;
      fanout_length( 1, 20.0);
      fanout_length( 2, 30.0);
    }
    default_wire_load : "Small" ;
}
"""


def test_wire_load_by_fanout(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text(LIBERTY_HEAD)
    model = ctrl_spice.read_wire_load(liberty)
    assert ctrl_spice.wire_capacitance(1, model) == pytest.approx(0.4e-15)
    assert ctrl_spice.wire_capacitance(2, model) == pytest.approx(0.6e-15)
    assert ctrl_spice.wire_capacitance(5, model) == pytest.approx(1.2e-15)
    assert ctrl_spice.wire_capacitance(0, model) == 0


def test_inner_nets_get_loads_and_ports_keep_theirs(cases):
    cells = ctrl_spice.read_netlist(cases / "ctrl_gated.v")
    assert ctrl_spice.fanouts(cells) == {"clock": 1, "one": 1}
    spice = ctrl_spice.write_spice(cells, ctrl_spice.read_cell_pins(ctrl_spice.CELL_LIBRARY), "ctrl_gated.v",
                                   ctrl_spice.read_wire_load(ctrl_spice.LIBERTY))
    assert "cwclock clock VSS 0.330f" in spice
    assert "cwone one VSS 0.330f" in spice
    assert "cwen EN VSS 20f" in spice


@pytest.mark.parametrize("broken", [
    LIBERTY_HEAD.replace('"pf"', '"ff"'),
    LIBERTY_HEAD.replace("slope : 10.0;", ""),
    LIBERTY_HEAD.replace('default_wire_load : "Small"', 'default_wire_load : "Large"'),
])
def test_garbled_wire_load_fails(tmp_path, broken):
    liberty = tmp_path / "cells.lib"
    liberty.write_text(broken)
    with pytest.raises(ctrl_spice.NetlistError):
        ctrl_spice.read_wire_load(liberty)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ctrl_spice.NetlistError, match="not found"):
        ctrl_spice.read_wire_load(tmp_path / "none.lib")
