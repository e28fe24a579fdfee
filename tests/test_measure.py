from pathlib import Path

import numpy as np
import pytest

from fumelo.measure import (crossings, freq_error_ppm, phase_error_ps, phase_errors,
                            read_wrdata, rise_times, settle_time)

CASES = Path(__file__).parent / "cases"
PERIOD = 4e-9


# reading wrdata

def test_read_ngspice_file():
    signals = read_wrdata(CASES / "wrdata_rc.txt", ["a", "b"])
    time, value = signals["a"]
    assert sorted(signals) == ["a", "b"]
    assert time.size == value.size == 80
    assert time[-1] == pytest.approx(4e-9)
    assert value.max() == pytest.approx(1.2)
    assert np.array_equal(signals["b"][0], time)


def test_read_edges_of_ngspice_file():
    time, value = read_wrdata(CASES / "wrdata_rc.txt", ["a", "b"])["a"]
    assert crossings(time, value, 0.6, "rise") == pytest.approx([1.05e-9, 3.05e-9], abs=1e-15)
    assert crossings(time, value, 0.6, "fall") == pytest.approx([2.05e-9], abs=1e-15)


def test_read_separate_time_columns(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("0 1 0 5\n1 2 2 6\n2 3 4 7\n")
    signals = read_wrdata(path, ["x", "y"])
    assert signals["x"][0].tolist() == [0, 1, 2]
    assert signals["y"][0].tolist() == [0, 2, 4]
    assert signals["y"][1].tolist() == [5, 6, 7]


def test_read_merges_repeated_time(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("0 0 0 5\n1 1 1 6\n1 2 1 7\n2 3 2 8\n")
    time, value = read_wrdata(path, ["x", "y"])["x"]
    assert time.tolist() == [0, 1, 2]
    assert value.tolist() == [0, 2, 3]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("0 1 0\n1 2 1\n", "columns"),
    ("0 1 0 2\n1 2 1\n", "line 2: 3 columns"),
    ("0 1 0 2\n1 x 1 3\n", "not a number"),
    ("0 1 0 2\n1 nan 1 3\n", "NaN"),
    ("0 1 0 2\n-1 2 -1 3\n", "goes backwards"),
    ("0 1 0 2\n1 2 1 3\n2 3 0.5 4\n", "line 3: time of y"),
])
def test_read_bad_file(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path, ["x", "y"])


def test_read_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(tmp_path / "none.txt", ["x"])


def test_read_without_names():
    with pytest.raises(ValueError, match="no signal names"):
        read_wrdata(CASES / "wrdata_rc.txt", [])


# crossings

def test_crossings_of_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.6 + 0.6 * np.sin(2 * np.pi * 250e6 * (time - 1e-9))
    rise = crossings(time, value, 0.6, "rise")
    fall = crossings(time, value, 0.6, "fall")
    assert rise == pytest.approx([1e-9, 5e-9, 9e-9], abs=1e-14)
    assert fall == pytest.approx([3e-9, 7e-9], abs=1e-14)


def test_crossings_interpolate():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 1.0, 0.0, 1.0]
    assert crossings(time, value, 0.25, "rise").tolist() == [0.25, 2.25]
    assert crossings(time, value, 0.25, "fall").tolist() == [1.75]


def test_crossings_sample_on_level():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 0.5, 1.0, 0.5, 0.0]
    assert crossings(time, value, 0.5, "rise").tolist() == [1.0]
    assert crossings(time, value, 0.5, "fall").tolist() == [3.0]


def test_crossings_none():
    assert crossings([0, 1, 2], [0, 0.1, 0.2], 0.6, "rise").size == 0


@pytest.mark.parametrize("time, value, edge, message", [
    ([0, 1, 2], [0, 1], "rise", "shape"),
    ([0, 1, 2], [0, np.nan, 1], "rise", "NaN"),
    ([0], [0], "rise", "fewer than two"),
    ([0, 2, 1], [0, 1, 0], "rise", "does not increase"),
    ([0, 1, 1], [0, 1, 0], "rise", "does not increase"),
    ([0, 1, 2], [0, 1, 0], "up", "'rise' or 'fall'"),
])
def test_crossings_bad_input(time, value, edge, message):
    with pytest.raises(ValueError, match=message):
        crossings(time, value, 0.5, edge)


# rise times

def ramps(*widths):
    """Edges from 0 to 1 V, one every nanosecond, each rising linearly over its width in s and
    falling in 10 ps; sampled every picosecond."""
    t = np.arange(0.0, len(widths) * 1e-9, 1e-12)
    v = np.zeros_like(t)
    for index, width in enumerate(widths):
        start = index * 1e-9 + 100e-12
        v = np.where((t >= start) & (t < start + 500e-12), np.clip((t - start) / width, 0, 1), v)
        v = np.where((t >= start + 500e-12) & (t < start + 510e-12), 1 - (t - start - 500e-12) / 10e-12, v)
    return t, v


def test_rise_time_of_a_ramp():
    # 20 to 80% of a 100 ps ramp
    assert rise_times(*ramps(100e-12), 0.2, 0.8) == pytest.approx([60e-12], abs=0.01e-12)


@pytest.mark.parametrize("widths", [(50e-12, 100e-12), (100e-12, 50e-12)])
def test_rise_times_keep_each_edge(widths):
    assert rise_times(*ramps(*widths), 0.2, 0.8) == pytest.approx([0.6 * w for w in widths], abs=0.01e-12)


def test_rise_times_take_the_rising_edge_only():
    # inverted, the slow edge falls and the 10 ps edge rises
    t, v = ramps(100e-12)
    assert rise_times(t, 1 - v, 0.2, 0.8) == pytest.approx([6e-12], abs=0.01e-12)


def test_rise_times_need_an_edge():
    with pytest.raises(ValueError, match="no rising edge"):
        rise_times([0, 1e-9, 2e-9], [0.1, 0.3, 0.1], 0.2, 0.8)


def test_rise_times_need_ordered_levels():
    with pytest.raises(ValueError, match="not below"):
        rise_times(*ramps(100e-12), 0.8, 0.2)


def test_rise_times_refuse_garbled_input():
    with pytest.raises(ValueError, match="NaN"):
        rise_times([0, 1e-9, 2e-9], [0, np.nan, 1], 0.2, 0.8)


def test_rise_times_skip_a_runt():
    # an edge that turns back below the low level before it reaches the high level is no edge
    t = np.arange(0.0, 1e-9, 1e-12)
    v = np.interp(t, [0, 100e-12, 150e-12, 200e-12, 300e-12, 400e-12], [0, 0, 0.5, 0.1, 1, 1])
    assert rise_times(t, v, 0.2, 0.8) == pytest.approx([(0.8 - 0.2) / 0.9 * 100e-12], rel=1e-3)


# frequency error

def test_freq_error_sign_and_size():
    fast = np.arange(20) * PERIOD / (1 + 100e-6)
    slow = np.arange(20) * PERIOD / (1 - 50e-6)
    assert freq_error_ppm(fast, PERIOD) == pytest.approx(100, abs=1e-6)
    assert freq_error_ppm(slow, PERIOD) == pytest.approx(-50, abs=1e-6)


def test_freq_error_uses_last_cycles():
    early = np.arange(10) * PERIOD * 1.01
    late = early[-1] + np.arange(1, 11) * PERIOD / (1 + 20e-6)
    edges = np.concatenate([early, late])
    assert freq_error_ppm(edges, PERIOD) == pytest.approx(20, abs=1e-6)
    assert freq_error_ppm(edges, PERIOD, cycles=5) == pytest.approx(20, abs=1e-6)
    assert freq_error_ppm(edges, PERIOD, cycles=11) < -500


def test_freq_error_too_few_edges():
    with pytest.raises(ValueError, match="need 11 fb edges, got 10"):
        freq_error_ppm(np.arange(10) * PERIOD, PERIOD)
    with pytest.raises(ValueError, match="period"):
        freq_error_ppm(np.arange(20) * PERIOD, 0)
    with pytest.raises(ValueError, match="increasing"):
        freq_error_ppm(np.arange(20)[::-1] * PERIOD, PERIOD)


# phase error

def test_phase_errors_sign():
    ref = np.arange(6) * PERIOD + 1e-9
    assert phase_errors(ref, ref + 20e-12) == pytest.approx(np.full(6, 20e-12), abs=1e-18)
    assert phase_errors(ref, ref - 20e-12) == pytest.approx(np.full(6, -20e-12), abs=1e-18)


def test_phase_errors_pick_nearest():
    ref = np.array([1.0, 5.0, 9.0]) * 1e-9
    fb = np.array([0.2, 1.03, 3.0, 4.96, 8.0, 9.01]) * 1e-9
    assert phase_errors(ref, fb) * 1e12 == pytest.approx([30, -40, 10], abs=1e-6)
    assert phase_errors(ref, [7e-9]) * 1e9 == pytest.approx([6, 2, -2])


def test_phase_error_worst_either_order():
    ref = np.arange(8) * PERIOD
    first = np.array([90, 80, 3, -7, 5, 1, -2, 6]) * 1e-12
    second = np.array([90, 80, 6, -2, 1, 5, -7, 3]) * 1e-12
    assert phase_error_ps(ref, ref + first) == pytest.approx(7, abs=1e-6)
    assert phase_error_ps(ref, ref + second) == pytest.approx(7, abs=1e-6)
    assert phase_error_ps(ref, ref - first) == pytest.approx(7, abs=1e-6)
    assert phase_error_ps(ref, ref + first, cycles=7) == pytest.approx(80, abs=1e-6)


def test_phase_error_bad_input():
    with pytest.raises(ValueError, match="ref and fb edges"):
        phase_errors([], [1e-9])
    with pytest.raises(ValueError, match="ref and fb edges"):
        phase_errors([1e-9], [])
    with pytest.raises(ValueError, match="5 cycles need 5 ref edges"):
        phase_error_ps([1e-9, 5e-9], [1e-9, 5e-9])


# settling

def test_settle_time():
    times = np.arange(8) * PERIOD
    errors = [100, -60, 45, -41, 39, 12, -40, 3]
    assert settle_time(times, errors, 40) == pytest.approx(4 * PERIOD)
    assert settle_time(times, errors[::-1], 200) == 0
    assert settle_time(times, np.array(errors) * -1, 39.5) == pytest.approx(7 * PERIOD)


def test_settle_time_never():
    with pytest.raises(ValueError, match="never settles"):
        settle_time(np.arange(4) * PERIOD, [1, 2, 3, 50], 40)
    with pytest.raises(ValueError, match="4 edge times against 3 errors"):
        settle_time(np.arange(4) * PERIOD, [1, 2, 3], 40)
    with pytest.raises(ValueError, match="no edges"):
        settle_time([], [], 40)
