#!/usr/bin/env python3
"""Supply and temperature drift after calibration, on the phase-domain model.

The loop is calibrated with the oscillator curves of one supply and temperature end (typical
process), then the curves are moved to another end while the loop runs. Every figure is from
the model, with curves from the vco bench (the extracted core since it was drawn) and the nominal pump and filter."""

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

from fumelo.model import linear  # noqa: E402
from fumelo.model.calibration import calibrate  # noqa: E402
from fumelo.model.curves import OscillatorCurves  # noqa: E402
from fumelo.model.lockpoint import counter  # noqa: E402
from fumelo.model.nonlinear import Loop  # noqa: E402
from fumelo.model.parameters import LoopParameters  # noqa: E402

ENDS = [(1.14, -40), (1.14, 125), (1.26, -40), (1.26, 125)]
STEPS = 200
EXTRAPOLATE = 3.0
JUDGED_V = (0.30, 0.85)
RAMP_S = 20e-6
PPM = 40.0


def curve_file(folder, vdd, temp):
    return Path(folder) / f"vco_curves_{vdd:.2f}V_{temp}C.csv"


def end_name(vdd, temp):
    return f"{vdd:.2f} V {temp} C"


def locks(params, curves, band, window=None):
    """Lock voltage at the target on the rising branch below the clamp, or None. A window
    (low, high) narrows the voltages accepted."""
    vctrl = curves.lock_voltage(band, params.f_target)
    if vctrl is None or vctrl > params.clamp_v or curves.gain(band, vctrl) <= 0:
        return None
    if window is not None and not window[0] <= vctrl <= window[1]:
        return None
    return vctrl


def tracked_fraction(params, start, end, band, limit=1.0, window=None):
    """Largest fraction of the move from start to end over which the band still locks. A limit
    above 1 carries the move on along the straight line through the two ends."""
    kept = 0.0
    for weight in np.linspace(0.0, limit, int(round(STEPS * limit)) + 1):
        if locks(params, start.blend(end, weight, bands=[band]), band, window) is None:
            return kept
        kept = weight
    return limit


def ramp(params, start, end, band, code):
    """Runs the loop locked at start while the curves move to end; returns the frequency error
    of the divided clock over the last ten reference cycles in ppm and the final vctrl."""
    loop = Loop(params, band, code, vctrl=locks(params, start, band))
    loop.run_for(1e-6)
    loop.drift(end, RAMP_S)
    loop.run_for(3e-6)
    edges = np.array(loop.fb_times[-11:])
    error_ppm = (10 * loop.t_ref / (edges[-1] - edges[0]) - 1) * 1e6
    return error_ppm, loop.v2


def move(params, curves, start_end, target_end):
    start, end = curves[start_end], curves[target_end]
    base = params.replace(curves=start, vdd=start.vdd)
    result = calibrate(counter(base, start))
    row = {"from": end_name(*start_end), "to": end_name(*target_end), "band": result.band,
           "code": result.code, "cause": result.cause}
    if result.cause is not None:
        row.update(kept=False, fraction=0.0)
        return row
    row["v_start"] = locks(base, start, result.band)
    if row["v_start"] is None:
        row.update(kept=False, fraction=0.0, cause="no lock at the calibration end")
        return row
    row["fraction"] = tracked_fraction(base, start, end, result.band)

    # supply step kept at one temperature, beyond the measured ends by extrapolation
    if start_end[1] == target_end[1]:
        change_mv = (target_end[0] - start_end[0]) * 1e3
        row["step_kept_mv"] = change_mv * tracked_fraction(base, start, end, result.band,
                                                           limit=EXTRAPOLATE)
        row["step_judged_mv"] = change_mv * tracked_fraction(base, start, end, result.band,
                                                             limit=EXTRAPOLATE, window=JUDGED_V)
    row["v_end"] = locks(base, end, result.band)
    row["kept"] = row["v_end"] is not None
    row["margin_low_mhz"] = (params.f_target - end.frequency(result.band, 0.0)) / 1e6
    row["margin_high_mhz"] = (end.frequency(result.band, params.clamp_v) - params.f_target) / 1e6
    if row["kept"]:
        row["bw_mhz"], row["pm_deg"] = (
            value for value in linear.loop_figures(base.replace(curves=end), result.band,
                                                   result.code, row["v_end"]))
        row["bw_mhz"] /= 1e6
        error_ppm, vctrl = ramp(base, start, end, result.band, result.code)
        row["ramp_ppm"], row["ramp_v"] = error_ppm, vctrl
        row["kept"] = abs(error_ppm) <= PPM and vctrl <= params.clamp_v + 1e-9
    return row


def reach(row, start_end, target_end):
    """The supply or temperature up to which the lock was tracked."""
    fraction = row["fraction"]
    vdd = start_end[0] + fraction * (target_end[0] - start_end[0])
    temp = start_end[1] + fraction * (target_end[1] - start_end[1])
    return f"{vdd:.3f} V {temp:.0f} C"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of the curve files vco_curves_VDDV_TEMPC.csv")
    parser.add_argument("--corner", default="tt",
                        help="corner whose process and passives the curve files were run at")
    args = parser.parse_args(argv)

    try:
        curves = {end: OscillatorCurves.from_csv(curve_file(args.folder, *end)) for end in ENDS}
    except ValueError as error:
        raise SystemExit(f"drift: {error}")
    params = LoopParameters.nominal(curves[ENDS[0]])

    print(f"# drift after calibration, model with vco-bench curves (extracted core) at the process and "
          f"passives of {args.corner}, nominal pump and the typical filter")
    print(f"# lock kept: a lock voltage on the rising branch below the {params.clamp_v} V clamp "
          f"at every point of the move, and within {PPM:.0f} ppm after a {RAMP_S * 1e6:.0f} us "
          "ramp of the event-driven loop")
    print(f"# step_kept_mv: supply step at one temperature that keeps a lock voltage, up to "
          f"{EXTRAPOLATE:.0f} times the move, with the curves extrapolated beyond the ends; "
          f"step_judged_mv the same with the lock voltage inside {JUDGED_V[0]:.2f} to "
          f"{JUDGED_V[1]:.2f} V, where the spur and static phase error are judged")
    header = ("from", "to", "band", "code", "v_start", "v_end", "tracked_to", "margin_low_mhz",
              "margin_high_mhz", "step_kept_mv", "step_judged_mv", "bw_mhz", "pm_deg", "ramp_ppm",
              "kept")
    print(",".join(header))
    failures = 0
    for start_end, target_end in itertools.permutations(ENDS, 2):
        row = move(params, curves, start_end, target_end)
        row["tracked_to"] = reach(row, start_end, target_end) if row.get("cause") is None \
            else row["cause"]
        failures += not row["kept"]
        row["kept"] = "yes" if row["kept"] else "no"
        fields = []
        for name in header:
            value = row.get(name)
            fields.append("" if value is None else f"{value:.4g}" if isinstance(value, float)
                          else str(value))
        print(",".join(fields))
    print(f"drift_moves = {len(ENDS) * (len(ENDS) - 1)}")
    print(f"drift_lost = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
