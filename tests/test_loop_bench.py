import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402

PERIOD = 4e-9


# frequency error from phase errors

def test_window_ppm_of_a_steady_drift():
    # fb 0.04 ps later every cycle: a divided clock 10 ppm slow
    errors = np.arange(30) * 0.04e-12
    ppm = loop.window_ppm(errors)
    assert np.all(np.isnan(ppm[:10]))
    assert ppm[10:] == pytest.approx(-10.0, rel=1e-3)
    assert loop.window_ppm(-errors)[10:] == pytest.approx(10.0, rel=1e-3)


# settling count from the model

def decay(cycles=300, start=-20e-12, tau=40.0, offset=8e-12):
    return offset + start * np.exp(-np.arange(cycles) / tau)


def test_settling_cycles_of_an_exponential_tail():
    # the 20 ps tail of 40 cycles comes within 2 ps after 40 ln(10) = 92.1 cycles, when the
    # frequency error over ten cycles is already 14 ppm; then a quarter more
    assert loop.settling_cycles(decay(), margin=1.0) == 92
    assert loop.settling_cycles(decay()) == 115


def test_settling_cycles_follow_the_frequency_aim():
    # a 10 ps tail of 10 cycles starts at 158 ppm over ten cycles and falls under 20 ppm when
    # the window ends 10 ln(7.9) = 20.7 cycles after the tenth
    errors = decay(tau=10.0, start=-10e-12)
    assert loop.settling_cycles(errors, phase_ps=50.0, margin=1.0) == 31
    assert loop.settling_cycles(errors, freq_ppm=40.0, phase_ps=50.0, margin=1.0) == 24


def test_settling_cycles_take_the_last_excursion():
    # a 5 ps jump at cycle 150 spoils every ten-cycle window that holds it
    errors = decay()
    errors[150] += 5e-12
    assert loop.settling_cycles(errors, margin=1.0) == 161
    errors = decay()
    errors[50] -= 5e-12
    assert loop.settling_cycles(errors, margin=1.0) == 92


def test_settling_cycles_refuse_a_loop_that_never_settles():
    errors = decay(tau=400.0)
    with pytest.raises(ValueError, match="not settled"):
        loop.settling_cycles(errors)


def test_settling_cycles_refuse_missing_errors():
    errors = decay()
    errors[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        loop.settling_cycles(errors)
    with pytest.raises(ValueError, match="needed"):
        loop.settling_cycles(decay()[:60])


# start of each run

def test_start_error_steps_towards_and_past_zero():
    assert loop.start_error(8e-12, 27.0) == pytest.approx(-19e-12)
    assert loop.start_error(-3e-12, 10.0) == pytest.approx(7e-12)


# integrator of the fitted curve

def test_integrator_terms_of_a_known_cubic():
    volts = np.linspace(0.15, 0.95, 40)
    freq = 7.9e9 + 300e6 * (volts - 0.4) - 80e6 * (volts - 0.4) ** 2 + 25e6 * (volts - 0.4) ** 3
    fit = np.polynomial.Polynomial.fit(volts, freq, 3)
    terms = loop.integrator_terms(fit, 0.6)
    x = 0.2
    expected = 300e6 + 2 * -80e6 * x + 3 * 25e6 * x * x
    assert terms[1] == pytest.approx(expected, rel=1e-6)
    assert terms[0] == pytest.approx(float(fit(0.6)) - 8.0e9, abs=1.0)
    for v in (0.3, 0.6, 0.9):
        value = sum(term * (v - 0.6) ** power for power, term in enumerate(terms))
        assert value == pytest.approx(float(fit(v)) - 8.0e9, abs=10.0)


# count and correction of the transistor run

def test_cycle_counts_of_a_clean_division():
    tank = 0.3e-9 + np.arange(400) / 8e9
    fb = tank[5] + 1e-12 + np.arange(11) * PERIOD
    counts = loop.cycle_counts(tank, fb)
    assert counts.tolist() == [32] * 10


def test_cycle_counts_see_a_slip():
    tank = 0.3e-9 + np.arange(400) / 8e9
    fb = tank[5] + 1e-12 + np.arange(11) * PERIOD
    fb[6:] += 1 / 8e9
    counts = loop.cycle_counts(tank, fb)
    assert counts.tolist() == [32] * 5 + [33] + [32] * 4
    assert counts.sum() == 321


def test_cycle_counts_need_the_tank_over_the_fb_edges():
    tank = 0.3e-9 + np.arange(200) / 8e9
    fb = tank[5] + np.arange(11) * PERIOD
    with pytest.raises(ValueError, match="cover"):
        loop.cycle_counts(tank, fb)
    with pytest.raises(ValueError, match="two or more"):
        loop.cycle_counts(tank, fb[:1])


def test_correction_is_positive_towards_lock_from_either_side():
    settled = 8e-12
    early = np.array([-2.0, -1.0, 0.5, 2.0]) * 1e-12
    applied, corrected = loop.correction(early, settled)
    assert applied == pytest.approx(-10e-12)
    assert corrected == pytest.approx(4e-12)
    late = np.array([18.0, 16.0, 15.0]) * 1e-12
    assert loop.correction(late, settled)[1] == pytest.approx(3e-12)


def test_correction_is_negative_away_from_lock():
    assert loop.correction(np.array([-2.0, -5.0]) * 1e-12, 8e-12)[1] == pytest.approx(-3e-12)
    assert loop.correction(np.array([18.0, 19.0]) * 1e-12, 8e-12)[1] == pytest.approx(-1e-12)


def test_correction_refuses_garbled_errors():
    with pytest.raises(ValueError, match="finite"):
        loop.correction(np.array([1e-12, np.nan]), 0.0)
    with pytest.raises(ValueError, match="two or more"):
        loop.correction(np.array([1e-12]), 0.0)


# settling run's record

def clock(t, edges, vdd=1.2, rise=30e-12):
    """A clock that rises through vdd / 2 at each edge and falls half a period later."""
    level = np.zeros_like(t)
    for edge in edges:
        up = np.clip((t - edge) / rise + 0.5, 0, 1)
        down = np.clip((t - edge - PERIOD / 2) / rise + 0.5, 0, 1)
        level += up - down
    return vdd * level


def write_settle_record(folder, errors, lag_ps=-20.0, tau_ps=0.0, vctrl=0.55, c1=0.55):
    t = np.arange(0, 1e-9 + (len(errors) + 0.5) * PERIOD, 2e-12)
    ref = 1e-9 + 0.12e-9 + np.arange(len(errors)) * PERIOD
    fs = 1e-9 + 25e-12 + np.arange(len(errors)) * PERIOD + (lag_ps - tau_ps) * 1e-12
    columns = [clock(t, ref), clock(t, ref + np.asarray(errors)), clock(t, fs), np.full_like(t, vctrl),
               np.full_like(t, c1), np.full_like(t, tau_ps)]
    data = np.column_stack([value for column in columns for value in (t, column)])
    np.savetxt(folder / "loop.txt", data)


def test_settle_figures_read_the_phase_errors(tmp_path):
    errors = np.array([-20.0, -12.5, -6.0, -1.0, 2.0, 3.0]) * 1e-12
    write_settle_record(tmp_path, errors)
    figures = loop.settle_figures(tmp_path, 1.2, -20.0, 5, 0.55, 0.55)
    assert figures["errors"] == pytest.approx(errors, abs=0.01e-12)
    assert figures["fb"] - figures["ref"] == pytest.approx(errors, abs=0.01e-12)
    assert figures["vctrl"] == pytest.approx(0.55)


def test_settle_figures_need_every_cycle(tmp_path):
    write_settle_record(tmp_path, np.zeros(6))
    with pytest.raises(ValueError, match="reference edges"):
        loop.settle_figures(tmp_path, 1.2, -20.0, 8, 0.55, 0.55)


def test_settle_figures_refuse_a_lost_preset(tmp_path):
    write_settle_record(tmp_path, np.zeros(6), c1=0.38)
    with pytest.raises(ValueError, match="c1 starts"):
        loop.settle_figures(tmp_path, 1.2, -20.0, 5, 0.55, 0.55)


def test_settle_figures_refuse_a_misplaced_fb_source(tmp_path):
    write_settle_record(tmp_path, np.zeros(6), lag_ps=-19.0)
    with pytest.raises(ValueError, match="ideal"):
        loop.settle_figures(tmp_path, 1.2, -20.0, 5, 0.55, 0.55)


def test_settle_figures_refuse_a_garbled_record(tmp_path):
    (tmp_path / "loop.txt").write_text("0 1 2\n")
    with pytest.raises(ValueError):
        loop.settle_figures(tmp_path, 1.2, -20.0, 5, 0.55, 0.55)


# pump table at coarser steps

def test_pump_deck_sweeps_every_code_at_20_mv(tmp_path):
    from fumelo import characterise as ch
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp a b\n.ends\n.subckt bias a b\n.ends\n")
    corner = ch.Corner("tt", str(tmp_path / "header.spice"), str(netlist), tmp_path, 1.2, 27.0)
    deck = loop.pump_deck(corner)
    assert deck.count("dc vout 0 1.2 0.02") == 32
    assert "0.01" not in deck
