import pytest

from fumelo import netlist


def devices_of(text):
    return [line.split() for line in netlist.merged_netlist(text).splitlines() if line.startswith("X")]


def params_of(fields):
    return {key: float(netlist.spice_number(value)) for key, value in (field.split("=") for field in fields[6:])
            if key not in ("l", "w", "pre_layout")}


def test_parallel_units_become_one_device():
    text = ("X0 ns g vss vss sg13_lv_nmos ad=2p pd=10u as=4p ps=20u w=6u l=3u\n"
            "X1 ns g vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps=4u w=6u l=3u\n")
    [device] = devices_of(text)
    assert device[:6] == ["X0", "ns", "g", "vss", "vss", "sg13_lv_nmos"]
    assert params_of(device) == pytest.approx({"ad": 1.5e-12, "as": 2.5e-12, "pd": 8e-6, "ps": 12e-6, "m": 2})


def test_a_mirrored_unit_keeps_its_junctions_on_their_nets():
    text = ("X0 ns g vss vss sg13_lv_nmos ad=3p as=1p pd=0 ps=0 w=6u l=3u\n"
            "X1 vss g ns vss sg13_lv_nmos ad=1p as=3p pd=0 ps=0 w=6u l=3u\n")
    [device] = devices_of(text)
    nets = dict(zip(("ad", "as"), (device[1], device[3])))
    params = params_of(device)
    assert params["m"] == 2
    assert params["ad" if nets["ad"] == "ns" else "as"] == pytest.approx(3e-12)
    assert params["ad" if nets["ad"] == "vss" else "as"] == pytest.approx(1e-12)


def test_existing_multipliers_weight_the_mean():
    text = ("X0 a g b vss sg13_lv_nmos ad=1p as=1p w=1u l=1u m=3\n"
            "X1 a g b vss sg13_lv_nmos ad=5p as=1p w=1u l=1u\n")
    [device] = devices_of(text)
    assert params_of(device)["m"] == 4
    assert params_of(device)["ad"] == pytest.approx(2e-12)


def test_other_gates_sizes_and_cells_stay_apart():
    text = ("X0 a g b vss sg13_lv_nmos w=1u l=1u\n"
            "X1 a h b vss sg13_lv_nmos w=1u l=1u\n"
            "X2 a g b vss sg13_lv_nmos w=2u l=1u\n"
            "X3 a g b vdd sg13_lv_pmos w=1u l=1u\n"
            ".ends\n.subckt other a b g\n"
            "X4 a g b vss sg13_lv_nmos w=1u l=1u\n")
    assert [device[0] for device in devices_of(text)] == ["X0", "X1", "X2", "X3", "X4"]


def test_a_device_with_every_terminal_on_one_net_is_dropped():
    text = "X0 vss vss vss vss sg13_lv_nmos w=6u l=3u\nX1 a vss vss vss sg13_lv_nmos w=6u l=3u\n"
    assert [device[0] for device in devices_of(text)] == ["X1"]


def test_other_lines_pass_unchanged():
    text = "* title\n.subckt c a b\nCw0 a b 1.5e-15\nX9 a b sub\nR1 a b 10\n.ends\n"
    assert netlist.merged_netlist(text) == text


def test_continued_lines_are_read():
    text = "X0 a g b vss sg13_lv_nmos w=1u\n+ l=1u ad=1p\nX1 a g b vss sg13_lv_nmos w=1u l=1u ad=3p\n"
    [device] = devices_of(text)
    assert params_of(device)["m"] == 2
    assert params_of(device)["ad"] == pytest.approx(2e-12)


@pytest.mark.parametrize("line", [
    "X0 a g b vss sg13_lv_nmos w=1u l=1u stray\n",
    "X0 a g b vss sg13_lv_nmos w=1u l=1u ad=lots\n",
])
def test_an_unreadable_transistor_fails(line):
    with pytest.raises(ValueError):
        netlist.merged_netlist(line)
