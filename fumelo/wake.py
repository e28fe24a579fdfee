import numpy as np

from fumelo import measure
from fumelo.characterise import cycle_frequency, envelope


def restart_time(t, vdiff, t_run, t_end, amplitude_pct=5.0, freq_ppm=1000.0, group=8, tail=2e-9):
    """Time from t_run until the tank's envelope stays within amplitude_pct of its final value and
    its frequency, over groups of cycles, within freq_ppm of its final value, both final values
    taken over the last tail seconds before t_end. Returns the restart time, the final amplitude,
    the final frequency and the frequency's slope over the last tail in ppm/s."""
    t, vdiff = measure.waveform(t, vdiff)
    keep = t <= t_end
    t, vdiff = t[keep], vdiff[keep]
    if t[-1] - t_run < 2 * tail:
        raise ValueError(f"the record ends {(t[-1] - t_run) * 1e9:.2f} ns after run, too short for a restart")

    # amplitude
    times, peaks = envelope(t, vdiff, t_run)
    last = times >= t_end - tail
    if last.sum() < 4:
        raise ValueError("too few half cycles before the end to give a final amplitude")
    final = float(np.median(peaks[last]))
    if not final > 0 or peaks[0] > 0.1 * final:
        raise ValueError(f"the envelope starts at {peaks[0] * 1e3:.3f} mV of a final {final * 1e3:.3f} mV, "
                         "so no restart is seen")
    outside = np.nonzero(np.abs(peaks / final - 1) > amplitude_pct / 100)[0]
    if outside.size and outside[-1] == peaks.size - 1:
        raise ValueError(f"the envelope ends {peaks[-1] / final * 100 - 100:+.1f}% from its final value")
    amplitude_at = times[outside[-1] + 1] if outside.size else times[0]

    # frequency
    cycle_t, freq = cycle_frequency(t, vdiff, t_run)
    groups = (freq.size // group) * group
    group_t = cycle_t[freq.size - groups:].reshape(-1, group).mean(axis=1)
    group_f = group / (1 / freq[freq.size - groups:]).reshape(-1, group).sum(axis=1)
    ending = group_t >= t_end - tail
    if ending.sum() < 2:
        raise ValueError("too few cycles before the end to give a final frequency")
    final_f = float(np.mean(group_f[ending]))
    slope = float(np.polyfit(group_t[ending], group_f[ending] / final_f * 1e6, 1)[0])
    frequency_at = measure.settle_time(group_t, (group_f / final_f - 1) * 1e6, freq_ppm)

    settled = max(amplitude_at, frequency_at)
    if settled > t_end - tail:
        raise ValueError(f"the oscillator settles {(settled - t_run) * 1e9:.2f} ns after run, inside the "
                         "window that gives its final values")
    return settled - t_run, final, final_f, slope


def first_comparison(ref, fb, t_enable, period):
    """Phase error of the first comparison after the phase detector is enabled at t_enable: the
    first fb edge after it less the first ref edge after it, positive for a late fb."""
    ref = measure._edge_array(ref, "ref edges")
    fb = measure._edge_array(fb, "fb edges")
    ref, fb = ref[ref > t_enable], fb[fb > t_enable]
    if ref.size == 0 or fb.size == 0:
        raise ValueError(f"{ref.size} ref and {fb.size} fb edges after the enable, one of each needed")
    error = float(fb[0] - ref[0])
    if abs(error) >= period:
        raise ValueError(f"the first fb and ref edges lie {error * 1e9:.3f} ns apart, a period or more")
    return error


def mean_power(t, power, edges, cycles):
    """Mean of power over the last whole number of cycles between the given edges."""
    t, power = measure.waveform(t, power)
    edges = measure._edge_array(edges, "edges")
    edges = edges[(edges >= t[0]) & (edges <= t[-1])]
    if edges.size < cycles + 1:
        raise ValueError(f"{edges.size} edges inside the record, {cycles + 1} needed for {cycles} whole cycles")
    start, stop = edges[-1 - cycles], edges[-1]
    grid = np.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
    values = np.interp(grid, t, power)
    return float(np.trapezoid(values, grid) / (stop - start))


def seed_sigma(psd_a2_hz, step):
    """Standard deviation of independent samples, step apart and joined by straight lines, whose
    one-sided density is psd_a2_hz at low frequency and falls below it above."""
    if not psd_a2_hz > 0 or not step > 0:
        raise ValueError("the noise density and the sample step must be positive")
    return float(np.sqrt(psd_a2_hz / (2 * step)))


def seeded_noise(seed, sigma, step, t_stop):
    """Sample times and values of a seeded white noise current."""
    count = int(np.ceil(t_stop / step - 1e-6)) + 1
    values = np.random.default_rng(seed).normal(0.0, sigma, count)
    return np.arange(count) * step, values


def droop(leak_a, capacitance_f, duration_s):
    """Fall of a held node over duration_s from the current leaving it."""
    if not capacitance_f > 0:
        raise ValueError(f"a held capacitance of {capacitance_f} F")
    return leak_a * duration_s / capacitance_f
