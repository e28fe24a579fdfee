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


SIGNOFF_ENVIRONMENT = {"SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": "run",
                       "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}


def test_reference_rate_defaults_to_250():
    assert ch.reference_mhz({}) == 250
    assert ch.Corner.from_environment(SIGNOFF_ENVIRONMENT).name == "tt"


@pytest.mark.parametrize("rate", ["125", "125.0", "500"])
def test_reference_rate_not_built_stops_the_bench(rate):
    with pytest.raises(ch.SimulationError, match="not built"):
        ch.Corner.from_environment({**SIGNOFF_ENVIRONMENT, "SIGNOFF_REF_MHZ": rate})


def test_garbled_reference_rate_fails():
    with pytest.raises(ch.SimulationError, match="not a number"):
        ch.reference_mhz({"SIGNOFF_REF_MHZ": "fast"})


# phase detector and pump

def test_charge_balance_finds_the_zero_crossing():
    skews = np.array([-10e-12, 0.0, 10e-12])
    offset, slope = ch.charge_balance(skews, 775e-6 * (skews - 6.2e-12))
    assert offset == pytest.approx(6.2e-12, rel=1e-6)
    assert slope == pytest.approx(775e-6, rel=1e-6)


def test_charge_balance_rejects_a_falling_charge():
    skews = np.array([-10e-12, 0.0, 10e-12])
    with pytest.raises(ValueError, match="falls"):
        ch.charge_balance(skews, -775e-6 * skews)


@pytest.mark.parametrize("charges", [[1e-15], [1e-15, np.nan]])
def test_charge_balance_rejects_bad_input(charges):
    with pytest.raises(ValueError):
        ch.charge_balance([0.0, 10e-12][:len(charges)], charges)


def test_detector_results_reads_every_skew():
    values = {"skew_s0": -1e-11, "charge_c0": -2e-15, "up_s0": 9e-11, "down_s0": 1.1e-10,
              "skew_s1": 1e-11, "charge_c1": 3e-15, "up_s1": 1.1e-10, "down_s1": 9e-11}
    skews, charges, up, down = ch.detector_results(values, 2)
    assert skews.tolist() == [-1e-11, 1e-11]
    assert charges.tolist() == [-2e-15, 3e-15]
    assert up.tolist() == [9e-11, 1.1e-10]
    with pytest.raises(ValueError, match="charge_c2"):
        ch.detector_results({**values, "skew_s2": 0.0, "up_s2": 1e-10, "down_s2": 1e-10}, 3)


# impulse sensitivity

def kicked_tone(steps, kicks, period=125e-12, span=12e-9):
    """Crossings of a tone whose phase steps by steps[k] radians at kicks[k]."""
    edges = np.arange(0, span, period)
    shift = np.zeros_like(edges)
    for step, kick in zip(steps, kicks):
        shift -= np.where(edges > kick, step / (2 * np.pi) * period, 0.0)
    return edges + shift


def test_phase_steps_of_known_kicks():
    kicks = ch.kick_times(1e-9, 5, 2e-9, 125e-12)
    steps = [0.02, -0.015, 0.0, 0.03, -0.01]
    measured, periods = ch.phase_steps(kicked_tone(steps, kicks), kicks, 0.5e-9)
    assert measured == pytest.approx(steps, abs=1e-6)
    assert periods == pytest.approx(125e-12, rel=1e-6)


def test_kick_phases_step_through_the_cycle():
    kicks = ch.kick_times(1e-9 + 10e-12, 4, 2e-9, 125e-12)
    phases = ch.kick_phases(np.arange(0, 12e-9, 125e-12), kicks)
    expected = 2 * np.pi * (10e-12 + np.arange(4) * 125e-12 / 4) / 125e-12
    assert phases == pytest.approx(expected, abs=1e-9)


def test_phase_steps_need_crossings_around_every_kick():
    with pytest.raises(ValueError, match="too few"):
        ch.phase_steps(np.arange(0, 3e-9, 125e-12), [1e-9, 2.9e-9], 0.5e-9)


def test_effective_isf_of_a_sine_with_flat_noise():
    phases = np.arange(20) * 2 * np.pi / 20
    gamma_rms, gamma_dc, mean = ch.effective_isf(phases, np.sin(phases) + 0.1, np.arange(8) * np.pi / 4,
                                                 np.full(8, 4e-21))
    assert gamma_rms == pytest.approx(np.sqrt(0.5 + 0.01), rel=0.01)
    assert gamma_dc == pytest.approx(0.1, abs=0.005)
    assert mean == pytest.approx(4e-21)


def test_effective_isf_weights_by_the_noise():
    phases = np.arange(20) * 2 * np.pi / 20
    gamma = np.where(phases < np.pi, 1.0, 0.0)
    noise_phases = np.arange(8) * np.pi / 4
    quiet_first = ch.effective_isf(phases, gamma, noise_phases, np.where(noise_phases < np.pi, 1e-22, 1e-20))
    loud_first = ch.effective_isf(phases, gamma, noise_phases, np.where(noise_phases < np.pi, 1e-20, 1e-22))
    assert loud_first[0] > 3 * quiet_first[0]


# noise spectra

def test_white_and_corner_of_a_flicker_spectrum():
    freq = np.logspace(3, 9, 61)
    white, corner = ch.white_and_corner(freq, 2e-21 * (1 + 3e6 / freq))
    assert white == pytest.approx(2e-21, rel=0.02)
    assert corner == pytest.approx(3e6, rel=0.03)


def test_white_and_corner_needs_the_band():
    with pytest.raises(ValueError, match="cover"):
        ch.white_and_corner(np.logspace(5, 7, 21), np.full(21, 1e-21))


def test_mean_psd_over_linear_frequency():
    freq = np.logspace(3, 9, 61)
    assert ch.mean_psd(freq, np.full(61, 3e-21), 1e4, 1e7) == pytest.approx(3e-21, rel=1e-9)
    low_heavy = ch.mean_psd(freq, 1e-21 * (1 + 1e5 / freq), 1e4, 1e7)
    assert 1e-21 < low_heavy < 1.2e-21


# restart

def test_envelope_of_a_growing_tone():
    t = np.arange(0, 4e-9, 1e-12)
    vdiff = 1e-3 * np.exp(t / 1e-9) * np.sin(2 * np.pi * F0 * t)
    times, peaks = ch.envelope(t, vdiff, 0.0)
    rate = np.polyfit(times, np.log(peaks), 1)[0]
    assert rate == pytest.approx(1e9, rel=0.02)


# model against the transistors

def loop_parameters():
    from fumelo.model.curves import OscillatorCurves
    from fumelo.model.parameters import LoopParameters
    vctrl = np.linspace(0.1, 1.0, 19)
    curves = OscillatorCurves.from_points({4: (vctrl, 7.83e9 + 340e6 * vctrl)}, 1.2)
    return LoopParameters.nominal(curves).replace(r_ohm=10.6e3, c1_f=15.2e-12, c2_f=0.7e-12, overlap_s=100e-12)


def test_charge_curve_continues_at_the_dc_current():
    curve = ch.ChargeCurve([-20e-12, 0.0, 20e-12], [-15e-15, -5e-15, 10e-15], 200e-6)
    assert curve(10e-12) == pytest.approx(2.5e-15)
    assert curve(30e-12) == pytest.approx(10e-15 + 200e-6 * 10e-12)
    assert curve(-30e-12) == pytest.approx(-15e-15 - 200e-6 * 10e-12)
    offset, slope = curve.balance()
    assert offset == pytest.approx(20e-12 / 3)
    assert slope == pytest.approx(750e-6)


def test_charge_curve_needs_one_crossing():
    with pytest.raises(ValueError, match="cross"):
        ch.ChargeCurve([-20e-12, 0.0, 20e-12], [1e-15, 2e-15, 3e-15], 200e-6).balance()


def test_detector_loop_settles_at_the_charge_balance():
    params = loop_parameters()
    current = params.pump.mean(0, 0.5)
    charge = ch.ChargeCurve([-60e-12, 60e-12], [current * (-60e-12 - 5e-12), current * (60e-12 - 5e-12)], current)
    errors = ch.model_response(params, 4, 0, 0.5, 0.0, -20e-12, 300, charge)
    assert errors[0] == pytest.approx(-20e-12, abs=0.2e-12)
    assert errors[-1] == pytest.approx(5e-12, abs=0.3e-12)


def test_model_response_starts_from_c1():
    # C1 2 mV above vctrl lifts vctrl and the frequency, so fb comes earlier cycle by cycle
    params = loop_parameters()
    current = params.pump.mean(0, 0.5)
    charge = ch.ChargeCurve([-60e-12, 60e-12], [-60e-12 * current, 60e-12 * current], current)
    level = ch.model_response(params, 4, 0, 0.5, 0.0, 10e-12, 6, charge)
    assert ch.model_response(params, 4, 0, 0.5, 0.0, 10e-12, 6, charge, c1=0.5) == pytest.approx(level, abs=1e-16)
    high = ch.model_response(params, 4, 0, 0.5, 0.0, 10e-12, 6, charge, c1=0.502)
    low = ch.model_response(params, 4, 0, 0.5, 0.0, 10e-12, 6, charge, c1=0.498)
    assert high[0] == pytest.approx(level[0], abs=0.2e-12)
    assert np.all(high[3:] < level[3:] - 0.5e-12)
    assert np.all(low[3:] > level[3:] + 0.5e-12)


def test_faster_charge_settles_sooner():
    params = loop_parameters()
    current = params.pump.mean(0, 0.5)
    slow = ch.ChargeCurve([-60e-12, 60e-12], [-60e-12 * current, 60e-12 * current], current)
    fast = ch.ChargeCurve([-60e-12, 60e-12], [-60e-12 * 3 * current, 60e-12 * 3 * current], current)
    after = [abs(ch.model_response(params, 4, 0, 0.5, 0.0, -20e-12, 12, curve)[-1]) for curve in (slow, fast)]
    assert after[1] < 0.6 * after[0]


def test_agreement_recovers_a_shifted_copy_of_the_model():
    params = loop_parameters()
    current = params.pump.mean(0, 0.5)
    charge = ch.ChargeCurve([-60e-12, 60e-12], [-60e-12 * current, 60e-12 * current], current)
    model = ch.model_response(params, 4, 0, 0.5, 0.0, -25e-12, 40, charge)
    offset, step, error_pct, _ = ch.agreement(model + 6e-12, params, 4, 0, 0.5, 0.0, charge)
    assert offset == pytest.approx(6e-12, abs=0.3e-12)
    assert step == pytest.approx(-25e-12, abs=0.5e-12)
    assert error_pct < 2


def test_agreement_sees_a_loop_three_times_faster():
    params = loop_parameters()
    current = params.pump.mean(0, 0.5)
    slow = ch.ChargeCurve([-60e-12, 60e-12], [-60e-12 * current, 60e-12 * current], current)
    fast = ch.ChargeCurve([-60e-12, 60e-12], [-60e-12 * 3 * current, 60e-12 * 3 * current], current)
    transistors = ch.model_response(params, 4, 0, 0.5, 0.0, -25e-12, 40, fast)
    _, _, error_pct, _ = ch.agreement(transistors, params, 4, 0, 0.5, 0.0, slow)
    assert error_pct > 20


def test_simulate_all_runs_a_failed_operating_point_again_from_power_up(tmp_path, monkeypatch):
    decks = []

    def simulate(corner, name, deck):
        folder = corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        decks.append(deck)
        failed = len(decks) == 1
        (folder / "run.log").write_text("Error: The operating point could not be simulated successfully.\n"
                                        if failed else "done\n")
        if failed:
            raise ch.SimulationError("operating point")
        return folder

    monkeypatch.setattr(ch, "simulate", simulate)
    corner = ch.Corner("ss_hot", "/h.spice", "/n.spice", tmp_path, 1.14, -40.0)
    folders = ch.simulate_all(corner, {"detector0": "x\ntran 1p 1n\n"})
    assert folders == {"detector0": tmp_path / "detector0"}
    assert decks == ["x\ntran 1p 1n\n", "x\noptran 0 0 0 10n 2u 1u\ntran 1p 1n\n"]
