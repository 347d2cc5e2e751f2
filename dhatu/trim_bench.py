# ==============================================================================
# trim_bench.py  crossover trim range, read through the test bus
# ==============================================================================
"""Command bench for the sign-off tool.

At 27 C and 1.8 V at the corner's own process, with TM high and the tester
on the bus, the crossover step is read at codes 0, 32 and 63 as the trim
search reads it. Prints `reach_low_mv` (step at code 0 less the step at
code 32), `reach_high_mv` (step at code 32 less the step at code 63), the
smaller of the two as `range_mv`, and `step_per_code_mv`, the mean step a
code from code 0 to code 63.
"""

from pathlib import Path

from dhatu import inl_bench, trim
from dhatu.ngshared import Spice, environment

ROOT = inl_bench.ROOT


def main():
    header = environment("SIGNOFF_HEADER", "trim_range")
    cells = environment("SIGNOFF_NETLIST", "trim_range")
    folder = Path(environment("SIGNOFF_DIR", "trim_range"))

    netlist = folder / "trim_range.sp"
    netlist.write_text(inl_bench.BENCH.format(header=header, cells=cells, root=ROOT))
    spice = Spice(netlist, log=folder / "trim_range.log")
    steps = {}

    def step_of_code(code):
        steps[code] = inl_bench.read_step(spice, code)
        return steps[code]

    low, high, per_code = trim.reach(step_of_code)
    spice.close()

    for code, value in steps.items():
        print(f"step_code{code}_mv = {value * 1e3:.4f}")
    print(f"reach_low_mv = {low * 1e3:.4f}")
    print(f"reach_high_mv = {high * 1e3:.4f}")
    print(f"range_mv = {min(low, high) * 1e3:.4f}")
    print(f"step_per_code_mv = {per_code * 1e3:.4f}")


if __name__ == "__main__":
    main()
