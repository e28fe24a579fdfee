import importlib.util
import itertools
import re
from pathlib import Path

import numpy as np
import pytest

from fumelo import characterise as ch
from fumelo.model.calibration import PUMP_CODE_CURRENTS, calibrate
from fumelo.model.curves import OscillatorCurves
from fumelo.model.lockpoint import counter
from fumelo.model.parameters import LoopParameters

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("pll_bench", ROOT / "benches" / "pll.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VCTRL = np.linspace(0.1, 1.0, 19)


def band_points(offset_hz, bands=range(8)):
    return {band: (VCTRL, 7.5e9 + band * 100e6 + 300e6 * VCTRL + offset_hz) for band in bands}


# bands ramped for the calibration

@pytest.mark.parametrize("offset_hz", [0.0, -150e6, 200e6, 1e9])
def test_ramps_cover_every_search_path(offset_hz):
    every = band_points(offset_hz)
    points = {}
    rounds = 0
    while True:
        missing = bench.bands_to_measure(points, 1.2)
        if not missing:
            break
        assert not missing & set(points)
        points.update({band: every[band] for band in missing})
        rounds += 1
        assert rounds < 8
    assert len(points) < 8

    # every probe of every count-error path finds its band among the ramps
    params = LoopParameters(curves=OscillatorCurves.from_points(points, 1.2), vdd=1.2)
    full = LoopParameters(curves=OscillatorCurves.from_points(every, 1.2), vdd=1.2)
    for errors in itertools.product((-1, 0, 1), repeat=4):
        result = calibrate(counter(params, errors=errors))
        assert {band for (band, _), _ in result.measured} <= set(points)
        expected = calibrate(counter(full, errors=errors))
        assert (result.band, result.code, result.cause) == (expected.band, expected.code, expected.cause)


def test_first_ramp_is_the_first_probe():
    assert bench.bands_to_measure({}, 1.2) == {3}


def test_next_ramp_follows_the_search():
    # band 3 tops out under 8 GHz, so the search moves up to band 5, and down to band 1 when
    # band 3 starts above it
    assert bench.bands_to_measure(band_points(-200e6, [3]), 1.2) == {5}
    assert bench.bands_to_measure(band_points(400e6, [3]), 1.2) == {1}


# pump table from some codes only

def write_sweep(folder, name, vctrl, current):
    (folder / name).write_text("".join(f"{v:.6e} {i:.6e}\n" for v, i in zip(vctrl, current)))


def pump_files(folder, codes):
    vctrl = np.linspace(0, 1.2, 13)
    for code in codes:
        write_sweep(folder, f"up{code}.txt", vctrl, PUMP_CODE_CURRENTS[code] * (1 - vctrl / 2.4))
        write_sweep(folder, f"down{code}.txt", vctrl, 1.1 * PUMP_CODE_CURRENTS[code] * np.ones(13))
    return vctrl


def test_pump_table_of_two_codes(tmp_path):
    pump_files(tmp_path, [4, 9])
    table = bench.pump_table(tmp_path, [9, 4])
    assert table.up(4, 0.0) == pytest.approx(PUMP_CODE_CURRENTS[4], rel=1e-6)
    assert table.up(9, 1.2) == pytest.approx(0.5 * PUMP_CODE_CURRENTS[9], rel=1e-6)
    assert table.down(9, 0.6) == pytest.approx(1.1 * PUMP_CODE_CURRENTS[9], rel=1e-6)
    # codes left out follow their nearest measured code
    assert table.up(0, 0.0) == pytest.approx(PUMP_CODE_CURRENTS[0], rel=1e-6)
    assert table.up(15, 0.0) == pytest.approx(PUMP_CODE_CURRENTS[15], rel=1e-6)
    assert table.down(6, 0.0) / table.down(7, 0.0) == pytest.approx(
        PUMP_CODE_CURRENTS[6] / PUMP_CODE_CURRENTS[7], rel=1e-6)


def test_pump_table_needs_every_named_code(tmp_path):
    pump_files(tmp_path, [4])
    with pytest.raises(ValueError, match="not found"):
        bench.pump_table(tmp_path, [4, 5])
    with pytest.raises(ValueError, match="no pump codes"):
        bench.pump_table(tmp_path, [])


def test_pump_table_rejects_other_sweep_points(tmp_path):
    pump_files(tmp_path, [4, 5])
    write_sweep(tmp_path, "up5.txt", np.linspace(0, 1.1, 13), np.ones(13) * 1e-4)
    with pytest.raises(ValueError, match="other vctrl points"):
        bench.pump_table(tmp_path, [4, 5])


# one transient of skews

def fb_rising_edges(deck):
    points = [float(value) for value in re.search(r"vfb fs 0 pwl\(([^)]*)\)", deck).group(1).split()]
    times, levels = points[0::2], points[1::2]
    return [times[index - 1] for index in range(1, len(times)) if levels[index - 1] == 0 and levels[index] > 0]


def test_skew_sequence_edges_and_windows(tmp_path):
    (tmp_path / "netlist.spice").write_text(".subckt pfdcp a b\n.ends\n")
    corner = ch.Corner("tt", str(tmp_path / "header.spice"), str(tmp_path / "netlist.spice"), tmp_path, 1.2, 27.0)
    skews = (-10e-12, 0.0, 25e-12)
    deck = bench.skew_sequence_deck(corner, 5, 0.4, skews, repeat=3)
    rising = fb_rising_edges(deck)
    assert len(rising) == 9
    for cycle, start in enumerate(rising):
        assert start == pytest.approx(1e-9 + 4e-9 * cycle + skews[cycle // 3], abs=1e-16)
    # the last cycle of each skew is measured, from half a nanosecond before its ref edge
    for index in range(3):
        cycle = 3 * index + 2
        assert f"rise={cycle + 1} targ v(xdut.up)" in deck
        window = re.search(rf"meas tran qnet{index} integ i\(vout\) from=(\S+) to=(\S+)", deck)
        begin, end = float(window.group(1)), float(window.group(2))
        assert begin == pytest.approx(0.5e-9 + 4e-9 * cycle, abs=1e-15)
        assert end - begin == pytest.approx(4e-9, abs=1e-15)
        assert f'echo "skew_s{index} = {skews[index]:.6g}"' in deck
    assert re.search(r"tran 10p (\S+)", deck).group(1) == f"{36.6e-9:.6g}"
    # code 5 drives c0 and c2
    assert "vc0 c0 0 1.2" in deck and "vc1 c1 0 0" in deck and "vc2 c2 0 1.2" in deck


def test_skew_sequence_table(tmp_path):
    folder = tmp_path / "detector"
    folder.mkdir()
    lines = []
    for index, (skew, charge) in enumerate([(10e-12, 4.6e-15), (-10e-12, -5.3e-15), (0.0, -0.4e-15)]):
        lines += [f"skew_s{index} = {skew}", f"charge_c{index} = {charge}", f"up_s{index} = 1.3e-10",
                  f"down_s{index} = 1.2e-10"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    table = bench.detector_table({"detector": folder}, ["detector"], bench.DETECTOR_SKEWS)
    assert table[0].tolist() == [-10e-12, 0.0, 10e-12]
    offset, slope = ch.ChargeCurve(table[0], table[1], 200e-6).balance()
    assert slope == pytest.approx(5.0e-15 / 10e-12)
    assert offset == pytest.approx(0.8e-12)
    assert bench.zero_skew(table) == pytest.approx(1.2e-10)


def test_skew_sequence_table_with_a_missing_charge(tmp_path):
    folder = tmp_path / "detector"
    folder.mkdir()
    (folder / "run.log").write_text("skew_s0 = 0\nup_s0 = 1e-10\ndown_s0 = 1e-10\n")
    with pytest.raises(ValueError, match="charge_c0"):
        bench.detector_table({"detector": folder}, ["detector"], (0.0,))
