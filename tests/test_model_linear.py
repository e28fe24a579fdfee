import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from fumelo.model import linear
from fumelo.model.curves import OscillatorCurves
from fumelo.model.parameters import LoopParameters

R, C1, C2, N, TREF = 10.7e3, 15e-12, 0.8e-12, 32, 4e-9


def second_order(Icp, Kvco):
    # G = K (1 + s R C1) / s^2, so w^4 = K^2 (1 + w^2 R^2 C1^2) at the crossing
    K = Icp * Kvco / (N * C1)
    tau = R * C1
    w2 = (K ** 2 * tau ** 2 + math.sqrt(K ** 4 * tau ** 4 + 4 * K ** 2)) / 2
    w = math.sqrt(w2)
    return w / (2 * math.pi), math.degrees(math.atan(w * tau))


@pytest.mark.parametrize("Icp, Kvco", [(150e-6, 500e6), (400e-6, 200e6), (750e-6, 100e6)])
def test_second_order_loop_against_closed_form(Icp, Kvco):
    bw, pm = linear.figures(Icp, Kvco, R, C1, 0.0, N, 0.0)
    bw_expected, pm_expected = second_order(Icp, Kvco)
    assert bw == pytest.approx(bw_expected, rel=1e-9)
    assert pm == pytest.approx(pm_expected, abs=1e-6)


def test_placement_gain_gives_the_planned_loop():
    # 82 uA GHz/V and a charge gain of 2.5 on the placed filter: 4.3 MHz and about 62 degrees
    # with the half-period delay
    R_PLACED, C1_PLACED, C2_PLACED = 4.42e3, 38.9e-12, 2.04e-12
    bw, pm = linear.figures(2.5 * 410e-6, 200e6, R_PLACED, C1_PLACED, C2_PLACED, N, TREF)
    assert bw == pytest.approx(4.27e6, rel=0.01)
    assert pm == pytest.approx(61.75, abs=0.2)
    _, pm_no_delay = linear.figures(2.5 * 410e-6, 200e6, R_PLACED, C1_PLACED, C2_PLACED, N, 0.0)
    assert pm_no_delay - pm == pytest.approx(math.degrees(2 * math.pi * bw * TREF / 2), rel=1e-9)


def test_twice_the_pump_current():
    bw, _ = linear.figures(200e-6, 200e6, R, C1, 0.0, N, 0.0)
    bw_double, _ = linear.figures(400e-6, 200e6, R, C1, 0.0, N, 0.0)
    assert bw_double / bw == pytest.approx(second_order(400e-6, 200e6)[0]
                                           / second_order(200e-6, 200e6)[0], rel=1e-9)
    assert 1.85 < bw_double / bw < 1.9

    bw, _ = linear.figures(200e-6, 200e6, R, C1, C2, N, TREF)
    bw_double, _ = linear.figures(400e-6, 200e6, R, C1, C2, N, TREF)
    gain = linear.open_loop_gain(bw_double, 400e-6, 200e6, R, C1, C2, N, TREF)
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert 1.8 < bw_double / bw < 1.9


@pytest.mark.parametrize("Icp, Kvco", [(0.0, 200e6), (300e-6, 0.0), (300e-6, -50e6)])
def test_no_crossing(Icp, Kvco):
    with pytest.raises(ValueError, match="no unity-gain crossing"):
        linear.figures(Icp, Kvco, R, C1, C2, N, TREF)


def test_filter_step_against_integration():
    current = 300e-6
    t = np.linspace(0, 100e-9, 201)

    def rates(_, state):
        v1, v2 = state
        return [(v2 - v1) / (R * C1), (current - (v2 - v1) / R) / C2]

    solution = solve_ivp(rates, (0, t[-1]), [0.0, 0.0], t_eval=t, method="Radau",
                         rtol=1e-10, atol=1e-14)
    expected = solution.y[1]
    assert linear.filter_step_voltage(t, current, R, C1, C2) == pytest.approx(expected, abs=1e-7)
    # the proportional step I R C1 / (C1 + C2) shows after a few tau
    assert expected[20] == pytest.approx(current * 10e-9 / (C1 + C2)
                                         + current * R * C1 ** 2 / (C1 + C2) ** 2
                                         * (1 - math.exp(-10e-9 * (C1 + C2) / (R * C1 * C2))),
                                         rel=1e-6)


def test_error_step_response_ends():
    t = np.linspace(0, 5e-6, 501)
    error = linear.error_step_response(t, 400e-6, 200e6, R, C1, C2, N, TREF)
    assert error[0] == pytest.approx(1.0, abs=1e-6)
    assert abs(error[-1]) < 1e-3
    assert error.min() < 0


def test_loop_figures_at_a_lock_point():
    vctrl = np.linspace(0, 1.2, 13)
    curves = OscillatorCurves.from_points({0: (vctrl, 7.9e9 + 200e6 * vctrl)}, 1.2)
    params = LoopParameters.nominal(curves).replace(r_ohm=R, c1_f=C1, c2_f=C2)
    bw, pm = linear.loop_figures(params, 0, 15, 0.5)
    assert (bw, pm) == pytest.approx(linear.figures(750e-6, 200e6, R, C1, C2, N, TREF))
    slow, _ = linear.loop_figures(params.replace(pump=params.pump.scaled(up=1.0, down=0.0)),
                                  0, 15, 0.5)
    assert slow == pytest.approx(linear.figures(375e-6, 200e6, R, C1, C2, N, TREF)[0])


def test_exchanged_filter_capacitors_lose_the_margin():
    _, pm = linear.figures(410e-6, 200e6, R, C2, C1, N, TREF)
    assert pm < 10
