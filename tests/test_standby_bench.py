import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pll  # noqa: E402
import standby  # noqa: E402
from fumelo import characterise as ch  # noqa: E402
from fumelo import wake  # noqa: E402
from fumelo.model.curves import OscillatorCurves  # noqa: E402
from fumelo.model.parameters import LoopParameters  # noqa: E402

VDD = 1.2
T_ENTRY = 5.475e-9


def write_entry(folder, decay=0.8e-9, late_fb=None):
    """An entry record: tank at 1 V differential that decays after standby, fb every 4 ns before it."""
    t = np.arange(0, T_ENTRY + standby.ENTRY_AFTER, 2.5e-12)
    amplitude = np.where(t < T_ENTRY, 1.0, np.exp(-(t - T_ENTRY) / decay))
    tank = amplitude * np.sin(2 * np.pi * 8e9 * t)
    fb_edges = [1.7e-9] + ([late_fb] if late_fb else [])
    fb = np.zeros_like(t)
    for edge in fb_edges:
        fb[(t >= edge) & (t < edge + 2e-9)] = VDD
    c1 = np.where(t < T_ENTRY, 0.362, 0.367)
    vctrl = np.where(t < T_ENTRY, 0.366, 0.344)
    rows = np.column_stack([t, fb, t, vctrl, t, c1, t, tank])
    np.savetxt(folder / "entry.txt", rows)
    return folder


def test_entry_figures(tmp_path):
    running, left, values = standby.entry_figures(write_entry(tmp_path), VDD, T_ENTRY)
    assert running == pytest.approx(1.0, rel=0.01)
    # the last 0.5 ns of the record begins 0.5 ns before its end
    assert left == pytest.approx(np.exp(-(standby.ENTRY_AFTER - 0.5e-9) / 0.8e-9), rel=0.1)
    assert values["c1"] == pytest.approx((0.362, 0.367))
    assert values["vctrl"] == pytest.approx((0.366, 0.344))


def test_entry_tank_still_swinging(tmp_path):
    with pytest.raises(ValueError, match="still swings"):
        standby.entry_figures(write_entry(tmp_path, decay=3e-9), VDD, T_ENTRY)


def test_entry_divider_not_stopped(tmp_path):
    with pytest.raises(ValueError, match="after the divider reset"):
        standby.entry_figures(write_entry(tmp_path, late_fb=7.5e-9), VDD, T_ENTRY)


def test_entry_missing_record(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        standby.entry_figures(tmp_path, VDD, T_ENTRY)


def test_release_on_a_controller_edge():
    lag = 0.19e-9
    release = standby.release_time(lag)
    edge = release - lag - standby.CONTROL_DELAY
    index = (edge - standby.T_REF - 25e-12) / standby.PERIOD
    assert index == pytest.approx(round(index), abs=1e-6)
    assert standby.T_RUN + standby.RELEASE_AFTER <= release < standby.T_RUN + standby.RELEASE_AFTER + standby.PERIOD


def test_noise_source_never_above_the_tank():
    psd = 3e-22
    sigma, text = standby.noise_source("itanknoise", "x1.tankp", psd, 1, 4e-9)
    assert sigma == pytest.approx(wake.seed_sigma(psd, standby.NOISE_STEP))
    values = [float(value) for value in text.split("pwl(")[1].rstrip(")\n").replace("\n+", " ").split()[1::2]]
    assert len(values) == round(4e-9 / standby.NOISE_STEP) + 1
    assert values[-1] == 0.0
    assert text.startswith("itanknoise 0 x1.tankp pwl(0 ")
    assert standby.noise_source("itanknoise", "x1.tankp", psd, 1, 4e-9)[1] == text
    assert standby.noise_source("itanknoise", "x1.tankp", psd, 2, 4e-9)[1] != text


def test_control_source_levels():
    line = standby.control_source("hold", [(0.0, 1), (13e-9, 0)], VDD)
    assert line == "vhold hold 0 pwl(0 1.2 1.3e-08 1.2 1.305e-08 0)\n"
    assert standby.control_source("run", [(0.0, 1)], VDD) == "vrun run 0 1.2\n"


def test_held_state_missing_figure(tmp_path, monkeypatch):
    hold = tmp_path / "hold"
    noise = tmp_path / "tank_noise"
    hold.mkdir()
    noise.mkdir()
    (hold / "run.log").write_text("leak_c1_a = 1e-12\ncap_c1_f = 3.8e-11\ncap_vctrl_f = 2.3e-12\n"
                                  "static_vdd_w = 1e-3\nstatic_vddvco_w = 1e-4\n")
    monkeypatch.setattr(ch, "simulate_all", lambda corner, decks: {"hold": hold, "tank_noise": noise})
    corner = ch.Corner("tt", "header", "netlist", tmp_path, VDD, 125.0)
    with pytest.raises(ValueError, match="printed no leak_vctrl_a"):
        standby.held_state(corner, 5, 4, 0.36, 0.36)


# the model's release as the whole deck showed it

def model_loop():
    vctrl = np.linspace(0.0, 1.2, 25)
    curves = OscillatorCurves.from_points({4: (vctrl, 7.85e9 + 300e6 * vctrl)}, VDD)
    loop = ch.Loop(LoopParameters.nominal(curves), 4, 6)
    loop.run_for(1e-6)
    loop.standby(1e-6)
    loop.run = True
    loop.osc_start = loop.t + 10e-9
    loop.advance(loop.t + 512e-9)
    return loop


@pytest.mark.parametrize("first", [300e-12, -300e-12, -3.2e-9])
def test_model_first_comparison_as_measured(first):
    loop = model_loop()
    start = loop.t
    edge = pll.release_as_measured(loop, 3.6e-9, first)
    loop.run_for(20e-9)
    assert edge - 3.6e-9 >= start
    assert edge in loop.ref_times
    assert pll.first_model_edge(loop, edge - 3.6e-9) - edge == pytest.approx(first, abs=0.5e-12)


def test_model_first_edge_before_release():
    with pytest.raises(ValueError, match="before the release"):
        pll.release_as_measured(model_loop(), 1e-9, -1.5e-9)
