import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import simpson

from fumelo.model import linear

BOLTZMANN = 1.380649e-23
F_LOW, F_HIGH = 10e3, 100e6


@dataclass
class NoiseInputs:
    """Noise sources at a corner, estimates from .noise and impulse-sensitivity runs.

    pump_psd_a2_hz is the current noise of the up and down sources together while they
    conduct, at the lock bias. The oscillator is given by its impulse sensitivity (Gamma rms
    and dc), the tank's current noise in^2/df, its charge swing q_max and the device flicker
    corner. pfd_floor_dbc_hz is an optional floor of the dividers and PFD referred to the
    phase detector input."""
    pump_psd_a2_hz: float
    gamma_rms: float
    gamma_dc: float
    tank_psd_a2_hz: float
    q_max_c: float
    flicker_corner_hz: float
    pump_on_s: float = None
    pfd_floor_dbc_hz: float = None
    temperature_k: float = 300.15


def oscillator_phase_noise_estimate(offset_hz, gamma_rms, gamma_dc, tank_psd_a2_hz, q_max_c,
                                    flicker_corner_hz):
    """Single-sideband L(df) of the free-running oscillator, linear, per Hz (estimate, after
    Hajimiri and Lee, A General Theory of Phase Noise in Electrical Oscillators): the white
    region Gamma_rms^2 in^2/df / (8 pi^2 df^2 q_max^2), with the 1/f^3 corner at the
    flicker corner times (Gamma_dc / Gamma_rms)^2."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    white = gamma_rms ** 2 * tank_psd_a2_hz / (8 * math.pi ** 2 * offset_hz ** 2 * q_max_c ** 2)
    corner = flicker_corner_hz * (gamma_dc / gamma_rms) ** 2
    return white * (1 + corner / offset_hz)


def reference_transfer(f, Icp, Kvco, params):
    """Output phase over phase at the phase detector input, N G / (1 + G)."""
    return linear.closed_loop(f, Icp, Kvco, params.r_ohm, params.c1_f, params.c2_f,
                              params.divide, params.t_ref)


def oscillator_transfer(f, Icp, Kvco, params):
    """Output phase over the oscillator's own phase, 1 / (1 + G)."""
    G = linear.open_loop_gain(f, Icp, Kvco, params.r_ohm, params.c1_f, params.c2_f,
                              params.divide, params.t_ref)
    return 1 / (1 + G)


def resistor_to_vctrl(f, params):
    """vctrl over the noise voltage in series with R: C1 / (C1 + C2 + s R C1 C2)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    c1, c2 = params.c1_f, params.c2_f
    return c1 / (c1 + c2 + s * params.r_ohm * c1 * c2)


def phase_noise_estimate(params, band, code, vctrl, inputs, offsets=None):
    """Closed-loop output phase noise S_phi(f) by source, one-sided, rad^2/Hz (model
    estimate). Returns the offsets and a dict of spectra with their total."""
    if offsets is None:
        offsets = np.geomspace(F_LOW, F_HIGH, 2001)
    offsets = np.asarray(offsets, dtype=float)
    Icp = params.pump.mean(code, vctrl)
    Kvco = float(params.curves.gain(band, vctrl))
    to_output = np.abs(reference_transfer(offsets, Icp, Kvco, params)) ** 2
    shaped = np.abs(oscillator_transfer(offsets, Icp, Kvco, params)) ** 2

    # the pump's noise reaches the filter only while it conducts
    on_time = params.overlap_s if inputs.pump_on_s is None else inputs.pump_on_s
    pump = inputs.pump_psd_a2_hz * on_time / params.t_ref
    spectra = {"pump": pump * (2 * math.pi / Icp) ** 2 * to_output}

    resistor = 4 * BOLTZMANN * inputs.temperature_k * params.r_ohm
    spectra["resistor"] = (resistor * np.abs(resistor_to_vctrl(offsets, params)) ** 2
                           * (Kvco / offsets) ** 2 * shaped)

    free = oscillator_phase_noise_estimate(offsets, inputs.gamma_rms, inputs.gamma_dc,
                                           inputs.tank_psd_a2_hz, inputs.q_max_c,
                                           inputs.flicker_corner_hz)
    spectra["oscillator"] = 2 * free * shaped

    if inputs.pfd_floor_dbc_hz is not None:
        spectra["divider_pfd"] = 2 * 10 ** (inputs.pfd_floor_dbc_hz / 10) * to_output
    spectra["total"] = sum(spectra.values())
    return offsets, spectra


def integrated_jitter_estimate(offsets, s_phi, f0, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter in s of a one-sided phase spectrum S_phi in rad^2/Hz over f_low to f_high."""
    offsets = np.asarray(offsets, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if offsets.shape != s_phi.shape or offsets.ndim != 1 or offsets.size < 3:
        raise ValueError("offsets and spectrum must be flat and of one length, at least 3")
    if np.any(np.diff(offsets) <= 0) or not np.all(np.isfinite(s_phi)):
        raise ValueError("offsets must increase and the spectrum must be finite")
    if offsets[0] > f_low * (1 + 1e-9) or offsets[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"spectrum covers {offsets[0]:.3g} to {offsets[-1]:.3g} Hz, "
                         f"not {f_low:.3g} to {f_high:.3g} Hz")
    inside = (offsets >= f_low * (1 - 1e-12)) & (offsets <= f_high * (1 + 1e-12))
    f = offsets[inside]
    # integrated over log f, where the spectra are smooth
    variance = simpson(s_phi[inside] * f, x=np.log(f))
    return math.sqrt(variance) / (2 * math.pi * f0)


def jitter_estimate(params, band, code, vctrl, inputs):
    """rms jitter estimate in s from 10 kHz to 100 MHz, by source and in total (model)."""
    offsets, spectra = phase_noise_estimate(params, band, code, vctrl, inputs)
    f0 = params.f_target
    return {name: integrated_jitter_estimate(offsets, spectrum, f0)
            for name, spectrum in spectra.items()}


def write_spectra(path, offsets, spectra):
    """Single-sideband phase noise L(f) = S_phi / 2 of every source, in dBc/Hz, as CSV."""
    offsets = np.asarray(offsets, dtype=float)
    names = list(spectra)
    if not names:
        raise ValueError("no spectra to write")
    columns = [offsets]
    for name in names:
        s_phi = np.asarray(spectra[name], dtype=float)
        if s_phi.shape != offsets.shape or not np.all(np.isfinite(s_phi)) or np.any(s_phi <= 0):
            raise ValueError(f"spectrum {name} must be positive, finite and of the offsets' length")
        columns.append(10 * np.log10(s_phi / 2))
    lines = ["offset_hz," + ",".join(names)]
    lines += [",".join(f"{value:.6g}" for value in row) for row in np.column_stack(columns)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_spectra(path):
    """Offsets and the L(f) of every source in dBc/Hz from a file of write_spectra."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two offsets")
    header = lines[0].split(",")
    if header[0] != "offset_hz" or len(header) < 2:
        raise ValueError(f"{path}: header must start with offset_hz and name a source")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise ValueError(f"{path}, line {number}: {len(fields)} columns, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: offsets must be positive and increase")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(header[1:], start=1)}
