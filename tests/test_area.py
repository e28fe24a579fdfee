import pytest

from fumelo.area import block_areas, device_area, read_subcircuits

CELLS = """
* a stage and a pair of them
.subckt stage in out vdd vss
xn out in vss vss sg13_lv_nmos w=2u l=0.5u ng=2 $ 1 um2 of gate, fingers do not count
xp out in vdd vdd sg13_lv_pmos w=4u
+ l=0.25u m=3
xr in mid vss rppd w=0.5u l=20u
xc mid vss cap_cmim w=10u l=10u
xq vss vss mid pnpMPA a=20p p=18u
rw mid vss 1k
.ends stage
.subckt pair a b vdd vss
x1 a m vdd vss stage
x2 m b vdd vss stage
cw m vss 5f
.ends pair
"""


def test_area_of_a_known_block():
    bodies = read_subcircuits([CELLS])
    stage = device_area(bodies, "stage")
    assert stage.mos * 1e12 == pytest.approx(1.0 + 3.0)
    assert stage.rppd * 1e12 == pytest.approx(10.0)
    assert stage.cap_cmim * 1e12 == pytest.approx(100.0)
    assert stage.pnp * 1e12 == pytest.approx(20.0)
    assert stage.devices == 7
    pair = device_area(bodies, "pair")
    assert pair.total * 1e12 == pytest.approx(2 * 134.0)
    assert pair.children == {"stage": 2}


def test_area_from_files(tmp_path):
    (tmp_path / "stage.sp").write_text(CELLS)
    areas = block_areas(tmp_path, ["pair"])
    assert areas["pair"].cap_cmim * 1e12 == pytest.approx(200.0)
    with pytest.raises(ValueError, match="no .sp files"):
        block_areas(tmp_path / "empty", ["pair"])


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nxn x x x x sg13_lv_nmos l=1u\n.ends a\n", "no w="),
    (".subckt a x\nxn x x x x sg13_lv_nmos w=abc l=1u\n.ends a\n", "not a number"),
    (".subckt a x\nxn x x x x sg13_lv_nmos w=-1u l=1u\n.ends a\n", "positive"),
    (".subckt a x\nxn x y unknown\n.ends a\n", "neither"),
    (".subckt a x\nxq x x y pnpMPA p=18u\n.ends a\n", "no a="),
    (".subckt a x\nxb x a\n.ends a\n", "contains itself"),
    (".subckt a x\nxb x b m=2\n.ends a\n.subckt b x\n.ends b\n", "m= on subcircuit"),
])
def test_area_refuses_a_garbled_netlist(text, message):
    with pytest.raises(ValueError, match=message):
        device_area(read_subcircuits([text]), "a")


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nxn x x x x sg13_lv_nmos w=1u l=1u\n", "no .ends"),
    (".ends a\n", "no .subckt open"),
    (".subckt a x\n.subckt b y\n.ends b\n.ends a\n", "opens inside"),
    (".subckt a x\n.ends a\n.subckt a x\n.ends a\n", "defined twice"),
])
def test_area_refuses_broken_subcircuits(text, message):
    with pytest.raises(ValueError, match=message):
        read_subcircuits([text])


def test_area_of_an_unknown_block():
    with pytest.raises(ValueError, match="not defined"):
        device_area(read_subcircuits([CELLS]), "missing")
