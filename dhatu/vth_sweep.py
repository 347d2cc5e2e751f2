# ==============================================================================
# vth_sweep.py  INL from a 1 mV threshold step, one device at a time
# ==============================================================================
"""Command bench for the sign-off tool.

Each listed device of the core gets a 0 V source in series with its gate.
One at a time, the source is set to 1 mV and the follower is taken through
17 input levels with the sampling load. The change of the error VOUT - VIN
is fitted by an offset, a gain and the trim's own shape (the change that
one trim code makes), and what is left is that device's INL after trim.
Its threshold sigma from the kit's mismatch coefficients scales it to an
INL sigma, and the root sum of squares over the devices is printed as
sigma_inl_mv. The top cascodes are left out, because a run with them gave
under 0.003 mV of INL per mV.
"""

import re
import sys
from pathlib import Path

import numpy as np

from dhatu import measure
from dhatu.ngshared import Spice, environment

ROOT = Path(__file__).resolve().parent.parent
LEVELS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.1, 1.2, 1.3, 1.4)
STEP = 1e-3
CODE = 32
# a step or a code that moves VOUT by less than this has not acted
LEAST_MOVE = 10e-6

# mV um, from the kit's mismatch coefficients
PELGROM = {
    "sky130_fd_pr__nfet_01v8":     3.4,
    "sky130_fd_pr__nfet_01v8_lvt": 5.5,
    "sky130_fd_pr__pfet_01v8":     5.9,
    "sky130_fd_pr__pfet_01v8_lvt": 13.9,
}

DEVICES = {
    "input_pairs": ("xmn1", "xmn2", "xmp1", "xmp2"),
    "summing": ("xfi1", "xfo1", "xfa1", "xfa2", "xga1", "xga2", "xbsi", "xbso"),
}

BENCH = """\
* threshold step bench netlist
.include {header}
.include {cells}
.include {folder}/schematic_core.spice
.include {root}/benches/loads.spice
.param code={code}
vdd   vdd 0 {{vdd}}
vsrc  src 0 0.8
rsrc  src vin 1k
ven   en 0 {{vdd}}
vtm   tm 0 0
vclk  clk 0 0
xtrim vdd 0 t0 t1 t2 t3 t4 t5 trimword code={{code}}
xdut  vdd 0 vin vout vout en tm t0 t1 t2 t3 t4 t5 tbv tbi clk rdy amplifier_schematic
xsamp vdd 0 vout cs vdd sampler
xbus  tbv tbi busidle
.end
"""


def with_gate_sources(text, names):
    """Netlist text with a 0 V source in the gate of each named device.

    Returns the text and, for each device, its gate area in um2 and model."""
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0] not in names:
            continue
        name, drain, gate, source, body, model = fields[:6]
        width = float(re.search(r"\bw=([0-9.]+)", line).group(1))
        length = float(re.search(r"\bl=([0-9.]+)", line).group(1))
        fields[2] = f"{gate}_{name}"
        lines[index] = " ".join(fields) + f"\nvth_{name} {gate}_{name} {gate} dc 0"
        found[name] = (width * length, model)
    missing = set(names) - set(found)
    if missing:
        raise SystemExit(f"vth_sweep: not in the netlist: {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n", found


def main():
    header = environment("SIGNOFF_HEADER", "vth_sweep")
    cells = environment("SIGNOFF_NETLIST", "vth_sweep")
    folder = Path(environment("SIGNOFF_DIR", "vth_sweep"))

    devices = {}
    for block, names in DEVICES.items():
        text, found = with_gate_sources((ROOT / "circuit" / f"{block}.spice").read_text(), names)
        (folder / f"{block}.spice").write_text(text)
        for name, (area, model) in found.items():
            devices[name] = (block, area, model)

    wrapper = (ROOT / "benches" / "schematic_core.spice").read_text()
    for block in DEVICES:
        include = f"$ROOT/circuit/{block}.spice"
        if include not in wrapper:
            raise SystemExit(f"vth_sweep: the schematic core does not include {include}")
        wrapper = wrapper.replace(include, str(folder / f"{block}.spice"))
    (folder / "schematic_core.spice").write_text(wrapper)

    netlist = folder / "vth_sweep.sp"
    netlist.write_text(BENCH.format(header=header, cells=cells, folder=folder, root=ROOT, code=CODE))
    spice = Spice(netlist, log=folder / "vth_sweep.log")

    # operating points at listed levels, denser through the handover
    def sweep():
        vout = []
        for level in LEVELS:
            spice.command(f"alter vsrc dc = {level}")
            spice.command("op")
            vout.append(spice.vector("v(vout)")[0])
        vin = np.asarray(LEVELS)
        return vin, np.asarray(vout) - vin

    vin, base = sweep()
    changes = {}
    for name, (block, _, _) in devices.items():
        instance = "xpairs" if block == "input_pairs" else "xsum"
        source = f"v.xdut.xcore.{instance}.vth_{name}"
        spice.command(f"alter {source} dc = {-STEP}")
        changes[name] = sweep()[1] - base
        spice.command(f"alter {source} dc = 0")
        if np.max(np.abs(changes[name])) < LEAST_MOVE:
            raise SystemExit(f"vth_sweep: a step in {name} did not move the output")

    # reset restores every source, so the trim's shape comes last
    spice.command(f"alterparam code={CODE + 1}")
    spice.command("reset")
    shape = sweep()[1] - base
    spice.close()
    if np.max(np.abs(shape)) < LEAST_MOVE:
        raise SystemExit(f"vth_sweep: trim code {CODE + 1} did not move the output")
    basis = np.column_stack((np.ones_like(vin), vin, shape))

    total = 0.0
    rows = []
    for name, (_, area, model) in devices.items():
        fit, *_ = np.linalg.lstsq(basis, changes[name], rcond=None)
        left = changes[name] - basis @ fit
        per_mv = measure.endpoint_inl(vin, vin + left) / STEP
        sigma_vth = PELGROM[model] / np.sqrt(area)
        share = per_mv * sigma_vth
        total += share ** 2
        rows.append((name, per_mv, sigma_vth, share))

    for name, per_mv, sigma_vth, share in sorted(rows, key=lambda row: -row[3]):
        print(f"# {name:5s} {per_mv:8.4f} mV/mV  sigma_vth {sigma_vth:6.3f} mV  "
              f"inl sigma {share:7.4f} mV", file=sys.stderr)
        print(f"inl_per_mv_{name} = {per_mv:.5f}")
    print(f"sigma_inl_mv = {np.sqrt(total):.5f}")


if __name__ == "__main__":
    main()
