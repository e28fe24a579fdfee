import math

import numpy as np
from scipy import signal
from scipy.optimize import brentq

# The phase detector samples once a reference period, and its delay is taken as half a period,
# exp(-s Tref / 2). The event-driven model's step response lies closer to the loop without
# that delay, so the margins given here err on the safe side.


def filter_impedance(s, R, C1, C2):
    """Z(s) of R in series with C1, in parallel with C2."""
    return (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * C1 * C2 / (C1 + C2)))


def filter_step_voltage(t, I, R, C1, C2):
    """vctrl(t) for a current step I into the filter at rest."""
    Ct = C1 + C2
    tau = R * C1 * C2 / Ct
    t = np.asarray(t, dtype=float)
    return I * t / Ct + I * R * C1 ** 2 / Ct ** 2 * (1 - np.exp(-t / tau))


def open_loop_gain(f, Icp, Kvco, R, C1, C2, N, Tref=0.0):
    """G(j 2 pi f) = Icp Kvco Z(s) / (N s) exp(-s Tref / 2), Kvco in Hz/V. The pump's gain
    Icp / 2 pi A/rad and the oscillator's 2 pi Kvco rad/s/V leave no 2 pi between them."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return Icp * Kvco * filter_impedance(s, R, C1, C2) / (N * s) * np.exp(-s * Tref / 2)


def unity_gain_frequency(Icp, Kvco, R, C1, C2, N, Tref=0.0):
    if not (Icp > 0 and Kvco > 0):
        raise ValueError(f"no unity-gain crossing: Icp {Icp:.4g} A and Kvco {Kvco:.4g} Hz/V "
                         "must both be positive")

    def log_gain(log_f):
        return math.log(abs(open_loop_gain(10.0 ** log_f, Icp, Kvco, R, C1, C2, N)))

    low, high = 0.0, 12.0
    if log_gain(low) < 0 or log_gain(high) > 0:
        raise ValueError("no unity-gain crossing between 1 Hz and 1 THz")
    return 10.0 ** brentq(log_gain, low, high, xtol=1e-12)


def phase_margin(f, R, C1, C2, Tref=0.0):
    """180 degrees plus the loop phase at f, in degrees."""
    w = 2 * math.pi * f
    tau_zero = R * C1
    tau_pole = R * C1 * C2 / (C1 + C2)
    return math.degrees(math.atan(w * tau_zero) - math.atan(w * tau_pole) - w * Tref / 2)


def figures(Icp, Kvco, R, C1, C2, N, Tref):
    bw = unity_gain_frequency(Icp, Kvco, R, C1, C2, N, Tref)
    return bw, phase_margin(bw, R, C1, C2, Tref)


def loop_figures(params, band, code, vctrl):
    """Unity-gain frequency in Hz and phase margin in degrees at a lock point (model)."""
    Icp = params.pump.mean(code, vctrl)
    Kvco = float(params.curves.gain(band, vctrl))
    return figures(Icp, Kvco, params.r_ohm, params.c1_f, params.c2_f, params.divide,
                   params.t_ref)


def closed_loop(f, Icp, Kvco, R, C1, C2, N, Tref):
    """Phase transfer from reference to output, N G / (1 + G)."""
    G = open_loop_gain(f, Icp, Kvco, R, C1, C2, N, Tref)
    return N * G / (1 + G)


def error_step_response(t, Icp, Kvco, R, C1, C2, N, Tref):
    """Phase error (fb minus ref, in units of the step) after a reference phase step, from
    1 / (1 + G(s)) with a second-order Pade form of the delay."""
    Ct = C1 + C2
    tau_pole = R * C1 * C2 / Ct
    K = Icp * Kvco / (N * Ct)
    numerator = K * np.array([R * C1, 1.0])
    denominator = np.array([tau_pole, 1.0, 0.0, 0.0])
    if Tref > 0:
        delay = Tref / 2
        delay_num = np.array([delay ** 2 / 12, -delay / 2, 1.0])
        delay_den = np.array([delay ** 2 / 12, delay / 2, 1.0])
        numerator = np.polymul(numerator, delay_num)
        denominator = np.polymul(denominator, delay_den)
    system = signal.lti(denominator, np.polyadd(denominator, numerator))
    t = np.asarray(t, dtype=float)
    grid = np.linspace(0.0, max(float(np.max(t)), 1e-12), 4001)
    _, response = signal.step(system, T=grid)
    return np.interp(t, grid, response)
