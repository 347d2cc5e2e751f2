# ==============================================================================
# test_trim.py  crossover step and code search
# ==============================================================================
import numpy as np
import pytest

from dhatu import trim

LEVELS = np.array(trim.P_LEVELS + trim.N_LEVELS)


def readings(step, gain_error=0.0, offset=1e-3):
    """Test-bus readings of a part with a given crossover step."""
    vout = LEVELS * (1 - gain_error) + offset + step * (LEVELS > trim.CROSSOVER)
    return LEVELS, vout


@pytest.mark.parametrize("step", [2e-3, -3e-3])
def test_step_sign_and_size(step):
    assert trim.crossover_step(*readings(step)) == pytest.approx(step, abs=1e-9)


def test_step_ignores_gain_error():
    assert trim.crossover_step(*readings(1e-3, gain_error=5e-4)) == pytest.approx(1e-3, abs=1e-9)


def test_step_missing_region_fails():
    vin, vout = readings(1e-3)
    with pytest.raises(trim.TrimError, match="missing"):
        trim.crossover_step(vin[:3], vout[:3])
    vout[1] = np.nan
    with pytest.raises(trim.TrimError):
        trim.crossover_step(vin, vout)


@pytest.mark.parametrize("slope", [0.5e-3, -0.5e-3])
@pytest.mark.parametrize("zero", [0.0, 7.3, 32.0, 40.6, 63.0])
def test_search_finds_zero_crossing(slope, zero):
    calls = []

    def step_of_code(code):
        calls.append(code)
        return slope * (code - zero)

    code, residual = trim.search(step_of_code)
    assert code == int(np.clip(np.rint(zero), 0, 63))
    assert abs(residual) <= abs(slope) / 2 + 1e-12
    assert len(calls) <= 8


def test_search_on_a_curved_characteristic():
    def step_of_code(code):
        return 1e-5 * (code - 20) ** 3

    code, _ = trim.search(step_of_code)
    assert code == 20


def test_search_out_of_range_clamps():
    code, residual = trim.search(lambda code: 0.5e-3 * (code + 10))
    assert code == 0
    assert residual == pytest.approx(5e-3)


def test_search_fails_on_dead_trim_or_bad_reading():
    with pytest.raises(trim.TrimError, match="does not act"):
        trim.search(lambda code: 1e-3)
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.search(lambda code: float("nan"))


def test_code_bits():
    assert trim.code_bits(32) == [0, 0, 0, 0, 0, 1]
    assert trim.code_bits(5) == [1, 0, 1, 0, 0, 0]
    with pytest.raises(trim.TrimError):
        trim.code_bits(64)


def test_reach_of_a_linear_trim():
    low, high, per_code = trim.reach(lambda code: 0.5e-3 * (31.5 - code) + 0.2e-3)
    assert low == pytest.approx(16e-3)
    assert high == pytest.approx(15.5e-3)
    assert per_code == pytest.approx(0.5e-3)


def test_reach_of_a_reversed_trim_is_negative():
    low, high, _ = trim.reach(lambda code: 0.5e-3 * (code - 31.5))
    assert low < 0 and high < 0


def test_reach_fails_on_a_bad_reading():
    with pytest.raises(trim.TrimError, match="code 63"):
        trim.reach(lambda code: np.nan if code == 63 else 0.0)
