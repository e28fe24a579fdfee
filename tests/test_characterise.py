import numpy as np
import pytest

from fumelo import characterise as ch

F0 = 8.0e9


def sine(freq_of_t, t):
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (freq_of_t[1:] + freq_of_t[:-1]) * np.diff(t))])
    return np.sin(2 * np.pi * phase)


# cycle frequencies

def test_cycle_frequency_of_a_steady_tone():
    t = np.arange(0, 5e-9, 1e-12)
    times, freq = ch.cycle_frequency(t, np.sin(2 * np.pi * F0 * t + 0.3))
    assert freq == pytest.approx(F0, rel=1e-5)
    assert times.size == freq.size == 39
    assert np.all(np.diff(times) > 0)


def test_cycle_frequency_skips_the_start():
    t = np.arange(0, 5e-9, 1e-12)
    freq = np.where(t < 2e-9, 6e9, F0)
    _, measured = ch.cycle_frequency(t, sine(freq, t), start=2.2e-9)
    assert measured == pytest.approx(F0, rel=1e-4)


def test_cycle_frequency_needs_crossings():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError, match="crossings"):
        ch.cycle_frequency(t, np.ones_like(t))


def test_ramp_curve_follows_a_linear_tuning_law():
    # 300 MHz/V from 7.9 GHz at 0.2 V, ramped from 0.2 to 0.9 V over 20 ns
    t = np.arange(0, 22e-9, 0.5e-12)
    vctrl = np.clip(0.2 + (t - 1e-9) * 0.7 / 20e-9, 0.2, 0.9)
    freq = 7.9e9 + 300e6 * (vctrl - 0.2)
    times, cycle = ch.cycle_frequency(t, sine(freq, t))
    points_v, points_f = ch.ramp_curve(times, cycle, t, vctrl, 1e-9, 21e-9)
    assert np.polyfit(points_v, points_f, 1)[0] == pytest.approx(300e6, rel=0.01)
    assert np.interp(0.55, points_v, points_f) == pytest.approx(7.9e9 + 300e6 * 0.35, abs=0.2e6)


def test_ramp_curve_of_a_falling_ramp_keeps_the_sign():
    t = np.arange(0, 22e-9, 0.5e-12)
    vctrl = np.clip(0.9 - (t - 1e-9) * 0.7 / 20e-9, 0.2, 0.9)
    freq = 7.9e9 + 300e6 * (vctrl - 0.2)
    times, cycle = ch.cycle_frequency(t, sine(freq, t))
    points_v, points_f = ch.ramp_curve(times, cycle, t, vctrl, 1e-9, 21e-9)
    assert np.polyfit(points_v, points_f, 1)[0] == pytest.approx(300e6, rel=0.01)


def test_ramp_curve_needs_cycles():
    with pytest.raises(ValueError, match="cycles"):
        ch.ramp_curve(np.array([1e-9, 2e-9]), np.array([F0, F0]), [0, 1e-8], [0.2, 0.9], 0, 1e-8)


def test_settled_frequency():
    t = np.arange(0, 6e-9, 1e-12)
    freq = np.where(t < 3e-9, 7.5e9, 8.1e9)
    assert ch.settled_frequency(t, sine(freq, t), 3.1e-9) == pytest.approx(8.1e9, rel=1e-4)
    with pytest.raises(ValueError, match="crossings"):
        ch.settled_frequency(t, sine(freq, t), 5.9e-9)


# filter fit

R, C1, C2 = 10.6e3, 15.1e-12, 0.69e-12
FREQ = np.logspace(3, 10, 141)


def test_filter_fit_recovers_the_values():
    impedance = 1 / ch.filter_admittance(R, C1, C2, 1e-12, FREQ)
    r, c1, c2, _ = ch.fit_filter(FREQ, impedance)
    assert (r, c1, c2) == pytest.approx((R, C1, C2), rel=1e-3)


def test_filter_fit_sees_swapped_capacitors():
    impedance = 1 / ch.filter_admittance(R, C2, C1, 1e-12, FREQ)
    r, c1, c2, _ = ch.fit_filter(FREQ, impedance)
    assert c1 == pytest.approx(C2, rel=1e-3)
    assert c2 == pytest.approx(C1, rel=1e-3)


@pytest.mark.parametrize("damage, message", [
    (lambda z: z[:5], "eight"),
    (lambda z: np.where(np.arange(z.size) == 40, np.nan, z), "NaN"),
    (lambda z: np.where(np.arange(z.size) > 70, 50.0, z), "misses"),
])
def test_filter_fit_rejects_bad_input(damage, message):
    impedance = damage(1 / ch.filter_admittance(R, C1, C2, 1e-12, FREQ))
    with pytest.raises(ValueError, match=message):
        ch.fit_filter(FREQ[:impedance.size], impedance)


# ngspice output

def test_printed_values(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: x\noverlap_up_s = 1.003E-10\nwup = 1e-10 targ= 2e-9\n"
                                      "charge_c = -5.3E-15\nno value =\n")
    values = ch.printed_values(tmp_path)
    assert values == {"overlap_up_s": pytest.approx(1.003e-10), "charge_c": pytest.approx(-5.3e-15)}


def test_corner_needs_signoff():
    with pytest.raises(ch.SimulationError, match="SIGNOFF_HEADER"):
        ch.Corner.from_environment({"SIGNOFF_CORNER": "tt"})
