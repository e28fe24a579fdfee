import bisect
from dataclasses import dataclass, field, replace

import numpy as np

from fumelo.model.curves import OscillatorCurves

CODES = 16


class PumpTable:
    """Up and down pump currents against code and vctrl, linear between the vctrl points
    and held at the end values beyond them."""

    def __init__(self, vctrl, up, down):
        self.vctrl = np.asarray(vctrl, dtype=float)
        self.up_a = np.asarray(up, dtype=float)
        self.down_a = np.asarray(down, dtype=float)
        if self.vctrl.ndim != 1 or self.vctrl.size < 1:
            raise ValueError("vctrl points must be a flat list")
        if np.any(np.diff(self.vctrl) <= 0):
            raise ValueError("vctrl points must increase")
        shape = (CODES, self.vctrl.size)
        for name, table in (("up", self.up_a), ("down", self.down_a)):
            if table.shape != shape:
                raise ValueError(f"{name} table is {table.shape}, expected {shape} (code, vctrl)")
            if not np.all(np.isfinite(table)) or np.any(table < 0):
                raise ValueError(f"{name} table holds negative, NaN or infinite currents")
        self._up = self.up_a.tolist()
        self._down = self.down_a.tolist()
        self._points = self.vctrl.tolist()

    @classmethod
    def nominal(cls, vdd=1.2):
        current = 150e-6 * 5.0 ** (np.arange(CODES) / 15)
        table = np.repeat(current[:, None], 2, axis=1)
        return cls([0.0, vdd], table, table)

    def scaled(self, up=1.0, down=1.0):
        return PumpTable(self.vctrl, self.up_a * up, self.down_a * down)

    def _lookup(self, table, code, vctrl):
        code = int(code)
        if not 0 <= code < CODES:
            raise ValueError(f"pump code {code} outside 0 to {CODES - 1}")
        row = table[code]
        points = self._points
        if len(points) == 1 or vctrl <= points[0]:
            return row[0]
        if vctrl >= points[-1]:
            return row[-1]
        index = bisect.bisect_right(points, vctrl) - 1
        fraction = (vctrl - points[index]) / (points[index + 1] - points[index])
        return row[index] + fraction * (row[index + 1] - row[index])

    def up(self, code, vctrl):
        return self._lookup(self._up, code, vctrl)

    def down(self, code, vctrl):
        return self._lookup(self._down, code, vctrl)

    def mean(self, code, vctrl):
        return 0.5 * (self.up(code, vctrl) + self.down(code, vctrl))


@dataclass
class LoopParameters:
    curves: OscillatorCurves
    pump: PumpTable = None
    f_ref: float = 250e6
    divide: int = 32
    # lpf seen from vctrl at tt, hold switch and wells included (bench model, run tuned_tt, schematic)
    r_ohm: float = 4.42e3
    c1_f: float = 38.9e-12
    c2_f: float = 2.04e-12
    overlap_s: float = 100e-12
    clamp_v: float = 0.95
    leak_c1_a: float = 0.0
    restart_s: float = 10e-9
    vdd: float = 1.2
    taps: tuple = (0.20, 0.43, 0.67, 0.90)
    source: str = field(default="nominal")

    def __post_init__(self):
        if self.pump is None:
            self.pump = PumpTable.nominal(self.vdd)
        for name in ("f_ref", "r_ohm", "c1_f", "vdd"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")
        if self.c2_f < 0 or self.overlap_s < 0 or self.restart_s < 0:
            raise ValueError("c2_f, overlap_s and restart_s must not be negative")
        if int(self.divide) != self.divide or self.divide < 1:
            raise ValueError(f"divide must be a positive whole number, not {self.divide}")

    @classmethod
    def nominal(cls, curves):
        return cls(curves=curves, pump=PumpTable.nominal(curves.vdd), vdd=curves.vdd)

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def f_target(self):
        return self.f_ref * self.divide

    def replace(self, **changes):
        return replace(self, **changes)
