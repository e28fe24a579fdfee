import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fumelo.model.calibration import PUMP_CODE_CURRENTS
from fumelo.model.curves import OscillatorCurves

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("pfdcp_bench", ROOT / "benches" / "pfdcp.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.2
VLOCK = 0.3
GAIN = 400e6


# lock point, band and code

def test_lock_point_from_signoff():
    assert bench.lock_points({"SIGNOFF_VLOCK": "0.85"}) == [0.85]


def test_lock_points_from_the_rows_without_signoff():
    assert bench.lock_points({}) == [0.3, 0.85]


def curves_with(locks):
    """Straight bands of 200 MHz/V through 8 GHz at the given vctrl each."""
    grid = np.linspace(0.0, 1.2, 13)
    return OscillatorCurves.from_points(
        {band: (grid, 8e9 + 200e6 * (grid - lock)) for band, lock in locks.items()}, VDD)


@pytest.mark.parametrize("locks, band", [
    ({3: 0.45, 4: 0.20}, 4),
    ({3: 0.20, 4: 0.45}, 3),
    ({3: 0.90, 4: 0.45, 5: 0.05}, 4),
])
def test_band_nearest_the_lock_point(locks, band):
    assert bench.oscillator_gain(curves_with(locks), VLOCK) == (band, pytest.approx(200e6, rel=1e-6))


def test_band_needs_one_that_reaches_8_ghz():
    grid = np.linspace(0.0, 1.2, 13)
    curves = OscillatorCurves.from_points({0: (grid, 7e9 + 100e6 * grid)}, VDD)
    with pytest.raises(ValueError, match="8 GHz"):
        bench.oscillator_gain(curves, VLOCK)


def test_gain_of_the_tt_curves():
    curves = OscillatorCurves.from_csv(ROOT / "tests" / "cases" / "vco_curves_tt.csv")
    band, gain = bench.oscillator_gain(curves, VLOCK)
    assert band == 5
    assert gain == pytest.approx(382.6e6, rel=1e-3)


@pytest.mark.parametrize("gain, code", [(402.4e6, 3), (131.0e6, 13), (160.2e6, 11)])
def test_code_places_the_loop_gain(gain, code):
    assert bench.calibrated_code(gain) == code
    assert PUMP_CODE_CURRENTS[code] * gain == pytest.approx(82e-6 * 1e9, rel=0.06)


def test_code_falls_as_the_gain_rises():
    codes = [bench.calibrated_code(gain) for gain in np.geomspace(60e6, 800e6, 40)]
    assert codes == sorted(codes, reverse=True)
    assert codes[0] == 15 and codes[-1] == 0


def test_pump_current_matches_the_calibration_table():
    assert [bench.pump_current(code) for code in range(16)] == pytest.approx(PUMP_CODE_CURRENTS)


# netlist and parameters

def netlist(tmp_path, cells):
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n" + "".join(f".SUBCKT {name} a b\nr1 a b 1\n.ends\n" for name in cells))
    return path


LEAVES = ["bias", "clkbuf", "lpf", "tspc_div2", "tspc_div2_set"]


def test_schematic_cells_add_only_the_drawn_cell(tmp_path):
    assert bench.missing_cells(netlist(tmp_path, LEAVES + ["pfd", "cp"])) == ["pfdcp"]


def test_extracted_cell_needs_no_pfd_or_cp(tmp_path):
    assert bench.missing_cells(netlist(tmp_path, LEAVES + ["pfdcp"])) == []


def test_drawn_cell_alone_takes_the_rest_from_schematics(tmp_path):
    assert bench.missing_cells(netlist(tmp_path, ["pfdcp"])) == LEAVES


def test_a_comment_is_not_a_cell(tmp_path):
    path = netlist(tmp_path, LEAVES + ["pfd", "cp"])
    path.write_text(path.read_text() + "* .subckt pfdcp comes later\n")
    assert bench.missing_cells(path) == ["pfdcp"]


def test_setup_includes_the_missing_cells():
    class Corner:
        header, netlist = "/h.spice", "/n.spice"

    text = bench.setup_text(Corner, 0.3, GAIN, 5, ["pfdcp"])
    assert text.startswith(f".include /h.spice\n.include /n.spice\n.include {bench.ANALOG / 'pfdcp.sp'}\n")
    assert "pfdcp.sp" not in bench.setup_text(Corner, 0.3, GAIN, 5, [])
    assert ".param gain=5e+10\n" in text
    assert ".param code0=1\n.param code1=0\n.param code2=1\n.param code3=0\n" in text
    assert f".param kq={bench.held_gain(5):.10g}\n" in text
    assert f".param damping={bench.DAMPING:.10g}\n" in text


def test_release_and_stop_follow_the_cycle_counts():
    class Corner:
        header, netlist = "/h.spice", "/n.spice"

    params = dict(line[len(".param "):].split("=") for line in bench.setup_text(Corner, 0.3, GAIN, 5, []).splitlines()
                  if line.startswith(".param"))
    release = bench.T_REF + (bench.HELD_CYCLES - 0.5) * bench.PERIOD
    assert float(params["release"]) == pytest.approx(release)
    assert float(params["stop"]) == pytest.approx(release + bench.FREE_CYCLES * bench.PERIOD)


def test_clock_raises_q_next_to_the_first_reference_edge():
    class Corner:
        header, netlist = "/h.spice", "/n.spice"

    params = dict(line[len(".param "):].split("=") for line in bench.setup_text(Corner, 0.3, GAIN, 5, []).splitlines()
                  if line.startswith(".param"))
    clock, reset = float(params["tclk"]), float(params["trst"])
    # reset ends in the clock's low half before its first edge, and q rises on the second edge
    assert clock - bench.PERIOD / 4 < reset < clock
    assert clock + bench.PERIOD / 2 + bench.CLOCK_LEAD == pytest.approx(bench.T_REF + 25e-12)


def test_deck_aligns_tau_only_over_the_first_pair_of_edges():
    deck = bench.DECK.read_text()
    assert "valign align 0 pwl(0 0 {tref-500p} 0 {tref-490p} 1 {tref+490p} 1 {tref+500p} 0)" in deck
    assert "vpump_en pump_en 0 pwl(0 0 {tref+1n} 0" in deck


# second start where source stepping fails

OPERATING_POINT_ERROR = "Error: The operating point could not be simulated successfully.\n"


def test_power_up_comes_just_before_the_transient():
    lines = bench.powered_up_deck(bench.DECK.read_text()).splitlines()
    run = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines[run - 1] == "optran 0 0 0 10n 2u 1u"
    assert sum(line.startswith("optran") for line in lines) == 1
    assert "optran" not in bench.DECK.read_text()


def test_power_up_keeps_the_indent():
    assert bench.powered_up_deck("a\n  tran 1p 1n\nb\n") == "a\n  optran 0 0 0 10n 2u 1u\n  tran 1p 1n\nb\n"


@pytest.mark.parametrize("text", ["title\n.control\n.endc\n", "tran 1p 1n\ntran 1p 2n\n", "* tran 1p 1n\n"])
def test_power_up_needs_one_transient(text):
    with pytest.raises(ValueError, match="tran lines"):
        bench.powered_up_deck(text)


def fake_simulate(logs):
    """ngspice stand-in that writes each given log in turn and fails where it holds an error."""
    decks = []

    def simulate(corner, name, deck):
        folder = corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        log = logs[len(decks)]
        decks.append(deck)
        (folder / "run.log").write_text(log)
        if "Error" in log:
            raise bench.ch.SimulationError(log)
        return folder

    return simulate, decks


def corner_in(folder):
    return bench.ch.Corner("ss_1v14_m40c", "/h.spice", "/n.spice", folder, 1.14, -40.0)


def test_failed_operating_point_runs_again_from_power_up(tmp_path, monkeypatch):
    simulate, decks = fake_simulate([OPERATING_POINT_ERROR, "done\n"])
    monkeypatch.setattr(bench.ch, "simulate", simulate)
    bench.simulate_with_fallback(corner_in(tmp_path), "lock_300mv", "x\ntran 1p 1n\n")
    assert decks == ["x\ntran 1p 1n\n", "x\noptran 0 0 0 10n 2u 1u\ntran 1p 1n\n"]
    assert (tmp_path / "lock_300mv" / "run_source_stepping.log").read_text() == OPERATING_POINT_ERROR
    assert (tmp_path / "lock_300mv" / "run.log").read_text() == "done\n"


def test_a_deck_that_runs_runs_once(tmp_path, monkeypatch):
    simulate, decks = fake_simulate(["done\n"])
    monkeypatch.setattr(bench.ch, "simulate", simulate)
    bench.simulate_with_fallback(corner_in(tmp_path), "lock_300mv", "x\ntran 1p 1n\n")
    assert decks == ["x\ntran 1p 1n\n"]


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    simulate, decks = fake_simulate(["Error: measure tfb4 out of interval\n"])
    monkeypatch.setattr(bench.ch, "simulate", simulate)
    with pytest.raises(bench.ch.SimulationError):
        bench.simulate_with_fallback(corner_in(tmp_path), "lock_300mv", "x\ntran 1p 1n\n")
    assert len(decks) == 1


def test_power_up_that_fails_too_is_reported(tmp_path, monkeypatch):
    simulate, decks = fake_simulate([OPERATING_POINT_ERROR, OPERATING_POINT_ERROR])
    monkeypatch.setattr(bench.ch, "simulate", simulate)
    with pytest.raises(bench.ch.SimulationError):
        bench.simulate_with_fallback(corner_in(tmp_path), "lock_300mv", "x\ntran 1p 1n\n")
    assert len(decks) == 2


STEP_ERROR = "doAnalyses: TRAN:  Timestep too small; time = 2.9e-08, timestep = 2.5e-22\nError: no simulations run\n"
DECK_TEXT = f"x\n{bench.OPTIONS}\ntran 1p 1n\n"


def test_deck_has_the_options_that_a_retry_replaces():
    assert bench.DECK.read_text().count(bench.OPTIONS + "\n") == 1


def test_collapsed_step_runs_again_with_looser_options(tmp_path, monkeypatch):
    simulate, decks = fake_simulate([STEP_ERROR, STEP_ERROR, "done\n"])
    monkeypatch.setattr(bench.ch, "simulate", simulate)
    bench.simulate_with_retries(corner_in(tmp_path), "lock_300mv", DECK_TEXT)
    assert [deck.splitlines()[1] for deck in decks] == [bench.OPTIONS] + bench.RETRY_OPTIONS
    assert "trtol=2" in decks[1] and "method=gear" in decks[2]
    assert (tmp_path / "lock_300mv" / "run_step_collapsed_1.log").read_text() == STEP_ERROR
    assert (tmp_path / "lock_300mv" / "run.log").read_text() == "done\n"


def test_collapsed_step_in_every_attempt_fails(tmp_path, monkeypatch):
    simulate, decks = fake_simulate([STEP_ERROR] * 3)
    monkeypatch.setattr(bench.ch, "simulate", simulate)
    with pytest.raises(bench.ch.SimulationError):
        bench.simulate_with_retries(corner_in(tmp_path), "lock_300mv", DECK_TEXT)
    assert len(decks) == 3


def test_other_errors_are_not_retried_with_other_options(tmp_path, monkeypatch):
    simulate, decks = fake_simulate(["Error: measure tfb4 out of interval\n"])
    monkeypatch.setattr(bench.ch, "simulate", simulate)
    with pytest.raises(bench.ch.SimulationError):
        bench.simulate_with_retries(corner_in(tmp_path), "lock_300mv", DECK_TEXT)
    assert len(decks) == 1


def test_retry_needs_the_options_line():
    with pytest.raises(ValueError, match="1 expected"):
        bench.simulate_with_retries(None, "lock_300mv", "x\ntran 1p 1n\n")


def test_deck_takes_the_held_gain_from_setup():
    deck = bench.DECK.read_text()
    assert "{kq}*1e15" in deck
    assert "foreach pass" not in deck


# held-loop gain

def test_held_gain_of_code_3():
    # 207 uA at code 3, twice that near lock: 0.414 fC a picosecond
    assert bench.held_gain(3) == pytest.approx(bench.CHARGE_GAIN / 0.414, rel=2e-3)


def test_held_gain_falls_as_the_code_rises():
    gains = [bench.held_gain(code) for code in range(16)]
    assert gains == sorted(gains, reverse=True)
    assert gains[0] / gains[15] == pytest.approx(5.0)


# figures from a synthetic closed run

def closed_run(skew=-4e-12, ripple=200e-6, drift_ps=0.0, c1_drift=0.0, start_error=0.0):
    """Waveforms of a locked run: ref edges from 0 to 100% in 60 ps at the pin and fb edges in
    100 ps at the last divider stage's q, fb skew s behind ref there and 16 ps later at the
    detector's inputs, the 500 MHz clock where tau puts it, a tone of the given amplitude on
    vctrl, and optional drifts of the phase and of C1 each cycle. tau starts at zero and reaches
    the skew before the first edge."""
    cycles = bench.HELD_CYCLES + bench.FREE_CYCLES
    stop = bench.T_REF + (cycles - 0.5) * bench.PERIOD
    t = np.arange(0.0, stop + 0.5e-12, 1e-12)
    t[-1] = stop
    count = np.floor((t - bench.T_REF + bench.PERIOD / 2) / bench.PERIOD)

    def clock(delay, ramp=60e-12, period=bench.PERIOD):
        phase = np.mod(t - bench.T_REF - delay + period / 2, period) - period / 2
        return VDD * np.clip(0.5 + phase / ramp, 0, 1) * (phase < period / 4)

    fb_delay = skew + drift_ps * 1e-12 * np.clip(count, 0, None)
    tau = -skew * 1e12 * np.clip(t / 0.5e-9, 0, 1) - drift_ps * np.clip(count, 0, None)
    vctrl = VLOCK + start_error + ripple * np.sin(2 * np.pi * t / bench.PERIOD)
    c1 = np.full_like(t, VLOCK) + start_error + c1_drift * np.clip(count - bench.HELD_CYCLES, 0, None)
    signals = {"refin": clock(0.0), "fbin": clock(fb_delay, ramp=100e-12),
               "c500": clock(bench.clock_start() - bench.T_REF + fb_delay, period=bench.PERIOD / 2),
               "refp": clock(30e-12), "fb": clock(fb_delay + 46e-12),
               "vctrl": vctrl, "c1": c1, "tau": tau}
    return {name: (t, value) for name, value in signals.items()}


def figures_of(**options):
    return bench.settled_figures(closed_run(**options), VDD, VLOCK, GAIN)


def test_figures_of_a_known_lock():
    figures = figures_of()
    assert figures["phase_error"] == pytest.approx(-4e-12, abs=1e-15)
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(GAIN * 200e-6 / 500e6), abs=0.05)
    expected_dj = 2 * 200e-6 / (2 * np.pi * 250e6) * GAIN / 8e9
    assert figures["dj"] == pytest.approx(expected_dj, rel=0.01)


def test_figures_keep_the_sign_of_the_skew():
    figures = figures_of(skew=6e-12)
    assert figures["phase_error"] == pytest.approx(6e-12, abs=1e-15)


def test_figures_at_the_pins_and_at_the_detector():
    figures = figures_of(skew=6e-12)
    assert figures["detector_error"] == pytest.approx(22e-12, abs=1e-15)


def test_edge_times_of_ref_and_fb():
    figures = figures_of()
    assert figures["ref_edge"] == pytest.approx(36e-12, abs=0.1e-12)
    assert figures["fb_edge"] == pytest.approx(60e-12, abs=0.1e-12)


def test_figures_accept_a_small_drift():
    figures = figures_of(drift_ps=0.02, c1_drift=2e-6)
    assert figures["phase_step"] == pytest.approx(0.02e-12, abs=1e-15)


def test_figures_need_a_periodic_phase():
    with pytest.raises(ValueError, match="not periodic"):
        figures_of(drift_ps=0.1)


def test_figures_need_a_still_c1():
    with pytest.raises(ValueError, match="not periodic"):
        figures_of(c1_drift=80e-6)


def test_figures_need_the_preset():
    with pytest.raises(ValueError, match="from vlock"):
        figures_of(start_error=1e-3)


def test_figures_need_clock_edges_where_tau_puts_them():
    signals = closed_run()
    t, tau = signals["tau"]
    signals["tau"] = (t, tau + 0.2 * (t > bench.T_REF / 2))
    with pytest.raises(ValueError, match="ideal"):
        bench.settled_figures(signals, VDD, VLOCK, GAIN)


def test_figures_need_every_cycle():
    signals = closed_run()
    t, _ = signals["refin"]
    keep = t < t[-1] - 2 * bench.PERIOD
    signals = {name: (time[keep], value[keep]) for name, (time, value) in signals.items()}
    with pytest.raises(ValueError, match="reference edges"):
        bench.settled_figures(signals, VDD, VLOCK, GAIN)
