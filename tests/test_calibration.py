import math
import re
from pathlib import Path

import pytest

from fumelo.model.calibration import (CODE_THRESHOLDS, NOMINAL_CODE, PUMP_CODE_CURRENTS,
                                      TAP_VOLTAGES, calibrate, pump_code, window_exponent)

ROOT = Path(__file__).resolve().parents[1]
F_TARGET = 8.0e9


def linear_bands(bases, slope=200e6 / 0.7):
    return {band: (lambda v, base=base: base + slope * (v - 0.2)) for band, base in enumerate(bases)}


def counter(bands, window=4096, error=None):
    def count_at(band, tap):
        value = math.floor(bands[band](TAP_VOLTAGES[tap]) * window / F_TARGET)
        if error:
            value += error(band, tap)
        return value
    return count_at


def best_code(gain_hz_v):
    return min(range(16), key=lambda code: abs(math.log(PUMP_CODE_CURRENTS[code] * gain_hz_v / 82e3)))


STEP_BASES = [7.5e9 + 100e6 * band for band in range(8)]


# known answers

def test_pump_code_currents():
    assert PUMP_CODE_CURRENTS[0] == pytest.approx(150e-6)
    assert PUMP_CODE_CURRENTS[15] == pytest.approx(750e-6)
    assert PUMP_CODE_CURRENTS[7] == pytest.approx(318e-6, rel=2e-3)
    assert TAP_VOLTAGES == (0.20, 0.43, 0.67, 0.90)


def test_linear_bands_pick_middle_margin():
    result = calibrate(counter(linear_bands(STEP_BASES)))
    assert result.cause is None
    assert result.band == 4
    assert result.lock_v == pytest.approx(0.55, abs=0.004)
    assert result.gain_hz_v == pytest.approx(200e6 / 0.7, rel=0.02)
    assert result.code == 6 == best_code(200e6 / 0.7)
    assert result.tap == 2
    assert [key for key, _ in result.measured] == [
        (3, 0), (3, 3), (2, 0), (2, 3), (4, 0), (4, 3), (4, 1), (4, 2)]


@pytest.mark.parametrize("slope, code", [(150e6, 12), (250e6, 7), (500e6, 1)])
def test_code_follows_gain(slope, code):
    bases = [8.0e9 - slope * 0.35 + 300e6 * (band - 3) for band in range(8)]
    result = calibrate(counter(linear_bands(bases, slope)))
    assert result.band == 3
    assert result.code == code
    assert result.gain_hz_v == pytest.approx(slope, rel=0.06)


def test_local_gain_not_chord():
    # gain falls four times across the window, more steeply than the varactor's
    def rise(v):
        x = v - 0.2
        return 550e6 * x - 300e6 * x * x

    bands = {band: (lambda v, base=7.8161e9 + 150e6 * (band - 3): base + rise(v)) for band in range(8)}
    result = calibrate(counter(bands))
    assert result.band == 3
    assert result.lock_v == pytest.approx(0.64, abs=0.004)
    local = 550e6 - 600e6 * 0.44
    assert result.gain_hz_v == pytest.approx(local, rel=0.03)
    chord = (rise(0.67) - rise(0.43)) / 0.24
    assert abs(chord / local - 1) > 0.1
    assert result.code == best_code(local)


# widest margin, both orders

def test_lower_neighbour_wins():
    bases = [7.5e9 + 100e6 * band for band in range(8)]
    bases[2] = 7.9e9
    bases[3] = 7.97e9
    result = calibrate(counter(linear_bands(bases)))
    assert result.band == 2


def test_upper_neighbour_wins():
    bases = [7.5e9 + 100e6 * band for band in range(8)]
    bases[3] = 7.81e9
    bases[4] = 7.9e9
    bases[5] = 8.5e9
    result = calibrate(counter(linear_bands(bases)))
    assert result.band == 4


# fold

def test_folded_band_rejected():
    bands = linear_bands([7.5e9, 7.6e9, 7.7e9, 7.82e9, 7.9e9, 7.95e9, 8.1e9, 8.2e9])
    # band 4 peaks between the inner taps and falls back at the top tap, above the target
    bands[4] = lambda v: 7.9e9 + 300e6 * (min(v, 0.6) - 0.2) / 0.4 - 400e6 * max(v - 0.6, 0)
    count_at = counter(bands)
    assert count_at(4, 0) < 4096 < count_at(4, 3) <= count_at(4, 2)
    result = calibrate(count_at)
    assert result.band == 3
    assert result.cause is None
    keys = [key for key, _ in result.measured]
    assert keys == [(3, 0), (3, 3), (2, 0), (2, 3), (4, 0), (4, 3), (4, 1), (4, 2), (3, 1), (3, 2)]


def test_every_candidate_folded():
    bands = {band: (lambda v, base=7.2e9 + 200e6 * band: base + 500e6 * min(v, 0.6)
                    - 600e6 * max(v - 0.6, 0)) for band in range(8)}
    result = calibrate(counter(bands))
    assert result.cause == "no band"
    assert result.code == NOMINAL_CODE


# no band

def test_no_band_too_low():
    result = calibrate(counter(linear_bands([7.0e9 + 50e6 * band for band in range(8)])))
    assert (result.band, result.code, result.cause) == (7, NOMINAL_CODE, "no band")
    assert [key for key, _ in result.measured] == [(3, 0), (3, 3), (5, 0), (5, 3), (6, 0), (6, 3),
                                                   (7, 0), (7, 3)]


def test_no_band_too_high():
    result = calibrate(counter(linear_bands([8.1e9 + 50e6 * band for band in range(8)])))
    assert (result.band, result.code, result.cause) == (0, NOMINAL_CODE, "no band")


def test_no_feedback():
    def count_at(band, tap):
        return None if (band, tap) == (4, 0) else counter(linear_bands(STEP_BASES))(band, tap)

    result = calibrate(count_at)
    assert (result.band, result.code, result.cause) == (4, NOMINAL_CODE, "no feedback")
    assert result.measured[-1] == ((4, 0), None)


# count errors of one

@pytest.mark.parametrize("sign", [1, -1])
def test_count_errors_of_one(sign):
    exact = calibrate(counter(linear_bands(STEP_BASES)))
    result = calibrate(counter(linear_bands(STEP_BASES),
                               error=lambda band, tap: sign * (1 if tap in (0, 2) else -1)))
    assert result.band == exact.band
    assert abs(result.code - exact.code) <= 1
    assert result.lock_v == pytest.approx(exact.lock_v, abs=0.01)
    assert result.gain_hz_v == pytest.approx(exact.gain_hz_v, rel=0.1)


# window scaling

def test_short_window_scales_code():
    assert window_exponent(4096) == 12 and window_exponent(32) == 5
    for slope in (CODE_THRESHOLDS[3], CODE_THRESHOLDS[9] + 8):
        assert pump_code(slope // 8, 9) == pump_code(slope // 8 * 8, 12)
    result = calibrate(counter(linear_bands(STEP_BASES), window=512), window=512)
    assert result.band == 4
    assert abs(result.code - 6) <= 2


def test_thresholds_fall_by_code_step():
    ratios = [high / low for high, low in zip(CODE_THRESHOLDS, CODE_THRESHOLDS[1:])]
    assert all(ratio == pytest.approx(5 ** (1 / 15), rel=1e-6) for ratio in ratios)
    assert pump_code(CODE_THRESHOLDS[0], 12) == 0
    assert pump_code(CODE_THRESHOLDS[0] - 1, 12) == 1
    assert pump_code(CODE_THRESHOLDS[14] - 1, 12) == 15
    assert pump_code(-5, 12) == 15


def test_rtl_uses_same_thresholds():
    text = (ROOT / "rtl" / "band_fit.sv").read_text()
    found = [int(value) for value in re.findall(r"THRESHOLD_\d+\s*=\s*\d+'d(\d+)", text)]
    assert found == list(CODE_THRESHOLDS)


# garbled input

@pytest.mark.parametrize("value", [-1, 1 << 16, 4096.0, "4096", True])
def test_bad_count(value):
    with pytest.raises(ValueError):
        calibrate(lambda band, tap: value)


@pytest.mark.parametrize("window", [0, 16, 1000, 8192, 4096.0])
def test_bad_window(window):
    with pytest.raises(ValueError):
        calibrate(counter(linear_bands(STEP_BASES)), window=window)
