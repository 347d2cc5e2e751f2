# ==============================================================================
# test_plots.py  readers of the datasheet plot script
# ==============================================================================
import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from dhatu import measure, spectrum

SCRIPT = ROOT / "doc" / "plots" / "make_plots.py"


@pytest.fixture(scope="module")
def plots():
    spec = importlib.util.spec_from_file_location("make_plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_record(path, values, index=None):
    index = np.arange(len(values)) if index is None else index
    with open(path, "w") as handle:
        handle.write("# sample value\n")
        for position, value in zip(index, values):
            handle.write(f"{position} {value:.9f}\n")


def png_size(path):
    # width and height sit at bytes 16 to 24 of the IHDR chunk
    header = path.read_bytes()[:24]
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


# ------------------------------------------------------------------------------
# UGF listing
# ------------------------------------------------------------------------------
def test_ugf_levels_sorted_and_in_hertz(plots, cases):
    levels, frequencies = plots.read_ugf(cases / "ugf_post.log")
    assert levels == pytest.approx([0.2, 0.8, 1.0, 1.4])
    assert frequencies == pytest.approx([45.87e6, 33.70e6, 24.43e6, 29.16e6])


def test_ugf_garbled_line_fails(plots, cases):
    with pytest.raises(plots.InputError, match=":3: not a level line"):
        plots.read_ugf(cases / "ugf_garbled.log")


def test_ugf_repeated_level_fails(plots, tmp_path):
    path = tmp_path / "post.log"
    path.write_text("# 0.80 V  33.70 MHz\n# 0.80 V  34.10 MHz\n")
    with pytest.raises(plots.InputError, match="twice"):
        plots.read_ugf(path)


# ------------------------------------------------------------------------------
# INL sweep
# ------------------------------------------------------------------------------
def test_inl_sweep_reads_both_columns(plots, cases):
    vin, vout = plots.read_inl(cases / "inl_sweep.txt")
    assert vin == pytest.approx([0.2, 0.5, 0.8, 1.1, 1.4])
    assert measure.endpoint_inl(vin, vout) == pytest.approx(0.4e-3, rel=1e-6)


def test_inl_garbled_row_fails(plots, cases):
    with pytest.raises(plots.InputError, match=":4: not two numbers"):
        plots.read_inl(cases / "inl_garbled.txt")


def test_inl_without_header_fails(plots, tmp_path):
    path = tmp_path / "inl_sweep.txt"
    path.write_text("0.2 0.201\n0.8 0.801\n1.4 1.401\n")
    with pytest.raises(plots.InputError, match="header"):
        plots.read_inl(path)


# ------------------------------------------------------------------------------
# Spectrum record
# ------------------------------------------------------------------------------
def test_record_reads_values_in_order(plots, tmp_path):
    values = spectrum.coherent_sine(64, 5, 0.2, 1.4)
    write_record(tmp_path / "record.txt", values)
    assert plots.read_record(tmp_path / "record.txt") == pytest.approx(values, abs=1e-9)


def test_record_with_a_gap_fails(plots, tmp_path):
    index = np.delete(np.arange(65), 10)
    write_record(tmp_path / "record.txt", np.zeros(64), index)
    with pytest.raises(plots.InputError, match="indices"):
        plots.read_record(tmp_path / "record.txt")


def test_record_garbled_value_fails(plots, tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 0.5\n1 0.6\n2 O.7\n")
    with pytest.raises(plots.InputError, match=":3:"):
        plots.read_record(path)


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------
def test_missing_input_names_the_file_and_writes_nothing(plots, cases, tmp_path):
    missing = tmp_path / "absent" / "settle.txt"
    with pytest.raises(plots.InputError, match="absent/settle.txt"):
        plots.main(["--only", "ugf,settle", "--ugf", str(cases / "ugf_post.log"),
                    "--settle", str(missing), "--output", str(tmp_path)])
    assert not list(tmp_path.glob("*.png"))


def test_spectrum_input_is_required_unless_left_out(plots, cases, tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--ugf", str(cases / "ugf_post.log"), "--output", str(tmp_path)])
    plots.main(["--only", "ugf", "--ugf", str(cases / "ugf_post.log"), "--output", str(tmp_path)])
    assert [path.name for path in tmp_path.glob("*.png")] == ["ugf.png"]
    assert png_size(tmp_path / "ugf.png") == (600, 400)


def test_leaking_record_is_not_plotted(plots, tmp_path):
    index = np.arange(1024)
    write_record(tmp_path / "record.txt", 0.8 + 0.6 * np.sin(2 * np.pi * 101.2 * index / 1024))
    with pytest.raises(measure.MeasureError, match="not coherent"):
        plots.main(["--only", "spectrum", "--spectrum", str(tmp_path / "record.txt"),
                    "--output", str(tmp_path)])
    assert not list(tmp_path.glob("*.png"))


def test_ugf_lines_with_core_gm(plots, tmp_path):
    path = tmp_path / "post.log"
    path.write_text("# 0.20 V  33.00 MHz  150.0 uS\n# 0.80 V  31.00 MHz  148.2 uS\nmid_mhz = 31.000\n")
    levels, frequencies = plots.read_ugf(path)
    assert levels == pytest.approx([0.2, 0.8])
    assert frequencies == pytest.approx([33e6, 31e6])
