# ==============================================================================
# test_wrdata.py  ngspice table reader
# ==============================================================================
import numpy as np
import pytest

from dhatu.wrdata import WaveformError, read


def test_pairs_named_in_order(cases):
    data = read(cases / "pairs.txt", ["v(a)", "v(b)"])
    np.testing.assert_allclose(data["scale"], [0, 1e-9, 2e-9])
    np.testing.assert_allclose(data["v(a)"], [0.1, 0.2, 0.3])
    np.testing.assert_allclose(data["v(b)"], [2, 3, 4])


def test_header_gives_names(cases):
    data = read(cases / "header.txt")
    np.testing.assert_allclose(data["v(b)"], [2, 3])
    assert set(data) == {"time", "v(a)", "v(b)"}


@pytest.mark.parametrize("name", ["garbled.txt", "truncated.txt"])
def test_damaged_file_fails(cases, name):
    with pytest.raises(WaveformError):
        read(cases / name, ["v(a)", "v(b)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read(tmp_path / "absent.txt", ["v(a)"])


def test_wrong_name_count_fails(cases):
    with pytest.raises(WaveformError):
        read(cases / "pairs.txt", ["v(a)"])


def test_complex_vector_is_named_twice(cases):
    data = read(cases / "complex.txt")
    np.testing.assert_allclose(data["v(vout)"], [1 - 2j, 0.5])
    np.testing.assert_allclose(data["v(fb)"], [3 + 4j, 1 - 1j])
    np.testing.assert_allclose(data["frequency"], [1e5, 2e5])
