import importlib.util
import shutil
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CASES = Path(__file__).parent / "cases" / "crossings"
NAMES = ["ss_1v14_m40c", "ff_1v14_125c"]
BENCHES = ["div", "model", "outbuf", "pfdcp"]


def rows_of(block):
    """{(bench, figure, row): [cells]} of the generated table."""
    found = {}
    for line in block.splitlines():
        fields = [field.strip() for field in line.strip("|").split("|")]
        if len(fields) == 4 + len(NAMES) and fields[0] in BENCHES:
            found[(fields[0], fields[1], fields[2])] = fields[4:]
    return found


@pytest.fixture
def block():
    text, _ = crossings.table(CASES, NAMES, BENCHES, "abc1234")
    return text


# known logs, known table

def test_known_logs(block):
    rows = rows_of(block)
    assert rows[("div", "fmax_ghz", "divider_speed")] == ["7.5 missed", "11 met"]
    assert rows[("model", "lock_v", "")] == ["0.4617", "0.4312"]
    assert rows[("div", "cpu_s", "")] == ["151", "140"]
    assert rows[("outbuf", "swing_vppd", "clock_swing")][0] == "0.81 met"
    assert rows[("outbuf", "cm_max_v", "clock_common_mode_high")][0] == "0.8599 met"
    assert rows[("model", "pm_deg", "phase_margin")] == ["62.92 met", "54.3 missed"]
    assert rows[("model", "icp_ua", "")] == ["208.4", "301.7"]
    assert "from the runs of commit abc1234" in block


def test_limits_from_the_locked_rows(block):
    lines = [line for line in block.splitlines() if "| divider_speed |" in line or "| clock_common_mode_high |" in line]
    assert "| at least 9 GHz |" in lines[0]
    assert "| at most 1.05 V |" in lines[1]


def test_rows_held_at_typical_alone_are_left_out():
    names = [row.name for row in crossings.table_rows(["vco", "model", "pfdcp"])]
    assert "vco_drift" not in names and "jitter" not in names and "spur_stretch" not in names
    assert {"range_low", "tuning_slope", "bandwidth_low", "bandwidth_high", "spur", "static_phase"} <= set(names)


def test_rows_with_their_own_conditions_are_left_out():
    names = [row.name for row in crossings.table_rows(["model", "pfdcp", "relock"])]
    assert "bandwidth_ff_hot_low_supply" not in names and "spur_ref125" not in names
    assert "wake_first_phase" not in names and "bandwidth_low" in names and "spur" in names


def test_own_conditions_read_from_at():
    assert crossings.held_at_the_corner({"at": {"vlock": [0.3, 0.85]}})
    assert crossings.held_at_the_corner({})
    assert not crossings.held_at_the_corner({"at": {"temp": 125}})
    assert not crossings.held_at_the_corner({"at": {"vlock": [0.3], "ref_mhz": 125}})


def test_counts():
    _, counts = crossings.table(CASES, NAMES, BENCHES, "abc1234")
    # div, bandwidth_low and phase_margin at one crossing each, bandwidth_high at the other
    assert counts["missed"] == 4


# worst end of a range, in both orders

def test_range_judged_at_its_worst_end(block):
    rows = rows_of(block)
    # the ff log prints its high lock point first
    assert rows[("model", "bw_mhz", "bandwidth_low")] == ["2.93 / 3.57 missed", "6.12 / 5.48 met"]
    assert rows[("model", "bw_mhz", "bandwidth_high")] == ["2.93 / 3.57 met", "6.12 / 5.48 missed"]


def test_both_bounds():
    row = crossings.Row("clamp_up_current", "cp", "clamp_up_na", -1000, 1000, "nA")
    assert row.judge(-1200, 10) == "missed"
    assert row.judge(10, 1200) == "missed"
    assert row.judge(-999, 999) == "met"
    assert row.limit() == "-1000 to 1000 nA"


def test_values():
    assert crossings.parse_values(["7.5", "1.100000e+01"]) == [7.5, 11.0]
    assert crossings.parse_values(["-85.82", "-83.5"]) == [-85.82, -83.5]
    assert crossings.parse_values(["7.5", "nan"]) is None
    assert crossings.parse_values(["0.93.1"]) is None
    assert crossings.parse_values([]) is None
    assert crossings.parse_values(None) is None


# missing or garbled input fails

def test_missing_log_fails(block):
    rows = rows_of(block)
    assert rows[("pfdcp", "spur_dbc", "spur")] == ["failed", "failed"]
    assert rows[("pfdcp", "cpu_s", "")] == ["failed", "failed"]


def test_garbled_figure_fails(block):
    rows = rows_of(block)
    assert rows[("outbuf", "swing_vppd", "clock_swing")] == ["0.81 met", "failed"]
    assert rows[("outbuf", "cm_min_v", "clock_common_mode_low")][1] == "0.91 met"


def test_log_without_figures_fails(tmp_path):
    folder = tmp_path / "crossings"
    shutil.copytree(CASES, folder)
    (folder / "ss_1v14_m40c" / "div.log").write_text("signoff sim stopped before the bench ended\n")
    text, counts = crossings.table(folder, NAMES, ["div"], "abc1234")
    assert rows_of(text)[("div", "fmax_ghz", "divider_speed")] == ["failed", "11 met"]
    assert counts["failed"] == 2


def test_failed_command_fails_despite_its_printout(tmp_path):
    # a command that printed figures and then exited non-zero
    folder = tmp_path / "crossings"
    shutil.copytree(CASES, folder)
    (folder / "ff_1v14_125c" / "model.log").write_text(
        "model ff_1v14_125c: the command of bench model exited with 1: model: ngspice failed\n")
    text, _ = crossings.table(folder, NAMES, ["model"], "abc1234")
    rows = rows_of(text)
    assert rows[("model", "pm_deg", "phase_margin")] == ["62.92 met", "failed"]
    assert rows[("model", "cpu_s", "")] == ["172", "failed"]


def test_missing_printout_fails(tmp_path):
    folder = tmp_path / "crossings"
    shutil.copytree(CASES, folder)
    shutil.rmtree(folder / "ss_1v14_m40c" / "div" / "spec")
    text, _ = crossings.table(folder, NAMES, ["div"], "abc1234")
    assert rows_of(text)[("div", "fmax_ghz", "divider_speed")] == ["failed", "11 met"]


def test_unknown_crossing_fails():
    with pytest.raises(ValueError, match="nokit_cold"):
        crossings.table(CASES, ["nokit_cold"], BENCHES, "abc1234")


# README block

def test_readme_block_replaced(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\nbefore\n\n{crossings.BEGIN}\nstale table\n{crossings.END}\n\nafter\n")
    folder = tmp_path / "crossings"
    shutil.copytree(CASES, folder)
    with pytest.raises(SystemExit) as ended:
        crossings.main([str(folder), "--crossings", " ".join(NAMES), "--benches", " ".join(BENCHES),
                        "--readme", str(readme)])
    assert ended.value.code == 1
    text = readme.read_text()
    assert text.startswith("# Title\n\nbefore\n\n" + crossings.BEGIN)
    assert text.endswith(crossings.END + "\n\nafter\n")
    assert "stale table" not in text and "| div | fmax_ghz | divider_speed |" in text


def test_readme_without_markers_fails():
    with pytest.raises(ValueError, match="markers"):
        crossings.replace_block("# Title\n", "block")


def test_missing_commit_fails(tmp_path):
    folder = tmp_path / "crossings"
    shutil.copytree(CASES, folder)
    (folder / "commit").unlink()
    with pytest.raises(SystemExit, match="commit"):
        crossings.main([str(folder), "--crossings", " ".join(NAMES), "--benches", "div"])


def test_clean_run_exits_zero(tmp_path, capsys):
    crossings.main([str(CASES), "--crossings", "ff_1v14_125c", "--benches", "div"])
    assert "| div | fmax_ghz | divider_speed | at least 9 GHz | 11 met |" in capsys.readouterr().out
