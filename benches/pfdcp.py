#!/usr/bin/env python3
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

from fumelo import characterise as ch  # noqa: E402
from fumelo import measure, spur  # noqa: E402
from fumelo.model.calibration import WINDOW_MAX, _gain_scale, pump_code  # noqa: E402
from fumelo.characterise import powered_up_deck, simulate_with_fallback  # noqa: E402,F401
from fumelo.model.curves import OscillatorCurves  # noqa: E402

DECK = root / "benches" / "pfdcp.sp"
ANALOG = root / "analog"
CURVES = root / "tests" / "cases" / "vco_curves_{corner}.csv"
LIMITS = root / "signoff" / "fumelo.limits.toml"

F_REF = 250e6
PERIOD = 1 / F_REF
F_OUT = 8e9

# Two 500 MHz clock cycles come before the first reference edge: the last divider stage leaves
# reset in the first, and its q falls on the first clock edge and rises on the second, next to
# the reference edge at T_REF.
T_REF = 3e-9
STEP = 200e-12
KEPT = 4

# The pump's own state (dummy node, replica loop) moves the balance by about 1 ps over the first
# four or five cycles after the operating point, and then by a few hundredths of a picosecond a
# cycle for tens of cycles more.
HELD_CYCLES = 5
FREE_CYCLES = 5

# While C1 is held, a conductance pulls vctrl to its target in the quiet part of each cycle and the
# integrator takes CHARGE_GAIN of the step that the expected charge slope asks for the charge so
# removed. Near lock the detector and pump deliver about SLOPE_RATIO times the charge per
# picosecond of their DC current (1.7 to 2.4 at tt and ss_hot), and far from it exactly that
# current, so each held cycle leaves 0 to 60% of the error. The damping suits C2 near 2.1 pF.
DAMPING = 4e-3
CHARGE_GAIN = 0.8
SLOPE_RATIO = 2.0
SETTLE_RATE = 2.5e8

# tanh(k sin) rises from 20 to 80% in 0.441 ns / k at 500 MHz, so 8.83 gives the 50 ps of a
# TSPC stage's output
CLOCK_SHARPNESS = 8.83

# The clock edge that raises q comes this long before the reference crosses half the supply, so
# that the held cycles start near lock.
CLOCK_LEAD = 130e-12

# A drift of 0.05 ps a cycle in the phase error leaves the figure within a few tenths of a
# picosecond of the periodic state (runs of 32 cycles at tt). C1 keeps drifting by 2 to 3 uV a
# cycle at ss_hot, because its node leaks at 125 C and only the slow R C1 path settles that, but
# even 50 uV a cycle adds no more than 50 uV / pi to the 250 MHz tone of vctrl.
PHASE_STEP_LIMIT = 0.05e-12
C1_STEP_LIMIT = 50e-6
PRESET_LIMIT = 0.1e-3
EDGE_LIMIT = 0.1e-12


def report(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# lock point and codes

def lock_points(environ):
    """vlock from signoff, or else every lock point that the rows on this bench name."""
    if environ.get("SIGNOFF_VLOCK"):
        return [float(environ["SIGNOFF_VLOCK"])]
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    points = sorted({float(value) for row in rows if row.get("figure", "").startswith("pfdcp.")
                     for value in np.atleast_1d(row.get("at", {}).get("vlock", []))})
    if not points:
        raise ValueError(f"no SIGNOFF_VLOCK, and no row in {LIMITS.name} gives vlock for pfdcp")
    return points


def oscillator_gain(curves, vlock):
    """The band whose 8 GHz point lies nearest vlock, and its Kvco in Hz/V at vlock."""
    locks = {band: curves.lock_voltage(band, F_OUT) for band in curves.bands}
    locks = {band: volts for band, volts in locks.items() if volts is not None}
    if not locks:
        raise ValueError("no band of the oscillator curves reaches 8 GHz")
    band = min(locks, key=lambda each: (abs(locks[each] - vlock), each))
    gain = float(curves.gain(band, vlock))
    if not gain > 0:
        raise ValueError(f"band {band} has no rising slope at {vlock:.3f} V")
    return band, gain


def calibrated_code(gain):
    """The controller's pump code for a measured gain, through its own thresholds."""
    slope = int(round(gain * _gain_scale(WINDOW_MAX)))
    return pump_code(slope, WINDOW_MAX.bit_length() - 1)


def pump_current(code):
    return 150e-6 * 5.0 ** (code / 15)


def held_gain(code):
    """ps of integrator step per fC of net charge while C1 is held."""
    return CHARGE_GAIN / (SLOPE_RATIO * pump_current(code) * 1e3)


def clock_start():
    """Time of the 500 MHz clock's first rising edge at tau = 0."""
    return T_REF + 25e-12 - CLOCK_LEAD - PERIOD / 2


def setup_text(corner, vlock, gain, code, missing):
    includes = [corner.header, corner.netlist] + [str(ANALOG / f"{name}.sp") for name in missing]
    release = T_REF + (HELD_CYCLES - 0.5) * PERIOD
    params = {
        "vlock": vlock,
        "gain": 1e12 * gain / F_OUT,
        "damping": DAMPING,
        "kq": held_gain(code),
        "settle_rate": SETTLE_RATE,
        "period": PERIOD,
        "tref": T_REF,
        "clk_sharp": CLOCK_SHARPNESS,
        "tclk": clock_start(),
        "trst": clock_start() - PERIOD / 8,
        "release": release,
        "stop": release + FREE_CYCLES * PERIOD,
        "step": STEP,
        **{f"code{bit}": level for bit, level in enumerate(ch.bits(code, 4, 1))},
    }
    return "".join(f".include {path}\n" for path in includes) + \
        "".join(f".param {name}={value:.10g}\n" for name, value in params.items())


# Where the step collapses ("timestep too small"), which happened at clock edges in a few mismatch
# samples at ff_cold, the run is repeated with a looser step tolerance and then with Gear
# integration. The clock-edge check still applies, and trtol 2 moved the phase error by 0.03 ps
# at most where both ran.
OPTIONS = ".option reltol=5e-4 chgtol=1e-16 trtol=1 gminsteps=0"
RETRY_OPTIONS = [".option reltol=5e-4 chgtol=1e-16 trtol=2 gminsteps=0",
                 ".option reltol=5e-4 chgtol=1e-16 trtol=1 gminsteps=0 method=gear"]
STEP_COLLAPSED = "timestep too small"


def simulate_with_retries(corner, name, deck):
    if deck.count(OPTIONS) != 1:
        raise ValueError(f"deck holds {deck.count(OPTIONS)} lines '{OPTIONS}', 1 expected")
    decks = [deck] + [deck.replace(OPTIONS, options) for options in RETRY_OPTIONS]
    for attempt, text in enumerate(decks):
        try:
            return simulate_with_fallback(corner, name, text)
        except ch.SimulationError:
            log = corner.folder / name / "run.log"
            if attempt == len(decks) - 1 or STEP_COLLAPSED not in log.read_text(errors="replace").lower():
                raise
            log.rename(log.with_name(f"run_step_collapsed_{attempt + 1}.log"))
            print(f"{name}: the step collapsed, run again with {RETRY_OPTIONS[attempt]}")


def missing_cells(netlist):
    """Cells that the deck needs and the netlist lacks, to be taken from their schematics; pfd and
    cp only where pfdcp itself is missing."""
    defined = ch.defined_cells(netlist)
    needed = ["bias", "clkbuf", "lpf", "tspc_div2", "tspc_div2_set", "pfdcp"] + \
        ([] if "pfdcp" in defined else ["pfd", "cp"])
    return [name for name in needed if name not in defined]


# figures from the closed run

def settled_figures(signals, vdd, vlock, gain):
    t_clk, clk = signals["c500"]
    t_tau, tau = signals["tau"]
    t_vctrl, vctrl = signals["vctrl"]
    t_c1, c1 = signals["c1"]
    release = T_REF + (HELD_CYCLES - 0.5) * PERIOD

    # the preset must hold at the start, and C1 at the release
    start = {"vctrl": vctrl[0] - vlock, "C1": c1[0] - vlock,
             "C1 at the release": float(spur.samples_at(t_c1, c1, [release])[0]) - vlock}
    for name, error in start.items():
        if abs(error) > PRESET_LIMIT:
            raise ValueError(f"{name} starts {error * 1e3:.3f} mV from vlock")
    if abs(tau[0]) > 1e-3:
        raise ValueError(f"tau starts at {tau[0]:.4f} ps")

    # 500 MHz clock against its ideal edges
    edges = measure.crossings(t_clk, clk, vdd / 2, "rise")
    count = np.rint((edges - clock_start()) / (PERIOD / 2))
    ideal = clock_start() + count * PERIOD / 2 - np.interp(edges, t_tau, tau) * 1e-12
    edge_error = float(np.max(np.abs(edges - ideal)))
    if edge_error > EDGE_LIMIT:
        raise ValueError(f"500 MHz clock edges miss their ideal times by {edge_error * 1e12:.3f} ps")

    # fb minus ref at the clock buffer inputs, the ref pin and the last divider stage's q, and
    # at the phase detector's inputs
    ref = measure.crossings(*signals["refin"], vdd / 2, "rise")
    fb = measure.crossings(*signals["fbin"], vdd / 2, "rise")
    errors = spur.edge_pairs(ref, fb)
    if errors.size != HELD_CYCLES + FREE_CYCLES:
        raise ValueError(f"{errors.size} reference edges, {HELD_CYCLES + FREE_CYCLES} expected")
    ref_pfd = measure.crossings(*signals["refp"], vdd / 2, "rise")
    fb_pfd = measure.crossings(*signals["fb"], vdd / 2, "rise")
    if spur.edge_pairs(ref_pfd, fb_pfd).size != HELD_CYCLES + FREE_CYCLES:
        raise ValueError("the phase detector's inputs miss reference edges")

    # periodic over the last cycles
    c1_samples = spur.samples_at(t_c1, c1, ref - PERIOD / 4)
    phase_step = abs(spur.drift(errors, KEPT))
    c1_step = abs(spur.drift(c1_samples, KEPT))
    if phase_step > PHASE_STEP_LIMIT or c1_step > C1_STEP_LIMIT:
        raise ValueError(f"ripple not periodic over the last {KEPT} cycles: phase error moves "
                         f"{phase_step * 1e12:.4f} ps and C1 {c1_step * 1e6:.2f} uV a cycle")

    stop = t_vctrl[-1]
    window = (stop - KEPT * PERIOD, stop)
    amplitude = spur.tone_amplitude(t_vctrl, vctrl, PERIOD, *window)
    return {
        "spur_dbc": spur.spur_dbc(amplitude, gain, F_REF),
        "phase_error": spur.static_phase(ref, fb, KEPT),
        "detector_error": spur.static_phase(ref_pfd, fb_pfd, KEPT),
        "ref_edge": float(np.mean(measure.rise_times(*signals["refin"], 0.2 * vdd, 0.8 * vdd)[-KEPT:])),
        "fb_edge": float(np.mean(measure.rise_times(*signals["fbin"], 0.2 * vdd, 0.8 * vdd)[-KEPT:])),
        "balance": float(errors[HELD_CYCLES - 1]),
        "dj": spur.ripple_jitter(t_vctrl, vctrl, PERIOD, *window, gain, F_OUT),
        "ripple": amplitude,
        "phase_step": phase_step,
        "c1_step": c1_step,
        "edge_error": edge_error,
        "errors": errors,
        "c1": c1_samples - vlock,
        "start": max(abs(error) for error in start.values()),
    }


def run_lock_point(corner, vlock, name):
    curves = OscillatorCurves.from_csv(Path(str(CURVES).format(corner=corner.name)))
    band, gain = oscillator_gain(curves, vlock)
    code = calibrated_code(gain)
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "setup.sp").write_text(setup_text(corner, vlock, gain, code, missing_cells(corner.netlist)))
    simulate_with_retries(corner, name, DECK.read_text())
    names = ["refin", "fbin", "c500", "vctrl", "c1", "tau", "refp", "fb"]
    figures = settled_figures(spur.read_loop(folder / "loop.txt", names), corner.vdd, vlock, gain)

    print(f"vlock {vlock:.3f} V: band {band}, kvco {gain / 1e6:.1f} MHz/V, code {code} "
          f"({pump_current(code) * 1e6:.0f} uA), held-loop gain {held_gain(code):.3f} ps/fC")
    print("fb minus ref each cycle, ps: " + " ".join(f"{value * 1e12:.3f}" for value in figures["errors"]))
    print("C1 less vlock each cycle, uV: " + " ".join(f"{value * 1e6:.1f}" for value in figures["c1"]))
    print(f"C1 released after cycle {HELD_CYCLES}; over the last {KEPT} cycles the phase error moves "
          f"{figures['phase_step'] * 1e12:.4f} ps and C1 {figures['c1_step'] * 1e6:.2f} uV a cycle; "
          f"ripple {figures['ripple'] * 1e6:.2f} uV at 250 MHz; vctrl and C1 within "
          f"{figures['start'] * 1e6:.2f} uV of vlock at the start and C1 at the release; 500 MHz clock within "
          f"{figures['edge_error'] * 1e15:.1f} fs of its ideal edges")
    report("spur_dbc", figures["spur_dbc"], 2)
    report("phase_error_ps", abs(figures["phase_error"]) * 1e12)
    report("phase_error_signed_ps", figures["phase_error"] * 1e12)
    report("phase_error_detector_ps", figures["detector_error"] * 1e12)
    report("ref_edge_ps", figures["ref_edge"] * 1e12, 1)
    report("fb_edge_ps", figures["fb_edge"] * 1e12, 1)
    report("dj_ps", figures["dj"] * 1e12, 4)
    report("kvco_mhz_v", gain / 1e6, 1)
    report("band", band, 0)
    report("code", code, 0)
    report("balance_skew_ps", figures["balance"] * 1e12)
    report("cycles", HELD_CYCLES + FREE_CYCLES, 0)


def main():
    try:
        corner = ch.merged(ch.Corner.from_environment())

        for vlock in lock_points(os.environ):
            run_lock_point(corner, vlock, f"lock_{round(vlock * 1000)}mv")
    except (ch.SimulationError, ValueError, KeyError, OSError) as error:
        report("cpu_s", cpu_seconds(), 0)
        sys.exit(f"pfdcp: {error}")
    report("cpu_s", cpu_seconds(), 0)


if __name__ == "__main__":
    main()
