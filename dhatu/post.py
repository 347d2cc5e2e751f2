# ==============================================================================
# post.py  figures from the tables a bench deck wrote
# ==============================================================================
"""Run as `python -m dhatu.post BENCH` in the folder given by SIGNOFF_DIR.

Each bench deck writes its vectors with wrdata; the figures are taken here
so that a measure that cannot be taken fails loudly instead of keeping an
old value.
"""

import os
import sys
from pathlib import Path

import numpy as np

from dhatu import measure
from dhatu.wrdata import read, read_scalars

TOLERANCE = 0.59e-3
# A buffer that works sits within the trim range (16 mV) plus its untrimmed
# offset of its input; one that never started is hundreds of mV away.
LIVE_LIMIT = 50e-3
DEAD = 1000.0


def table(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return read(folder / name)


def live(settled, vin, what):
    """A buffer that never started shows a settled value far from its input."""
    if abs(settled - vin) > LIVE_LIMIT:
        print(f"# {what}: settled {settled:.4f} V against input {vin:.4f} V, "
              f"more than {LIVE_LIMIT * 1e3:.0f} mV apart; the buffer is not working",
              file=sys.stderr)
        return False
    return True


def settle_steps(data):
    """Error from 100 ns on, settling time and edge rate of the rising and falling step."""
    time, cs, source = data["time"], data["v(cs)"], data["v(src)"]
    steps = [0.5e-6, 2.5e-6]
    ends = [2.5e-6, time[-1]]
    errors, times, rates, alive = [], [], [], True
    for step, end in zip(steps, ends):
        final = measure.value_at(time, cs, end - 1e-9)
        alive &= live(final, measure.value_at(time, source, end - 1e-9), f"step at {step * 1e6:g} us")
        errors.append(measure.settling_error(time, cs, step + 100e-9, end - 1e-9, final))
        times.append(measure.settling_time(time, cs, step, end - 1e-9, final, TOLERANCE))
        # 10 to 90 % of VOUT's own swing, from its level before the step to its end
        before = measure.value_at(time, data["v(vout)"], step - 1e-9)
        after = measure.value_at(time, data["v(vout)"], end - 1e-9)
        rates.append(measure.edge_rate(time, data["v(vout)"], step, end - 1e-9, before, after))
    return errors, times, rates, alive


def settle():
    errors, times, rates, alive = settle_steps(table("settle.txt"))
    print(f"error_mv = {max(errors) * 1e3 if alive else DEAD:.5f}")
    print(f"time_ns = {max(times) * 1e9 if alive else DEAD:.3f}")
    # a buffer that is not working gets no rate, so the slew row fails
    rates = [rate if alive else 0.0 for rate in rates]
    print(f"slew_rise_vus = {rates[0] * 1e-6:.3f}")
    print(f"slew_fall_vus = {rates[1] * 1e-6:.3f}")
    print(f"slew_min_vus = {min(rates) * 1e-6:.3f}")


SETTLE_CODES = (0, 63)


def settle_codes():
    worst = 0.0
    for code in SETTLE_CODES:
        errors, _, _, alive = settle_steps(table(f"settle_{code}.txt"))
        error = max(errors) if alive else DEAD * 1e-3
        print(f"# code {code}: {error * 1e3:.5f} mV (rising {errors[0] * 1e3:.5f}, "
              f"falling {errors[1] * 1e3:.5f})", file=sys.stderr)
        worst = max(worst, error)
    print(f"error_mv = {worst * 1e3:.5f}")


# EN rises in a low phase of CLK, so RDY comes on the edge that ends the 64th period
WAKE_EDGES = 65


def ready_on_time(time, rdy, en, clk, vdd, burst):
    """RDY rises once after EN, on its due CLK edge and before the burst, and stays high.

    Returns the time of RDY's rise and its delay from EN, or None with the
    reason on stderr.
    """
    enable = measure.crossings(time, en, vdd / 2, rising=True)
    if enable.size != 1:
        raise measure.MeasureError(f"EN rose {enable.size} times, expected once")
    rises = measure.crossings(time, rdy, vdd / 2, rising=True)
    falls = measure.crossings(time, rdy, vdd / 2, rising=False)
    if rises.size != 1 or falls.size != 0 or rdy[0] > vdd / 2:
        print(f"# RDY rose {rises.size} and fell {falls.size} times from "
              f"{rdy[0]:.3f} V, expected one rise from low", file=sys.stderr)
        return None
    if not enable[0] < rises[0] < burst:
        print(f"# RDY rose at {rises[0] * 1e6:.4f} us, outside EN at "
              f"{enable[0] * 1e6:.4f} us to the burst at {burst * 1e6:.4f} us", file=sys.stderr)
        return None
    edges = measure.crossings(time, clk, vdd / 2, rising=True)
    counted = int(np.count_nonzero((edges > enable[0]) & (edges <= rises[0])))
    if counted != WAKE_EDGES:
        print(f"# RDY rose on CLK edge {counted} after EN, expected {WAKE_EDGES}", file=sys.stderr)
        return None
    return float(rises[0]), float(rises[0] - enable[0])


def function():
    data = table("function.txt")
    time, cs, source = data["time"], data["v(cs)"], data["v(src)"]
    vdd = float(np.mean(data["v(vdd)"]))
    # the switch opens on each falling edge of PHI; the first one starts the burst
    phi_falls = measure.crossings(time, data["v(phi)"], vdd / 2, rising=False)
    track_ends = phi_falls[1:]
    last_fall = measure.crossings(time, source, 0.8, rising=False)[-1]
    if track_ends.size == 0:
        raise measure.MeasureError("function: PHI never fell twice")
    ready = ready_on_time(time, data["v(rdy)"], data["v(en)"], data["v(clk)"], vdd, phi_falls[0])
    references = {}
    alive = ready is not None
    if alive:
        # VOUT at RDY against its settled value just before the burst
        settled = measure.value_at(time, data["v(vout)"], phi_falls[0] - 1e-9)
        ready_error = abs(measure.value_at(time, data["v(vout)"], ready[0]) - settled)
    for label, at in (("high", last_fall - 1e-9), ("low", time[-1])):
        references[label] = measure.value_at(time, cs, at)
        alive &= live(references[label], measure.value_at(time, source, at), f"{label} reference")
    errors = []
    for end in track_ends:
        level = measure.value_at(time, source, end)
        reference = references["high" if level > 0.8 else "low"]
        errors.append(abs(measure.value_at(time, cs, end) - reference))
    worst = max(errors)
    print(f"samples = {len(errors)}")
    print(f"ready_us = {ready[1] * 1e6 if alive else DEAD:.4f}")
    print(f"ready_error_mv = {ready_error * 1e3 if alive else DEAD:.5f}")
    print(f"error_mv = {worst * 1e3 if alive else DEAD:.5f}")


def wake():
    alive, errors, times, asleep = True, [], [], []
    for name in sorted(Path(os.environ.get("SIGNOFF_DIR", ".")).glob("wake_*.txt")):
        data = read(name)
        time, cs, source = data["time"], data["v(cs)"], data["v(src)"]
        vdd = float(np.mean(data["v(vdd)"]))
        edges = measure.crossings(time, data["v(en)"], vdd / 2, rising=True)
        if edges.size != 1:
            raise measure.MeasureError(f"{name.name}: EN rose {edges.size} times, expected once")
        edge = float(edges[0])
        asleep.append(measure.value_at(time, data["v(vout)"], edge))
        final = measure.value_at(time, cs, time[-1])
        alive &= live(final, source[-1], name.stem)
        errors.append(measure.settling_error(time, cs, edge + 1e-6, time[-1], final))
        times.append(measure.settling_time(time, cs, edge, time[-1], final, TOLERANCE))
    if not errors:
        raise SystemExit("wake: no wake_*.txt table was written")
    print(f"runs = {len(errors)}")
    print(f"sleep_vout = {min(asleep):.4f}")
    print(f"error_mv = {max(errors) * 1e3 if alive else DEAD:.5f}")
    print(f"time_us = {max(times) * 1e6 if alive else DEAD:.4f}")


# a floating node counts as at rest below 1 mV/us
REST_RATE = 1e-3 / 1e-6
REST_WINDOW = 2e-6

# the disabled bench's clock pauses between EN's fall and its closing burst
CLOCK_GAP = 2e-6


def supply_current(data):
    # supply current flows out of the source's positive node, so i(vdd) is negative
    return -data["i(vdd)"]


def mean_over(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError(f"no samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# Power windows: the wake timer counting from a DC start, then after RDY
COUNTING = (100e-9, 400e-9)
READY = (800e-9, 1000e-9)


def power():
    data = table("power.txt")
    time = data["time"]
    vdd = float(np.mean(data["v(vdd)"]))
    current = supply_current(data)
    for (start, stop), level, name in ((COUNTING, False, "counting"), (READY, True, "ready")):
        high = data["v(rdy)"][(time >= start) & (time <= stop)] > vdd / 2
        if high.size == 0 or (high != level).any():
            raise measure.MeasureError(f"power: RDY is not {'high' if level else 'low'} "
                                       f"over the {name} window, {start * 1e9:g} to {stop * 1e9:g} ns")
    counting = mean_over(time, current, *COUNTING)
    ready = mean_over(time, current, *READY)
    print(f"idd_ua = {counting * 1e6:.3f}")
    print(f"enabled_mw = {counting * vdd * 1e3:.5f}")
    print(f"ready_mw = {ready * vdd * 1e3:.5f}")


def disabled():
    data = table("disabled.txt")
    time, current = data["time"], supply_current(data)
    vdd = float(np.mean(data["v(vdd)"]))
    edges = measure.crossings(time, data["v(en)"], vdd / 2, rising=False)
    if edges.size != 1:
        raise measure.MeasureError(f"disabled: EN fell {edges.size} times, expected once")
    driven = ("v(vdd)", "v(en)", "v(clk)")
    floating = [name for name in data if name.startswith("v(") and name not in driven]
    rest = measure.quiet_time(time, [data[name] for name in floating], edges[0], REST_RATE)
    if time[-1] - rest < REST_WINDOW:
        raise measure.MeasureError(f"disabled: nodes rest only {(time[-1] - rest) * 1e6:.2f} us "
                                   f"before the end of the record")

    # current over the clock burst that closes the record
    clock = measure.crossings(time, data["v(clk)"], vdd / 2, rising=True)
    closing = clock[clock > edges[0] + CLOCK_GAP]
    if closing.size < 2:
        raise measure.MeasureError("disabled: no clock burst after the nodes rest")
    if rest > closing[0]:
        raise measure.MeasureError(f"disabled: nodes rest {(rest - closing[0]) * 1e6:.2f} us "
                                   f"after the closing clock burst starts")

    keep = (time >= edges[0]) & (time <= rest)
    entry_charge = float(np.trapezoid(current[keep], time[keep]))
    print(f"rest_us = {(rest - edges[0]) * 1e6:.3f}")
    print(f"entry_pc = {entry_charge * 1e12:.4f}")
    print(f"clock_edges = {closing.size}")
    print(f"idd_ua = {mean_over(time, current, closing[0], time[-1]) * 1e6:.5f}")


def testbus():
    data = table("testbus.txt")
    error = np.max(np.abs(data["v(tbv)"] - data["v(vout)"]))
    worst = data["v(vout)"][np.argmax(np.abs(data["v(tbv)"] - data["v(vout)"]))]
    print(f"worst_v = {worst:.4f}")
    print(f"error_mv = {error * 1e3:.5f}")


def loop_gain(name):
    """Return ratio T = -v(vout)/v(fb) with the loop opened at FB."""
    data = table(name)
    return data["frequency"], -data["v(vout)"] / data["v(fb)"]


# Input levels of the ugf deck in mV, 10 mV apart over the handover (0.6 to
# 1.0 V) and 50 mV apart elsewhere
UGF_LEVELS_MV = sorted(set(range(200, 1401, 50)) | set(range(600, 1001, 10)))
# Current of the second instance's output gates into AC ground, for 1 V of
# AC on its input, which is the core transconductance
GM_CURRENT = "i(vgmsink)"
# The P pair alone conducts at the bottom of the range, the N pair at the top
P_ONLY_MV, N_ONLY_MV = 200, 1400


def ugf():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = {}
    for name in sorted(folder.glob("ugf_*.txt")):
        level = int(name.stem.split("_")[1])
        data = table(name.name)
        crossing = measure.unity_gain_frequency(*loop_gain(name.name))
        # the lowest frequency of the sweep, where the 1 F capacitors are a short
        gm = float(np.abs(data[GM_CURRENT][0]))
        if not gm > 0:
            raise measure.MeasureError(f"{name.name}: no core transconductance")
        found[level] = (crossing, gm)
    missing = sorted(set(UGF_LEVELS_MV) - set(found))
    if missing:
        raise SystemExit(f"ugf: {len(found)} tables for {len(UGF_LEVELS_MV)} levels; none at "
                         + ", ".join(f"{level / 1000:.2f}" for level in missing) + " V")
    unexpected = sorted(set(found) - set(UGF_LEVELS_MV))
    if unexpected:
        raise SystemExit("ugf: tables at levels the deck does not step: "
                         + ", ".join(f"{level / 1000:.2f}" for level in unexpected) + " V")
    levels = np.array(UGF_LEVELS_MV) / 1000.0
    crossings = np.array([found[level][0] for level in UGF_LEVELS_MV])
    reference = found[800][0]
    for level in UGF_LEVELS_MV:
        crossing, gm = found[level]
        print(f"# {level / 1000:.2f} V  {crossing / 1e6:.2f} MHz  {gm * 1e6:.1f} uS", file=sys.stderr)
    # crossover over Gm is 1 / (2 pi C) of the capacitance that each pair drives
    ratio_p = found[P_ONLY_MV][0] / found[P_ONLY_MV][1]
    ratio_n = found[N_ONLY_MV][0] / found[N_ONLY_MV][1]
    print(f"levels = {levels.size}")
    print(f"mid_mhz = {reference / 1e6:.3f}")
    print(f"min_mhz = {crossings.min() / 1e6:.3f}")
    print(f"max_mhz = {crossings.max() / 1e6:.3f}")
    print(f"spread_pct = {measure.spread_percent(crossings, reference):.3f}")
    print(f"gm_p_us = {found[P_ONLY_MV][1] * 1e6:.3f}")
    print(f"gm_n_us = {found[N_ONLY_MV][1] * 1e6:.3f}")
    print(f"routing_skew_pct = {abs(ratio_p / ratio_n - 1) * 100:.3f}")


def columns(data, prefix):
    """The columns whose names start with prefix, keyed by the rest of the name."""
    found = {name[len(prefix):]: values for name, values in data.items() if name.startswith(prefix)}
    if not found:
        raise measure.MeasureError(f"no {prefix}* column in the table")
    return found


def sweep_levels(data, start, stop, step):
    """The sweep column of a DC table, which must run from start to stop by step."""
    sweep = data["v-sweep"]
    expected = np.arange(start, stop + step / 2, step)
    if sweep.size != expected.size or np.any(np.abs(sweep - expected) > 1e-6):
        raise measure.MeasureError(f"the sweep holds {sweep.size} levels from {sweep[0]:.3f} to "
                                   f"{sweep[-1]:.3f} V, not {start:g} to {stop:g} V in {abs(step) * 1e3:g} mV steps")
    return sweep


def following(data, what):
    """A DC sweep of a buffer that is not following its input reads no circuit of use."""
    error = np.abs(data["v(vout)"] - data["v(vin)"])
    if np.any(error > LIVE_LIMIT):
        worst = int(np.argmax(error))
        raise measure.MeasureError(f"{what}: VOUT is {error[worst] * 1e3:.0f} mV from VIN at "
                                   f"{data['v(vin)'][worst]:.3f} V; the buffer is not working")


def core_dc():
    data = table("core_dc.txt")
    sweep_levels(data, 0.2, 1.4, 0.02)
    following(data, "core_dc")
    swings = {device: measure.swing_percent(current) for device, current in columns(data, "load_").items()}
    least = {device: float(np.min(current)) for device, current in columns(data, "branch_").items()}
    for device, swing in swings.items():
        current = data[f"load_{device}"]
        print(f"# load {device}: {current.min() * 1e6:.2f} to {current.max() * 1e6:.2f} uA, "
              f"swing {swing:.1f} %", file=sys.stderr)
    for device, current in least.items():
        at = data["v-sweep"][np.argmin(data[f"branch_{device}"])]
        print(f"# branch {device}: least {current * 1e6:.2f} uA at {at:.2f} V", file=sys.stderr)
    print(f"load_swing_pct = {max(swings.values()):.3f}")
    print(f"branch_min_ua = {min(least.values()) * 1e6:.4f}")


# Currents of the handover bench: both tails and both switch diodes
HANDOVER_CURRENTS = ("ntail", "ptail", "fnd", "fpd")
HANDOVER_MIDDLE = 0.80


def handover():
    up, down = table("handover_up.txt"), table("handover_down.txt")
    levels_up = sweep_levels(up, 0.70, 0.90, 0.01)
    levels_down = sweep_levels(down, 0.90, 0.70, -0.01)
    following(up, "handover, rising sweep")
    following(down, "handover, falling sweep")
    # every current at every level, named as ntail_up_700mv_ua
    for label, data in (("up", up), ("down", down)):
        for row, level in enumerate(data["v-sweep"]):
            for name in HANDOVER_CURRENTS:
                print(f"{name}_{label}_{round(level * 1000):d}mv_ua = {data[name][row] * 1e6:.4f}")
    middle = np.isclose(levels_up, HANDOVER_MIDDLE, atol=1e-6)
    total_middle = float((up["ntail"] + up["ptail"])[middle][0])
    if not total_middle > 0:
        raise measure.MeasureError(f"handover: no tail current at {HANDOVER_MIDDLE:.2f} V")
    total = np.concatenate((up["ntail"] + up["ptail"], down["ntail"] + down["ptail"]))
    worst, worst_name, worst_level = -1.0, None, None
    for name in HANDOVER_CURRENTS:
        difference, level = measure.largest_difference(levels_up, up[name], levels_down, down[name])
        if difference > worst:
            worst, worst_name, worst_level = difference, name, level
    print(f"# largest hysteresis in {worst_name} at {worst_level:.2f} V", file=sys.stderr)
    print(f"tail_max_ratio = {total.max() / total_middle:.4f}")
    print(f"hysteresis_ua = {worst * 1e6:.4f}")


# Steps of the inrange deck, as start of the edge, end of the level, level before and level after
INRANGE_STEPS = ((0.5e-6, 1.5e-6, 0.75, 0.85), (1.5e-6, 2.5e-6, 0.85, 0.75),
                 (3.5e-6, 4.5e-6, 0.60, 1.00), (4.5e-6, 5.5e-6, 1.00, 0.60))
# how close the source must sit to each listed level
SOURCE_MATCH = 1e-6


def inrange():
    data = table("inrange.txt")
    time, cs, source = data["time"], data["v(cs)"], data["v(src)"]
    errors, alive = [], True
    for step, end, before, after in INRANGE_STEPS:
        for when, level in ((step - 1e-9, before), (end - 1e-9, after)):
            if abs(measure.value_at(time, source, when) - level) > SOURCE_MATCH:
                raise measure.MeasureError(f"inrange: the source is not at {level:.2f} V at "
                                           f"{when * 1e6:.3f} us, so the deck's steps are not these")
        final = measure.value_at(time, cs, end - 1e-9)
        alive &= live(final, after, f"step to {after:.2f} V")
        error = measure.settling_error(time, cs, step + 100e-9, end - 1e-9, final)
        print(f"# {before:.2f} to {after:.2f} V at {step * 1e6:.1f} us: {error * 1e3:.4f} mV",
              file=sys.stderr)
        errors.append(error)
    print(f"error_mv = {max(errors) * 1e3 if alive else DEAD:.5f}")


# Full-scale steps of the step_currents deck, as start of the edge and end of the level
STEP_WINDOWS = ((0.5e-6, 2.5e-6), (2.5e-6, 4.5e-6))


def step_currents():
    data = table("step_currents.txt")
    time, source = data["time"], data["v(src)"]
    alive = True
    for step, end in STEP_WINDOWS:
        alive &= live(measure.value_at(time, data["v(vout)"], end - 1e-9),
                      measure.value_at(time, source, end - 1e-9), f"step at {step * 1e6:g} us")
    if not alive:
        raise measure.MeasureError("step_currents: the buffer is not working, so its currents mean nothing")
    least = {}
    groups = {"branch": columns(data, "branch_"), "output": {"pmos": data["out_pmos"], "nmos": data["out_nmos"]}}
    for group, currents in groups.items():
        for device, current in currents.items():
            for number, (step, end) in enumerate(STEP_WINDOWS, start=1):
                keep = (time >= step) & (time <= end)
                if np.count_nonzero(keep) < 2:
                    raise measure.MeasureError(f"step_currents: no samples in step {number}")
                lowest = int(np.argmin(current[keep]))
                value, at = float(current[keep][lowest]), float(time[keep][lowest])
                print(f"# {group} {device}, step {number}: least {value * 1e6:.3f} uA at "
                      f"{(at - step) * 1e9:.1f} ns", file=sys.stderr)
                least[group] = min(least.get(group, np.inf), value)
    print(f"least_branch_ua = {least['branch'] * 1e6:.4f}")
    print(f"least_output_ua = {least['output'] * 1e6:.4f}")


def loop():
    for load in ("sample", "tester"):
        frequency, gain = loop_gain(f"loop_{load}.txt")
        print(f"ugf_{load}_mhz = {measure.unity_gain_frequency(frequency, gain) / 1e6:.3f}")
        print(f"pm_{load}_deg = {measure.phase_margin(frequency, gain):.3f}")


def noise_shares(data):
    """Integrated output noise power of each device, from the noise2 plot.

    A MOSFET's total is named onoise_total.m.PATH.MODEL; a kit resistor adds
    its body and its heads, onoise_total_r.PATH.rbody and .rhead.
    """
    if "onoise_total" not in data:
        raise measure.MeasureError("noise: no onoise_total in the table")
    shares = {}
    for name, value in data.items():
        parts = name.split(".")
        if name.startswith("onoise_total.m.") and parts[-1].startswith("msky130"):
            device = ".".join(parts[2:-1])
        elif name.startswith("onoise_total_r.") and parts[-1] in ("rbody", "rhead"):
            device = ".".join(parts[1:-1])
        else:
            continue
        shares[device] = shares.get(device, 0.0) + value
    total = data["onoise_total"]
    if total <= 0 or not shares:
        raise measure.MeasureError("noise: no device contributions in the table")
    # every noisy kit device must be found, or the shares are wrong
    if abs(sum(shares.values()) - total) > 0.02 * total:
        raise measure.MeasureError(f"noise: device shares add up to {sum(shares.values()):.4g} "
                                   f"V2 against a total of {total:.4g} V2")
    return total, shares


def noise():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    total, shares = noise_shares(read_scalars(folder / "noise_vout.txt"))
    for device, power in sorted(shares.items(), key=lambda item: -item[1])[:10]:
        print(f"# {power / total * 100:5.1f} %  {np.sqrt(power) * 1e6:7.2f} uV  {device}",
              file=sys.stderr)
    print(f"vout_uv = {np.sqrt(total) * 1e6:.3f}")


BENCHES = {name: globals()[name] for name in
           ("settle", "settle_codes", "function", "wake", "power", "disabled", "testbus", "ugf", "loop", "noise",
            "core_dc", "handover", "inrange", "step_currents")}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python -m dhatu.post {{{','.join(BENCHES)}}}")
    BENCHES[argv[1]]()


if __name__ == "__main__":
    main(sys.argv)
