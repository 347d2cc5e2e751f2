# ==============================================================================
# test_vth_sweep.py  gate sources of the threshold step bench
# ==============================================================================
from pathlib import Path

import pytest

from dhatu.vth_sweep import DEVICES, PELGROM, with_gate_sources

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_source_goes_in_the_named_gate_only():
    text, found = with_gate_sources((CASES / "gate_sources.spice").read_text(), ("xm1",))
    lines = text.splitlines()
    assert "xm1 O A_xm1 S VSS" in " ".join(line for line in lines if line.startswith("xm1"))
    assert "vth_xm1 A_xm1 A dc 0" in lines
    assert any(line.startswith("xm2  VDD B S") for line in lines)
    assert found == {"xm1": (48.0, "sky130_fd_pr__nfet_01v8_lvt")}


def test_missing_device_stops_the_bench():
    with pytest.raises(SystemExit, match="xm9"):
        with_gate_sources((CASES / "gate_sources.spice").read_text(), ("xm1", "xm9"))


def test_every_listed_device_is_in_the_circuit():
    for block, names in DEVICES.items():
        _, found = with_gate_sources((ROOT / "circuit" / f"{block}.spice").read_text(), names)
        assert set(found) == set(names)
        assert all(model in PELGROM for _, model in found.values())
