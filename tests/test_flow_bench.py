import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# timing

def test_slacks_read():
    assert flow.sta_slacks(CASES / "sta_slow.log") == {"setup_slack_ns": 7.467, "hold_slack_ns": 0.212}
    assert flow.sta_slacks(CASES / "sta_fast.log") == {"setup_slack_ns": 11.203, "hold_slack_ns": 0.041}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners(order):
    by_corner = {corner: flow.sta_slacks(CASES / f"sta_{corner}.log") for corner in order}
    assert flow.worst_slacks(by_corner) == {"setup_slack_ns": 7.467, "hold_slack_ns": 0.041}


def test_worst_hold_from_either_corner():
    slow_worse = {"slow": {"setup_slack_ns": 1.0, "hold_slack_ns": -0.3},
                  "fast": {"setup_slack_ns": 2.0, "hold_slack_ns": 0.1}}
    fast_worse = {"slow": {"setup_slack_ns": 2.0, "hold_slack_ns": 0.1},
                  "fast": {"setup_slack_ns": -1.0, "hold_slack_ns": -0.3}}
    assert flow.worst_slacks(slow_worse) == {"setup_slack_ns": 1.0, "hold_slack_ns": -0.3}
    assert flow.worst_slacks(fast_worse) == {"setup_slack_ns": -1.0, "hold_slack_ns": -0.3}


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slacks({})


@pytest.mark.parametrize("name", ["sta_unconstrained.log", "sta_garbled.log", "absent.log"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.sta_slacks(CASES / name)


@pytest.mark.parametrize("text", [
    "setup_slack_ns 1.0\nhold_slack_ns 0.1\n",
    "begin check_setup\nend check_setup\nsetup_slack_ns 1.0\n",
    "begin check_setup\nend check_setup\nsetup_slack_ns 1.0\nsetup_slack_ns 2.0\nhold_slack_ns 0.1\n",
    "begin check_setup\nend check_setup\nsetup_slack_ns x\nhold_slack_ns 0.1\n",
])
def test_incomplete_timing_report_fails(tmp_path, text):
    path = tmp_path / "sta.log"
    path.write_text(text)
    with pytest.raises(flow.ReportError):
        flow.sta_slacks(path)


# violations

def test_route_violations_counted():
    assert flow.route_violations(CASES / "route_drc.rpt") == 2


def test_clean_route_is_zero(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    assert flow.route_violations(path) == 0


@pytest.mark.parametrize("name", ["route_drc_garbled.rpt", "absent.rpt"])
def test_bad_route_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.route_violations(CASES / name)


def test_antenna_violations_counted():
    assert flow.antenna_violations(CASES / "antennas.log") == 3
    assert flow.antenna_violations(CASES / "antennas_clean.log") == 0


@pytest.mark.parametrize("name", ["antennas_garbled.log", "absent.log"])
def test_bad_antenna_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(CASES / name)


# KLayout report databases of the DRC deck, written here rather than kept as report files
DRC_REPORTS = {
    "drc.lyrdb": """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SG13G2 DRC runset</description>
 <original-file/>
 <generator>drc: script='sg13g2_minimal.lydrc'</generator>
 <top-cell>ctrl</top-cell>
 <tags>
 </tags>
 <categories>
  <category>
   <name>M1.b</name>
   <description>Min. Metal1 space = 0.18</description>
   <categories>
   </categories>
  </category>
  <category>
   <name>V1.a</name>
   <description>Min. and max. Via1 width = 0.19</description>
   <categories>
   </categories>
  </category>
 </categories>
 <cells>
  <cell>
   <name>ctrl</name>
   <variant/>
   <layout-name/>
   <references>
   </references>
  </cell>
 </cells>
 <items>
  <item>
   <tags/>
   <category>'M1.b'</category>
   <cell>ctrl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>edge-pair: (120.1,88.2;120.1,88.4)|(120.25,88.4;120.25,88.2)</value>
   </values>
  </item>
  <item>
   <tags/>
   <category>'V1.a'</category>
   <cell>ctrl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>polygon: (301.1,44.52;301.1,44.71;301.29,44.71;301.29,44.52)</value>
   </values>
  </item>
 </items>
</report-database>
""",
    "drc_clean.lyrdb": """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SG13G2 DRC runset</description>
 <original-file/>
 <generator>drc: script='sg13g2_minimal.lydrc'</generator>
 <top-cell>ctrl</top-cell>
 <tags>
 </tags>
 <categories>
 </categories>
 <cells>
  <cell>
   <name>ctrl</name>
   <variant/>
   <layout-name/>
   <references>
   </references>
  </cell>
 </cells>
 <items>
 </items>
</report-database>
""",
    "drc_garbled.lyrdb": """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SG13G2 DRC runset</description>
 <original-file/>
 <generator>drc: script='sg13g2_minimal.lydrc'</generator>
 <top-cell>ctrl</top-cell>
 <tags>
 </tags>
 <categories>
  <category>
   <name>M1.b</name>
   <description>Min. Metal1 space = 0.18</description>
   <categories>
   </categories>
  </category>
  <category>
   <name>V1.a</name>
   <description>Min. and max. Via1 width = 0.19</description>
   <categories>
   </categories>
  </category>
 </categories>
 <cells>
  <cell>
   <name>ctrl</name>
   <variant/>
   <layout-name/>
   <references>
   </references>
  </cell>
 </cells>
 <items>
  <item>
   <tags/>
   <category>'M1.b'</category>
   <cell>ctrl</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>edge-pair""",
}


def write_report(folder, name):
    path = folder / name
    path.write_text(DRC_REPORTS[name])
    return path


def test_drc_violations_counted(tmp_path):
    assert flow.drc_violations(write_report(tmp_path, "drc.lyrdb")) == 2
    assert flow.drc_violations(write_report(tmp_path, "drc_clean.lyrdb")) == 0


def test_garbled_drc_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.drc_violations(write_report(tmp_path, "drc_garbled.lyrdb"))


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.drc_violations(tmp_path / "absent.lyrdb")
