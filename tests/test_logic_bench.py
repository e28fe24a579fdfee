import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


@pytest.mark.parametrize("text, value", [
    ("case a: pass, 3 counts\nfailures = 0\n", 0),
    ("failures = 12\n", 12),
    ("noise\nunknown_outputs = 3\nfailures = 7", 7),
])
def test_figure_found(tmp_path, text, value):
    path = tmp_path / "out.txt"
    path.write_text(text)
    assert logic.figure("failures", path) == value


@pytest.mark.parametrize("text", [
    "",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1\nfailures = 2\n",
    "case a: failures = 1 of 2\n",
])
def test_figure_missing_or_garbled(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    assert logic.figure("failures", path) is None


def test_figure_no_file(tmp_path):
    assert logic.figure("failures", tmp_path / "absent.txt") is None
