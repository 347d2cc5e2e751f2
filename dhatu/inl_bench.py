# ==============================================================================
# inl_bench.py  trim search and end-point INL, one mismatch sample
# ==============================================================================
"""Command bench for the sign-off tool.

The code is searched at 27 C and 1.8 V at the corner's own process, through
TBV with TM high and the tester on the bus, then the INL is swept at the
corner's supply and temperature with TM low and the bus idle, as in use.
Both happen in one ngspice instance so a mismatch sample keeps its draw.
Prints `code = N`, `at_rail = 0 or 1` (the code is 0 or 63, so the trim
range may not have reached), `step_mv = X` and `inl_mv = X`.
"""

import sys
from pathlib import Path

import numpy as np

from dhatu import measure, trim
from dhatu.ngshared import Spice, environment

ROOT = Path(__file__).resolve().parent.parent
SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0
SWEEP = (0.2, 1.4, 0.02)

BENCH = """\
* inl bench netlist
.include {header}
.include {cells}
.include {root}/circuit/dhatu.spice
.include {root}/benches/loads.spice
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 tm=1 rbus=10meg rreplica=1
vdd   vdd 0 {{vdd}}
vsrc  src 0 0.8
rsrc  src vin 1k
ven   en 0 {{vdd}}
vtm   tm 0 {{tm*vdd}}
vclk  clk 0 0
vt0   t0 0 {{b0*vdd}}
vt1   t1 0 {{b1*vdd}}
vt2   t2 0 {{b2*vdd}}
vt3   t3 0 {{b3*vdd}}
vt4   t4 0 {{b4*vdd}}
vt5   t5 0 {{b5*vdd}}
xdut  vdd 0 vin vout en tm t0 t1 t2 t3 t4 t5 tbv tbi clk rdy dhatu
xsamp vdd 0 vout cs vdd sampler
* test bus: the tester (10 Mohm, TBI held at 0.9 V) or the idle lines
rbus  tbv 0 {{rbus}}
rrep  tbi hold {{rreplica}}
vhold hold 0 0.9
.end
"""



TESTER = {"tm": 1, "rbus": "10meg", "rreplica": 1}
IDLE = {"tm": 0, "rbus": "100meg", "rreplica": "100meg"}


def set_conditions(spice, vdd, temp, bus, code=None):
    settings = [f"vdd={vdd}"] + [f"{name}={value}" for name, value in bus.items()]
    if code is not None:
        settings += [f"b{bit}={level}" for bit, level in enumerate(trim.code_bits(code))]
    # alterparam takes one parameter a call
    for setting in settings:
        spice.command("alterparam " + setting)
    spice.command("reset")
    # after reset, which restores the netlist's .temp
    spice.command(f"option temp={temp}")


def read_step(spice, code):
    """Crossover step of one code as the tester reads it through TBV, in V."""
    set_conditions(spice, SEARCH_VDD, SEARCH_TEMP, TESTER, code)
    vin, tbv = [], []
    for first, last in (trim.P_LEVELS, trim.N_LEVELS):
        spice.command(f"dc vsrc {first} {last + 1e-6} {last - first}")
        vin.extend(spice.vector("v(vin)"))
        tbv.extend(spice.vector("v(tbv)"))
    result = trim.crossover_step(vin, tbv)
    print(f"search code {code}: step {result * 1e3:.4f} mV", file=sys.stderr)
    return result


def main():
    header = environment("SIGNOFF_HEADER", "inl")
    cells = environment("SIGNOFF_NETLIST", "inl")
    folder = Path(environment("SIGNOFF_DIR", "inl"))
    vdd = float(environment("SIGNOFF_VDD", "inl"))
    temp = float(environment("SIGNOFF_TEMP", "inl"))

    netlist = folder / "inl.sp"
    netlist.write_text(BENCH.format(header=header, cells=cells, root=ROOT))
    spice = Spice(netlist, log=folder / "inl.log")

    code, residual = trim.search(lambda code: read_step(spice, code))

    set_conditions(spice, vdd, temp, IDLE, code)
    spice.command(f"dc vsrc {SWEEP[0]} {SWEEP[1] + SWEEP[2] / 2} {SWEEP[2]}")
    vin, vout = spice.vector("v(vin)"), spice.vector("v(vout)")
    inl = measure.endpoint_inl(vin, vout)
    np.savetxt(folder / "inl_sweep.txt", np.column_stack((vin, vout)), header="vin vout")
    spice.close()

    print(f"code = {code}")
    print(f"at_rail = {int(code in (0, trim.CODES - 1))}")
    print(f"step_mv = {residual * 1e3:.4f}")
    print(f"inl_mv = {inl * 1e3:.4f}")


if __name__ == "__main__":
    main()
