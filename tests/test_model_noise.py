import math

import numpy as np
import pytest

from fumelo.model import noise
from fumelo.model.curves import OscillatorCurves
from fumelo.model.parameters import LoopParameters

VCTRL = np.linspace(0.0, 1.2, 13)

# made-up sources of a plausible size, for the tests only
INPUTS = noise.NoiseInputs(pump_psd_a2_hz=2e-23, gamma_rms=0.3, gamma_dc=0.05,
                           tank_psd_a2_hz=2.5e-22, q_max_c=0.36e-12, flicker_corner_hz=200e3,
                           pfd_floor_dbc_hz=-150)


def straight_params():
    curves = OscillatorCurves.from_points({0: (VCTRL, 7.9e9 + 200e6 * VCTRL)}, 1.2)
    return LoopParameters.nominal(curves)


@pytest.mark.parametrize("level_dbc", [-100.0, -130.0])
@pytest.mark.parametrize("f0", [8e9, 2e9])
def test_flat_spectrum_against_closed_form(level_dbc, f0):
    offsets = np.geomspace(1e4, 1e8, 801)
    s_phi = np.full(offsets.shape, 2 * 10 ** (level_dbc / 10))
    expected = math.sqrt(2 * 10 ** (level_dbc / 10) * (1e8 - 1e4)) / (2 * math.pi * f0)
    assert noise.integrated_jitter_estimate(offsets, s_phi, f0) == pytest.approx(expected,
                                                                                 rel=1e-6)


def test_integration_covers_only_the_band():
    offsets = np.geomspace(1e3, 1e9, 1201)
    s_phi = np.where((offsets >= 1e4) & (offsets <= 1e8), 1e-12, 1e-6)
    wide = noise.integrated_jitter_estimate(offsets, s_phi, 8e9)
    assert wide == pytest.approx(math.sqrt(1e-12 * (1e8 - 1e4)) / (2 * math.pi * 8e9), rel=0.02)


@pytest.mark.parametrize("offsets, s_phi, message", [
    (np.geomspace(1e5, 1e8, 11), np.ones(11), "not 1e\\+04"),
    (np.geomspace(1e4, 1e7, 11), np.ones(11), "to 1e\\+08"),
    (np.geomspace(1e4, 1e8, 11), np.ones(10), "one length"),
    (np.geomspace(1e4, 1e8, 11)[::-1], np.ones(11), "increase"),
    (np.geomspace(1e4, 1e8, 11), np.full(11, np.nan), "finite"),
])
def test_bad_spectrum(offsets, s_phi, message):
    with pytest.raises(ValueError, match=message):
        noise.integrated_jitter_estimate(offsets, s_phi, 8e9)


def test_oscillator_phase_noise_known_values():
    # 0.3^2 x 2.5e-22 / (8 pi^2 x 1e12 x 0.36e-12^2) = 2.199e-12 at 1 MHz
    white = noise.oscillator_phase_noise_estimate(1e6, 0.3, 0.0, 2.5e-22, 0.36e-12, 200e3)
    assert white == pytest.approx(2.199e-12, rel=1e-3)
    # the 1/f^3 corner sits at 200 kHz x (0.06 / 0.3)^2 = 8 kHz
    low = noise.oscillator_phase_noise_estimate([800.0, 8e3], 0.3, 0.06, 2.5e-22, 0.36e-12, 200e3)
    white_low = noise.oscillator_phase_noise_estimate([800.0, 8e3], 0.3, 0.0, 2.5e-22,
                                                      0.36e-12, 200e3)
    assert low / white_low == pytest.approx([11.0, 2.0])


def test_transfers_in_and_out_of_band():
    params = straight_params()
    Icp, Kvco = 400e-6, 200e6
    assert abs(noise.reference_transfer(10e3, Icp, Kvco, params)) == pytest.approx(32, rel=1e-3)
    assert abs(noise.reference_transfer(100e6, Icp, Kvco, params)) < 0.5
    assert abs(noise.oscillator_transfer(100e6, Icp, Kvco, params)) == pytest.approx(1, abs=0.02)
    assert abs(noise.oscillator_transfer(10e3, Icp, Kvco, params)) < 1e-4
    assert abs(noise.resistor_to_vctrl(1.0, params)) == pytest.approx(params.c1_f / (params.c1_f + params.c2_f), rel=1e-6)


@pytest.mark.parametrize("source, field", [("pump", "pump_psd_a2_hz"),
                                           ("oscillator", "tank_psd_a2_hz"),
                                           ("divider_pfd", "pfd_floor_dbc_hz")])
def test_six_db_doubles_a_share(source, field):
    params = straight_params()
    base = noise.jitter_estimate(params, 0, 10, 0.5, INPUTS)
    value = getattr(INPUTS, field)
    raised = value + 20 * math.log10(2) if field.endswith("dbc_hz") else value * 4
    louder = noise.NoiseInputs(**{**INPUTS.__dict__, field: raised})
    changed = noise.jitter_estimate(params, 0, 10, 0.5, louder)
    assert changed[source] == pytest.approx(2 * base[source], rel=1e-9)
    others = [name for name in base if name not in (source, "total")]
    for name in others:
        assert changed[name] == pytest.approx(base[name], rel=1e-12)
    assert changed["total"] ** 2 == pytest.approx(
        sum(changed[name] ** 2 for name in changed if name != "total"), rel=1e-9)


def test_pump_noise_follows_its_on_time():
    params = straight_params()
    base = noise.jitter_estimate(params, 0, 10, 0.5, INPUTS)
    longer = noise.NoiseInputs(**{**INPUTS.__dict__, "pump_on_s": 400e-12})
    assert noise.jitter_estimate(params, 0, 10, 0.5, longer)["pump"] == pytest.approx(
        2 * base["pump"], rel=1e-9)


# spectrum file

def test_spectra_file_holds_single_sideband_levels(tmp_path):
    offsets = np.array([1e4, 1e6, 1e8])
    path = tmp_path / "phase_noise.csv"
    noise.write_spectra(path, offsets, {"pump": np.full(3, 2e-10), "oscillator": [2e-12, 2e-13, 2e-14]})
    read_offsets, spectra = noise.read_spectra(path)
    assert read_offsets.tolist() == pytest.approx(offsets.tolist())
    assert list(spectra) == ["pump", "oscillator"]
    assert spectra["pump"] == pytest.approx([-100.0] * 3, abs=1e-4)
    assert spectra["oscillator"] == pytest.approx([-120.0, -130.0, -140.0], abs=1e-4)


@pytest.mark.parametrize("spectrum", [[1e-10, 0.0, 1e-10], [1e-10, np.nan, 1e-10], [1e-10, 1e-10]])
def test_spectra_file_refuses_a_bad_spectrum(tmp_path, spectrum):
    with pytest.raises(ValueError, match="positive, finite"):
        noise.write_spectra(tmp_path / "pn.csv", [1e4, 1e6, 1e8], {"pump": spectrum})


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("offset_hz,pump\n1e4,-100\n", "fewer than two"),
    ("offset,pump\n1e4,-100\n1e5,-110\n", "header"),
    ("offset_hz,pump\n1e4,-100\n1e5\n", "columns"),
    ("offset_hz,pump\n1e4,-100\n1e5,x\n", "not a number"),
    ("offset_hz,pump\n1e5,-100\n1e4,-110\n", "increase"),
    ("offset_hz,pump\n1e4,-100\n1e5,nan\n", "NaN"),
])
def test_spectra_file_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "phase_noise.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        noise.read_spectra(path)
