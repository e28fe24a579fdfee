import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "scripts" / "net_capacitance.py"
spec = importlib.util.spec_from_file_location("net_capacitance", SCRIPT)
net_capacitance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(net_capacitance)

NETLIST = """* core, extracted
.subckt core outp outn vss
X0 outp g vss vss sg13_lv_nmos w=2u l=0.13u
Cw0 outp vss 2.0e-14
Cw1 vss outp 5f
Cw2 outp outn 1.5e-15
Cw3 outn vss
+ 0.02p
.ends
"""


def test_net_totals_known_answer():
    totals = net_capacitance.net_totals(NETLIST)
    assert totals["outp"] == pytest.approx(26.5e-15)
    assert totals["outn"] == pytest.approx(21.5e-15)
    assert totals["vss"] == pytest.approx(45e-15)


def test_coupling_counts_either_order():
    to_outp = net_capacitance.coupling(NETLIST, "outp")
    assert to_outp == pytest.approx({"vss": 25e-15, "outn": 1.5e-15})
    assert net_capacitance.coupling(NETLIST, "outn")["outp"] == pytest.approx(1.5e-15)


def test_tank_shift_sign_and_size():
    inductance = 0.6e-9
    capacitance = 0.6e-12
    f_before = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    f_after = 1 / (2 * math.pi * math.sqrt(inductance * (capacitance + 30e-15)))
    assert net_capacitance.tank_shift(f_before, f_after, inductance) == pytest.approx(30e-15)
    assert net_capacitance.tank_shift(f_after, f_before, inductance) == pytest.approx(-30e-15)


def test_tank_shift_rejects_zero():
    with pytest.raises(ValueError):
        net_capacitance.tank_shift(8e9, 0.0, 0.6e-9)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        net_capacitance.net_totals("Cw0 outp vss twenty\n")
    with pytest.raises(ValueError):
        net_capacitance.net_totals("Cw0 outp\n")


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    net_capacitance.main([str(path), "outp"])
    out = capsys.readouterr().out.splitlines()
    assert out == ["wiring_ff = 46.50", "outp_ff = 26.50"]


def test_main_fails_on_missing_file_or_net(tmp_path):
    with pytest.raises(SystemExit):
        net_capacitance.main([str(tmp_path / "none.spice"), "outp"])
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    with pytest.raises(SystemExit):
        net_capacitance.main([str(path), "tankp"])
