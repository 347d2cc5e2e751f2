# ==============================================================================
# test_logic_bench.py  wake timer testbenches on known designs
# ==============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dhatu import logic_bench

ROOT = Path(__file__).resolve().parent.parent


def bench_in_copy(tmp_path, edit=None, path=None):
    """Run the logic bench on a copy of rtl/, tb/ and dhatu/, with one edit to the RTL."""
    for folder in ("rtl", "tb", "dhatu"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if edit:
        source = tmp_path / "rtl" / "ctrl.sv"
        old, new = edit
        text = source.read_text()
        assert old in text
        source.write_text(text.replace(old, new))
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "out")}
    if path is not None:
        environment["PATH"] = path
    result = subprocess.run([sys.executable, "-m", "dhatu.logic_bench"], cwd=tmp_path,
                            capture_output=True, text=True, env=environment)
    figures = {line.split(" = ")[0]: int(line.split(" = ")[1])
               for line in result.stdout.splitlines() if " = " in line}
    return result.returncode, figures


def test_figure_takes_the_one_line():
    assert logic_bench.figure("# note\nfailures = 3\nchecks = 9\n", "failures") == 3


@pytest.mark.parametrize("text", ["checks = 9\n", "failures = 1\nfailures = 0\n", "failures = x\n"])
def test_figure_missing_repeated_or_garbled_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(text, "failures")


def test_design_passes(tmp_path):
    code, figures = bench_in_copy(tmp_path)
    assert code == 0
    assert figures == {"failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("cycles", ["32", "128"])
def test_count_too_short_or_too_long_fails(tmp_path, cycles):
    code, figures = bench_in_copy(tmp_path, ("WAKE_CYCLES = 64", f"WAKE_CYCLES = {cycles}"))
    assert code == 0
    assert figures["failures"] > 0


def test_count_one_edge_short_fails(tmp_path):
    code, figures = bench_in_copy(tmp_path, ("assign full    = &count;", "assign full    = &count[WIDTH-1:1];"))
    assert code == 0
    assert figures["failures"] > 0


def test_counter_without_reset_leaves_rdy_unknown(tmp_path):
    edit = ("always_ff @(posedge clock or negedge run)\n        if (!run) count[0] <= 1'b0;",
            "always_ff @(posedge clock)\n        if (1'b0) count[0] <= 1'b0;")
    code, figures = bench_in_copy(tmp_path, edit)
    assert code == 0
    assert figures["reset_unknowns"] == 1


def test_missing_simulator_fails(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    os.symlink(shutil.which("yosys"), tools / "yosys")
    code, figures = bench_in_copy(tmp_path, path=str(tools))
    assert code != 0
    assert figures == {}
