#!/usr/bin/env python3
# ==============================================================================
# make_plots.py  datasheet plots from bench results
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dhatu import measure, spectrum  # noqa: E402
from dhatu.wrdata import read  # noqa: E402

PLOTS = ("settle", "ugf", "inl", "spectrum")
RUNS = ROOT / "build" / "signoff"
DEFAULTS = {
    "settle": RUNS / "dhatu.sim.settle" / "spec" / "settle" / "tt" / "settle.txt",
    "ugf":    RUNS / "dhatu.sim.ugf" / "spec" / "ugf" / "tt" / "post.log",
    "inl":    RUNS / "dhatu.sim.inl" / "spec" / "inl" / "tt" / "inl_sweep.txt",
}

TOLERANCE_MV  = 0.59
UGF_SPREAD    = 0.25
UGF_REFERENCE = 0.8
STEPS         = ((0.5e-6, "rising"), (2.5e-6, "falling"))
WINDOW        = (-20e-9, 180e-9)
FLOOR_DBC     = -140.0
SIZE_INCHES   = (6.0, 4.0)
DPI           = 100


class InputError(ValueError):
    """A result file is missing or cannot be read."""


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
UGF_LINE    = re.compile(r"#\s+(\d+\.\d+)\s+V\s+(\d+(?:\.\d+)?)\s+MHz(?:\s+\d+(?:\.\d+)?\s+uS)?")
FIGURE_LINE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\s+=\s+\S+")


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise InputError(f"{path}: empty file")
    return text


def read_ugf(path):
    """Input levels (V) and unity-gain frequencies (Hz) from the ugf bench's post.log."""
    levels, frequencies = [], []
    for number, line in enumerate(text_of(path).splitlines(), start=1):
        line = line.strip()
        if not line or FIGURE_LINE.fullmatch(line):
            continue
        match = UGF_LINE.fullmatch(line)
        if not match:
            raise InputError(f"{path}:{number}: not a level line: {line!r}")
        levels.append(float(match.group(1)))
        frequencies.append(float(match.group(2)) * 1e6)
    if len(levels) < 2:
        raise InputError(f"{path}: fewer than two input levels listed")
    if len(set(levels)) != len(levels):
        raise InputError(f"{path}: an input level is listed twice")
    order = np.argsort(levels)
    return np.array(levels)[order], np.array(frequencies)[order]


def read_inl(path):
    """Columns vin and vout of the inl bench's sweep."""
    lines = text_of(path).splitlines()
    if lines[0].split() != ["#", "vin", "vout"]:
        raise InputError(f"{path}:1: expected the header '# vin vout', got {lines[0]!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            vin, vout = (float(field) for field in fields)
        except ValueError:
            raise InputError(f"{path}:{number}: not two numbers: {line!r}") from None
        rows.append((vin, vout))
    if len(rows) < 3:
        raise InputError(f"{path}: fewer than three points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise InputError(f"{path}: vin does not rise")
    return table[:, 0], table[:, 1]


def read_record(path):
    """Sampled values of a record file of sample index and value, comment lines allowed."""
    index, values = [], []
    for number, line in enumerate(text_of(path).splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            position, value = (float(field) for field in fields)
        except ValueError:
            raise InputError(f"{path}:{number}: not an index and a value: {line!r}") from None
        index.append(position)
        values.append(value)
    if not values:
        raise InputError(f"{path}: no samples")
    if not np.array_equal(index, np.arange(len(index))):
        raise InputError(f"{path}: sample indices are not 0, 1, 2 and so on")
    values = np.array(values)
    if not np.all(np.isfinite(values)):
        raise InputError(f"{path}: non-finite value")
    return values


def read_settle(path):
    try:
        table = read(path)
    except ValueError as error:
        raise InputError(str(error)) from None
    for name in ("time", "v(vout)", "v(src)"):
        if name not in table:
            raise InputError(f"{path}: no vector {name}")
    return table["time"], table["v(vout)"], table["v(src)"]


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def figure(columns=1):
    plt.rcParams.update({"font.size": 8})
    return plt.subplots(1, columns, figsize=SIZE_INCHES, dpi=DPI, layout="constrained")


def plot_settle(data):
    time, vout, source = data
    fig, axes = figure(columns=2)
    for axis, (step, name) in zip(axes, STEPS):
        inside = (time >= step + WINDOW[0]) & (time <= step + WINDOW[1])
        if inside.sum() < 2:
            raise InputError(f"the settle record does not cover the {name} step at {step * 1e6:g} us")
        shown = (time[inside] - step) * 1e9
        axis.plot(shown, source[inside], color="0.6", linestyle="--", label="source")
        axis.plot(shown, vout[inside], color="C0", label="VOUT")
        axis.axvline(100, color="0.3", linewidth=0.6, label="100 ns")
        axis.set_title(f"{name} step at {step * 1e6:g} us")
        axis.set_xlabel("time from step (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(loc="center right")
    return fig


def plot_ugf(data):
    levels, frequencies = data
    middle = np.isclose(levels, UGF_REFERENCE)
    if not middle.any():
        raise InputError(f"no unity-gain frequency listed at {UGF_REFERENCE} V")
    reference = frequencies[middle][0]
    fig, axis = figure()
    axis.plot(levels, frequencies / 1e6, marker="o", markersize=3)
    for bound in (1 - UGF_SPREAD, 1 + UGF_SPREAD):
        axis.axhline(reference * bound / 1e6, color="C3", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input level (V)")
    axis.set_ylabel("unity-gain frequency (MHz)")
    axis.set_title(f"UGF, {reference / 1e6:.1f} MHz at {UGF_REFERENCE} V, "
                   f"limits {UGF_SPREAD:.0%} either side")
    axis.grid(alpha=0.3)
    return fig


def plot_inl(data):
    vin, vout = data
    peak = measure.endpoint_inl(vin, vout)
    deviation = measure.endpoint_deviation(vin, vout)

    fig, axis = figure()
    axis.plot(vin, deviation * 1e3, marker="o", markersize=2)
    for bound in (-TOLERANCE_MV, TOLERANCE_MV):
        axis.axhline(bound, color="C3", linestyle="--", linewidth=0.8)
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("end-point INL (mV)")
    axis.set_title(f"INL after trim, peak {peak * 1e3:.3f} mV")
    axis.grid(alpha=0.3)
    return fig


def plot_spectrum(data, cycles=None):
    record = data
    amplitude = spectrum.amplitude_spectrum(record)
    if cycles is None:
        cycles = 1 + int(np.argmax(amplitude[1:]))
    sfdr = spectrum.sfdr_db(record, cycles)
    level = 20 * np.log10(np.maximum(amplitude / amplitude[cycles], 10 ** (FLOOR_DBC / 20)))

    fig, axis = figure()
    bins = np.arange(1, amplitude.size)
    axis.vlines(bins, FLOOR_DBC, level[1:], linewidth=0.6)
    axis.axhline(-sfdr, color="C3", linestyle="--", linewidth=0.8)
    axis.set_ylim(FLOOR_DBC, 5)
    axis.set_xlim(0, amplitude.size)
    axis.set_xlabel(f"bin ({record.size} samples, tone in bin {cycles})")
    axis.set_ylabel("level (dBc)")
    axis.set_title(f"Spectrum, SFDR {sfdr:.1f} dB")
    axis.grid(alpha=0.3)
    return fig


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
READERS = {"settle": read_settle, "ugf": read_ugf, "inl": read_inl, "spectrum": read_record}
PLOTTERS = {"settle": plot_settle, "ugf": plot_ugf, "inl": plot_inl, "spectrum": plot_spectrum}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from bench results.")
    parser.add_argument("--only", help="comma-separated subset of " + ",".join(PLOTS))
    for name in PLOTS:
        parser.add_argument(f"--{name}", type=Path, default=DEFAULTS.get(name), metavar="FILE",
                            help=f"default {DEFAULTS[name].relative_to(ROOT)}" if name in DEFAULTS
                            else "record of sample index and value, no default")
    parser.add_argument("--cycles", type=int, help="bin of the spectrum's tone (default: largest)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots")
    options = parser.parse_args(argv)

    chosen = PLOTS
    if options.only:
        chosen = tuple(name.strip() for name in options.only.split(",") if name.strip())
        unknown = sorted(set(chosen) - set(PLOTS))
        if unknown or not chosen:
            parser.error(f"--only takes names from {', '.join(PLOTS)}")

    for name in chosen:
        if getattr(options, name) is None:
            parser.error(f"no {name} input given (--{name} FILE)")

    # draw every plot before writing any, so a bad input leaves the old set
    figures = {}
    for name in chosen:
        data = READERS[name](getattr(options, name))
        if name == "spectrum":
            figures[name] = plot_spectrum(data, options.cycles)
        else:
            figures[name] = PLOTTERS[name](data)

    options.output.mkdir(parents=True, exist_ok=True)
    for name, fig in figures.items():
        target = options.output / f"{name}.png"
        fig.savefig(target, dpi=DPI)
        plt.close(fig)
        print(f"{target}: written")


if __name__ == "__main__":
    try:
        main()
    except (InputError, measure.MeasureError) as error:
        sys.exit(f"make_plots: {error}")
