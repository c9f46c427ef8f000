import shutil

import pytest

from conftest import CASES
from silepa.netlist import Device, NetlistError, parse, read_deck


def devices_of(text, cells=None):
    files = [("run.sp", text, True)]
    if cells is not None:
        files.append(("cells.spice", cells, False))
    return parse(files).devices()


def test_two_level_deck():
    devices = read_deck(CASES / "two_level" / "run.sp").devices()
    assert devices == [
        Device("xdut.xcore.xm1", "sg13_lv_nmos", ("rf_out", "xdut.gate", "0", "0")),
        Device("xdut.xcore.xm2", "sg13_hv_nmos", ("rf_out", "xdut.gate", "xdut.xcore.mid", "0")),
        Device("xdut.xdrv.xm3", "sg13_lv_nmos", ("xdut.gate", "rf_in", "0", "0")),
        Device("xdut.xdrv.xm4", "sg13_lv_pmos", ("xdut.gate", "rf_in", "vdd_src", "vdd_src")),
        Device("xdut.xdrv.xm5", "sg13_lv_pmos", ("xdut.xdrv.net1", "en", "vdd_src", "vdd_src")),
    ]
    assert [device.lv for device in devices] == [True, False, True, True, True]


def test_missing_cells_file(tmp_path):
    shutil.copy(CASES / "two_level" / "run.sp", tmp_path / "run.sp")
    with pytest.raises(NetlistError, match="cells.spice"):
        read_deck(tmp_path / "run.sp")


def test_other_include_is_refused(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.include other.spice\n.end\n")
    with pytest.raises(NetlistError, match="unexpected include"):
        read_deck(tmp_path / "run.sp")


def test_port_mapping_and_ground():
    text = """port mapping
xa top_in top_out gnd wrap
.subckt wrap in out vss
xb in mid vss inner
xm9 out in 0 vss sg13_lv_pmos
.ends
.subckt inner p q g
xm1 q p g g sg13_lv_nmos w=1u
.ends
"""
    assert devices_of(text) == [
        Device("xa.xb.xm1", "sg13_lv_nmos", ("xa.mid", "top_in", "0", "0")),
        Device("xa.xm9", "sg13_lv_pmos", ("top_out", "top_in", "0", "0")),
    ]


def test_global_net_is_not_prefixed():
    text = """global
.global vpwr
x1 a cell
.subckt cell n
xm1 n vpwr local vpwr sg13_lv_pmos
.ends
"""
    assert devices_of(text)[0].nets == ("a", "vpwr", "x1.local", "vpwr")


def test_continuation_and_comments():
    text = """continuation
xm1 d
* comment line in between
+ g s   ; trailing comment
+ b sg13_lv_nmos
+ w=1u l=0.13u $ dollar comment
xm2 d2 g2 s2 b2 sg13_lv_nmos params: w=1u
"""
    assert devices_of(text) == [
        Device("xm1", "sg13_lv_nmos", ("d", "g", "s", "b")),
        Device("xm2", "sg13_lv_nmos", ("d2", "g2", "s2", "b2")),
    ]


def test_title_line_is_ignored():
    assert devices_of("xm1 a b c d sg13_lv_nmos\nxm2 a b c d sg13_lv_nmos\n") == [
        Device("xm2", "sg13_lv_nmos", ("a", "b", "c", "d"))]


def test_unknown_subcircuit():
    with pytest.raises(NetlistError, match="run.sp:2: x1 uses subcircuit mystery"):
        devices_of("title\nx1 a b mystery\n")


def test_kit_leaves_are_skipped():
    text = "title\nx1 a b rsil w=1u\nx2 a b c d sg13g2_nand2_1\nx3 a b ptap1\n"
    assert devices_of(text) == []


@pytest.mark.parametrize("line, message", [
    ("1 a b 2", "cannot parse line"),
    ("x1 w=1u", "cannot parse instance line"),
    ("+ a b", "continuation line with nothing"),
    (".ends", ".ends without .subckt"),
    (".subckt open a b", "without .ends"),
    ("xm1 a b c sg13_lv_nmos", "needs 4 nodes"),
])
def test_unparseable_lines(line, message):
    with pytest.raises(NetlistError, match=message):
        devices_of(f"title\n{line}\n")


def test_port_count_mismatch():
    with pytest.raises(NetlistError, match="has 1 nodes, cell has 2 ports"):
        devices_of("title\nx1 a cell\n.subckt cell p q\n.ends\n")
