import numpy as np
import pytest

from fumelo.model.analog import AnalogStandIn
from fumelo.model.curves import OscillatorCurves
from fumelo.model.parameters import LoopParameters

VCTRL = np.linspace(0.0, 1.2, 25)
WINDOW = 4096


def folded(band, vctrl):
    return 7.45e9 + band * 100e6 + 400e6 * (vctrl - 0.5 * vctrl ** 2)


def synthetic_params(**changes):
    curves = OscillatorCurves.from_points({band: (VCTRL, folded(band, VCTRL))
                                           for band in range(8)}, 1.2)
    return LoopParameters.nominal(curves).replace(**changes)


def controls(**changes):
    settings = dict(band=4, code=6, tap=2, cal=True, pump_en=False, hold=False, run=True,
                    div_rst=False)
    settings.update(changes)
    return settings


def started(params=None, **changes):
    stand_in = AnalogStandIn(params or synthetic_params())
    stand_in.step(200e-9, **controls(**changes))
    return stand_in


@pytest.mark.parametrize("band, tap", [(4, 2), (1, 0), (7, 3)])
def test_fb4_count_over_a_window(band, tap):
    stand_in = started(band=band, tap=tap)
    window = WINDOW * stand_in.ref4_period
    edges = stand_in.step(window, **controls(band=band, tap=tap))
    expected = folded(band, stand_in.params.taps[tap]) / 128 * window
    assert abs(len(edges) - expected) <= 1
    assert np.diff(edges) == pytest.approx(128 / folded(band, stand_in.params.taps[tap]), rel=1e-9)
    assert edges[0] >= 200e-9 and edges[-1] <= 200e-9 + window


def test_cal_settles_on_the_tap():
    stand_in = started(tap=0)
    assert stand_in.vctrl == pytest.approx(0.20, abs=1e-6)
    stand_in.step(10e-9, **controls(tap=3))
    assert stand_in.vctrl == pytest.approx(0.90, abs=0.01)
    curves = stand_in.params.curves
    assert stand_in.frequency_hz == pytest.approx(curves.frequency(4, stand_in.vctrl), rel=1e-12)


def test_run_low_and_divider_reset_give_no_edges():
    stand_in = started()
    assert stand_in.step(1e-6, **controls(run=False)) == []
    assert stand_in.frequency_hz == 0.0
    assert stand_in.step(1e-6, **controls(div_rst=True)) == []
    stand_in.step(1e-6, **controls(run=False))
    edges = stand_in.step(1e-6, **controls())
    # the oscillator restarts restart_s after run rises
    assert edges[0] == pytest.approx(3.2e-6 + 10e-9, abs=20e-9)
    assert len(edges) == pytest.approx((1e-6 - 10e-9) * folded(4, 0.67) / 128, abs=1)


def test_loop_locks_from_a_tap():
    stand_in = started(tap=1)
    stand_in.step(10e-6, **controls(tap=1, cal=False, pump_en=True))
    assert stand_in.vctrl == pytest.approx(0.5, abs=1e-3)
    edges = stand_in.step(1e-6, **controls(tap=1, cal=False, pump_en=True))
    assert len(edges) == 62 or len(edges) == 63
    assert np.mean(np.diff(edges)) == pytest.approx(16e-9, rel=1e-6)


def test_hold_keeps_vctrl_and_leaks_c1():
    stand_in = started(params=synthetic_params(leak_c1_a=1e-9), tap=1)
    stand_in.step(10e-6, **controls(tap=1, cal=False, pump_en=True))
    before = stand_in.loop.v1
    stand_in.step(100e-6, **controls(tap=1, cal=False, pump_en=False, hold=True, run=False,
                                      div_rst=True))
    assert stand_in.loop.v1 - before == pytest.approx(-1e-9 * 100e-6 / stand_in.loop.params.c1_f, rel=1e-6)


def test_curve_change_and_offset():
    stand_in = started(tap=1)
    stand_in.offset_hz = 30e6
    assert stand_in.frequency_hz == pytest.approx(folded(4, 0.43) + 30e6, rel=1e-6)
    stand_in.offset_hz = 0.0
    curves = stand_in.params.curves.shifted(-50e6)
    stand_in.set_curves(curves)
    assert stand_in.frequency_hz == pytest.approx(folded(4, 0.43) - 50e6, rel=1e-6)


def test_forced_rail_holds_when_the_loop_cannot_pull():
    stand_in = started(tap=1)
    stand_in.force_vctrl(0.0)
    assert stand_in.vctrl == 0.0
    stand_in.step(1e-6, **controls(band=0, tap=1, cal=False, pump_en=True))
    # band 0 cannot reach 8 GHz, so the loop drives up to the clamp and stays there
    assert stand_in.vctrl == pytest.approx(stand_in.params.clamp_v, abs=2e-3)
    assert stand_in.vctrl <= stand_in.params.clamp_v


def test_bad_tap():
    with pytest.raises(ValueError, match="tap 4"):
        started(tap=4)


def test_calibration_on_the_stand_in_matches_the_ideal_counts():
    from fumelo.model.calibration import calibrate
    from fumelo.model.lockpoint import counter, lock_points

    params = synthetic_params()
    stand_in = started(params)
    window = WINDOW * stand_in.ref4_period

    def count_at(band, tap):
        # settle after the band or tap change, then count over the window
        stand_in.step(16e-9, **controls(band=band, tap=tap))
        return len(stand_in.step(window, **controls(band=band, tap=tap)))

    measured = calibrate(count_at)
    ideal = calibrate(counter(params))
    assert measured.cause is None
    for count, expected in zip(measured.counts, ideal.counts):
        assert abs(count - expected) <= 1
    # a count off by one may move the code, but only to a lock point already judged
    choices = {(point.band, point.code) for point in lock_points(params)[0]}
    assert (measured.band, measured.code) in choices
