"""Band search, curve fit and pump code of the controller, step for step in the integer
arithmetic of rtl/band_fit.sv and rtl/sequencer.sv."""

from dataclasses import dataclass, field

TAP_VOLTAGES = (0.20, 0.43, 0.67, 0.90)
PUMP_CODE_CURRENTS = tuple(150e-6 * 5.0 ** (code / 15) for code in range(16))

F_TARGET = 8.0e9
PLACEMENT_GAIN = 82e-6 * 1e9
BANDS = 8
NOMINAL_CODE = 7
COUNT_BITS = 16
WINDOW_MIN = 32
WINDOW_MAX = 4096

# the fit works in tap positions of 10 mV above the lowest tap, with 4 fraction bits
POSITION_UNIT_V = 0.01
FRACTION_BITS = 4
TAP_POSITIONS = tuple(round((volts - TAP_VOLTAGES[0]) / POSITION_UNIT_V) for volts in TAP_VOLTAGES)
POSITION_MAX = TAP_POSITIONS[3] << FRACTION_BITS

# Lagrange basis through the tap positions, times the common denominator
DENOMINATOR = 908040
RISE_TERMS = (
    (35, -35, 12),
    (-4095, 3255, -840),
    (115150, -56350, 12972),
)


def _gain_scale(window):
    """Fit slope units per Hz/V at a given window."""
    return DENOMINATOR * (1 << 2 * FRACTION_BITS) * POSITION_UNIT_V * window / F_TARGET


# code boundaries at the geometric mean of neighbouring codes, in slope units at 4096 cycles
CODE_THRESHOLDS = tuple(
    round(PLACEMENT_GAIN / (150e-6 * 5.0 ** ((code + 0.5) / 15)) * _gain_scale(WINDOW_MAX))
    for code in range(15))


@dataclass
class Calibration:
    band: int
    code: int
    counts: tuple
    lock_v: float = None
    gain_hz_v: float = None
    cause: str = None
    tap: int = 0
    position: int = None
    measured: list = field(default_factory=list)


def window_exponent(window):
    if isinstance(window, bool) or not isinstance(window, int):
        raise ValueError(f"window must be a whole number of cycles, not {window!r}")
    if window < WINDOW_MIN or window > WINDOW_MAX or window & (window - 1):
        raise ValueError(f"window {window} is not a power of two from {WINDOW_MIN} to {WINDOW_MAX}")
    return window.bit_length() - 1


def fit_position(counts, target):
    """Fixed-point position (10 mV units above the lowest tap, 4 fraction bits) where the
    cubic through the four counts meets the target, and its slope there in counts a unit,
    times DENOMINATOR * 2**8."""
    rises = [value - counts[0] for value in counts[1:]]
    c3, c2, c1 = (sum(weight * rise for weight, rise in zip(terms, rises)) for terms in RISE_TERMS)

    def scaled_rise(x):
        return x * ((c1 << 2 * FRACTION_BITS) + x * ((c2 << FRACTION_BITS) + x * c3))

    goal = (DENOMINATOR * (target - counts[0])) << 3 * FRACTION_BITS
    position = 0
    for bit in range(POSITION_MAX.bit_length() - 1, -1, -1):
        trial = position | (1 << bit)
        if trial <= POSITION_MAX and scaled_rise(trial) <= goal:
            position = trial

    slope = position * (3 * c3 * position + ((2 * c2) << FRACTION_BITS)) + (c1 << 2 * FRACTION_BITS)
    return position, slope


def nearest_tap(position):
    middles = [(low + high) << FRACTION_BITS for low, high in zip(TAP_POSITIONS, TAP_POSITIONS[1:])]
    return sum(1 for middle in middles if 2 * position >= middle)


def pump_code(slope, exponent):
    normalised = slope << (WINDOW_MAX.bit_length() - 1 - exponent)
    return sum(1 for threshold in CODE_THRESHOLDS if normalised < threshold)


def calibrate(count_at, window=4096):
    """count_at(band, tap) returns the clk_fb4 count over the window, or None where the
    count timed out for want of clk_fb4."""
    exponent = window_exponent(window)
    target = window
    low_counts = {}
    high_counts = {}
    inner = {}
    measured = []

    def measure(band, tap):
        value = count_at(band, tap)
        if value is not None:
            if isinstance(value, bool) or not isinstance(value, int):
                raise ValueError(f"count at band {band}, tap {tap} is not a whole number: {value!r}")
            if not 0 <= value < 1 << COUNT_BITS:
                raise ValueError(f"count {value} at band {band}, tap {tap} outside 16 bits")
        measured.append(((band, tap), value))
        return value

    def failed(band, counts=(None,) * 4, cause="no feedback"):
        return Calibration(band, NOMINAL_CODE, counts, cause=cause, measured=measured)

    def probe(band):
        for tap, table in ((0, low_counts), (3, high_counts)):
            value = measure(band, tap)
            if value is None:
                return False
            table[band] = value
        return True

    # binary search for a band that brackets the target
    low, high = 0, BANDS - 1
    found = None
    while low <= high:
        band = (low + high) // 2
        if not probe(band):
            return failed(band)
        if high_counts[band] < target:
            low = band + 1
        elif low_counts[band] > target:
            high = band - 1
        else:
            found = band
            break
    if found is None:
        band = min(low, BANDS - 1)
        return failed(band, (low_counts[band], None, None, high_counts[band]), "no band")

    # neighbours, for the widest margin
    for band in (found - 1, found + 1):
        if 0 <= band < BANDS and band not in low_counts:
            if not probe(band):
                return failed(band)

    rejected = set()
    while True:
        best = None
        best_margin = -1
        for band in (found - 1, found, found + 1):
            if band in rejected or band not in low_counts:
                continue
            if not low_counts[band] <= target <= high_counts[band]:
                continue
            margin = min(target - low_counts[band], high_counts[band] - target)
            if margin > best_margin:
                best, best_margin = band, margin
        if best is None:
            band = found
            counts = (low_counts[band], *inner.get(band, (None, None)), high_counts[band])
            return failed(band, counts, "no band")

        pair = []
        for tap in (1, 2):
            value = measure(best, tap)
            if value is None:
                return failed(best, (low_counts[best], None, None, high_counts[best]))
            pair.append(value)
        inner[best] = tuple(pair)
        if high_counts[best] <= pair[1]:
            rejected.add(best)
            continue
        break

    counts = (low_counts[best], pair[0], pair[1], high_counts[best])
    position, slope = fit_position(counts, target)
    code = pump_code(slope, exponent)
    tap = nearest_tap(position)
    lock_v = TAP_VOLTAGES[0] + position / (1 << FRACTION_BITS) * POSITION_UNIT_V
    gain_hz_v = slope / _gain_scale(window)
    return Calibration(best, code, counts, lock_v, gain_hz_v, None, tap, position, measured)
