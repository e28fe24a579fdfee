#!/usr/bin/env python3
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))
sys.path.insert(0, str(root / "benches"))

import pll  # noqa: E402
from fumelo import characterise as ch  # noqa: E402
from fumelo import measure, spur  # noqa: E402
from fumelo.bench import report  # noqa: E402
from fumelo.model.curves import OscillatorCurves  # noqa: E402
from fumelo.model.nonlinear import filter_step  # noqa: E402
from fumelo.model.parameters import LoopParameters  # noqa: E402

DECK = root / "benches" / "settle.sp"
ANALOG = root / "analog"

F_REF = 250e6
PERIOD = 1 / F_REF
DIVIDE = 32
F_TARGET = F_REF * DIVIDE
T_REF = 1e-9
# the feedback chain wraps about 3.5 ns after its release, so the first fb edges fall near
# 5.8, 9.8 and 13.8 ns, and the runs are sized for those edges
T_RELEASE = 2e-9
T_SETTLED = 12e-9

# whole deck at 50 steps an oscillator cycle; the settling run has no oscillator, and its steps
# grow to SETTLE_STEP between the clock edges
STEP = 1 / (F_TARGET * 50)
SETTLE_STEP = 50e-12

# tanh(k sin) rises from 20 to 80% in 0.8825 ns / k at 250 MHz, so 29.4 gives ref's 30 ps
SHARPNESS = 29.4

SETTLE_STEP_PS = 27.0
TRANSISTOR_STEP_PS = 10.0
TRANSISTOR_CYCLES = 10
STEP_RANGE_PS = (20.0, 35.0)
TRANSISTOR_STEP_RANGE_PS = (5.0, 15.0)

# the integrator's cubic is fitted inside the tuning window, clear of the fold above it
FIT_SPAN = (0.15, 0.95)

# the runs stay within 35 ps of zero skew, and the charge beyond continues at the DC current
SKEWS = tuple(skew * 1e-12 for skew in (-35, -20, -10, 0, 10, 20, 35))

# the settling run lasts until the model on the same start holds the frequency within half of the
# specification's 40 ppm and the phase within 2 ps of its end, and a quarter longer
FREQ_AIM_PPM = 20.0
PHASE_AIM_PS = 2.0
CYCLE_MARGIN = 1.25
MODEL_CYCLES = 400
EDGE_LIMIT = 0.1e-12
PRESET_LIMIT = 0.1e-3


def run_cpu(*names):
    return sum(ch.RUN_CPU_S.get(name, 0.0) for name in names)


# preset and block measurements

@dataclass
class Preset:
    band: int
    code: int
    lock: float
    gain: float
    fit: object
    ramp_v: np.ndarray
    charge: ch.ChargeCurve
    offset_guess: float
    params: LoopParameters


def characterise(corner):
    """Band, code and lock voltage as the controller would choose them, and the filter and the
    detector's charge against skew at that lock point."""
    vdd = corner.vdd
    with ThreadPoolExecutor(max_workers=2) as pool:
        pump_job = pool.submit(ch.simulate, corner, "pump", pump_deck(corner))
        points, _, chosen = pll.calibrated(corner)
        pump = pll.pump_table(pump_job.result())
    band, code = chosen.band, chosen.code
    ramp_v, ramp_f = points[band]
    inside = (ramp_v >= FIT_SPAN[0]) & (ramp_v <= FIT_SPAN[1])
    ramp_v, ramp_f = ramp_v[inside], ramp_f[inside]
    fit, slope = pll.smooth_curve(ramp_v, ramp_f)
    lock, side = pll.lock_on_fit(fit, ramp_v[0], ramp_v[-1])
    if lock is None:
        raise ch.SimulationError(f"the calibrated band {band} lies {side} 8 GHz over its ramp")
    gain = float(slope(lock))
    print(f"preset band {band}, code {code} (calibration, counts {chosen.counts}), vctrl {lock:.4f} V, "
          f"kvco {gain / 1e6:.1f} MHz/V, pump {pump.mean(code, lock) * 1e6:.1f} uA")

    detectors = pll.detector_decks(corner, code, lock, SKEWS, "detector", 4)
    folders = ch.simulate_all(corner, {"filter": ch.filter_deck(corner, band, code, lock), **detectors})
    r_ohm, c1_f, c2_f, _ = pll.filter_values(folders["filter"])
    table = pll.detector_table(folders, detectors, SKEWS)
    overlap = pll.zero_skew(table)
    charge = ch.ChargeCurve(table[0], table[1], pump.mean(code, lock))
    offset_guess, slope_a = charge.balance()
    print("phase detector and pump, net charge against skew: " + ", ".join(
        f"{skew * 1e12:.0f} ps {value * 1e15:.2f} fC" for skew, value in zip(table[0], table[1])))
    print(f"charge slope at the offset {slope_a * 1e6:.0f} uA against {pump.mean(code, lock) * 1e6:.0f} uA "
          f"of DC current; offset estimate {offset_guess * 1e12:.2f} ps, reset overlap {overlap * 1e12:.1f} ps")
    print(f"filter from vctrl: R {r_ohm / 1e3:.2f} kOhm, C1 {c1_f * 1e12:.2f} pF, C2 {c2_f * 1e12:.3f} pF")

    grid = np.linspace(ramp_v[0], ramp_v[-1], 41)
    curves = OscillatorCurves.from_points({band: (grid, fit(grid))}, vdd)
    params = LoopParameters(curves=curves, pump=pump, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f, overlap_s=overlap,
                            clamp_v=pll.clamp_voltage(pump, code), vdd=vdd, source=f"loop bench, {corner.name}")
    return Preset(band, code, lock, gain, fit, ramp_v, charge, offset_guess, params)


def pump_deck(corner):
    """The pump table of every code at 20 mV steps, which halves the cost of the usual 10 mV."""
    return ch.pump_deck(corner, range(16), sweep_step=0.02)


def start_error(offset, step_ps):
    """The first comparison's error: a step towards and past zero from the settled offset."""
    direction = -1.0 if offset > 0 else 1.0
    return offset + direction * step_ps * 1e-12


# cycle count from the model

def window_ppm(errors, cycles=10):
    """Frequency error of the divided clock over the cycles that end at each comparison, from the
    phase errors at evenly spaced reference edges; NaN for the first cycles."""
    errors = np.asarray(errors, dtype=float)
    ppm = np.full(errors.size, np.nan)
    span = cycles * PERIOD + errors[cycles:] - errors[:-cycles]
    ppm[cycles:] = (cycles * PERIOD / span - 1) * 1e6
    return ppm


def settling_cycles(errors, freq_ppm=FREQ_AIM_PPM, phase_ps=PHASE_AIM_PS, margin=CYCLE_MARGIN):
    """Reference cycles after the first comparison until the frequency error over the last ten
    cycles stays within freq_ppm and the phase error within phase_ps of its end, times margin."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 100 or not np.all(np.isfinite(errors)):
        raise ValueError(f"{errors.size} phase errors, 100 finite ones needed to judge settling")
    drift = abs(errors[-1] - errors[-51])
    if drift > 0.1 * phase_ps * 1e-12:
        raise ValueError(f"the model has not settled after {errors.size - 1} cycles: the phase error still "
                         f"moves {drift * 1e12:.3f} ps over the last 50")
    ppm = window_ppm(errors)
    settled = (np.abs(ppm) <= freq_ppm) & (np.abs(errors - errors[-1]) <= phase_ps * 1e-12)
    last = int(np.nonzero(~settled)[0][-1])
    return int(math.ceil((last + 1) * margin))


def model_cycles(pre, vctrl, offset_hz, first_error, label):
    errors = ch.model_response(pre.params, pre.band, pre.code, vctrl, offset_hz, first_error, MODEL_CYCLES,
                               pre.charge)
    cycles = settling_cycles(errors)
    ppm = window_ppm(errors)
    print(f"model on the {label} start of {first_error * 1e12:.2f} ps: {ppm[cycles]:.1f} ppm and "
          f"{errors[cycles] * 1e12:.2f} ps after {cycles} cycles, settling at {errors[-1] * 1e12:.2f} ps")
    return cycles


# settling run

def missing_cells(netlist):
    defined = ch.defined_cells(netlist)
    needed = ["bias", "clkbuf", "lpf", "pfdcp"] + ([] if "pfdcp" in defined else ["pfd", "cp"])
    return [name for name in needed if name not in defined]


def integrator_terms(fit, lock):
    """Coefficients in Hz of f(vctrl) - 8 GHz as a cubic in vctrl - lock."""
    cubic = fit.convert()
    shifted = cubic(np.polynomial.Polynomial([lock, 1.0])).coef
    terms = np.zeros(4)
    terms[:min(4, shifted.size)] = shifted[:4]
    terms[0] -= F_TARGET
    return terms


def settle_setup(corner, pre, lag_ps, cycles):
    terms = integrator_terms(pre.fit, pre.lock)
    params = {
        "vdd": corner.vdd,
        "period": PERIOD,
        "tref": T_REF,
        "step": SETTLE_STEP,
        "stop": T_REF + (cycles + 0.5) * PERIOD,
        "sharp": SHARPNESS,
        "lag": lag_ps,
        "vlock": pre.lock,
        "vstart": pre.lock,
        "c1start": pre.lock,
        "vlow": pre.ramp_v[0],
        "vhigh": pre.ramp_v[-1],
        "ps_hz": 1e12 / F_TARGET,
        **{f"f{power}": value for power, value in enumerate(terms)},
        **{f"code{bit}": level for bit, level in enumerate(ch.bits(pre.code, 4, 1))},
    }
    includes = [corner.header, corner.netlist] + [str(ANALOG / f"{name}.sp") for name in missing_cells(corner.netlist)]
    return "".join(f".include {path}\n" for path in includes) + \
        "".join(f".param {name}={value:.12g}\n" for name, value in params.items())


def settle_figures(folder, vdd, lag_ps, cycles, vstart, c1start):
    names = ["refp", "fb", "fs", "vctrl", "c1", "tau"]
    signals = measure.read_wrdata(folder / "loop.txt", names)

    # the preset must hold at the start
    for name, target in (("vctrl", vstart), ("c1", c1start)):
        error = signals[name][1][0] - target
        if abs(error) > PRESET_LIMIT:
            raise ValueError(f"{name} starts {error * 1e3:.3f} mV from its preset")
    if abs(signals["tau"][1][0]) > 1e-3:
        raise ValueError(f"tau starts at {signals['tau'][1][0]:.4f} ps")

    # fb source against its ideal edges
    t_fs, fs = signals["fs"]
    edges = measure.crossings(t_fs, fs, vdd / 2, "rise")
    count = np.rint((edges - T_REF) / PERIOD)
    ideal = T_REF + 25e-12 + count * PERIOD + (lag_ps - np.interp(edges, *signals["tau"])) * 1e-12
    edge_error = float(np.max(np.abs(edges - ideal)))
    if edge_error > EDGE_LIMIT:
        raise ValueError(f"fb source edges miss their ideal times by {edge_error * 1e12:.3f} ps")

    ref = measure.crossings(*signals["refp"], vdd / 2, "rise")
    fb = measure.crossings(*signals["fb"], vdd / 2, "rise")
    if ref.size < cycles + 1:
        raise ValueError(f"{ref.size} reference edges, {cycles + 1} expected")
    ref = ref[:cycles + 1]
    errors = measure.phase_errors(ref, fb)
    quiet = ref[-1] - PERIOD / 4
    return {
        "errors": errors,
        "ref": ref,
        "fb": ref + errors,
        "vctrl": float(spur.samples_at(*signals["vctrl"], [quiet])[0]),
        "c1": float(spur.samples_at(*signals["c1"], [quiet])[0]),
        "edge_error": edge_error,
    }


# whole deck

def open_run(corner, pre):
    t_open = T_RELEASE + 15e-9
    return ch.top_deck(corner, pre.band, pre.code, pre.lock, T_RELEASE, t_open, STEP)


def open_figures(folder, pre, vdd):
    tank_t, tank_v = measure.read_wrdata(folder / "tank.txt", ["tank"])["tank"]
    f_open = ch.settled_frequency(tank_t, tank_v, T_SETTLED)
    ref, fb, _ = pll.fb_edges(folder, vdd)
    if fb.size < 3 or ref.size < 1:
        raise ch.SimulationError(f"open loop gave {fb.size} fb and {ref.size} ref edges, 3 and 1 needed")
    print(f"open loop: {f_open / 1e9:.6f} GHz at {pre.lock:.4f} V ({(f_open - float(pre.fit(pre.lock))) / 1e6:+.2f} "
          f"MHz from the ramp), fb edges {np.round(fb[:3] * 1e9, 4)} ns, ref buffer {(ref[0] - T_REF) * 1e12:.1f} ps")
    return f_open, fb, ref[0] - T_REF


def closed_run(corner, pre, name, opened, vctrl, c1, first_error, cycles):
    """The whole deck from vctrl and C1, the first comparison first_error from the open run's
    settled fb edges, for cycles reference cycles after it."""
    f_open, fb_open, ref_delay = opened
    f_closed = f_open + pre.gain * (vctrl - pre.lock)
    settled = fb_open[1:] - fb_open[1:] * (f_closed - f_open) / f_open
    t_pump = settled[0] + 0.5 * PERIOD
    first = settled[1]
    t_ref = first - first_error - ref_delay
    t_ref -= math.floor((t_ref - 0.5e-9) / PERIOD) * PERIOD
    t_stop = first + cycles * PERIOD + 0.6e-9
    folder = ch.simulate(corner, name, ch.top_deck(corner, pre.band, pre.code, vctrl, T_RELEASE, t_stop, STEP,
                                                   t_ref=t_ref, t_pump=t_pump, supply=True, c1=c1))

    ref, fb, signals = pll.fb_edges(folder, corner.vdd)
    ref = ref[ref > t_pump]
    fb = fb[fb > t_pump - 0.5 * PERIOD]
    if ref.size < cycles + 1:
        raise ValueError(f"{name}: {ref.size} reference edges after the pump is enabled, {cycles + 1} expected")
    ref = ref[:cycles + 1]
    errors = measure.phase_errors(ref, fb)
    if np.any(np.abs(errors) > PERIOD / 4):
        raise ValueError(f"{name}: fb lies {np.max(np.abs(errors)) * 1e9:.3f} ns from ref")

    tank_t, tank_v = measure.read_wrdata(folder / "tank.txt", ["tank"])["tank"]
    fb_compared = ref + errors
    counts = cycle_counts(measure.crossings(tank_t, tank_v, 0.0, "rise"), fb_compared)

    t_supply, power = measure.read_wrdata(folder / "supply.txt", ["supply"])["supply"]
    start, stop = ref[-1 - min(cycles, 10)], ref[-1]
    keep = (t_supply >= start) & (t_supply <= stop)
    power_mw = np.trapezoid(power[keep], t_supply[keep]) / (t_supply[keep][-1] - t_supply[keep][0]) * 1e3
    return {"errors": errors, "ref": ref, "fb": fb_compared, "counts": counts, "power_mw": power_mw,
            "vctrl": signals["vctrl"], "f_closed": f_closed, "t_pump": t_pump}


def cycle_counts(tank_edges, fb_edges):
    """Oscillator cycles in each fb period, from rising crossings of the tank."""
    tank = np.asarray(tank_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if fb.size < 2:
        raise ValueError(f"{fb.size} fb edges, two or more needed to count oscillator cycles")
    if tank.size == 0 or tank[0] >= fb[0] or tank[-1] < fb[-1]:
        raise ValueError("the tank record does not cover the fb edges")
    return np.diff(np.searchsorted(tank, fb))


def correction(errors, settled):
    """The step applied against the settled phase error, and how far the phase error has come back
    from its first comparison by the last, positive towards lock."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("a correction needs two or more finite phase errors")
    applied = errors[0] - settled
    if applied == 0:
        raise ValueError("no step was applied")
    return applied, -(errors[-1] - errors[0]) * np.sign(applied)


def print_errors(label, ref, errors):
    for index, (edge, error) in enumerate(zip(ref, errors)):
        print(f"{label} cycle {index:3d} at {edge * 1e9:8.3f} ns: phase error {error * 1e12:8.2f} ps")


def compare(label, errors, pre, vctrl, offset_hz, step_range, c1=None):
    offset, step, error_pct, residual = ch.agreement(errors, pre.params, pre.band, pre.code, vctrl, offset_hz,
                                                     pre.charge, c1)
    worst = int(np.argmax(np.abs(residual)))
    print(f"model against the {label}: fitted offset {offset * 1e12:.2f} ps, step {step * 1e12:.2f} ps, largest "
          f"difference {residual[worst] * 1e12:.2f} ps at cycle {worst}, {error_pct:.2f}% of the step")
    if not step_range[0] <= abs(step) * 1e12 <= step_range[1]:
        raise ValueError(f"the {label}'s step of {step * 1e12:.2f} ps lies outside {step_range[0]:.0f} to "
                         f"{step_range[1]:.0f} ps, too far from its plan to judge the model on")
    return offset, step, error_pct


# benches

def bench_two_runs(corner):
    vdd = corner.vdd
    pre = characterise(corner)

    # settling run, and the whole deck's open run beside it
    first = start_error(pre.offset_guess, SETTLE_STEP_PS)
    cycles = model_cycles(pre, pre.lock, 0.0, first, "settling run's")
    lag_ps = first * 1e12
    folder = corner.folder / "settle"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "setup.sp").write_text(settle_setup(corner, pre, lag_ps, cycles))
    folders = ch.simulate_all(corner, {"settle": DECK.read_text(), "open": open_run(corner, pre)})
    settle = settle_figures(folders["settle"], vdd, lag_ps, cycles, pre.lock, pre.lock)
    print_errors("settling run", settle["ref"], settle["errors"])
    print(f"settling run: fb source within {settle['edge_error'] * 1e15:.1f} fs of its ideal edges; at the end "
          f"vctrl {settle['vctrl']:.5f} V and C1 {settle['c1']:.5f} V, {(settle['vctrl'] - pre.lock) * 1e3:+.3f} mV "
          f"from the preset")
    settle_offset, settle_step, settle_pct = compare("settling run", settle["errors"], pre, pre.lock, 0.0,
                                                     STEP_RANGE_PS)

    # ten cycles of the whole deck from the settling run's end
    opened = open_figures(folders["open"], pre, vdd)
    shift = -(opened[0] - F_TARGET) / pre.gain
    vctrl = settle["vctrl"] + shift
    c1 = settle["c1"] + shift
    final = float(settle["errors"][-1])
    first = start_error(final, TRANSISTOR_STEP_PS)
    print(f"transistor run from vctrl {vctrl:.5f} V and C1 {c1:.5f} V ({shift * 1e3:+.3f} mV for the oscillator's "
          f"offset from its ramp), first comparison at {first * 1e12:.2f} ps")
    run = closed_run(corner, pre, "closed", opened, vctrl, c1, first, TRANSISTOR_CYCLES)
    print_errors("transistor run", run["ref"], run["errors"])
    offset_hz = opened[0] - float(pre.fit(pre.lock))

    # The deck runs with the phase detector off until t_pump, and C1 and vctrl share their charge
    # meanwhile, so the model starts from that state half a cycle before its first comparison.
    params = pre.params
    model_c1, model_vctrl = filter_step(c1, vctrl, 0.0, run["t_pump"] - 0.5 * PERIOD, params.r_ohm, params.c1_f,
                                        params.c2_f)
    run_offset, run_step, run_pct = compare("transistor run", run["errors"], pre, model_vctrl, offset_hz,
                                            TRANSISTOR_STEP_RANGE_PS, model_c1)

    applied, corrected = correction(run["errors"], final)
    t_vctrl, v_vctrl = run["vctrl"]
    moved = float(np.interp(run["ref"][-1], t_vctrl, v_vctrl) - np.interp(run["ref"][0], t_vctrl, v_vctrl))
    print(f"transistor run: oscillator cycles in each fb period {run['counts'].tolist()}, "
          f"{int(run['counts'].sum())} in {TRANSISTOR_CYCLES} against {DIVIDE * TRANSISTOR_CYCLES}")
    print(f"transistor run: step {applied * 1e12:+.2f} ps from the settling run's end, phase error from "
          f"{run['errors'][0] * 1e12:.2f} to {run['errors'][-1] * 1e12:.2f} ps, a correction of "
          f"{corrected * 1e12:+.2f} ps ({'towards' if corrected > 0 else 'away from'} lock); vctrl moved "
          f"{moved * 1e3:+.3f} mV")

    print(f"band = {pre.band}")
    print(f"icp_code = {pre.code}")
    report("kvco_mhz_v", pre.gain / 1e6, 2)
    report("vctrl_preset_v", pre.lock, 4)
    report("settle_cycles", cycles, 0)
    report("settle_start_ps", settle["errors"][0] * 1e12)
    report("step_ps", settle_step * 1e12)
    report("offset_ps", settle_offset * 1e12)
    report("freq_error_ppm", abs(measure.freq_error_ppm(settle["fb"], PERIOD, 10)))
    report("phase_error_ps", measure.phase_error_ps(settle["ref"], settle["fb"], 5))
    report("settle_model_error_pct", settle_pct, 2)
    report("transistor_step_ps", run_step * 1e12)
    report("transistor_offset_ps", run_offset * 1e12)
    report("transistor_model_error_pct", run_pct, 2)
    report("model_error_pct", max(settle_pct, run_pct), 2)
    report("count", int(run["counts"].sum()), 0)
    report("correction_ps", corrected * 1e12)
    report("power_mw", run["power_mw"])
    report("settle_cpu_s", run_cpu("settle"), 0)
    report("transistor_cpu_s", run_cpu("open", "closed"), 0)


def bench_long(corner):
    """The whole transistor loop from the preset for as many cycles as the model needs to settle."""
    vdd = corner.vdd
    pre = characterise(corner)
    first = start_error(pre.offset_guess, SETTLE_STEP_PS)
    opened = open_figures(ch.simulate(corner, "open", open_run(corner, pre)), pre, vdd)
    vctrl = pre.lock - (opened[0] - F_TARGET) / pre.gain
    offset_hz = opened[0] - float(pre.fit(pre.lock))
    cycles = model_cycles(pre, vctrl, offset_hz, first, "long run's")
    run = closed_run(corner, pre, "closed", opened, vctrl, vctrl, first, cycles)
    print_errors("long run", run["ref"], run["errors"])
    slips = int(np.count_nonzero(run["counts"] != DIVIDE))
    _, corrected = correction(run["errors"], run["errors"][-1])
    print(f"long run: {int(run['counts'].sum())} oscillator cycles in {cycles} fb periods, {slips} periods "
          f"other than {DIVIDE}")
    print(f"band = {pre.band}")
    print(f"icp_code = {pre.code}")
    report("kvco_mhz_v", pre.gain / 1e6, 2)
    report("vctrl_start_v", vctrl, 4)
    report("long_cycles", cycles, 0)
    report("freq_error_ppm", abs(measure.freq_error_ppm(run["fb"], PERIOD, 10)))
    report("phase_error_ps", measure.phase_error_ps(run["ref"], run["fb"], 5))
    report("count", int(run["counts"][-TRANSISTOR_CYCLES:].sum()), 0)
    report("correction_ps", corrected * 1e12)
    report("power_mw", run["power_mw"])
    offset, step, error_pct = compare("long run", run["errors"], pre, vctrl, offset_hz, STEP_RANGE_PS)
    report("step_ps", step * 1e12)
    report("offset_ps", offset * 1e12)
    report("model_error_pct", error_pct, 2)


def main():
    benches = {"two": bench_two_runs, "long": bench_long}
    mode = sys.argv[1] if len(sys.argv) > 1 else "two"
    if len(sys.argv) > 2 or mode not in benches:
        sys.exit(f"usage: loop.py [{'|'.join(benches)}]")
    try:
        corner = ch.merged(ch.Corner.from_environment())
        benches[mode](corner)
    except (ch.SimulationError, ValueError, KeyError, OSError) as error:
        pll.print_cpu()
        sys.exit(f"loop: {error}")
    pll.print_cpu()


if __name__ == "__main__":
    main()
