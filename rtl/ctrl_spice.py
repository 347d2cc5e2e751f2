#!/usr/bin/env python3
# ==============================================================================
# ctrl_spice.py  type the synthesised ctrl netlist out as SPICE
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_LIBRARY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

SUBCKT_PORTS = ["VDD", "VSS", "EN", "TM", "PD", "PD_B", "TB", "TB_B", "CLK", "RDY"]
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
# outputs that Yosys may leave unconnected, each given a net of its own
OPEN_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}
FLOP = re.compile(r"sky130_fd_sc_hd__df\w+")
CLOCK_GATE = re.compile(r"sky130_fd_sc_hd__and2_\d+")
RIPPLE_BUFFER = re.compile(r"sky130_fd_sc_hd__(inv|buf)_\d+")
LATCH_GATE = re.compile(r"sky130_fd_sc_hd__dlclkp_\d+")
PORT_WIRE_LOAD = "20f"
RULE = "* " + "-" * 78

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
NET = rf"{IDENTIFIER}(?:\[\d+\])?"


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cell pin order
# ------------------------------------------------------------------------------
def subckt_pins(text):
    """Ports of each .subckt in SPICE text, continuation lines joined."""
    pins = {}
    current = None
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            fields = line.split()
            current = fields[1]
            pins[current] = [f for f in fields[2:] if "=" not in f]
        elif line.startswith("+") and current is not None:
            pins[current] += [f for f in line[1:].split() if "=" not in f]
        else:
            current = None
    return pins


def read_cell_pins(path):
    if not path.is_file():
        raise NetlistError(f"cell library not found: {path}")
    return subckt_pins(path.read_text())


# ------------------------------------------------------------------------------
# Wire-load model
# ------------------------------------------------------------------------------
def read_wire_load(path):
    """The Liberty's default wire-load model: farads per unit length, slope and fanout lengths."""
    if not path.is_file():
        raise NetlistError(f"Liberty file not found: {path}")
    text = path.read_text()
    unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"(\w+)"\s*\)', text)
    default = re.search(r'default_wire_load\s*:\s*"(\w+)"', text)
    if not unit or unit.group(2).lower() != "pf" or not default:
        raise NetlistError(f"{path}: no capacitance unit in pF or no default wire load")
    block = re.search(rf'wire_load\s*\(\s*"{default.group(1)}"\s*\)\s*\{{(.*?)\}}', text, re.S)
    if not block:
        raise NetlistError(f"{path}: wire load '{default.group(1)}' not found")
    number = r"([-+\d.eE]+)"
    capacitance = re.search(rf"\bcapacitance\s*:\s*{number}\s*;", block.group(1))
    slope = re.search(rf"\bslope\s*:\s*{number}\s*;", block.group(1))
    lengths = {int(fanout): float(length) for fanout, length
               in re.findall(rf"fanout_length\s*\(\s*(\d+)\s*,\s*{number}\s*\)", block.group(1))}
    if not capacitance or not slope or not lengths:
        raise NetlistError(f"{path}: wire load '{default.group(1)}' lacks capacitance, slope or fanout lengths")
    farads = float(capacitance.group(1)) * float(unit.group(1)) * 1e-12
    return farads, float(slope.group(1)), lengths


def wire_capacitance(fanout, model):
    """Estimated capacitance of a net driving `fanout` pins, extrapolated by the slope past the table."""
    farads, slope, lengths = model
    if fanout < 1:
        return 0.0
    if fanout in lengths:
        return farads * lengths[fanout]
    largest = max(lengths)
    return farads * (lengths[largest] + slope * (fanout - largest))


def fanouts(cells):
    """Pins on each inner net, less its driver."""
    counts = {}
    for _, _, connections in cells:
        for net in connections.values():
            counts[net] = counts.get(net, 0) + 1
    return {net: count - 1 for net, count in counts.items() if net not in SUBCKT_PORTS}


# ------------------------------------------------------------------------------
# Yosys netlist
# ------------------------------------------------------------------------------
def spice_net(name, where):
    if not re.fullmatch(NET, name):
        raise NetlistError(f"{where}: cannot use net '{name}' (constant or expression?)")
    return name.replace("[", "_").replace("]", "")


def read_netlist(path):
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path} (run make logic first)")
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    module_match = re.search(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module_match:
        raise NetlistError(f"{path}: no module found")
    module, port_list, body = module_match.groups()
    if module != "ctrl":
        raise NetlistError(f"{path}: module is '{module}', expected 'ctrl'")
    ports = [p.strip() for p in port_list.split(",")]
    if sorted(ports) != sorted(SUBCKT_PORTS[2:]):
        raise NetlistError(f"{path}: ports {ports} do not match {SUBCKT_PORTS[2:]}")

    declaration = re.compile(rf"(input|output|wire)\s+(?:\[\d+:\d+\]\s*)?{IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*")
    instance = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.S)
    connection = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")

    cells = []
    line = text.count("\n", 0, module_match.start(3)) + 1
    for raw in body.split(";"):
        start = line + raw[: len(raw) - len(raw.lstrip())].count("\n")
        line += raw.count("\n")
        statement = raw.strip()
        if not statement or declaration.fullmatch(statement):
            continue
        where = f"{path}:{start}: '{' '.join(statement.split())[:60]}'"
        match = instance.fullmatch(statement)
        if not match:
            raise NetlistError(f"{where}: cannot parse")
        cell_type, name, connections_text = match.groups()
        connections = dict(connection.findall(connections_text))
        if connection.sub("", connections_text).replace(",", "").strip():
            raise NetlistError(f"{where}: cannot parse the pin connections")
        cells.append((cell_type, name, {pin: spice_net(net, where) for pin, net in connections.items()}))
    if not cells:
        raise NetlistError(f"{path}: no cells found")
    return cells


# ------------------------------------------------------------------------------
# Clock gate
# ------------------------------------------------------------------------------
def check_clock(cells):
    """Every flop is clocked by the one AND cell of EN and CLK, through kit
    clock gates, or by an inverter or buffer of a ripple stage that is held
    in reset while EN is low, so no flop sees an edge while the buffer sleeps."""
    flops = {name: connections for cell_type, name, connections in cells if FLOP.fullmatch(cell_type)}
    if not flops:
        raise NetlistError("no flops found")
    drivers = {}
    for cell_type, name, connections in cells:
        for pin in ("X", "Y", "Q", "GCLK"):
            if pin in connections:
                drivers.setdefault(connections[pin], []).append((cell_type, name, connections))

    def driver(net):
        found = drivers.get(net, [])
        if len(found) != 1:
            raise NetlistError(f"clock net {net} has {len(found)} drivers")
        return found[0]

    def held_in_reset(net, seen):
        """EN itself, or the output of a flop that EN low holds in reset."""
        if net == "EN":
            return True
        found = drivers.get(net, [])
        if len(found) != 1:
            return False
        cell_type, name, connections = found[0]
        if not FLOP.fullmatch(cell_type) or name in seen or "RESET_B" not in connections:
            return False
        return held_in_reset(connections["RESET_B"], seen | {name})

    def check(net, seen, flop):
        if net is None:
            raise NetlistError(f"flop {flop} has no clock")
        cell_type, name, connections = driver(net)
        if CLOCK_GATE.fullmatch(cell_type):
            if {connections.get("A"), connections.get("B")} != {"EN", "CLK"}:
                raise NetlistError(f"clock net {net} is driven by {cell_type} of "
                                   f"{connections.get('A')} and {connections.get('B')}, expected EN and CLK")
            return net
        if LATCH_GATE.fullmatch(cell_type):
            return check(connections.get("CLK"), seen, flop)
        if not RIPPLE_BUFFER.fullmatch(cell_type):
            raise NetlistError(f"clock net {net} is driven by {cell_type}, expected an and2 cell of EN and CLK "
                               f"or a ripple stage's inverter")
        stage = connections.get("A")
        stage_type, stage_name, stage_connections = driver(stage)
        if not FLOP.fullmatch(stage_type) or stage_name in seen:
            raise NetlistError(f"clock net {net} comes from {stage_type} {stage_name}, not a ripple stage")
        if not held_in_reset(stage_connections.get("RESET_B"), frozenset()):
            raise NetlistError(f"ripple stage {stage_name} behind clock net {net} is not held in reset while EN is low")
        # The stage's reset on EN low is an edge on this clock, which the
        # flop must not take.
        if not held_in_reset(flops[flop].get("RESET_B"), frozenset()):
            raise NetlistError(f"flop {flop} on ripple clock {net} is not held in reset while EN is low")
        return check(stage_connections.get("CLK"), seen | {stage_name}, stage_name)

    roots = {check(connections.get("CLK"), frozenset({name}), name) for name, connections in flops.items()}
    if len(roots) != 1:
        raise NetlistError(f"flops are clocked from {sorted(roots)}, expected one gated clock")


# ------------------------------------------------------------------------------
# SPICE subcircuit
# ------------------------------------------------------------------------------
def write_spice(cells, cell_pins, netlist_path, wire_load):
    lines = [
        f"* Generated by rtl/ctrl_spice.py from rtl/ctrl.sv through Yosys ({netlist_path}). Do not edit by hand.",
        "",
        ".subckt ctrl " + " ".join(SUBCKT_PORTS),
        "",
        RULE,
        "* Cells",
        RULE,
    ]

    for cell_type, name, connections in cells:
        if cell_type not in cell_pins:
            raise NetlistError(f"cell '{cell_type}' (instance {name}) is not in {CELL_LIBRARY}")
        nodes = []
        for pin in cell_pins[cell_type]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                nodes.append(connections[pin])
            elif pin in OPEN_OUTPUTS.get(cell_type, ()):
                nodes.append(f"{name}_{pin.lower()}")
            else:
                raise NetlistError(f"instance {name} ({cell_type}): pin {pin} is not connected")
        unknown = set(connections) - set(cell_pins[cell_type])
        if unknown:
            raise NetlistError(f"instance {name} ({cell_type}): no pin {', '.join(sorted(unknown))} in the kit cell")
        lines.append(f"x{name} {' '.join(nodes)} {cell_type}")

    # Ports run out to the analog blocks, so they get a fixed load. Inner nets
    # take the Liberty's default wire-load model by fanout.
    lines += ["", RULE, "* Wire loads (estimate)", RULE]
    for port in SUBCKT_PORTS[2:]:
        lines.append(f"cw{port.lower()} {port} VSS {PORT_WIRE_LOAD}")
    for net, fanout in sorted(fanouts(cells).items()):
        capacitance = wire_capacitance(fanout, wire_load)
        if capacitance > 0:
            lines.append(f"cw{net.lower()} {net} VSS {capacitance * 1e15:.3f}f")
    lines += ["", ".ends ctrl", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write circuit/ctrl.spice from the Yosys netlist.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/ctrl/ctrl.v")
    parser.add_argument("--output", type=Path, default=ROOT / "circuit/ctrl.spice")
    arguments = parser.parse_args()

    try:
        cells = read_netlist(arguments.netlist)
        check_clock(cells)
        netlist_name = os.path.relpath(arguments.netlist, ROOT)
        spice = write_spice(cells, read_cell_pins(CELL_LIBRARY), netlist_name, read_wire_load(LIBERTY))
    except NetlistError as error:
        sys.exit(f"ctrl_spice.py: error: {error}")

    arguments.output.write_text(spice)
    print(f"ctrl_spice.py: wrote {len(cells)} cells to {arguments.output}")


if __name__ == "__main__":
    main()
