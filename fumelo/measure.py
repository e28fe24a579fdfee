import io

import numpy as np


def _edge_array(edges, label):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{label} must be a flat list of times")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{label} holds NaN or infinite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{label} are not in increasing order")
    return edges


def _find_bad_line(path, text, columns, names):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    for number, fields in enumerate(lines, start=1):
        if len(fields) != columns:
            raise ValueError(
                f"{path}, line {number}: {len(fields)} columns, expected {columns} "
                f"(time and value for {', '.join(names)})")
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise ValueError(f"{path}, line {number}: {field!r} is not a number") from None
    raise ValueError(f"{path}: not a wrdata file")


def read_wrdata(path, names):
    names = list(names)
    if not names:
        raise ValueError("no signal names given")
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    if not text.strip():
        raise ValueError(f"{path}: file is empty")

    columns = 2 * len(names)
    try:
        data = np.loadtxt(io.StringIO(text), dtype=float, ndmin=2, comments=None)
    except ValueError:
        data = None
    if data is None or data.shape[1] != columns:
        _find_bad_line(path, text, columns, names)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")

    # xspice event iterations repeat a time point, so repeats are merged and the last sample kept
    signals = {}
    for index, name in enumerate(names):
        time = data[:, 2 * index]
        step = np.diff(time)
        if np.any(step < 0):
            line = int(np.argmax(step < 0)) + 2
            raise ValueError(f"{path}, line {line}: time of {name} goes backwards")
        keep = np.append(step > 0, True)
        signals[name] = (time[keep], data[keep, 2 * index + 1])
    return signals


def waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and value differ in shape: {t.shape} against {v.shape}")
    if t.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or value holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def crossings(t, v, level, edge):
    t, v = waveform(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    offset = v - level
    before, after = offset[:-1], offset[1:]
    if edge == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rise_times(t, v, low, high):
    """Time from low to high of every rising edge that passes both levels, from the edge's last
    rising crossing of low to its first rising crossing of high."""
    if not low < high:
        raise ValueError(f"low level {low} is not below high level {high}")
    lows = crossings(t, v, low, "rise")
    highs = crossings(t, v, high, "rise")
    times = []
    for end in highs:
        start = lows[lows < end]
        if start.size == 0:
            continue
        previous = highs[highs < end]
        if previous.size and previous[-1] > start[-1]:
            continue
        times.append(end - start[-1])
    if not times:
        raise ValueError(f"no rising edge passes from {low} to {high}")
    return np.array(times)


def freq_error_ppm(fb_edges, period, cycles=10):
    edges = _edge_array(fb_edges, "fb edges")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, not {cycles}")
    cycles = int(cycles)
    if edges.size < cycles + 1:
        raise ValueError(f"{cycles} cycles need {cycles + 1} fb edges, got {edges.size}")
    span = edges[-1] - edges[-1 - cycles]
    return (cycles * period / span - 1) * 1e6


def phase_errors(ref_edges, fb_edges):
    ref = _edge_array(ref_edges, "ref edges")
    fb = _edge_array(fb_edges, "fb edges")
    if ref.size == 0 or fb.size == 0:
        raise ValueError(f"need ref and fb edges, got {ref.size} and {fb.size}")

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) < np.abs(fb[after] - ref), fb[before], fb[after])
    return nearest - ref


def phase_error_ps(ref_edges, fb_edges, cycles=5):
    errors = phase_errors(ref_edges, fb_edges)
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, not {cycles}")
    cycles = int(cycles)
    if errors.size < cycles:
        raise ValueError(f"{cycles} cycles need {cycles} ref edges, got {errors.size}")
    return float(np.max(np.abs(errors[-cycles:]))) * 1e12


def settle_time(t_edges, errors, bound):
    times = _edge_array(t_edges, "edge times")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape:
        raise ValueError(f"{times.size} edge times against {errors.size} errors")
    if times.size == 0:
        raise ValueError("no edges")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold NaN or infinite values")
    if not bound > 0:
        raise ValueError(f"bound must be positive, not {bound}")

    outside = np.nonzero(np.abs(errors) > bound)[0]
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == times.size - 1:
        raise ValueError(f"never settles within {bound}: the last error is {errors[-1]:.6g}")
    return float(times[last + 1])
