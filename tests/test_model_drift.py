import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fumelo.model.curves import OscillatorCurves
from fumelo.model.parameters import LoopParameters

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "drift.py"
spec = importlib.util.spec_from_file_location("drift", SCRIPT)
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)

VCTRL = np.linspace(0.0, 1.2, 25)


def curves(offset_hz):
    return OscillatorCurves.from_points({
        band: (VCTRL, 7.45e9 + band * 100e6 + 400e6 * (VCTRL - 0.5 * VCTRL ** 2) + offset_hz)
        for band in range(8)}, 1.2)


def test_lock_voltage_below_the_clamp():
    params = LoopParameters.nominal(curves(0.0))
    assert drift.locks(params, curves(0.0), 4) == pytest.approx(0.5, abs=1e-6)
    # 8.0 GHz sits past the 0.95 V clamp, or is never reached
    assert drift.locks(params, curves(-185e6), 4) is None
    assert drift.locks(params, curves(-300e6), 4) is None
    assert drift.locks(params, curves(+200e6), 4) is None


@pytest.mark.parametrize("offset_hz", [-40e6, -200e6, +300e6])
def test_tracked_fraction(offset_hz):
    # band 4 holds 8.0 GHz from a shift of +150 MHz (lock at 0 V) to about -178 MHz (lock at
    # the clamp)
    params = LoopParameters.nominal(curves(0.0))
    kept = drift.tracked_fraction(params, curves(0.0), curves(offset_hz), 4)
    low = 8.0e9 - curves(0.0).frequency(4, 0.95)
    limit = 150e6 if offset_hz > 0 else low
    assert kept == pytest.approx(min(1.0, abs(limit / offset_hz)), abs=1 / drift.STEPS)


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        drift.main([str(tmp_path)])



@pytest.mark.parametrize("offset_hz, expected", [(-100e6, 0.495), (-40e6, 1.2375), (+100e6, 1.5)])
def test_fraction_beyond_the_move(offset_hz, expected):
    # band 4 locks from a shift of +150 MHz (0 V) to -49.5 MHz (the 0.95 V clamp), and the
    # move carries on past its end along the same line
    params = LoopParameters.nominal(curves(0.0))
    kept = drift.tracked_fraction(params, curves(0.0), curves(offset_hz), 4, limit=3.0)
    assert kept == pytest.approx(expected, abs=0.006)


@pytest.mark.parametrize("offset_hz, expected", [(+100e6, 0.48), (-100e6, 0.455)])
def test_fraction_inside_a_window(offset_hz, expected):
    # the lock voltage, 0.5 V at no shift, reaches 0.30 V at +48 MHz and 0.85 V at -45.5 MHz
    params = LoopParameters.nominal(curves(0.0))
    kept = drift.tracked_fraction(params, curves(0.0), curves(offset_hz), 4, limit=3.0,
                                  window=(0.30, 0.85))
    assert kept == pytest.approx(expected, abs=0.006)
