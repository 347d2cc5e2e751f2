# ==============================================================================
# test_measure.py  settling, INL and loop measures on known waveforms
# ==============================================================================
import numpy as np
import pytest

from dhatu import measure

TAU = 5e-9


def exponential_step(rising=True, tau=TAU):
    time = np.linspace(0, 200e-9, 20001)
    start, final = (0.2, 1.4) if rising else (1.4, 0.2)
    value = final + (start - final) * np.exp(-time / tau)
    return time, value, final


@pytest.mark.parametrize("rising", [True, False])
def test_settling_time_of_single_pole(rising):
    time, value, final = exponential_step(rising)
    # 1.2 V to 0.59 mV is ln(1.2 / 0.59e-3) time constants
    expected = TAU * np.log(1.2 / 0.59e-3)
    got = measure.settling_time(time, value, 0.0, 200e-9, final, 0.59e-3)
    assert got == pytest.approx(expected, rel=1e-3)


def test_settling_time_scales_with_tau():
    time, slow, final = exponential_step(tau=2 * TAU)
    fast = exponential_step(tau=TAU)[1]
    t_slow = measure.settling_time(time, slow, 0.0, 200e-9, final, 0.59e-3)
    t_fast = measure.settling_time(time, fast, 0.0, 200e-9, final, 0.59e-3)
    assert t_slow == pytest.approx(2 * t_fast, rel=1e-3)


def test_settling_time_counts_from_the_step():
    time, value, final = exponential_step()
    shifted = np.concatenate(([0.0], time + 50e-9))
    trace = np.concatenate(([value[0]], value))
    got = measure.settling_time(shifted, trace, 50e-9, 250e-9, final, 0.59e-3)
    assert got == pytest.approx(TAU * np.log(1.2 / 0.59e-3), rel=1e-3)


def test_settling_time_never_settled_fails():
    time, value, final = exponential_step(tau=100e-9)
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.settling_time(time, value, 0.0, 200e-9, final, 0.59e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_settling_error_after_100ns(rising):
    time, value, final = exponential_step(rising)
    expected = 1.2 * np.exp(-100e-9 / TAU)
    got = measure.settling_error(time, value, 100e-9, 200e-9, final)
    assert got == pytest.approx(expected, rel=1e-3)


def test_settling_error_sees_late_ringing():
    time = np.linspace(0, 1e-6, 10001)
    value = np.full_like(time, 1.0)
    value[(time > 600e-9) & (time < 610e-9)] = 1.002
    assert measure.settling_error(time, value, 100e-9, 1e-6, 1.0) == pytest.approx(2e-3)


def test_window_outside_record_fails():
    time, value, final = exponential_step()
    with pytest.raises(measure.MeasureError):
        measure.settling_error(time, value, 100e-9, 300e-9, final)


def test_garbled_waveform_fails():
    time, value, final = exponential_step()
    value[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.settling_error(time, value, 100e-9, 200e-9, final)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time[::-1], value, 0.0, 200e-9, final, 1e-3)


def test_value_at_interpolates():
    assert measure.value_at([0, 1], [0, 2], 0.25) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.value_at([0, 1], [0, 2], 2)


def test_inl_of_a_bow():
    vin = np.linspace(0.2, 1.4, 121)
    bow = 1e-3 * np.sin(np.pi * (vin - 0.2) / 1.2)
    vout = 0.999 * vin + 2e-3 + bow
    assert measure.endpoint_inl(vin, vout) == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_of_a_step_either_sign(sign):
    vin = np.linspace(0.2, 1.4, 121)
    vout = vin + sign * 2e-3 * (vin > 0.8)
    # a step of 2 mV, half of it left at each end after the end-point line
    assert measure.endpoint_inl(vin, vout) == pytest.approx(1e-3, rel=2e-2)


def test_inl_ignores_gain_and_offset():
    vin = np.linspace(0.2, 1.4, 13)
    assert measure.endpoint_inl(vin, 0.9 * vin - 0.05) == pytest.approx(0, abs=1e-12)


def test_inl_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_inl([0.2, 0.8, 1.4], [0.2, np.nan, 1.4])
    with pytest.raises(measure.MeasureError):
        measure.endpoint_inl([0.2, 1.4], [0.2, 1.4])


def single_pole(ugf=30e6, dc_gain=1e4, second=None):
    frequency = np.logspace(3, 10, 701)
    pole = ugf / dc_gain
    gain = dc_gain / (1 + 1j * frequency / pole)
    if second:
        gain = gain / (1 + 1j * frequency / second)
    return frequency, gain


def test_ugf_of_single_pole():
    frequency, gain = single_pole()
    assert measure.unity_gain_frequency(frequency, gain) == pytest.approx(30e6, rel=1e-3)


def test_phase_margin_single_and_two_pole():
    frequency, gain = single_pole()
    assert measure.phase_margin(frequency, gain) == pytest.approx(90, abs=0.2)
    frequency, gain = single_pole(ugf=30e6, second=30e6)
    # with p2 at the single-pole crossing, |T| = 1 at 0.786 x 30 MHz
    crossing = 30e6 * np.sqrt((np.sqrt(5) - 1) / 2)
    expected = 180 - 90 - np.degrees(np.arctan(crossing / 30e6))
    assert measure.phase_margin(frequency, gain) == pytest.approx(expected, abs=0.3)


def test_phase_margin_rejects_positive_feedback():
    frequency, gain = single_pole()
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -gain)


def test_ugf_without_crossing_fails():
    frequency, gain = single_pole(ugf=1e12)
    with pytest.raises(measure.MeasureError):
        measure.unity_gain_frequency(frequency, gain)


@pytest.mark.parametrize("values", [[30, 36, 27], [27, 36, 30]])
def test_spread_picks_worst_in_any_order(values):
    assert measure.spread_percent(values, 30) == pytest.approx(20)


def test_spread_below_and_above():
    assert measure.spread_percent([30, 21, 33], 30) == pytest.approx(30)
    assert measure.spread_percent([33, 21, 30], 30) == pytest.approx(30)
    with pytest.raises(measure.MeasureError):
        measure.spread_percent([1, 2], 0)


def test_crossings_by_direction():
    time = np.linspace(0, 4, 401)
    square = np.where((time % 2) < 1, 0.0, 1.8)
    rising = measure.crossings(time, square, 0.9, rising=True)
    falling = measure.crossings(time, square, 0.9, rising=False)
    np.testing.assert_allclose(rising, [0.995, 2.995], atol=1e-9)
    np.testing.assert_allclose(falling, [1.995, 3.995], atol=1e-9)


def test_crossing_of_a_ramp_is_interpolated():
    got = measure.crossings([0, 1, 2], [0, 0.4, 2.0], 0.9, rising=True)
    assert got == pytest.approx([1 + 0.5 / 1.6])
    assert measure.crossings([0, 1, 2], [0, 0.4, 2.0], 0.9, rising=False).size == 0


# ------------------------------------------------------------------------------
# Rest of floating nodes
# ------------------------------------------------------------------------------
def decay(time, start, tau, swing=1.0):
    return np.where(time < start, swing, swing * np.exp(-(time - start) / tau))


@pytest.mark.parametrize("order", [1, -1])
def test_quiet_time_follows_the_slowest_node(order):
    time = np.linspace(0, 40e-6, 40001)
    fast, slow = decay(time, 1e-6, 0.5e-6), decay(time, 1e-6, 2e-6)
    rest = measure.quiet_time(time, [fast, slow][::order], 1e-6, 1e3)
    # |dv/dt| = exp(-t/tau)/tau falls through 1 mV/us where exp(-t/tau) = 1e3 tau
    expected = 1e-6 - 2e-6 * np.log(1e3 * 2e-6)
    assert rest == pytest.approx(expected, abs=0.15e-6)


def test_quiet_time_still_moving_fails():
    time = np.linspace(0, 10e-6, 10001)
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.quiet_time(time, [decay(time, 1e-6, 5e-6)], 1e-6, 1e3)


def test_quiet_time_needs_a_waveform():
    with pytest.raises(measure.MeasureError):
        measure.quiet_time(np.linspace(0, 1e-6, 11), [], 0.0, 1e3)


# ------------------------------------------------------------------------------
# Edge rate, swing and sweep difference
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("rising", [True, False])
def test_edge_rate_of_a_ramp(rising):
    time = np.linspace(0, 100e-9, 1001)
    # 1.2 V in 40 ns from 10 ns, then flat
    ramp = np.clip((time - 10e-9) / 40e-9, 0, 1) * 1.2
    value = 0.2 + ramp if rising else 1.4 - ramp
    start, final = (0.2, 1.4) if rising else (1.4, 0.2)
    assert measure.edge_rate(time, value, 0, 100e-9, start, final) == pytest.approx(30e6, rel=1e-6)


def test_edge_rate_takes_the_first_crossings_after_start():
    time = np.linspace(0, 100e-9, 1001)
    value = np.clip((time - 60e-9) / 20e-9, 0, 1)
    value[time < 5e-9] = 1.0
    assert measure.edge_rate(time, value, 10e-9, 100e-9, 0, 1) == pytest.approx(50e6, rel=1e-6)


def test_edge_rate_of_an_edge_that_stops_short_fails():
    time = np.linspace(0, 100e-9, 1001)
    value = np.clip(time / 50e-9, 0, 0.85)
    with pytest.raises(measure.MeasureError, match="90%"):
        measure.edge_rate(time, value, 0, 100e-9, 0, 1)


def test_edge_rate_without_swing_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(measure.MeasureError, match="no swing"):
        measure.edge_rate(time, np.zeros_like(time), 0, 100e-9, 0.5, 0.5)


def test_swing_percent_of_mean():
    assert measure.swing_percent([9, 10, 11]) == pytest.approx(20.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, np.nan], [-1.0, 0.5]])
def test_swing_percent_refuses_bad_records(values):
    with pytest.raises(measure.MeasureError):
        measure.swing_percent(values)


def test_largest_difference_pairs_levels_in_either_order():
    levels = np.array([0.7, 0.8, 0.9])
    difference, level = measure.largest_difference(levels, [1.0, 2.0, 3.0], levels[::-1], [3.0, 2.5, 1.0])
    assert difference == pytest.approx(0.5)
    assert level == pytest.approx(0.8)


def test_largest_difference_of_other_levels_fails():
    with pytest.raises(measure.MeasureError, match="same levels"):
        measure.largest_difference([0.7, 0.8], [1, 2], [0.7, 0.81], [1, 2])
