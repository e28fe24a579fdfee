import math

import numpy as np
import pytest

from fumelo.spur import (drift, read_loop, ripple_jitter, samples_at, spur_dbc, static_phase,
                         supply_ripple_v, supply_spur_dbc, tone_amplitude)

PERIOD = 4e-9
F_REF = 250e6
F_OUT = 8e9
KVCO = 200e6


def ripple(amplitudes, periods=4, points=4000, phase=0.3, start=1e-9):
    """vctrl at 0.5 V with a tone at each harmonic of f_ref: {harmonic: amplitude}."""
    t = np.linspace(start, start + periods * PERIOD, periods * points + 1)
    v = np.full_like(t, 0.5)
    for harmonic, amplitude in amplitudes.items():
        v += amplitude * np.cos(2 * np.pi * harmonic * F_REF * t + phase * harmonic)
    return t, v


def expected_dbc(amplitude):
    return 20 * math.log10(KVCO * amplitude / (2 * F_REF))


# spur

def test_spur_of_a_known_tone():
    t, v = ripple({1: 1e-3})
    amplitude = tone_amplitude(t, v, PERIOD, t[0], t[-1])
    assert amplitude == pytest.approx(1e-3, rel=1e-4)
    assert spur_dbc(amplitude, KVCO, F_REF) == pytest.approx(-67.96, abs=0.1)
    assert spur_dbc(amplitude, KVCO, F_REF) == pytest.approx(expected_dbc(1e-3), abs=0.01)


def test_twice_the_ripple_is_six_db_more():
    t, v = ripple({1: 1e-3})
    _, v2 = ripple({1: 2e-3})
    low = spur_dbc(tone_amplitude(t, v, PERIOD, t[0], t[-1]), KVCO, F_REF)
    high = spur_dbc(tone_amplitude(t, v2, PERIOD, t[0], t[-1]), KVCO, F_REF)
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_twice_the_gain_is_six_db_more():
    assert spur_dbc(1e-3, 2 * KVCO, F_REF) - spur_dbc(1e-3, KVCO, F_REF) == pytest.approx(6.02, abs=0.01)


def test_second_harmonic_is_not_taken():
    t, v = ripple({1: 1e-3, 2: 3e-3})
    assert tone_amplitude(t, v, PERIOD, t[0], t[-1]) == pytest.approx(1e-3, rel=1e-4)
    _, lone = ripple({2: 3e-3})
    figure = spur_dbc(tone_amplitude(t, lone, PERIOD, t[0], t[-1]), KVCO, F_REF)
    assert figure < expected_dbc(3e-3) - 80


@pytest.mark.parametrize("first, second", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_two_tones_in_either_order(first, second):
    t, v = ripple({1: first, 3: second})
    assert tone_amplitude(t, v, PERIOD, t[0], t[-1]) == pytest.approx(first, rel=1e-4)
    t, v = ripple({3: first, 1: second})
    assert tone_amplitude(t, v, PERIOD, t[0], t[-1]) == pytest.approx(second, rel=1e-4)


def test_spur_of_a_short_pulse_on_uneven_samples():
    # 20 ps triangles of 4 mV, one a period: the fundamental is twice the area over the period
    t = np.sort(np.concatenate([np.linspace(0, 4 * PERIOD, 801),
                                np.add.outer(np.arange(4) * PERIOD + 1e-9,
                                             np.linspace(-10e-12, 10e-12, 21)).ravel()]))
    t = np.unique(t)
    offset = np.mod(t - 1e-9 + PERIOD / 2, PERIOD) - PERIOD / 2
    v = 0.3 + 4e-3 * np.clip(1 - np.abs(offset) / 10e-12, 0, None)
    area = 4e-3 * 10e-12
    assert tone_amplitude(t, v, PERIOD, 0, 4 * PERIOD) == pytest.approx(2 * area / PERIOD, rel=1e-3)


def test_spur_window_inside_a_longer_record():
    t, v = ripple({1: 1e-3}, periods=6)
    assert tone_amplitude(t, v, PERIOD, t[-1] - 3 * PERIOD, t[-1]) == pytest.approx(1e-3, rel=1e-4)


@pytest.mark.parametrize("start, stop, message", [
    (1e-9, 1e-9 + 2.5 * PERIOD, "whole number"),
    (1e-9, 1e-9 + 0.5 * PERIOD, "whole number"),
    (0.0, 4 * PERIOD, "does not cover"),
    (1e-9 + PERIOD, 1e-9 + 5 * PERIOD, "does not cover"),
    (1e-9, 1e-9, "empty"),
])
def test_spur_window_must_be_whole_periods_inside_the_record(start, stop, message):
    t, v = ripple({1: 1e-3})
    with pytest.raises(ValueError, match=message):
        tone_amplitude(t, v, PERIOD, start, stop)


def test_spur_needs_enough_samples():
    t, v = ripple({1: 1e-3}, points=4)
    with pytest.raises(ValueError, match="too few"):
        tone_amplitude(t, v, PERIOD, t[0], t[-1])


@pytest.mark.parametrize("damage, message", [
    (lambda t, v: (t, np.where(np.arange(v.size) == 50, np.nan, v)), "NaN"),
    (lambda t, v: (t[::-1], v), "does not increase"),
    (lambda t, v: (t, v[:-1]), "differ in shape"),
    (lambda t, v: (t[:1], v[:1]), "fewer than two"),
])
def test_spur_rejects_garbled_samples(damage, message):
    t, v = ripple({1: 1e-3})
    with pytest.raises(ValueError, match=message):
        tone_amplitude(*damage(t, v), PERIOD, t[0], t[-1])


@pytest.mark.parametrize("amplitude, gain", [(0.0, KVCO), (-1e-3, KVCO), (np.nan, KVCO), (1e-3, 0.0)])
def test_spur_rejects_no_tone_or_no_gain(amplitude, gain):
    with pytest.raises(ValueError):
        spur_dbc(amplitude, gain, F_REF)


# supply ripple

@pytest.mark.parametrize("pushing", [-654e6, 654e6])
def test_supply_spur_of_a_known_ripple(pushing):
    # 654 kHz of deviation at 250 MHz: index 2.616e-3, sideband 1.308e-3
    assert supply_spur_dbc(pushing, 1e-3, F_REF) == pytest.approx(-57.67, abs=0.01)


def test_supply_spur_scales_with_ripple_and_pushing():
    base = supply_spur_dbc(-654e6, 1e-3, F_REF)
    assert supply_spur_dbc(-654e6, 2e-3, F_REF) - base == pytest.approx(6.02, abs=0.01)
    assert supply_spur_dbc(-327e6, 1e-3, F_REF) - base == pytest.approx(-6.02, abs=0.01)
    assert supply_spur_dbc(-654e6, 1e-3, 2 * F_REF) - base == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("pushing, level, expected_mv", [
    (-654e6, -45.0, 4.299), (-622.5e6, -45.0, 4.517), (-693e6, -50.0, 2.281)])
def test_supply_ripple_for_a_level(pushing, level, expected_mv):
    ripple = supply_ripple_v(pushing, level, F_REF)
    assert ripple * 1e3 == pytest.approx(expected_mv, abs=0.002)
    assert supply_spur_dbc(pushing, ripple, F_REF) == pytest.approx(level, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    (0.0, 1e-3, F_REF), (np.nan, 1e-3, F_REF), (-654e6, 0.0, F_REF), (-654e6, -1e-3, F_REF),
    (-654e6, np.nan, F_REF), (-654e6, 1e-3, 0.0), (-654e6, 1e-3, -F_REF),
])
def test_supply_spur_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        supply_spur_dbc(*arguments)


def test_supply_spur_refuses_a_wide_deviation():
    # 100 mV at 654 MHz/V is an index of 0.26, where the sideband is no longer b / 2
    with pytest.raises(ValueError, match="narrow-band"):
        supply_spur_dbc(-654e6, 0.1, F_REF)
    with pytest.raises(ValueError, match="narrow-band"):
        supply_ripple_v(-654e6, -10.0, F_REF)
    with pytest.raises(ValueError):
        supply_ripple_v(-654e6, np.nan, F_REF)


# deterministic jitter

def test_jitter_of_a_sine_ripple():
    # the running integral of A cos(w t) swings 2 A / w, times Kvco / f_out
    t, v = ripple({1: 1e-3})
    expected = 2 * 1e-3 / (2 * np.pi * F_REF) * KVCO / F_OUT
    assert ripple_jitter(t, v, PERIOD, t[0], t[-1], KVCO, F_OUT) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(31.8e-15, rel=1e-3)


def test_jitter_of_the_second_harmonic_is_half():
    t, v = ripple({2: 1e-3})
    expected = 2 * 1e-3 / (4 * np.pi * F_REF) * KVCO / F_OUT
    assert ripple_jitter(t, v, PERIOD, t[0], t[-1], KVCO, F_OUT) == pytest.approx(expected, rel=1e-3)


def test_jitter_ignores_the_mean():
    t, v = ripple({1: 1e-3})
    base = ripple_jitter(t, v, PERIOD, t[0], t[-1], KVCO, F_OUT)
    assert ripple_jitter(t, v + 0.2, PERIOD, t[0], t[-1], KVCO, F_OUT) == pytest.approx(base, rel=1e-6)


@pytest.mark.parametrize("order", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_jitter_takes_the_largest_period_in_either_order(order):
    t = np.linspace(0, 2 * PERIOD, 8001)
    amplitude = np.where(t < PERIOD, order[0], order[1])
    v = 0.5 + amplitude * np.sin(2 * np.pi * F_REF * t)
    expected = 2 * 2e-3 / (2 * np.pi * F_REF) * KVCO / F_OUT
    assert ripple_jitter(t, v, PERIOD, 0, 2 * PERIOD, KVCO, F_OUT) == pytest.approx(expected, rel=2e-3)


def test_jitter_rejects_a_broken_window():
    t, v = ripple({1: 1e-3})
    with pytest.raises(ValueError, match="whole number"):
        ripple_jitter(t, v, PERIOD, t[0], t[0] + 1.5 * PERIOD, KVCO, F_OUT)
    with pytest.raises(ValueError, match="gain"):
        ripple_jitter(t, v, PERIOD, t[0], t[-1], -KVCO, F_OUT)


def test_jitter_of_a_short_pulse():
    # a 20 ps triangle of 4 mV: the running integral rises by its area and falls back linearly
    t = np.unique(np.concatenate([np.linspace(0, PERIOD, 201), 1e-9 + np.linspace(-10e-12, 10e-12, 21)]))
    v = 0.3 + 4e-3 * np.clip(1 - np.abs(t - 1e-9) / 10e-12, 0, None)
    area = 4e-3 * 10e-12
    assert ripple_jitter(t, v, PERIOD, 0, PERIOD, KVCO, F_OUT) == pytest.approx(area * KVCO / F_OUT, rel=1e-2)


# static phase error

def edges(count, skew, start=1e-9):
    ref = start + np.arange(count) * PERIOD
    return ref, ref + skew


def test_phase_error_sign_and_size():
    ref, fb = edges(10, 3e-12)
    assert static_phase(ref, fb, 4) == pytest.approx(3e-12, abs=1e-18)
    ref, fb = edges(10, -7e-12)
    assert static_phase(ref, fb, 4) == pytest.approx(-7e-12, abs=1e-18)


def test_phase_error_swapped_inputs_change_the_sign():
    ref, fb = edges(10, 5e-12)
    assert static_phase(fb, ref, 4) == pytest.approx(-5e-12, abs=1e-18)


def test_phase_error_averages_the_last_cycles():
    ref, fb = edges(10, 0.0)
    fb = fb + np.array([40, 30, 20, 10, 0, 0, 1, 2, 3, 4]) * 1e-12
    assert static_phase(ref, fb, 4) == pytest.approx(2.5e-12, abs=1e-18)


def test_phase_error_needs_enough_edges():
    ref, fb = edges(3, 1e-12)
    with pytest.raises(ValueError, match="4 cycles"):
        static_phase(ref, fb, 4)
    with pytest.raises(ValueError, match="ref and fb"):
        static_phase(ref, [], 1)
    with pytest.raises(ValueError, match="NaN"):
        static_phase(ref, [np.nan, 1.0, 2.0], 1)


# settling

@pytest.mark.parametrize("values, expected", [
    ([5.0, 3.0, 1.0, 1.1, 1.2], 0.1),
    ([5.0, 3.0, 1.2, 1.1, 1.0], -0.1),
    ([1.0, 1.3, 1.6], 0.3),
    ([0.0, 0.0, 2.0, 4.0], 2.0),
])
def test_drift_over_the_last_values(values, expected):
    assert drift(values, 3) == pytest.approx(expected)


def test_drift_reads_noise_as_no_trend():
    values = 1.0 + 0.02 * np.array([1, -1, 1, -1, -1, 1])
    assert abs(drift(values, 6)) < 0.005
    assert abs(drift(values + 0.05 * np.arange(6), 6)) == pytest.approx(0.05, abs=0.005)


def test_drift_rejects_bad_input():
    with pytest.raises(ValueError, match="3 values"):
        drift([1.0, 2.0], 3)
    with pytest.raises(ValueError, match="NaN"):
        drift([1.0, np.nan, 2.0], 3)
    with pytest.raises(ValueError, match="at least 2"):
        drift([1.0, 2.0], 1)


def test_samples_at_interpolates_and_stays_inside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 0.0])
    assert samples_at(t, v, [0.5, 1.5]).tolist() == [1.0, 1.0]
    with pytest.raises(ValueError, match="outside"):
        samples_at(t, v, [2.5])


# reading the closed run

def test_read_loop(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("".join(f"{k * 1e-12} {0.5 + k * 1e-3} {k * 1e-12} {k}\n" for k in range(5)))
    signals = read_loop(path, ["vctrl", "tau"])
    assert signals["vctrl"][1][-1] == pytest.approx(0.504)
    assert signals["tau"][1].tolist() == [0, 1, 2, 3, 4]


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("0 0.5\n1e-12 0.5\n", "columns"),
    ("0 0.5 0 1\n1e-12 nan 1e-12 2\n", "NaN"),
    ("0 0.5 0 1\n1e-12 x 1e-12 2\n", "not a number"),
])
def test_read_loop_rejects_missing_or_garbled_files(tmp_path, text, message):
    path = tmp_path / "loop.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_loop(path, ["vctrl", "tau"])
