# ==============================================================================
# test_flow.py  flow report readers
# ==============================================================================
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)

STA_LOG = """\
Startpoint: _40_ (rising edge-triggered flip-flop clocked by clk)
           0.62   slack (MET)
worst slack max 5.1303
worst slack min -0.0420
"""


def test_slacks_setup_and_hold_in_order():
    assert run_flow.slacks(STA_LOG) == (5.1303, -0.042)
    swapped = "worst slack min 0.2000\nworst slack max 3.0000\n"
    assert run_flow.slacks(swapped) == (3.0, 0.2)


@pytest.mark.parametrize("text", [
    "worst slack max 5.1303\n",
    "worst slack max 5.1\nworst slack min 0.1\nworst slack min 0.2\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 1e+30\nworst slack min 0.1\n",
    "",
])
def test_slacks_missing_repeated_or_unbounded_fail(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.slacks(text)


def test_slacks_garbled_fails():
    with pytest.raises(ValueError):
        run_flow.slacks("worst slack max 5.1.3\nworst slack min 0.1\n")


def test_drc_count(tmp_path):
    report = tmp_path / "6_drc_count.rpt"
    report.write_text("12\n")
    assert run_flow.drc_count(report) == 12
    report.write_text("DRC not supported on this platform\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.drc_count(report)
    with pytest.raises(run_flow.FlowError):
        run_flow.drc_count(tmp_path / "missing.rpt")


def test_metric(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert run_flow.metric(metrics, "detailedroute__route__drc_errors") == 3
    with pytest.raises(run_flow.FlowError):
        run_flow.metric(metrics, "detailedroute__antenna__violating__nets")
    with pytest.raises(run_flow.FlowError):
        run_flow.metric(tmp_path / "missing.json", "detailedroute__route__drc_errors")


ROUTED = """\
module ctrl (CLK, EN, RDY);
 input CLK;
 input EN;
 output RDY;
 sky130_fd_sc_hd__and2_2 _15_ (.A(EN),
    .B(CLK),
    .X(clock));
 sky130_fd_sc_hd__clkbuf_1 clkbuf_0_clock (.A(clock),
    .X(clknet_0_clock));
 sky130_fd_sc_hd__clkbuf_8 delaybuf_0_clk (.A(clknet_0_clock),
    .X(net9));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(net9));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input2 (.A(EN),
    .X(net1));
 sky130_fd_sc_hd__dfrtp_1 _21_ (.CLK(net9),
    .D(net1),
    .RESET_B(EN),
    .Q(RDY));
endmodule
"""


def test_clock_tree_cells_counts_what_cts_names(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text(ROUTED)
    assert run_flow.clock_tree_cells(netlist) == 3
    netlist.write_text(ROUTED.replace("clkbuf_0_clock", "_30_").replace("delaybuf_0_clk", "_31_"))
    assert run_flow.clock_tree_cells(netlist) == 1


@pytest.mark.parametrize("text", ["", "module other (A);\nendmodule\n"])
def test_clock_tree_cells_without_the_netlist_fails(tmp_path, text):
    netlist = tmp_path / "6_final.v"
    if text:
        netlist.write_text(text)
    with pytest.raises(run_flow.FlowError):
        run_flow.clock_tree_cells(netlist)
