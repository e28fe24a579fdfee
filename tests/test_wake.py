import math

import numpy as np
import pytest

from fumelo.wake import droop, first_comparison, mean_power, restart_time, seed_sigma, seeded_noise

F_OSC = 8e9
PERIOD = 4e-9
STEP = 1 / (F_OSC * 50)


def growing_sinusoid(t_run, t0, tau, final=0.4, stop=40e-9, chirp_ppm=0.0, chirp_tau=1e-9):
    """A tank that starts at run with a logistic envelope, so that it comes within 5% of its final
    amplitude at t0 + tau ln 19, and a frequency that falls from chirp_ppm above its final value."""
    t = np.arange(0, stop, STEP)
    after = np.clip(t - t_run, 0, None)
    freq = F_OSC * (1 + chirp_ppm * 1e-6 * np.exp(-after / chirp_tau))
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * STEP)])
    amplitude = final / (1 + np.exp(-(t - t0) / tau))
    return t, amplitude * np.sin(phase + 0.3)


# restart time

def test_restart_from_amplitude():
    t, v = growing_sinusoid(0.2e-9, 15e-9, 1.5e-9)
    restart, final, freq, slope = restart_time(t, v, 0.2e-9, 40e-9)
    assert restart == pytest.approx(15e-9 + 1.5e-9 * math.log(19) - 0.2e-9, abs=0.1e-9)
    assert final == pytest.approx(0.4, rel=0.01)
    assert freq == pytest.approx(F_OSC, rel=1e-5)
    assert abs(slope) < 1e6


def test_restart_slower_tank_takes_longer():
    fast = restart_time(*growing_sinusoid(0.2e-9, 10e-9, 1e-9), 0.2e-9, 40e-9)[0]
    slow = restart_time(*growing_sinusoid(0.2e-9, 20e-9, 2e-9), 0.2e-9, 40e-9)[0]
    assert fast == pytest.approx(10e-9 + 1e-9 * math.log(19) - 0.2e-9, abs=0.1e-9)
    assert slow == pytest.approx(20e-9 + 2e-9 * math.log(19) - 0.2e-9, abs=0.1e-9)


def test_restart_waits_for_frequency():
    # 20000 ppm decaying with 3 ns reaches 1000 ppm at 3 ln 20 = 9 ns after run, after the amplitude;
    # groups of eight cycles place it within 0.6 ns
    t, v = growing_sinusoid(0.2e-9, 3e-9, 0.3e-9, chirp_ppm=20000, chirp_tau=3e-9)
    restart = restart_time(t, v, 0.2e-9, 40e-9)[0]
    assert restart == pytest.approx(3e-9 * math.log(20), abs=0.6e-9)


def test_restart_not_seen_when_running_at_run():
    t, v = growing_sinusoid(0.2e-9, -10e-9, 1e-9)
    with pytest.raises(ValueError, match="no restart"):
        restart_time(t, v, 0.2e-9, 40e-9)


def test_restart_not_settled_before_the_end():
    t, v = growing_sinusoid(0.2e-9, 36e-9, 1.5e-9)
    with pytest.raises(ValueError):
        restart_time(t, v, 0.2e-9, 40e-9)


def test_restart_garbled_record():
    t, v = growing_sinusoid(0.2e-9, 15e-9, 1.5e-9)
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        restart_time(t, v, 0.2e-9, 40e-9)


# first comparison

def edge_trains(skew, start=1e-9, count=5):
    ref = start + PERIOD * np.arange(count)
    return ref, ref + skew


@pytest.mark.parametrize("skew", [250e-12, -250e-12, 1.7e-9, -1.7e-9])
def test_first_comparison_known_skew(skew):
    ref, fb = edge_trains(skew)
    assert first_comparison(ref, fb, 3e-9, PERIOD) == pytest.approx(skew, abs=1e-15)


def test_first_comparison_fb_before_enable_is_skipped():
    # fb leads by 0.25 ns and the enable falls between it and its ref edge, so the detector
    # compares that ref edge with the next fb edge, 3.75 ns late
    ref, fb = edge_trains(-250e-12)
    assert first_comparison(ref, fb, 4.9e-9, PERIOD) == pytest.approx(3.75e-9, abs=1e-15)


def test_first_comparison_missing_edges():
    ref, fb = edge_trains(100e-12)
    with pytest.raises(ValueError, match="0 fb"):
        first_comparison(ref, fb[:1], 3e-9, PERIOD)
    with pytest.raises(ValueError, match="edges"):
        first_comparison([], fb, 3e-9, PERIOD)


def test_first_comparison_garbled_edges():
    ref, fb = edge_trains(100e-12)
    with pytest.raises(ValueError, match="increasing"):
        first_comparison(ref[::-1], fb, 3e-9, PERIOD)
    with pytest.raises(ValueError, match="period"):
        first_comparison(ref, [ref[2] + 4.5e-9], 3e-9, PERIOD)


# power over whole cycles

def test_mean_power_known_currents():
    # 1.5 mA steady and a 2 mA spike at every edge on 1.2 V
    t = np.linspace(0, 40e-9, 40001)
    edges = 1e-9 + 16e-9 * np.arange(3)
    current = 1.5e-3 + 2e-3 * np.exp(-((t[:, None] - edges[None, :]) / 50e-12) ** 2).sum(axis=1)
    spike = 2e-3 * 50e-12 * math.sqrt(math.pi) / 16e-9
    assert mean_power(t, 1.2 * current, edges, 2) == pytest.approx(1.2 * (1.5e-3 + spike), rel=1e-4)


def test_mean_power_whole_cycles_only():
    # a 62.5 MHz ripple averages out over whole cycles only
    t = np.linspace(0, 40e-9, 40001)
    power = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 62.5e6 * t)
    edges = 16e-9 * np.arange(3)
    assert mean_power(t, power, edges, 2) == pytest.approx(1e-3, rel=1e-6)
    assert mean_power(t, power, edges + 4e-9, 1) == pytest.approx(1e-3, rel=1e-6)


def test_mean_power_too_few_edges():
    t = np.linspace(0, 40e-9, 401)
    with pytest.raises(ValueError, match="whole cycles"):
        mean_power(t, np.ones_like(t), [1e-9, 17e-9], 2)


def test_mean_power_garbled():
    t = np.linspace(0, 40e-9, 401)
    power = np.ones_like(t)
    power[7] = np.inf
    with pytest.raises(ValueError):
        mean_power(t, power, [1e-9, 17e-9, 33e-9], 2)


# seed and droop

def test_seed_density():
    step = 10e-12
    sigma = seed_sigma(4e-22, step)
    assert sigma == pytest.approx(math.sqrt(4e-22 / 2e-11))
    _, values = seeded_noise(3, sigma, step, 400e-9)
    density = 2 * np.var(values) * step
    assert density == pytest.approx(4e-22, rel=0.05)


def test_seed_repeats_with_its_seed():
    first = seeded_noise(1, 1e-6, 10e-12, 1e-9)
    again = seeded_noise(1, 1e-6, 10e-12, 1e-9)
    other = seeded_noise(2, 1e-6, 10e-12, 1e-9)
    assert np.array_equal(first[1], again[1])
    assert not np.array_equal(first[1], other[1])
    assert first[0][1] == pytest.approx(10e-12)


def test_seed_rejects_bad_density():
    with pytest.raises(ValueError):
        seed_sigma(0.0, 10e-12)
    with pytest.raises(ValueError):
        seed_sigma(float("nan"), 10e-12)


def test_droop_sign_and_size():
    # 10 pA leaving 40 pF for 100 us is 25 uV
    assert droop(10e-12, 40e-12, 100e-6) == pytest.approx(25e-6)
    assert droop(-10e-12, 40e-12, 100e-6) == pytest.approx(-25e-6)
    with pytest.raises(ValueError):
        droop(10e-12, 0.0, 100e-6)
