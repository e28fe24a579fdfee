import itertools
import math
from dataclasses import dataclass, field

from fumelo.model import linear
from fumelo.model.calibration import calibrate

DIVIDE_FB4 = 128
REF4_RATIO = 4


@dataclass(frozen=True)
class LockPoint:
    bw_hz: float
    pm_deg: float
    band: int
    code: int
    vctrl: float
    errors: tuple = ()


@dataclass
class WorstLockPoints:
    bw_low: LockPoint
    bw_high: LockPoint
    pm_low: LockPoint
    points: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def counter(params, curves=None, window=4096, errors=(0, 0, 0, 0)):
    """count_at(band, tap) for the calibration: whole clk_fb4 cycles over window clk_ref4
    cycles at the tap voltage, plus a count error a tap."""
    curves = curves or params.curves
    span = window * REF4_RATIO / params.f_ref

    def count_at(band, tap):
        if band not in curves.bands:
            raise ValueError(f"the calibration asked for band {band}, not in the curves")
        frequency = curves.frequency(band, params.taps[tap])
        return int(math.floor(frequency * span / DIVIDE_FB4)) + errors[tap]

    return count_at


def worst(points):
    if not points:
        raise ValueError("no lock points to judge")
    return (min(points, key=lambda point: point.bw_hz),
            max(points, key=lambda point: point.bw_hz),
            min(points, key=lambda point: point.pm_deg))


def lock_points(params, window=4096, errors=(-1, 0, 1)):
    """Every lock point that the calibration can choose when each of the four tap counts is
    off by any of errors (the same error at a tap in every band), with the loop figures at
    the 8.000 GHz lock voltage of the chosen band and code (model)."""
    points, failures = [], []
    seen = {}
    for combination in itertools.product(errors, repeat=4):
        result = calibrate(counter(params, window=window, errors=combination), window)
        if result.cause is not None:
            failures.append((combination, result.cause, result.band))
            continue
        key = (result.band, result.code)
        if key not in seen:
            vctrl = params.curves.lock_voltage(result.band, params.f_target)
            if vctrl is None:
                failures.append((combination, "band misses the target", result.band))
                continue
            bw, pm = linear.loop_figures(params, result.band, result.code, vctrl)
            seen[key] = LockPoint(bw, pm, result.band, result.code, vctrl, combination)
        points.append(seen[key])
    return list(seen.values()), failures


def worst_lock_point(params, window=4096, errors=(-1, 0, 1)):
    points, failures = lock_points(params, window, errors)
    if not points:
        causes = sorted({cause for _, cause, _ in failures})
        raise ValueError(f"the calibration chooses no lock point ({', '.join(causes)})")
    bw_low, bw_high, pm_low = worst(points)
    return WorstLockPoints(bw_low, bw_high, pm_low, points, failures)
