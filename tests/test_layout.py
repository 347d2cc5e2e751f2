# ==============================================================================
# test_layout.py  core layout script against altered netlists
# ==============================================================================
import os
import shutil
import subprocess

import pytest

from conftest import ROOT

# the Makefile's default when PYTHON_EXE is unset
PYTHON = os.environ.get("PYTHON_EXE") or "python3"


@pytest.fixture(autouse=True, scope="module")
def klayout_python():
    found = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True)
    if found.returncode != 0:
        pytest.fail(f"{PYTHON} cannot import klayout.db, so the layout script cannot run")


def circuit_copy(folder, extra=""):
    for name in ("core.spice", "input_pairs.spice", "summing.spice"):
        shutil.copy(ROOT / "circuit" / name, folder / name)
    summing = folder / "summing.spice"
    summing.write_text(summing.read_text().replace(".ends summing", extra + "\n.ends summing"))
    return folder


def draw(folder, *options):
    return subprocess.run([PYTHON, str(ROOT / "layout" / "core.py"), str(folder / "core.gds"),
                           "--circuit", str(folder), *options], capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
def netlist_devices():
    names = set()
    for name in ("input_pairs.spice", "summing.spice"):
        for line in (ROOT / "circuit" / name).read_text().splitlines():
            if line[:1].lower() == "x" and "sky130_fd_pr__" in line:
                names.add(line.split()[0])
    return names


def test_every_device_placed_once(tmp_path):
    result = draw(circuit_copy(tmp_path), "--plan")
    assert result.returncode == 0, result.stderr
    islands = [set(line.split()) - {"-", "/"} for line in result.stdout.splitlines() if line.startswith("    ")]
    placed = [name for island in islands for name in island]
    assert len(placed) == len(set(placed))
    assert set(placed) == netlist_devices()
    for pair in ("xmn1 xmn2", "xmp1 xmp2 xrt1 xrt2", "xpfd xfi1 xfo1", "xtd xfa1 xfa2", "xgd xga1 xga2",
                 "xbsi xbso", "xci xco", "xbci xbco"):
        assert set(pair.split()) in islands


def test_new_devices_go_to_default_rows(tmp_path):
    extra = ("xnew1 GP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1\n"
             "xnew2 TA NB XS XS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1\n"
             "xnew3 XS NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1")
    result = draw(circuit_copy(tmp_path, extra), "--plan")
    assert result.returncode == 0, result.stderr
    rows = {}
    for line in result.stdout.splitlines():
        if not line.startswith(" "):
            row = line.strip()
        else:
            for name in line.split():
                rows[name] = row
    assert rows["xnew1"] == rows["xnew3"] == "nmos"
    assert rows["xnew2"] == "isolated"


@pytest.mark.parametrize("extra", ["", "xnew TA INN VDD sky130_fd_pr__res_high_po w=0.35 l=2",
                                   "xnew TA INN VSS sky130_fd_pr__res_high_po w=1 l=4"])
def test_layout_written(tmp_path, extra):
    result = draw(circuit_copy(tmp_path, extra))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "core.gds").stat().st_size > 0


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("card, says", [
    ("xbad GP NB VDD VSS sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1", "fits no row"),
    ("xbad GP NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.015 l=0.5 nf=2", "off the 5 nm grid"),
    ("xbad GP NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1", "cannot draw"),
    ("xbad TA INN VSS sky130_fd_pr__res_high_po w=0.3 l=3", "0.35 um wide at least"),
    ("vbad GP GN 0.1", "a source"),
    ("cbad GP VSS 1p", "no kit device"),
])
def test_refused(tmp_path, card, says):
    result = draw(circuit_copy(tmp_path, card))
    assert result.returncode != 0
    assert says in result.stderr
