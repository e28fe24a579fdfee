import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cp_offset_bench", ROOT / "benches" / "cp_offset.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_deck_of_one_point():
    text = "title\nforeach code 0 8 15\n  foreach vlock 300 680 850\n"
    assert bench.point_deck(text, 8, 680) == "title\nforeach code 8\n  foreach vlock 680\n"


def test_the_committed_deck_has_one_loop_of_each():
    deck = bench.point_deck(bench.DECK.read_text(), 15, 300)
    assert "foreach code 15\n" in deck and "foreach vlock 300\n" in deck
    assert "foreach code 0 8 15" not in deck and "foreach vlock 300 680 850" not in deck


@pytest.mark.parametrize("text", ["title\nforeach vlock 300\n", "foreach code 0\nforeach code 8\nforeach vlock 300\n",
                                  "foreach code 0\n"])
def test_deck_without_single_loops_fails(text):
    with pytest.raises(ValueError):
        bench.point_deck(text, 0, 300)


def test_offsets_of_every_point():
    values = {(code, millivolts): {f"offset_ps_{millivolts}mv_c{code}": code + millivolts / 1000}
              for code in bench.CODES for millivolts in bench.LOCK_MV}
    values[(0, 300)]["offset_ps_300mv_c0"] = -3.4
    found = bench.offsets(values)
    assert len(found) == 9
    assert found["offset_ps_300mv_c0"] == -3.4
    assert found["offset_ps_850mv_c15"] == 15.85


def test_missing_point_fails():
    with pytest.raises(ValueError, match="680 mV"):
        bench.offsets({(0, 680): {"offset_ps_300mv_c0": 1.0}})


@pytest.mark.parametrize("first, second", [(-7.5, 3.0), (3.0, -7.5)])
def test_worst_is_the_largest_magnitude_in_either_order(first, second):
    assert bench.worst_offset({"a": first, "b": second}) == 7.5


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.worst_offset({})
