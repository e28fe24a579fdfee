import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "supply_spur.py"
spec = importlib.util.spec_from_file_location("supply_spur", SCRIPT)
supply_spur = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply_spur)


def vco_run(folder, text):
    run = folder / "spec" / "vco" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    return folder


def test_table_from_a_run(tmp_path, capsys):
    folder = vco_run(tmp_path, "fmin_ghz = 7.526\npushing_mhz_v = -654\ncpu_s = 300\n")
    assert supply_spur.pushing_hz_v(folder) == pytest.approx(-654e6)
    assert supply_spur.main([f"tt={folder}"]) == 0
    row = capsys.readouterr().out.strip().splitlines()[-1].split(",")
    assert row[0] == "tt"
    assert [float(value) for value in row[1:]] == pytest.approx([-654.0, -57.67, 4.30, 2.42], abs=0.01)


@pytest.mark.parametrize("text, message", [
    ("fmin_ghz = 7.526\n", "0 lines"),
    ("pushing_mhz_v = -654\npushing_mhz_v = -650\n", "2 lines"),
    ("pushing_mhz_v = abc\n", "not a number"),
    ("pushing_mhz_v =\n", "expected one"),
])
def test_garbled_run_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        supply_spur.pushing_hz_v(vco_run(tmp_path, text))


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="0 vco run logs"):
        supply_spur.main([f"tt={tmp_path}"])
    with pytest.raises(SystemExit, match="CORNER=FOLDER"):
        supply_spur.main([str(tmp_path)])
