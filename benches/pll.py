#!/usr/bin/env python3
"""Benches model and relock, and the block measurements that bench loop shares: the blocks at the corner and the phase-domain model."""

import itertools
import resource
import sys
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))
sys.path.insert(0, str(root / "benches"))

import standby  # noqa: E402
from fumelo import characterise as ch  # noqa: E402
from fumelo import measure  # noqa: E402
from fumelo.bench import report, wake_cycles  # noqa: E402
from fumelo.model import lockpoint, noise  # noqa: E402
from fumelo.model.calibration import PLACEMENT_GAIN, PUMP_CODE_CURRENTS, calibrate  # noqa: E402
from fumelo.model.curves import OscillatorCurves  # noqa: E402
from fumelo.model.parameters import LoopParameters, PumpTable  # noqa: E402

F_REF = 250e6
PERIOD = 1 / F_REF
DIVIDE = 32
F_TARGET = F_REF * DIVIDE
STEP = 1 / (F_TARGET * 50)

# Bench relock stops at 35 ps to pay for its run of the whole deck. Its charge continues at the
# DC current beyond, 8 to 13% under the charge measured at 60 ps (tt, 125 C, run relock_old_tt).
RELOCK_SKEWS = tuple(skew * 1e-12 for skew in (-35, -20, -10, 0, 10, 20, 35))
# the model's dividers are released this long before the whole deck's first fb edge
FIRST_COUNT_S = 1e-12


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_cpu():
    print("cpu of each run: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in ch.RUN_CPU_S.items()))
    print(f"cpu_s = {cpu_seconds():.0f}")


# block measurements shared by the benches

def oscillator_ramp(corner, band, low, high, t_ramp, t_hold=8e-9):
    points = [(0.0, low), (t_hold, low), (t_hold + t_ramp, high)]
    deck = ch.oscillator_deck(corner, band, points, t_hold + t_ramp, STEP)
    return deck, (t_hold + 0.2e-9, t_hold + t_ramp)


def ramp_points(folder, window, cycles=8):
    signals = measure.read_wrdata(folder / "osc.txt", ["vdiff", "vctrl"])
    times, freq = ch.cycle_frequency(*signals["vdiff"], window[0] - 1e-9)
    return ch.ramp_curve(times, freq, *signals["vctrl"], *window, cycles=cycles)


def smooth_curve(vctrl, freq, degree=3):
    fit = np.polynomial.Polynomial.fit(vctrl, freq, degree)
    return fit, fit.deriv()


def lock_on_fit(fit, low, high):
    grid = np.linspace(low, high, 1401)
    values = fit(grid) - F_TARGET
    above = np.nonzero(values >= 0)[0]
    if above.size == 0:
        return None, "below"
    if above[0] == 0:
        return None, "above"
    index = above[0]
    return float(np.interp(0.0, values[index - 1:index + 1], grid[index - 1:index + 1])), None


def pump_table(folder, codes=range(16)):
    """The pump table from the sweeps of the given codes. A code left out takes the nearest
    measured code's currents scaled by the nominal code ratio, so that the table stays whole;
    such a row must never reach a figure."""
    codes = sorted(codes)
    if not codes:
        raise ValueError("no pump codes to read")
    vctrl = None
    measured = {}
    for code in codes:
        sweep, up_current = ch.read_sweep(folder / f"up{code}.txt", "up")
        _, down_current = ch.read_sweep(folder / f"down{code}.txt", "down")
        if vctrl is None:
            vctrl = sweep
        elif sweep.shape != vctrl.shape or np.any(np.abs(sweep - vctrl) > 1e-9):
            raise ValueError(f"pump code {code} was swept over other vctrl points")
        measured[code] = (np.clip(up_current, 0, None), np.clip(down_current, 0, None))
    up, down = [], []
    for code in range(16):
        nearest = min(codes, key=lambda known: abs(known - code))
        ratio = PUMP_CODE_CURRENTS[code] / PUMP_CODE_CURRENTS[nearest]
        up.append(measured[nearest][0] * ratio)
        down.append(measured[nearest][1] * ratio)
    return PumpTable(vctrl, np.array(up), np.array(down))


def clamp_voltage(pump, code):
    """vctrl where the up current has fallen to half its value at mid supply."""
    grid = pump.vctrl
    up = pump.up_a[code]
    middle = up[np.argmin(np.abs(grid - 0.5 * grid[-1]))]
    above = np.nonzero((grid > 0.5 * grid[-1]) & (up < 0.5 * middle))[0]
    return float(grid[above[0]]) if above.size else float(grid[-1])


def filter_values(folder):
    signals = measure.read_wrdata(folder / "filter.txt", ["zr", "zi"])
    freq, real = signals["zr"]
    _, imag = signals["zi"]
    return ch.fit_filter(freq, real + 1j * imag)


def detector_decks(corner, code, vctrl, skews, name, parts):
    groups = [skews[index::parts] for index in range(parts)]
    return {f"{name}{index}": ch.detector_deck(corner, code, vctrl, group) for index, group in enumerate(groups) if group}


def detector_table(folders, names, skews):
    """Skews, net charges and pulse widths from the detector decks, sorted by skew."""
    rows = []
    for name in names:
        values = ch.printed_values(folders[name])
        count = sum(1 for key in values if key.startswith("skew_s"))
        rows.append(ch.detector_results(values, count))
    table = np.concatenate(rows, axis=1)
    table = table[:, np.argsort(table[0])]
    if table.shape[1] != len(skews):
        raise ValueError(f"detector decks gave {table.shape[1]} skews, {len(skews)} expected")
    return table


def skew_sequence_deck(corner, code, vctrl, skews, repeat=2):
    """Phase detector and pump behind the input buffers with out held at vctrl, as in the
    detector deck, but with every skew in one transient, each for repeat reference cycles and
    measured on the last. Prints the same skew, charge and pulse-width lines."""
    vdd = corner.vdd
    cycles = repeat * len(skews)
    edges = [skew for skew in skews for _ in range(repeat)]
    points = ["0 0"]
    for index, skew in enumerate(edges):
        start = 1e-9 + index * PERIOD + skew
        points.append(f"{start:.6g} 0 {start + 50e-12:.6g} {vdd} {start + 2e-9:.6g} {vdd} {start + 2.05e-9:.6g} 0")
    measures = []
    for index, skew in enumerate(skews):
        cycle = repeat * index + repeat - 1
        begin = 0.5e-9 + cycle * PERIOD
        measures.append(f"""meas tran wup{index} trig v(xdut.up) val={vdd / 2} rise={cycle + 1} targ v(xdut.up) val={vdd / 2} fall={cycle + 1}
meas tran wdn{index} trig v(xdut.dn) val={vdd / 2} rise={cycle + 1} targ v(xdut.dn) val={vdd / 2} fall={cycle + 1}
meas tran qnet{index} integ i(vout) from={begin:.6g} to={begin + PERIOD:.6g}
echo "skew_s{index} = {skew:.6g}"
echo "up_s{index} = $&wup{index}"
echo "down_s{index} = $&wdn{index}"
echo "charge_c{index} = $&qnet{index}"
""")
    return ch.deck_head(corner, "* phase detector and pump charge against input skew, all skews in one transient",
                        ["pfdcp"]) + ch.detector_circuit(vdd, code, vctrl, f"pwl({' '.join(points)})") + f""".control
tran 10p {0.5e-9 + cycles * PERIOD + 0.1e-9:.6g}
{"".join(measures)}.endc
.end
"""


def zero_skew(table):
    index = int(np.argmin(np.abs(table[0])))
    if abs(table[0][index]) > 1e-15:
        raise ValueError("detector table has no point at zero skew")
    return min(table[2][index], table[3][index])


def choose_code(pump, gain, vctrl):
    currents = np.array([pump.mean(code, vctrl) for code in range(16)])
    return int(np.argmin(np.abs(np.log(currents * gain / PLACEMENT_GAIN))))


# loop bench

def loop_band(corner):
    """Band and f(vctrl) near 8 GHz from window ramps: band 4, then the end band on the side
    of the target, then bands interpolated from the mid-window frequencies."""
    band, seen = 4, {}
    while band not in seen:
        deck, window = oscillator_ramp(corner, band, 0.15, 0.95, 16e-9)
        folder = ch.simulate(corner, f"ramp{band}", deck)
        vctrl, freq = ramp_points(folder, window)
        fit, slope = smooth_curve(vctrl, freq)
        lock, _ = lock_on_fit(fit, vctrl[0], vctrl[-1])
        seen[band] = (vctrl, freq, fit, slope, lock)
        print(f"band {band}: {freq[0] / 1e9:.4f} GHz at {vctrl[0]:.3f} V to {freq[-1] / 1e9:.4f} GHz "
              f"at {vctrl[-1]:.3f} V, 8 GHz at {'none' if lock is None else f'{lock:.3f} V'}")
        if lock is not None and 0.35 <= lock <= 0.75:
            break
        middle = {key: float(value[2](0.55)) for key, value in seen.items()}
        if len(seen) == 1:
            band = 7 if middle[band] < F_TARGET else 0
            continue
        low, high = min(middle), max(middle)
        step = (middle[high] - middle[low]) / (high - low) if high > low else 0.0
        if step <= 0:
            break
        band = int(np.clip(round(low + (F_TARGET - middle[low]) / step), 0, 7))
    usable = {key: value for key, value in seen.items() if value[4] is not None}
    if not usable:
        raise ch.SimulationError("no band reaches 8 GHz inside the window ramps")
    band = min(usable, key=lambda key: abs(usable[key][4] - 0.55))
    return band, usable[band]


def fb_edges(folder, vdd):
    signals = measure.read_wrdata(folder / "loop.txt", ["ref", "fb", "vctrl"])
    return (measure.crossings(*signals["ref"], vdd / 2, "rise"),
            measure.crossings(*signals["fb"], vdd / 2, "rise"), signals)


def preset(corner):
    """The band that holds 8 GHz, its fitted curve and lock voltage, the pump table, and the code
    that places the loop gain there."""
    band, (ramp_v, ramp_f, fit, slope, lock) = loop_band(corner)
    # 20 mV steps, as in bench loop, which took 79 s of CPU against
    # 103 s for 10 mV (tt, 125 C, hand runs p20 and p10)
    pump = pump_table(ch.simulate(corner, "pump", ch.pump_deck(corner, range(16), sweep_step=0.02)))
    gain = float(slope(lock))
    return band, ramp_v, fit, lock, gain, pump, choose_code(pump, gain, lock)


# model bench

def coil_inductance():
    for line in (root / "analog" / "coil.sp").read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0] == "lcp":
            return float(fields[3].lower().rstrip("h").replace("n", "e-9").replace("p", "e-12"))
    raise ch.SimulationError("analog/coil.sp has no coil half lcp")


# ramps over the taps' span only, at 0.1 V/ns after 6 ns for the amplitude to settle; a point
# averages four cycles and lies 0.05 V from the next, as on the rail-to-rail ramps of eight
# cycles at 0.05 V/ns, and reads 0.1 to 0.6 MHz above them (tt), a quarter of a count
RAMP_SPAN = (0.1, 1.0)
RAMP_TIME = 9e-9
RAMP_HOLD = 6e-9
RAMP_CYCLES = 4
COUNT_ERRORS = (-1, 0, 1)
FIRST_PROBE = 3

# the pair of skews around the static offset sets the charge slope, 10 ps apart as in the
# separate decks; two cycles a skew in this order read the slope within 1.5% and the offset
# within 0.1 ps of them (tt), where other orders and three cycles a skew did worse
DETECTOR_SKEWS = (0.0, 10e-12, -10e-12)
DETECTOR_REPEAT = 2

# the jitter row is judged at tt only; the kicks start at 7 ns, once the amplitude has settled,
# and the transient keeps 100 steps a cycle
NOISE_CORNERS = ("tt",)
ISF_START, ISF_KICKS, ISF_SETTLE, ISF_SPACING, ISF_CHARGE = 7e-9, 20, 0.9e-9, 1.5e-9, 5e-15


class Unmeasured(Exception):
    pass


def bands_to_measure(points, vdd):
    """Bands that the calibration would probe, under every combination of count errors, that
    have no ramp yet. An empty set means the ramps cover every path of the search."""
    if not points:
        return {FIRST_PROBE}
    params = LoopParameters(curves=OscillatorCurves.from_points(points, vdd), vdd=vdd)
    missing = set()
    for errors in itertools.product(COUNT_ERRORS, repeat=4):
        count = lockpoint.counter(params, errors=errors)

        def count_at(band, tap):
            if band not in points:
                missing.add(band)
                raise Unmeasured
            return count(band, tap)

        try:
            calibrate(count_at)
        except Unmeasured:
            pass
    return missing


def calibration_ramps(corner):
    """Ramps of the bands that the calibration can visit at the corner, round by round."""
    points = {}
    while True:
        missing = bands_to_measure(points, corner.vdd)
        if not missing:
            return points
        decks, windows = {}, {}
        for band in sorted(missing):
            decks[f"ramp{band}"], windows[band] = oscillator_ramp(corner, band, *RAMP_SPAN, RAMP_TIME, RAMP_HOLD)
        folders = ch.simulate_all(corner, decks)
        for band in missing:
            points[band] = ramp_points(folders[f"ramp{band}"], windows[band], RAMP_CYCLES)


def calibrated(corner):
    """Ramps of the bands that the calibration can visit, their curves, and the controller's own
    choice from its four tap counts. The calibration reads counts only, so the nominal pump
    serves until the pump is measured."""
    points = calibration_ramps(corner)
    curves = OscillatorCurves.from_points(points, corner.vdd)
    chosen = calibrate(lockpoint.counter(LoopParameters(curves=curves, vdd=corner.vdd)))
    if chosen.cause is not None:
        raise ch.SimulationError(f"calibration fails at the corner: {chosen.cause} (band {chosen.band})")
    return points, curves, chosen


def isf_deck(corner, band, vctrl):
    times = ch.kick_times(ISF_START, ISF_KICKS, ISF_SPACING, 1 / F_TARGET)
    deck = ch.oscillator_deck(corner, band, vctrl, times[-1] + ISF_SPACING, 1 / (F_TARGET * 100), times,
                              ISF_CHARGE, save_nodes=True)
    return deck, times


def oscillator_noise(corner, band, vctrl, folder, times):
    """Impulse sensitivity from the transient of charge kicks, and the tank's current noise
    at eight points of the cycle (estimate)."""
    t, vdiff = measure.read_wrdata(folder / "osc.txt", ["vdiff", "vctrl"])["vdiff"]
    edges = measure.crossings(t, vdiff, 0.0, "rise")
    edges = edges[edges > ISF_START - 2e-9]
    steps, periods = ch.phase_steps(edges, times, ISF_SETTLE)
    phases = ch.kick_phases(edges, times)

    names = ["outp", "outn", "g1", "g2", "tail", "x", "vb"]
    nodes = measure.read_wrdata(folder / "nodes.txt", names)
    cycle_start = edges[np.searchsorted(edges, ISF_START - 1e-9)]
    period = float(np.median(periods))
    node_t = nodes["outp"][0]
    window = (node_t >= cycle_start) & (node_t < cycle_start + period)
    amplitude = 0.5 * (np.max(nodes["outp"][1][window]) - np.min(nodes["outp"][1][window]))
    x_mean = float(np.mean(nodes["x"][1][window]))
    noise_phases = np.arange(8) * 2 * np.pi / 8
    points = []
    for phase in noise_phases:
        at = cycle_start + phase / (2 * np.pi) * period
        point = {name: float(np.interp(at, *nodes[name])) for name in ("outp", "outn", "g1", "g2")}
        point["x"] = x_mean
        points.append(point)
    noise_folder = ch.simulate(corner, "tank_noise", ch.tank_noise_deck(corner, band, vctrl, points))
    whites, corners = [], []
    for index in range(8):
        freq, psd = ch.read_noise(noise_folder / f"tank_noise{index}.txt")
        white, flicker = ch.white_and_corner(freq, psd)
        whites.append(white)
        corners.append(flicker)
    whites = np.array(whites)

    c_side = 1 / ((2 * np.pi / period) ** 2 * coil_inductance())
    q_max = c_side * amplitude
    gamma = steps * q_max / ISF_CHARGE
    gamma_rms, gamma_dc, mean_white = ch.effective_isf(phases, gamma, noise_phases, whites)
    flicker_corner = float(np.sum(whites * np.array(corners)) / np.sum(whites))
    print(f"impulse sensitivity: {len(times)} kicks of {ISF_CHARGE * 1e15:.1f} fC, Gamma "
          f"{np.round(gamma, 3).tolist()} at {np.round(np.degrees(phases)).astype(int).tolist()} deg; "
          f"amplitude {amplitude:.3f} V, q_max {q_max * 1e15:.1f} fC")
    print(f"tank current noise at eight points of the cycle: {np.round(whites * 1e24, 2).tolist()} pA^2/Hz, "
          f"flicker corners {np.round(np.array(corners) / 1e3).astype(int).tolist()} kHz")
    # both tank nodes carry their own noise with mirrored sensitivity
    return dict(gamma_rms=gamma_rms, gamma_dc=gamma_dc, tank_psd_a2_hz=2 * mean_white, q_max_c=q_max,
                flicker_corner_hz=flicker_corner)


def pump_noise(folder, bandwidth):
    freq, psd = ch.read_noise(folder / "pump_noise.txt")
    return ch.mean_psd(freq, psd, noise.F_LOW, bandwidth)


def bench_model(corner):
    vdd = corner.vdd
    points, curves, nominal = calibrated(corner)
    for band in curves.bands:
        print(f"band {band}: {curves.frequency(band, 0.2) / 1e9:.4f} GHz at 0.20 V, "
              f"{curves.frequency(band, 0.9) / 1e9:.4f} GHz at 0.90 V")
    print(f"bands ramped: {list(curves.bands)}, every band that the calibration can probe")

    base = LoopParameters(curves=curves, vdd=vdd, source=f"model bench, {corner.name}")
    band, code = nominal.band, nominal.code
    vlock = curves.lock_voltage(band, F_TARGET)
    print(f"calibration: band {band}, code {code}, counts {nominal.counts}, lock at {vlock:.4f} V "
          f"(fit {nominal.lock_v:.4f} V), gain {nominal.gain_hz_v / 1e6:.1f} MHz/V "
          f"(curve {curves.gain(band, vlock) / 1e6:.1f} MHz/V)")
    candidates, _ = lockpoint.lock_points(base, errors=COUNT_ERRORS)
    codes = {point.code: point.vctrl for point in candidates}
    codes.setdefault(code, vlock)

    # pump, filter and detector at every code the calibration can choose, noise at the lock point
    decks = {"pump": ch.pump_deck(corner, sorted(codes)),
             "filter": ch.filter_deck(corner, band, code, vlock),
             "check": ch.oscillator_deck(corner, band, vlock, RAMP_HOLD + 2.5e-9, STEP)}
    for each, vctrl in codes.items():
        decks[f"detector{each}"] = skew_sequence_deck(corner, each, vctrl, DETECTOR_SKEWS, DETECTOR_REPEAT)
    with_noise = corner.name in NOISE_CORNERS
    if with_noise:
        decks["isf"], kicks = isf_deck(corner, band, vlock)
        decks["pump_noise"] = ch.pump_noise_deck(corner, code, vlock)
    folders = ch.simulate_all(corner, decks)
    pump = pump_table(folders["pump"], codes)
    r_ohm, c1_f, c2_f, _ = filter_values(folders["filter"])
    check_f = ch.settled_frequency(*measure.read_wrdata(folders["check"] / "osc.txt", ["vdiff", "vctrl"])["vdiff"],
                                   RAMP_HOLD)
    scale = np.ones(16)
    for each, vctrl in sorted(codes.items()):
        table = detector_table(folders, [f"detector{each}"], DETECTOR_SKEWS)
        dc = pump.mean(each, vctrl)
        offset_each, slope_a = ch.ChargeCurve(table[0], table[1], dc).balance()
        scale[each] = slope_a / dc
        if each == code:
            overlap = zero_skew(table)
            offset_nominal = offset_each
        print(f"code {each} at {vctrl:.4f} V: static offset {offset_each * 1e12:.2f} ps, charge slope "
              f"{slope_a * 1e6:.0f} uA against {dc * 1e6:.0f} uA of DC current; net charge " + ", ".join(
                  f"{skew * 1e12:.0f} ps {value * 1e15:.2f} fC" for skew, value in zip(table[0], table[1])))
    measured = sorted(codes)
    for each in range(16):
        if each not in codes:
            scale[each] = scale[min(measured, key=lambda known: abs(known - each))]
    effective = PumpTable(pump.vctrl, pump.up_a * scale[:, None], pump.down_a * scale[:, None])
    print(f"filter from vctrl: R {r_ohm / 1e3:.2f} kOhm, C1 {c1_f * 1e12:.2f} pF, C2 {c2_f * 1e12:.3f} pF; "
          f"reset overlap {overlap * 1e12:.1f} ps")
    dc_params = base.replace(pump=pump, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f, overlap_s=overlap,
                             clamp_v=clamp_voltage(pump, code))
    params = dc_params.replace(pump=effective)

    # worst over every lock point the calibration can choose, with the pump gain that the
    # phase detector and pump show for small errors
    worst = lockpoint.worst_lock_point(params, errors=COUNT_ERRORS)
    worst_dc = lockpoint.worst_lock_point(dc_params, errors=COUNT_ERRORS)
    unmeasured = {point.code for point in worst.points + worst_dc.points} - set(codes)
    if unmeasured:
        raise ch.SimulationError(f"lock points at pump codes {sorted(unmeasured)}, which were not measured")
    for label, point in (("lowest bandwidth", worst.bw_low), ("highest bandwidth", worst.bw_high),
                         ("lowest phase margin", worst.pm_low)):
        print(f"{label}: {point.bw_hz / 1e6:.3f} MHz, {point.pm_deg:.2f} deg at band {point.band}, code {point.code}, "
              f"vctrl {point.vctrl:.4f} V, count errors {point.errors}")
    print(f"{len(worst.points)} lock points, {len(worst.failures)} count combinations without one")
    print(f"with the pump's DC current in place of its charge slope: {worst_dc.bw_low.bw_hz / 1e6:.3f} to "
          f"{worst_dc.bw_high.bw_hz / 1e6:.3f} MHz, at least {worst_dc.pm_low.pm_deg:.2f} deg")
    bw_nominal, pm_nominal = lockpoint.linear.loop_figures(params, band, code, vlock)

    report("ramp_check_mhz", (float(curves.frequency(band, vlock)) - check_f) / 1e6, 2)
    report("lock_band", band, 0)
    report("lock_code", code, 0)
    report("lock_v", vlock, 4)
    report("r_kohm", r_ohm / 1e3)
    report("c1_pf", c1_f * 1e12)
    report("c2_pf", c2_f * 1e12)
    report("overlap_ps", overlap * 1e12, 1)
    report("static_offset_ps", offset_nominal * 1e12, 2)
    report("charge_gain", scale[code], 3)
    report("icp_ua", pump.mean(code, vlock) * 1e6, 1)
    report("bw_dc_low_mhz", worst_dc.bw_low.bw_hz / 1e6)
    report("bw_dc_high_mhz", worst_dc.bw_high.bw_hz / 1e6)
    report("pm_dc_deg", worst_dc.pm_low.pm_deg, 2)
    report("bw_nominal_mhz", bw_nominal / 1e6)
    report("pm_nominal_deg", pm_nominal, 2)
    report("bw_mhz", worst.bw_low.bw_hz / 1e6)
    report("bw_mhz", worst.bw_high.bw_hz / 1e6)
    report("pm_deg", worst.pm_low.pm_deg, 2)
    for label, point in (("bw_low", worst.bw_low), ("bw_high", worst.bw_high), ("pm_low", worst.pm_low)):
        report(f"{label}_band", point.band, 0)
        report(f"{label}_code", point.code, 0)
        report(f"{label}_vctrl_v", point.vctrl, 4)
    if not with_noise:
        print(f"no noise estimate at {corner.name}: the jitter row is judged at {', '.join(NOISE_CORNERS)} only")
        return

    # noise estimates at the calibrated lock point
    osc = oscillator_noise(corner, band, vlock, folders["isf"], kicks)
    pump_psd = pump_noise(folders["pump_noise"], max(bw_nominal, 1e6))
    inputs = noise.NoiseInputs(pump_psd_a2_hz=pump_psd, temperature_k=corner.temp + 273.15, **osc)
    jitter = noise.jitter_estimate(params, band, code, vlock, inputs)
    offsets = np.array([10e3, 100e3, 1e6, 10e6, 100e6])
    grid, spectra = noise.phase_noise_estimate(params, band, code, vlock, inputs,
                                               offsets=np.geomspace(noise.F_LOW, noise.F_HIGH, 2001))
    print("jitter and phase noise below are estimates from .noise and impulse-sensitivity runs, "
          "not from a noisy transient; jitter_pump_ps is the pump and bias current noise, "
          "jitter_resistor_ps the filter resistor's")
    print(f"pump and bias current noise {pump_psd * 1e24:.2f} pA^2/Hz over 10 kHz to the bandwidth, "
          f"on for {overlap * 1e12:.1f} ps a reference period")
    report("gamma_rms", osc["gamma_rms"], 4)
    report("gamma_dc", osc["gamma_dc"], 4)
    report("flicker_corner_khz", osc["flicker_corner_hz"] / 1e3, 1)
    for name, value in jitter.items():
        report("jitter_ps" if name == "total" else f"jitter_{name}_ps", value * 1e12, 4)
    noise.write_spectra(corner.folder / "phase_noise.csv", grid, spectra)
    for name, spectrum in spectra.items():
        for offset in offsets:
            level = 10 * np.log10(np.interp(offset, grid, spectrum) / 2)
            report(f"pn_{name}_{int(offset / 1e3)}k_dbc_hz", level, 1)


# relock bench

def release_as_measured(loop, lead, first_phase):
    """Releases the model's dividers, closes C1's switch and enables its phase detector lead before
    its next reference edge, with the first fb edge first_phase from that edge, as the whole deck
    showed them. Returns the time of that reference edge."""
    loop._skip_reference()
    edge = loop._next_ref()
    if edge - lead <= loop.t:
        edge += loop.t_ref
    enable = edge - lead
    if first_phase + lead <= 0:
        raise ValueError(f"a first fb edge {first_phase * 1e9:.3f} ns from its ref edge comes before the release")
    loop.advance(enable)
    loop.hold = False
    loop.pump_en = True

    # the dividers count from just before the deck's first fb edge, so that edge does not move
    # with the model's frequency while the pump acts on the first reference edge
    loop.advance(edge + first_phase - FIRST_COUNT_S)
    loop.release_dividers(FIRST_COUNT_S * loop.frequency())
    return edge


def first_model_edge(loop, since):
    edges = [t for t in loop.fb_times if t > since]
    if not edges:
        raise ValueError(f"the model gave no fb edge after {since * 1e6:.4f} us")
    return edges[0]


def bench_relock(corner):
    vdd = corner.vdd
    band, ramp_v, fit, lock, gain, pump, code = preset(corner)
    detectors = detector_decks(corner, code, lock, RELOCK_SKEWS, "detector", 3)
    folders = ch.simulate_all(corner, {"filter": ch.filter_deck(corner, band, code, lock), **detectors})
    r_ohm, c1_f, c2_f, _ = filter_values(folders["filter"])
    table = detector_table(folders, detectors, RELOCK_SKEWS)
    overlap = zero_skew(table)
    charge = ch.ChargeCurve(table[0], table[1], pump.mean(code, lock))

    # the whole deck into standby, held and woken: its leakage, restart and first comparison
    held, woken = standby.standby_sequence(corner, band, code, lock)
    leak_c1, leak_vctrl = held.leak_c1, held.leak_vctrl

    grid = np.linspace(ramp_v[0], ramp_v[-1], 41)
    curves = OscillatorCurves.from_points({band: (grid, fit(grid))}, vdd)
    params = LoopParameters(curves=curves, pump=pump, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f, overlap_s=overlap,
                            clamp_v=clamp_voltage(pump, code), leak_c1_a=leak_c1, vdd=vdd,
                            source=f"relock bench, {corner.name}")
    loop = ch.DetectorLoop(params, band, code, charge)
    loop.run_for(2e-6)
    locked_v = loop.v2
    standby_s = standby.STANDBY_S
    loop.standby(standby_s)
    # the model holds vctrl in standby, so its own leakage is taken here
    loop.v2 = min(max(loop.v2 - leak_vctrl * standby_s / c2_f, 0.0), vdd)
    held_v1, held_v2 = loop.v1, loop.v2

    restart = woken.restart
    loop.params = params.replace(restart_s=restart)

    t_wake = loop.t
    loop.run = True
    loop.osc_start = loop.t + restart
    loop.advance(loop.t + wake_cycles() * 4 * PERIOD)

    edge = release_as_measured(loop, woken.release_lead, woken.first_phase)
    loop.run_for(6e-6)
    relock = loop.settling_time(since=t_wake, ppm=40.0)
    edges = np.array([t for t in loop.fb_times if t >= t_wake])
    ppm = (10 * PERIOD / (edges[10:] - edges[:-10]) - 1) * 1e6
    np.savetxt(corner.folder / "relock_model.txt", np.column_stack([edges[10:] - t_wake, ppm]),
               header="time after run rises (s), frequency error over the last ten fb periods (ppm)")
    first = first_model_edge(loop, edge - woken.release_lead) - edge
    print(f"band {band}, code {code}, lock at {locked_v:.4f} V; leakage {leak_c1 * 1e12:.2f} pA from C1 and "
          f"{leak_vctrl * 1e12:.2f} pA from vctrl; after {standby_s * 1e6:.0f} us C1 at {held_v1:.4f} V and "
          f"vctrl at {held_v2:.4f} V; restart {restart * 1e9:.2f} ns, wake-up wait {wake_cycles()} clk_ref4 cycles; "
          f"first comparison {woken.first_phase * 1e12:.0f} ps in the whole deck and {first * 1e12:.0f} ps in the model")
    if abs(first - woken.first_phase) > 1e-12:
        raise ValueError(f"the model's first comparison lies {(first - woken.first_phase) * 1e12:.1f} ps from the "
                         "whole deck's")
    report("c1_droop_mv", (locked_v - held_v1) * 1e3, 2)
    report("relock_us", relock * 1e6)


def main():
    benches = {"model": bench_model, "relock": bench_relock}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: pll.py {'|'.join(benches)}")
    try:
        corner = ch.merged(ch.Corner.from_environment())
        benches[sys.argv[1]](corner)
    except (ch.SimulationError, ValueError, KeyError) as error:
        print_cpu()
        sys.exit(f"{sys.argv[1]}: {error}")
    print_cpu()


if __name__ == "__main__":
    main()
