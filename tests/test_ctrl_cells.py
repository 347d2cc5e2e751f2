# ==============================================================================
# test_ctrl_cells.py  extraction of the logic's kit cells
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ctrl_cells", ROOT / "rtl" / "ctrl_cells.py")
ctrl_cells = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctrl_cells)

INVERTER = """\
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
C0 A Y 0.1f
.ends
"""
KIT_PINS = {"sky130_fd_sc_hd__inv_2": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def test_used_cells_in_order_of_first_use(tmp_path):
    netlist = tmp_path / "ctrl.spice"
    netlist.write_text(".subckt ctrl A Y\n"
                       "x1 A VSS VSS VDD VDD B sky130_fd_sc_hd__inv_2\n"
                       "x2 B C VSS VSS VDD VDD Y sky130_fd_sc_hd__and2_2\n"
                       "x3 Y VSS VSS VDD VDD D sky130_fd_sc_hd__inv_2\n"
                       "cw B VSS 1f\n.ends ctrl\n")
    assert ctrl_cells.used_cells(netlist) == ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__and2_2"]


def test_netlist_without_kit_cells_fails(tmp_path):
    netlist = tmp_path / "ctrl.spice"
    netlist.write_text(".subckt ctrl A Y\nr1 A Y 1k\n.ends ctrl\n")
    with pytest.raises(ctrl_cells.ExtractError, match="no kit cells"):
        ctrl_cells.used_cells(netlist)


def test_collect_keeps_the_subcircuit(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__inv_2.spice").write_text("* extracted\n\n" + INVERTER)
    blocks = ctrl_cells.collect(["sky130_fd_sc_hd__inv_2"], tmp_path, KIT_PINS)
    assert blocks == [INVERTER.rstrip("\n")]


def test_capacitors_in_a_fixed_order(tmp_path):
    shuffled = INVERTER.replace("C0 A Y 0.1f\n", "C0 VPWR Y 0.3f\nC1 A Y 0.1f\nC2 VGND A 0.2f\n")
    (tmp_path / "sky130_fd_sc_hd__inv_2.spice").write_text(shuffled)
    block = ctrl_cells.collect(["sky130_fd_sc_hd__inv_2"], tmp_path, KIT_PINS)[0]
    assert block.splitlines()[-4:] == ["C0 A Y 0.1f", "C1 VGND A 0.2f", "C2 VPWR Y 0.3f", ".ends"]
    assert block.splitlines()[:3] == INVERTER.splitlines()[:3]


@pytest.mark.parametrize("change, message", [
    (("A VGND VNB VPB VPWR Y", "VGND A VNB VPB VPWR Y"), "differ from the kit"),
    (("ad=0.169 pd=1.82 as=0.08775 ps=0.92 ", ""), "no junction areas"),
    ((".ends", ""), "no subcircuit"),
])
def test_collect_refuses_a_wrong_extraction(tmp_path, change, message):
    (tmp_path / "sky130_fd_sc_hd__inv_2.spice").write_text(INVERTER.replace(*change))
    with pytest.raises(ctrl_cells.ExtractError, match=message):
        ctrl_cells.collect(["sky130_fd_sc_hd__inv_2"], tmp_path, KIT_PINS)


def test_missing_netlist_from_magic_fails(tmp_path):
    with pytest.raises(ctrl_cells.ExtractError, match="no netlist"):
        ctrl_cells.collect(["sky130_fd_sc_hd__inv_2"], tmp_path, KIT_PINS)


def test_kit_inverter_extracts_with_junctions(tmp_path):
    netlist = tmp_path / "ctrl.spice"
    netlist.write_text(".subckt ctrl A Y\nx1 A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_2\n.ends ctrl\n")
    work = tmp_path / "work"
    work.mkdir()
    ctrl_cells.extract(["sky130_fd_sc_hd__inv_2"], work)
    kit_pins = ctrl_cells.read_cell_pins(ctrl_cells.CELL_LIBRARY)
    block = ctrl_cells.collect(["sky130_fd_sc_hd__inv_2"], work, kit_pins)[0]
    assert block.count("sky130_fd_pr__") == 4  # two fingers of each device
    assert "ad=" in block and "\nC" in block
