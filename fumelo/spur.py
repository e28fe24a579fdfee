import numpy as np

from fumelo import measure

WHOLE_PERIOD_TOLERANCE = 1e-6

# the sideband J1(b) / J0(b) departs from b / 2 by 0.5% at an index b of 0.2
MAX_FM_INDEX = 0.2


def _periods(start, stop, period):
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    if not stop > start:
        raise ValueError(f"window from {start:.6g} to {stop:.6g} s is empty")
    count = (stop - start) / period
    whole = round(count)
    if whole < 1 or abs(count - whole) > WHOLE_PERIOD_TOLERANCE:
        raise ValueError(f"window of {count:.6f} periods is not a whole number of periods")
    return whole


def _window(t, v, period, start, stop):
    """Count of periods, and the samples from start to stop with both ends interpolated."""
    t, v = measure.waveform(t, v)
    count = _periods(start, stop, period)
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"record from {t[0]:.6g} to {t[-1]:.6g} s does not cover "
                         f"{start:.6g} to {stop:.6g} s")
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 8 * count:
        raise ValueError(f"{np.count_nonzero(inside)} samples over {count} periods, "
                         "too few to resolve the ripple")
    times = np.concatenate([[start], t[inside], [stop]])
    return count, times, np.interp(times, t, v)


def tone_amplitude(t, v, period, start, stop):
    """Peak amplitude of the fundamental of 1/period in v over a whole number of periods,
    integrated over the samples as they are, each piece taken as a straight line."""
    _, times, values = _window(t, v, period, start, stop)
    values = values - values.mean()

    # exact integral of a piecewise-linear v against exp(-j w t)
    omega = 2 * np.pi / period
    step = np.diff(times)
    slope = np.diff(values) / step
    phase_a = np.exp(-1j * omega * times[:-1])
    phase_b = np.exp(-1j * omega * times[1:])
    pieces = (1j / omega) * (values[1:] * phase_b - values[:-1] * phase_a) \
        + (slope / omega ** 2) * (phase_b - phase_a)
    return float(2 * abs(pieces.sum()) / (stop - start))


def spur_dbc(amplitude_v, kvco_hz_v, f_ref):
    """Sideband of a narrow-band FM tone: a ripple of amplitude_v on vctrl at f_ref."""
    if not (np.isfinite(amplitude_v) and amplitude_v > 0):
        raise ValueError(f"ripple amplitude must be positive, not {amplitude_v}")
    if not (np.isfinite(kvco_hz_v) and kvco_hz_v > 0):
        raise ValueError(f"oscillator gain must be positive, not {kvco_hz_v}")
    if not f_ref > 0:
        raise ValueError(f"reference frequency must be positive, not {f_ref}")
    return float(20 * np.log10(kvco_hz_v * amplitude_v / (2 * f_ref)))


def _supply_inputs(pushing_hz_v, f_ripple):
    if not (np.isfinite(pushing_hz_v) and pushing_hz_v != 0):
        raise ValueError(f"supply pushing must be finite and not zero, not {pushing_hz_v}")
    if not (np.isfinite(f_ripple) and f_ripple > 0):
        raise ValueError(f"ripple frequency must be positive, not {f_ripple}")
    return abs(float(pushing_hz_v)), float(f_ripple)


def supply_spur_dbc(pushing_hz_v, ripple_v, f_ripple):
    """Sideband from a tone of amplitude ripple_v on the oscillator supply, as narrow-band FM
    through the supply pushing; the sign of the pushing does not change the level."""
    pushing, f_ripple = _supply_inputs(pushing_hz_v, f_ripple)
    if not (np.isfinite(ripple_v) and ripple_v > 0):
        raise ValueError(f"ripple amplitude must be positive, not {ripple_v}")
    index = pushing * ripple_v / f_ripple
    if index > MAX_FM_INDEX:
        raise ValueError(f"modulation index {index:.3g} is beyond the narrow-band form")
    return float(20 * np.log10(index / 2))


def supply_ripple_v(pushing_hz_v, spur_dbc, f_ripple):
    """Ripple amplitude on the oscillator supply that gives a sideband of spur_dbc."""
    pushing, f_ripple = _supply_inputs(pushing_hz_v, f_ripple)
    if not (np.isfinite(spur_dbc) and spur_dbc < 20 * np.log10(MAX_FM_INDEX / 2)):
        raise ValueError(f"sideband {spur_dbc} dBc is beyond the narrow-band form")
    return float(2 * f_ripple * 10 ** (spur_dbc / 20) / pushing)


def ripple_jitter(t, v, period, start, stop, kvco_hz_v, f_out):
    """Peak-to-peak time deviation of the output from the ripple, Kvco / f_out times the running
    integral of v less its mean over each period; the largest of the periods from start to stop."""
    if not (np.isfinite(kvco_hz_v) and kvco_hz_v > 0):
        raise ValueError(f"oscillator gain must be positive, not {kvco_hz_v}")
    if not f_out > 0:
        raise ValueError(f"output frequency must be positive, not {f_out}")
    count, _, _ = _window(t, v, period, start, stop)
    bounds = np.linspace(start, stop, count + 1)
    swings = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        _, times, values = _window(t, v, period, low, high)
        area = np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])
        deviation = area - area[-1] * (times - times[0]) / period
        swings.append(deviation.max() - deviation.min())
    return float(max(swings) * kvco_hz_v / f_out)


def edge_pairs(ref_edges, fb_edges):
    """fb minus ref for every ref edge, against the nearest fb edge."""
    return measure.phase_errors(ref_edges, fb_edges)


def static_phase(ref_edges, fb_edges, cycles):
    """Mean of fb minus ref over the last cycles ref edges, in s, with its sign."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, not {cycles}")
    errors = edge_pairs(ref_edges, fb_edges)
    if errors.size < cycles:
        raise ValueError(f"{cycles} cycles need {cycles} ref edges, got {errors.size}")
    return float(np.mean(errors[-int(cycles):]))


def drift(values, count):
    """Change from one cycle to the next over the last count values, as the slope of a straight
    line through them, so that a little numerical noise does not read as a trend."""
    values = np.asarray(values, dtype=float)
    if int(count) != count or count < 2:
        raise ValueError(f"count must be a whole number of at least 2, not {count}")
    if values.ndim != 1 or values.size < count:
        raise ValueError(f"{count} values needed, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinite entries")
    return float(np.polyfit(np.arange(int(count)), values[-int(count):], 1)[0])


def samples_at(t, v, times):
    """v at the given times, which must lie inside the record."""
    t, v = measure.waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("no sample times, or NaN among them")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sample times lie outside the record")
    return np.interp(times, t, v)


def read_loop(path, names):
    """The closed loop's waveforms from a wrdata file, each as (time, value)."""
    return measure.read_wrdata(path, names)
