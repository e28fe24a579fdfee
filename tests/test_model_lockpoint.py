import itertools

import numpy as np
import pytest

from fumelo.model import linear
from fumelo.model.curves import OscillatorCurves
from fumelo.model.lockpoint import LockPoint, counter, lock_points, worst, worst_lock_point
from fumelo.model.parameters import LoopParameters

VCTRL = np.linspace(0.0, 1.2, 25)


def folded_params(offset_hz=0.0):
    curves = OscillatorCurves.from_points({
        band: (VCTRL, 7.45e9 + band * 100e6 + 400e6 * (VCTRL - 0.5 * VCTRL ** 2) + offset_hz)
        for band in range(8)}, 1.2)
    return LoopParameters.nominal(curves)


POINTS = [
    LockPoint(3.1e6, 62.0, 2, 5, 0.30),
    LockPoint(5.5e6, 58.0, 3, 9, 0.60),
    LockPoint(4.0e6, 56.5, 4, 12, 0.80),
]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_worst_in_every_order(order):
    bw_low, bw_high, pm_low = worst([POINTS[index] for index in order])
    assert bw_low is POINTS[0]
    assert bw_high is POINTS[1]
    assert pm_low is POINTS[2]


def test_worst_of_nothing():
    with pytest.raises(ValueError, match="no lock points"):
        worst([])


def test_count_at_the_target():
    vctrl = np.linspace(0, 1.2, 7)
    curves = OscillatorCurves.from_points({0: (vctrl, np.full(7, 8.0e9))}, 1.2)
    params = LoopParameters.nominal(curves)
    assert counter(params)(0, 2) == 4096
    assert counter(params, window=1024, errors=(0, 0, -1, 0))(0, 2) == 1023
    with pytest.raises(ValueError, match="band 3"):
        counter(params)(3, 0)


@pytest.mark.parametrize("offset_hz", [0.0, 30e6, -45e6, 60e6])
def test_worst_lock_point_over_count_errors(offset_hz):
    params = folded_params(offset_hz)
    result = worst_lock_point(params)
    points, failures = lock_points(params)
    assert failures == [] and result.failures == []
    assert len(points) >= 2
    bandwidths = [point.bw_hz for point in points]
    assert result.bw_low.bw_hz == min(bandwidths)
    assert result.bw_high.bw_hz == max(bandwidths)
    assert result.pm_low.pm_deg == min(point.pm_deg for point in points)
    for point in (result.bw_low, result.bw_high, result.pm_low):
        vctrl = params.curves.lock_voltage(point.band, 8.0e9)
        assert point.vctrl == pytest.approx(vctrl)
        assert (point.bw_hz, point.pm_deg) == pytest.approx(
            linear.loop_figures(params, point.band, point.code, vctrl))
    # the code keeps Icp Kvco inside the placement window of -25% to +33%
    for point in points:
        product = params.pump.mean(point.code, point.vctrl) * params.curves.gain(point.band,
                                                                                point.vctrl)
        assert 0.75 < product / 82e3 < 1.33


def test_no_band_brackets_the_target():
    with pytest.raises(ValueError, match="no band"):
        worst_lock_point(folded_params(-600e6))
