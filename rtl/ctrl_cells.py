#!/usr/bin/env python3
# ==============================================================================
# ctrl_cells.py  extract the kit layouts of the cells ctrl uses
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ctrl_spice import CELL_LIBRARY, PDK_ROOT, ROOT, NetlistError, read_cell_pins, subckt_pins  # noqa: E402

CELL_LAYOUTS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/mag"
MAGIC_RC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
KIT_CELL = re.compile(r"sky130_fd_sc_hd__\w+")

# Capacitance only, every coupling kept, with the devices' junction areas.
EXTRACT = """\
load {layout}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o {output}
"""


class ExtractError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
def used_cells(netlist):
    """Kit cell names instantiated in a SPICE netlist, in order of first use."""
    if not netlist.is_file():
        raise ExtractError(f"netlist not found: {netlist}")
    cells = []
    for line in netlist.read_text().splitlines():
        if line[:1].lower() == "x":
            name = line.split()[-1]
            if KIT_CELL.fullmatch(name) and name not in cells:
                cells.append(name)
    if not cells:
        raise ExtractError(f"{netlist}: no kit cells")
    return cells


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
def extract(cells, work):
    script = []
    for cell in cells:
        layout = CELL_LAYOUTS / f"{cell}.mag"
        if not layout.is_file():
            raise ExtractError(f"no kit layout for {cell}: {layout}")
        script.append(EXTRACT.format(layout=layout, output=f"{cell}.spice"))
    script.append("quit -noprompt\n")
    (work / "extract.tcl").write_text("".join(script))

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), "extract.tcl"]
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise ExtractError("magic not found") from error
    except subprocess.TimeoutExpired as error:
        raise ExtractError("magic did not finish within 300 s") from error
    (work / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractError(f"magic exited with {result.returncode}, see {work / 'magic.log'}")


def collect(cells, work, kit_pins):
    """The extracted subcircuits, each with the kit netlist's port order."""
    blocks = []
    for cell in cells:
        path = work / f"{cell}.spice"
        if not path.is_file():
            raise ExtractError(f"magic wrote no netlist for {cell}, see {work / 'magic.log'}")
        text = path.read_text()
        match = re.search(rf"^\.subckt {cell}\b.*?^\.ends\b", text, re.M | re.S)
        if not match:
            raise ExtractError(f"{path}: no subcircuit {cell}")
        pins = subckt_pins(match.group(0)).get(cell)
        if pins != kit_pins.get(cell):
            raise ExtractError(f"{cell}: extracted ports {pins} differ from the kit netlist's {kit_pins.get(cell)}")
        transistors = [line for line in match.group(0).splitlines() if re.search(r"\s\S*fet\S*\s", line)]
        if any(not re.search(r"\bad=\S+.*\bas=", line) for line in transistors):
            raise ExtractError(f"{cell}: an extracted transistor carries no junction areas")
        blocks.append(in_fixed_order(match.group(0)))
    return blocks


def in_fixed_order(block):
    """Magic writes the coupling capacitors in an order that changes from run
    to run, which moves the simulated figures in their fourth digit, so they
    are sorted by their nodes and numbered again."""
    lines = block.splitlines()
    capacitors = sorted(line.split()[1:] for line in lines if re.match(r"C\d+\s", line))
    rest = [line for line in lines if not re.match(r"C\d+\s", line)]
    numbered = [f"C{index} {' '.join(fields)}" for index, fields in enumerate(capacitors)]
    return "\n".join(rest[:-1] + numbered + rest[-1:])


def main():
    parser = argparse.ArgumentParser(description="Extract the kit layouts of the cells in a ctrl netlist.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "circuit/ctrl.spice")
    parser.add_argument("--output", type=Path, default=ROOT / "build/ctrl/cells.spice")
    arguments = parser.parse_args()

    try:
        kit_pins = read_cell_pins(CELL_LIBRARY)
        cells = used_cells(arguments.netlist)
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix="ctrl_cells_", dir=arguments.output.parent)).resolve()
        extract(cells, work)
        blocks = collect(cells, work, kit_pins)
    except (ExtractError, NetlistError) as error:
        sys.exit(f"ctrl_cells.py: error: {error}")
    shutil.rmtree(work)

    netlist = os.path.relpath(arguments.netlist, ROOT)
    header = [
        f"* Generated by rtl/ctrl_cells.py: the kit layouts of the cells in {netlist}, extracted by Magic",
        "* (capacitance only, with junction areas and the wiring inside each cell). Not committed.",
    ]
    arguments.output.write_text("\n".join(header) + "\n\n" + "\n\n".join(blocks) + "\n")
    print(f"ctrl_cells.py: wrote {len(blocks)} extracted cells to {arguments.output}")


if __name__ == "__main__":
    main()
