import bisect
import csv
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

HEADER = ["band", "vctrl_v", "freq_hz"]


class OscillatorCurves:
    """Oscillator frequency f(vctrl) of every band, fold included, by shape-preserving
    (PCHIP) interpolation through the measured points, flat beyond the end points."""

    def __init__(self, points, vdd, offset_hz=0.0):
        if not points:
            raise ValueError("no bands given")
        if not vdd > 0:
            raise ValueError(f"vdd must be positive, not {vdd}")
        self.vdd = float(vdd)
        self.offset_hz = float(offset_hz)
        self._points = {}
        self._splines = {}
        self._pieces = {}
        for band, (vctrl, freq) in sorted(points.items()):
            vctrl = np.asarray(vctrl, dtype=float)
            freq = np.asarray(freq, dtype=float)
            if vctrl.ndim != 1 or vctrl.shape != freq.shape:
                raise ValueError(f"band {band}: vctrl and frequency differ in shape")
            if vctrl.size < 3:
                raise ValueError(f"band {band}: {vctrl.size} points, at least 3 needed")
            if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
                raise ValueError(f"band {band}: NaN or infinite values")
            order = np.argsort(vctrl)
            vctrl, freq = vctrl[order], freq[order]
            if np.any(np.diff(vctrl) <= 0):
                raise ValueError(f"band {band}: repeated vctrl points")
            if np.any(freq <= 0):
                raise ValueError(f"band {band}: frequency not positive")
            spline = PchipInterpolator(vctrl, freq, extrapolate=False)
            self._points[int(band)] = (vctrl, freq)
            self._splines[int(band)] = spline
            self._pieces[int(band)] = (vctrl.tolist(), spline.c.T.tolist())
        self.bands = tuple(sorted(self._points))

    @classmethod
    def from_points(cls, points, vdd):
        return cls(points, vdd)

    @classmethod
    def from_csv(cls, path, vdd=None):
        """Reads the curve file format (band,vctrl_v,freq_hz after # comment lines); vdd
        defaults to the highest vctrl in the file."""
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: curve file not found")
        rows = {}
        header_seen = False
        with open(path, newline="") as handle:
            for number, line in enumerate(handle, start=1):
                text = line.strip()
                if not text or text.startswith("#"):
                    continue
                fields = [field.strip() for field in next(csv.reader([text]))]
                if not header_seen:
                    if fields != HEADER:
                        raise ValueError(f"{path}, line {number}: header {fields}, "
                                         f"expected {','.join(HEADER)}")
                    header_seen = True
                    continue
                if len(fields) != 3:
                    raise ValueError(f"{path}, line {number}: {len(fields)} fields, expected 3")
                try:
                    band = int(fields[0])
                    vctrl, freq = float(fields[1]), float(fields[2])
                except ValueError:
                    raise ValueError(f"{path}, line {number}: not a band and two numbers: "
                                     f"{text!r}") from None
                if not (np.isfinite(vctrl) and np.isfinite(freq)):
                    raise ValueError(f"{path}, line {number}: NaN or infinite value")
                rows.setdefault(band, []).append((vctrl, freq))
        if not header_seen:
            raise ValueError(f"{path}: no header line {','.join(HEADER)}")
        if not rows:
            raise ValueError(f"{path}: no points")
        points = {band: (np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs]))
                  for band, pairs in rows.items()}
        for band, (vctrl, _) in points.items():
            if vctrl.size < 3:
                raise ValueError(f"{path}: band {band} has {vctrl.size} points, at least 3 needed")
        if vdd is None:
            vdd = max(float(vctrl.max()) for vctrl, _ in points.values())
        return cls(points, vdd)

    def shifted(self, offset_hz):
        """The same curves with offset_hz added to every frequency."""
        return OscillatorCurves(self._points, self.vdd, self.offset_hz + offset_hz)

    def blend(self, other, weight, bands=None):
        """Curves a fraction weight of the way from these to other, point by point in
        frequency on a common vctrl grid (a drift between two measured ends)."""
        if set(self.bands) != set(other.bands):
            raise ValueError(f"bands differ: {list(self.bands)} against {list(other.bands)}")
        vdd = (1 - weight) * self.vdd + weight * other.vdd
        points = {}
        for band in self.bands if bands is None else bands:
            grid = np.union1d(self.points(band)[0], other.points(band)[0])
            freq = (1 - weight) * self.frequency(band, grid) + weight * other.frequency(band, grid)
            points[band] = (grid, freq)
        return OscillatorCurves(points, vdd)

    def points(self, band):
        return self._points[self._band(band)]

    def _band(self, band):
        band = int(band)
        if band not in self._points:
            raise ValueError(f"band {band} not in the curves (bands {list(self.bands)})")
        return band

    def frequency(self, band, vctrl):
        band = self._band(band)
        vctrl_points, _ = self._points[band]
        vctrl = np.clip(np.asarray(vctrl, dtype=float), vctrl_points[0], vctrl_points[-1])
        freq = self._splines[band](vctrl) + self.offset_hz
        return float(freq) if freq.ndim == 0 else freq

    def gain(self, band, vctrl):
        """Kvco in Hz/V, zero beyond the end points."""
        band = self._band(band)
        vctrl_points, _ = self._points[band]
        vctrl = np.asarray(vctrl, dtype=float)
        inside = (vctrl >= vctrl_points[0]) & (vctrl <= vctrl_points[-1])
        slope = np.where(inside, self._splines[band].derivative()(
            np.clip(vctrl, vctrl_points[0], vctrl_points[-1])), 0.0)
        return float(slope) if slope.ndim == 0 else slope

    def frequency_scalar(self, band, vctrl):
        """frequency() for one float, fast enough for the event-driven loop."""
        knots, coefficients = self._pieces[band]
        if vctrl <= knots[0]:
            return coefficients[0][3] + self.offset_hz
        if vctrl >= knots[-1]:
            vctrl = knots[-1]
            index = len(knots) - 2
        else:
            index = bisect.bisect_right(knots, vctrl) - 1
        c3, c2, c1, c0 = coefficients[index]
        x = vctrl - knots[index]
        return ((c3 * x + c2) * x + c1) * x + c0 + self.offset_hz

    def peak(self, band):
        """Highest frequency of a band and the vctrl where it lies (the fold, or the top end)."""
        vctrl_points, _ = self._points[self._band(band)]
        grid = np.linspace(vctrl_points[0], vctrl_points[-1], 2001)
        freq = self.frequency(band, grid)
        index = int(np.argmax(freq))
        return float(freq[index]), float(grid[index])

    def lock_voltage(self, band, f_target):
        """Lowest vctrl at which the band reaches f_target on its rising branch, or None."""
        vctrl_points, _ = self._points[self._band(band)]
        grid = np.linspace(vctrl_points[0], vctrl_points[-1], 2001)
        freq = self.frequency(band, grid) - f_target
        above = np.nonzero(freq >= 0)[0]
        if above.size == 0:
            return None
        index = int(above[0])
        if index == 0:
            return float(grid[0]) if freq[0] == 0 else None
        low, high = grid[index - 1], grid[index]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < f_target:
                low = middle
            else:
                high = middle
        return float(0.5 * (low + high))
