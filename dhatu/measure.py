# ==============================================================================
# measure.py  settling, linearity and loop measures
# ==============================================================================
import numpy as np


class MeasureError(ValueError):
    """A measure cannot be taken from the data it was given."""


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be 1-D arrays of equal length, at least 2")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("non-finite sample")
    return time, value


def value_at(time, value, when):
    """Linear interpolation of value at one instant inside the record."""
    time, value = _check(time, value)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, value))


def settling_error(time, value, start, stop, final):
    """Largest |value - final| over [start, stop], end points interpolated."""
    time, value = _check(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    samples = np.concatenate(([np.interp(start, time, value)], value[inside],
                              [np.interp(stop, time, value)]))
    return float(np.max(np.abs(samples - final)))


def settling_time(time, value, step, stop, final, tolerance):
    """Time from `step` until |value - final| stays within `tolerance` up to `stop`.

    The crossing is interpolated between the last sample outside the band and
    the first one inside it. A record that never enters the band is an error.
    """
    time, value = _check(time, value)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if not time[0] <= step < stop <= time[-1]:
        raise MeasureError(f"window {step:g} to {stop:g} s lies outside the record")
    inside = (time >= step) & (time <= stop)
    window_time = time[inside]
    error = np.abs(value[inside] - final)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == window_time.size - 1:
        raise MeasureError("the waveform is still outside the band at the end of the window")
    t0, t1 = window_time[last], window_time[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (e0 - tolerance) / (e0 - e1) * (t1 - t0)
    return float(crossing - step)


def endpoint_deviation(vin, vout):
    """Deviation of vout from the line through its two end points, at each input."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 3:
        raise MeasureError("INL needs at least 3 points of equal-length input and output")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("non-finite sample")
    if vin[-1] == vin[0]:
        raise MeasureError("end points have the same input")
    slope = (vout[-1] - vout[0]) / (vin[-1] - vin[0])
    line = vout[0] + slope * (vin - vin[0])
    return vout - line


def endpoint_inl(vin, vout):
    """Largest deviation of vout from the line through its two end points."""
    return float(np.max(np.abs(endpoint_deviation(vin, vout))))


def unity_gain_frequency(frequency, gain):
    """First frequency where |gain| falls through 1, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise MeasureError("frequency and gain must be 1-D arrays of equal length")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the gain does not cross unity inside the sweep")
    k = below[0]
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    return float(10 ** (x0 + (0 - y0) / (y1 - y0) * (x1 - x0)))


def phase_margin(frequency, gain):
    """180 degrees plus the phase of the loop gain at its unity-gain frequency.

    The loop gain is the return ratio T (positive at low frequency for a
    negative-feedback loop), so a single pole gives 90 degrees.
    """
    crossing = unity_gain_frequency(frequency, gain)
    frequency = np.asarray(frequency, dtype=float)
    phase = np.unwrap(np.angle(np.asarray(gain)))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError("the loop gain is not positive at the lowest frequency")
    at_crossing = np.interp(np.log10(crossing), np.log10(frequency), phase)
    return float(180.0 + np.degrees(at_crossing))


def spread_percent(values, reference):
    """Largest deviation of values from reference, in percent of reference."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    if not np.isfinite(reference) or reference == 0:
        raise MeasureError("reference must be finite and non-zero")
    return float(np.max(np.abs(values - reference)) / abs(reference) * 100.0)


def quiet_time(time, values, start, rate, step=0.1e-6):
    """First instant after `start` from which every waveform moves slower than `rate`.

    Each waveform is resampled on a grid of `step` so that solver noise on a
    sparse record does not read as motion. A record whose nodes are still
    moving at its end is an error.
    """
    if not values:
        raise MeasureError("no waveform to watch")
    if rate <= 0 or step <= 0:
        raise MeasureError("rate and step must be positive")
    grid = None
    last_moving = start
    for value in values:
        time_checked, value = _check(time, value)
        if grid is None:
            if not time_checked[0] <= start < time_checked[-1] - 2 * step:
                raise MeasureError(f"start {start:g} s leaves no record to watch")
            grid = np.arange(start, time_checked[-1], step)
        sampled = np.interp(grid, time_checked, value)
        moving = np.nonzero(np.abs(np.diff(sampled)) > rate * step)[0]
        if moving.size:
            last_moving = max(last_moving, grid[moving[-1] + 1])
    if last_moving >= grid[-1]:
        raise MeasureError("a node is still moving at the end of the record")
    return float(last_moving)


def crossings(time, value, level, rising):
    """Times where value passes through level in one direction, interpolated."""
    time, value = _check(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def edge_rate(time, value, start, stop, initial, final, low=0.1, high=0.9):
    """Slew rate of one edge from `initial` to `final`, in units per second.

    The rate is the swing between the `low` and `high` shares of the edge
    over the time between their first crossings after `start`, so it is
    positive for a falling edge as well. An edge that does not pass both
    levels inside the window is an error.
    """
    time, value = _check(time, value)
    if not 0 <= low < high <= 1:
        raise MeasureError("the shares must satisfy 0 <= low < high <= 1")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    swing = final - initial
    if swing == 0 or not np.isfinite(swing):
        raise MeasureError("the edge has no swing")
    inside = (time >= start) & (time <= stop)
    window_time, window_value = time[inside], value[inside]
    rising = swing > 0
    first = crossings(window_time, window_value, initial + low * swing, rising)
    if first.size == 0:
        raise MeasureError(f"the edge never passes {low:.0%} of its swing")
    second = crossings(window_time, window_value, initial + high * swing, rising)
    second = second[second >= first[0]]
    if second.size == 0:
        raise MeasureError(f"the edge never passes {high:.0%} of its swing")
    return float((high - low) * abs(swing) / (second[0] - first[0]))


def swing_percent(values):
    """(max - min) / mean of a record, in percent of its mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a record of at least two finite values is needed")
    mean = float(np.mean(values))
    if mean <= 0:
        raise MeasureError(f"the record's mean {mean:g} is not positive")
    return float((values.max() - values.min()) / mean * 100.0)


def largest_difference(levels_a, a, levels_b, b, tolerance=1e-6):
    """Largest |a - b| at equal levels, for two sweeps of the same levels in any order.

    Returns the difference and the level where it lies. Sweeps whose levels
    differ are an error.
    """
    levels_a, a = np.asarray(levels_a, dtype=float), np.asarray(a, dtype=float)
    levels_b, b = np.asarray(levels_b, dtype=float), np.asarray(b, dtype=float)
    if levels_a.ndim != 1 or levels_a.shape != a.shape or levels_b.shape != b.shape or a.size == 0:
        raise MeasureError("levels and values must be 1-D arrays of equal length")
    if not all(np.all(np.isfinite(x)) for x in (levels_a, a, levels_b, b)):
        raise MeasureError("non-finite sample")
    order_a, order_b = np.argsort(levels_a), np.argsort(levels_b)
    if levels_a.size != levels_b.size or np.any(np.abs(levels_a[order_a] - levels_b[order_b]) > tolerance):
        raise MeasureError("the two sweeps do not hold the same levels")
    difference = np.abs(a[order_a] - b[order_b])
    worst = int(np.argmax(difference))
    return float(difference[worst]), float(levels_a[order_a][worst])
