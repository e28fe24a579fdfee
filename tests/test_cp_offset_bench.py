import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cp_offset_bench", ROOT / "benches" / "cp_offset.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def printout(code, values):
    return {f"offset_ps_{millivolts}mv_c{code}": value for millivolts, value in zip(bench.LOCK_MV, values)}


def test_deck_of_one_code():
    text = "title\nforeach code 0 8 15\n  foreach vlock 300 680 850\n"
    assert bench.code_deck(text, 8) == "title\nforeach code 8\n  foreach vlock 300 680 850\n"


def test_the_committed_deck_has_one_code_loop():
    deck = bench.code_deck(bench.DECK.read_text(), 15)
    assert "foreach code 15\n" in deck and "foreach code 0 8 15" not in deck


@pytest.mark.parametrize("text", ["title\n", "foreach code 0\nforeach code 8\n"])
def test_deck_without_a_single_code_loop_fails(text):
    with pytest.raises(ValueError):
        bench.code_deck(text, 0)


def test_offsets_of_every_point():
    found = bench.offsets({0: printout(0, [-3.4, 1.0, 2.0]), 8: printout(8, [0.5, 0.6, 0.7]),
                           15: printout(15, [4.0, 5.0, 6.0])})
    assert len(found) == 9
    assert found["offset_ps_300mv_c0"] == -3.4
    assert found["offset_ps_850mv_c15"] == 6.0


def test_missing_point_fails():
    values = printout(0, [1.0, 2.0, 3.0])
    del values["offset_ps_680mv_c0"]
    with pytest.raises(ValueError, match="680mv_c0"):
        bench.offsets({0: values})


@pytest.mark.parametrize("first, second", [(-7.5, 3.0), (3.0, -7.5)])
def test_worst_is_the_largest_magnitude_in_either_order(first, second):
    assert bench.worst_offset({"a": first, "b": second}) == 7.5


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.worst_offset({})
