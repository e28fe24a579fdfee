import pytest

from fumelo.bench import report, wake_cycles
from fumelo.characterise import SimulationError


def sequencer(tmp_path, line):
    path = tmp_path / "sequencer.sv"
    path.write_text(f"module sequencer;\n    localparam logic [3:0] SEARCH_ROUNDS = 4'd4;\n{line}\nendmodule\n")
    return path


# printed figures

def test_report_rounds_to_the_digits_given(capsys):
    report("first_phase_ps", 247.64, 1)
    report("first_phase_ps", -88.26, 1)
    report("relock_us", 0.98049)
    report("lock_band", 5, 0)
    assert capsys.readouterr().out.splitlines() == [
        "first_phase_ps = 247.6", "first_phase_ps = -88.3", "relock_us = 0.980", "lock_band = 5"]


def test_report_refuses_a_value_that_is_not_a_number():
    with pytest.raises(ValueError):
        report("relock_us", "0.98")


# wake-up wait

def test_wake_cycles_of_the_sequencer():
    assert wake_cycles() == 32


def test_wake_cycles_reads_the_value_given(tmp_path):
    assert wake_cycles(sequencer(tmp_path, "    localparam logic [7:0] WAKE_CYCLES = 8'd64;")) == 64
    assert wake_cycles(sequencer(tmp_path, "    localparam int WAKE_CYCLES = 16;")) == 16


def test_wake_cycles_fails_without_the_parameter(tmp_path):
    with pytest.raises(SimulationError, match="no WAKE_CYCLES"):
        wake_cycles(sequencer(tmp_path, "    localparam logic [7:0] WAIT = 8'd32;"))


def test_wake_cycles_fails_on_a_garbled_value(tmp_path):
    with pytest.raises(ValueError):
        wake_cycles(sequencer(tmp_path, "    localparam logic [7:0] WAKE_CYCLES = 8'dxx;"))


def test_wake_cycles_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        wake_cycles(tmp_path / "sequencer.sv")
