# ==============================================================================
# trim.py  crossover trim search
# ==============================================================================
"""The search the tester runs at 27 C through the test bus.

The crossover step is the jump in input offset between the P-only region
and the N-only region. Each region's offset is fitted with a straight line,
so the gain error (a slope) does not leak into the step, and the two lines
are compared at the middle of the range.
"""

import numpy as np

CODES = 64
MIDSCALE = 32

# test-bus input levels: P-only region, N-only region, comparison point
P_LEVELS = (0.25, 0.45)
N_LEVELS = (1.15, 1.35)
CROSSOVER = 0.8


class TrimError(ValueError):
    """The trim search cannot decide on a code."""


def crossover_step(vin, vout, p_levels=P_LEVELS, n_levels=N_LEVELS, at=CROSSOVER):
    """Offset of the N-region line minus that of the P-region line at `at`, in V."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.ndim != 1:
        raise TrimError("input and output levels must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise TrimError("non-finite test-bus reading")
    offset = vout - vin
    lines = []
    for levels in (p_levels, n_levels):
        chosen = np.isin(np.round(vin, 6), np.round(levels, 6))
        if np.count_nonzero(chosen) < 2:
            raise TrimError(f"readings at {levels} V are missing")
        slope, intercept = np.polyfit(vin[chosen], offset[chosen], 1)
        lines.append(slope * at + intercept)
    return float(lines[1] - lines[0])


def search(step_of_code, low=16, high=48):
    """Return (code, step) with the smallest |step| near the linear estimate.

    `step_of_code(code)` gives the crossover step in volts for one code. The
    step is close to linear in the code, so two readings give an estimate,
    and the estimate and its neighbours are then read and the best is kept.
    """
    readings = {}

    def read(code):
        if code not in readings:
            value = float(step_of_code(code))
            if not np.isfinite(value):
                raise TrimError(f"code {code}: reading is not a number")
            readings[code] = value
        return readings[code]

    s_low, s_high = read(low), read(high)
    if s_high == s_low:
        raise TrimError(f"codes {low} and {high} give the same step; the trim does not act")
    estimate = low - s_low * (high - low) / (s_high - s_low)
    centre = int(np.clip(np.rint(estimate), 0, CODES - 1))
    for code in (centre - 1, centre, centre + 1):
        if 0 <= code < CODES:
            read(code)
    best = min(readings, key=lambda code: (abs(readings[code]), code))
    # walk on while a neighbour is better, for a curved characteristic
    while True:
        neighbours = [code for code in (best - 1, best + 1) if 0 <= code < CODES]
        for code in neighbours:
            read(code)
        better = min(readings, key=lambda code: (abs(readings[code]), code))
        if better == best:
            return best, readings[best]
        best = better


def reach(step_of_code):
    """Return (low, high, per_code) of the trim, in V.

    `low` is the crossover step at code 0 less the step at midscale, `high`
    the step at midscale less the step at code 63, so both are positive
    when the codes move the step the way the trim search expects, and
    `per_code` is the mean step a code from code 0 to code 63.
    """
    steps = {}
    for code in (0, MIDSCALE, CODES - 1):
        value = float(step_of_code(code))
        if not np.isfinite(value):
            raise TrimError(f"code {code}: reading is not a number")
        steps[code] = value
    low = steps[0] - steps[MIDSCALE]
    high = steps[MIDSCALE] - steps[CODES - 1]
    return low, high, (low + high) / (CODES - 1)


def code_bits(code):
    """TRIM[5:0] levels (0 or 1), bit 0 first."""
    if not 0 <= code < CODES or int(code) != code:
        raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(6)]
