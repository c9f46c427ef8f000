import importlib.util
from pathlib import Path

import pytest

from conftest import CASES

SCRIPT = Path(__file__).parents[1] / "scripts" / "reduce_extracted.py"
spec = importlib.util.spec_from_file_location("reduce_extracted", SCRIPT)
reduce_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_extracted)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            values = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:5])] = {key: reduce_extracted.number(value) if key != "pre_layout" else value
                                        for key, value in values.items()}
    return found


GEOMETRY = CASES / "reduce_fingers.geometry"


def run(tmp_path, case, ports="d g s g2", geometry=GEOMETRY, extra=()):
    output = tmp_path / "reduced.spice"
    code = reduce_extracted.main([str(CASES / case), "--geometry", str(geometry), "--subckt", "cell",
                                  "--ports", ports, *extra, "-o", str(output)])
    return code, output


def test_fingers_on_the_same_nets_merge(tmp_path):
    code, output = run(tmp_path, "reduce_fingers.spice")
    assert code == 0
    text = output.read_text()
    assert ".subckt cell d g s g2" in text
    merged = devices(text)[("d", "g", "s", "s")]
    assert merged["ng"] == 1
    assert merged["m"] == 3
    assert merged["w"] == pytest.approx(10e-6)
    assert merged["pre_layout"] == "0"


def test_junctions_come_from_the_drawn_stripes(tmp_path):
    # Magic's lines give 1.9p and 3.4p; the drawing has an end stripe and a shared stripe
    # on each side, 3.4 + 3.8 um2 and 20.68 + 20.76 um, over three fingers
    code, output = run(tmp_path, "reduce_fingers.spice")
    assert code == 0
    found = devices(output.read_text())
    merged = found[("d", "g", "s", "s")]
    assert merged["ad"] == pytest.approx(7.2e-12 / 3, rel=1e-5)
    assert merged["as"] == pytest.approx(7.2e-12 / 3, rel=1e-5)
    assert merged["pd"] == pytest.approx(41.44e-6 / 3, rel=1e-5)
    assert merged["ps"] == pytest.approx(41.44e-6 / 3, rel=1e-5)
    alone = found[("d", "g2", "s", "s")]
    assert (alone["ad"], alone["as"], alone["pd"]) == pytest.approx((3.4e-12, 3.4e-12, 20.68e-6))


def test_per_finger_junctions_come_from_the_drawing(tmp_path):
    code, output = run(tmp_path, "reduce_fingers.spice", extra=["--per-finger"])
    assert code == 0
    fingers = [line.split() for line in output.read_text().splitlines() if line.startswith("XM")]
    switch = [dict(word.split("=") for word in words[6:]) for words in fingers if words[2] == "g"]
    shares = sorted(tuple(reduce_extracted.number(values[key]) for key in ("ad", "as", "pd", "ps"))
                    for values in switch)
    assert all(value > 0 for share in shares for value in share)
    assert sum(share[0] + share[1] for share in shares) == pytest.approx(14.4e-12)
    assert sum(share[2] + share[3] for share in shares) == pytest.approx(82.88e-6)
    assert sorted(max(share[:2]) for share in shares) == pytest.approx([1.9e-12, 3.4e-12, 3.4e-12])


def test_sums_more_than_one_percent_off_the_drawing_fail():
    rows = reduce_extracted.read_geometry(GEOMETRY.read_text())
    good = (".subckt cell d g s g2\n"
            "XM0 d g s s sg13_lv_nmos w=10u ad=2.4p as=2.4p pd=13.8133u ps=13.8133u l=0.13u m=3\n"
            "XM1 d g2 s s sg13_lv_nmos w=10u ad=3.4p as=3.4p pd=20.68u ps=20.68u l=0.13u m=1\n.ends\n")
    reduce_extracted.check_sums(good, "cell", rows)
    reduce_extracted.check_sums(good.replace("ad=2.4p", "ad=2.42p"), "cell", rows)
    with pytest.raises(reduce_extracted.ReduceError, match="area on d"):
        reduce_extracted.check_sums(good.replace("ad=2.4p", "ad=2.43p"), "cell", rows)
    with pytest.raises(reduce_extracted.ReduceError, match="perimeter on s"):
        reduce_extracted.check_sums(good.replace("ps=20.68u", "ps=20.0u"), "cell", rows)
    with pytest.raises(reduce_extracted.ReduceError):
        reduce_extracted.check_sums(good.replace("m=3", "m=2"), "cell", rows)


def test_a_finger_count_that_differs_from_the_drawing_fails(tmp_path):
    text = GEOMETRY.read_text().replace("fingers=3", "fingers=4").replace(
        "stripe r1 3 s 3.4 20.68", "stripe r1 3 s 3.8 20.76\nstripe r1 4 d 3.4 20.68")
    (tmp_path / "more.geometry").write_text(text)
    code, output = run(tmp_path, "reduce_fingers.spice", geometry=tmp_path / "more.geometry")
    assert code != 0
    assert not output.exists()


@pytest.mark.parametrize("change", [
    ("stripe r1 3 s 3.4 20.68\n", ""),
    ("stripe r1 2 d 3.8 20.76", "stripe r1 2 d 3.8"),
    ("stripe r1 2 d 3.8 20.76", "stripe r1 2 d 3.8 -20.76"),
    ("stripe r1 2 d", "stripe r1 2 s"),
    ("stripe r1 1 s", "stripe r1 5 s"),
    ("fingers=3", "fingers=three"),
    ("row r2 sg13_lv_nmos", "row r2 nokit_nmos"),
    ("stripe r2 0 d 3.4 20.68", "stripe r9 0 d 3.4 20.68"),
    ("row r2 sg13_lv_nmos", "row r1 sg13_lv_nmos"),
])
def test_a_garbled_geometry_fails(tmp_path, change):
    text = GEOMETRY.read_text()
    assert change[0] in text
    (tmp_path / "garbled.geometry").write_text(text.replace(change[0], change[1]))
    code, output = run(tmp_path, "reduce_fingers.spice", geometry=tmp_path / "garbled.geometry")
    assert code != 0
    assert not output.exists()


def test_a_missing_or_empty_geometry_fails(tmp_path):
    code, output = run(tmp_path, "reduce_fingers.spice", geometry=tmp_path / "none.geometry")
    assert code != 0
    assert not output.exists()
    (tmp_path / "empty.geometry").write_text("* nothing\n")
    code, output = run(tmp_path, "reduce_fingers.spice", geometry=tmp_path / "empty.geometry")
    assert code != 0
    assert not output.exists()


def test_the_gate_feed_sits_between_the_port_and_the_fingers(tmp_path):
    wires = CASES / "reduce_wires.spice"
    code, output = run(tmp_path, "reduce_fingers.spice", extra=["--gate-feed", "g", "g_fingers", str(wires)])
    assert code == 0
    lines = output.read_text().splitlines()
    found = devices("\n".join(lines))
    assert ("d", "g_fingers", "s", "s") in found and ("d", "g2", "s", "s") in found
    assert "Rgate_feed g g_fingers 0.6 tc1={r_core_gate_tc1} scale={r_core_gate_scale}" in lines
    # coupling to the switch's own terminals moves inside, the rest stays on the port
    assert "C1 g_fingers s 12.5f" in lines
    assert "X4 g d cap_cmim l=30u w=30u" in lines


def test_a_gate_feed_without_its_value_fails(tmp_path):
    wires = tmp_path / "wires.spice"
    wires.write_text(".param r_core_drain=0.02\n")
    code, output = run(tmp_path, "reduce_fingers.spice", extra=["--gate-feed", "g", "g_fingers", str(wires)])
    assert code != 0
    assert not output.exists()


def test_the_margin_view_keeps_the_full_overlap(tmp_path):
    code, output = run(tmp_path, "reduce_fingers.spice", extra=["--pre-layout", "1"])
    assert code == 0
    merged = devices(output.read_text())[("d", "g", "s", "s")]
    assert merged["pre_layout"] == "1"
    assert merged["m"] == 3


def test_fingers_of_unequal_width_do_not_merge(tmp_path):
    text = (CASES / "reduce_fingers.spice").read_text().replace("ps=20.68u w=10u", "ps=20.68u w=5u")
    (tmp_path / "unequal.spice").write_text(text)
    code = reduce_extracted.main([str(tmp_path / "unequal.spice"), "--geometry", str(GEOMETRY), "--subckt", "cell",
                                  "--ports", "d g s g2", "-o", str(tmp_path / "out.spice")])
    assert code != 0


def test_fingers_on_other_nets_stay_apart(tmp_path):
    _, output = run(tmp_path, "reduce_fingers.spice")
    found = devices(output.read_text())
    assert set(found) == {("d", "g", "s", "s"), ("d", "g2", "s", "s")}
    assert found[("d", "g2", "s", "s")]["m"] == 1


def test_capacitors_are_kept(tmp_path):
    _, output = run(tmp_path, "reduce_fingers.spice")
    lines = output.read_text().splitlines()
    assert "C0 d s 0.5p" in lines
    assert "C1 g s 12.5f" in lines
    assert "X4 g d cap_cmim l=30u w=30u" in lines


@pytest.mark.parametrize("case", ["no_such_file.spice", "reduce_missing_ps.spice", "reduce_truncated.spice"])
def test_missing_or_garbled_input_fails(tmp_path, case):
    code, output = run(tmp_path, case, ports="d g s")
    assert code != 0
    assert not output.exists()


def test_a_port_missing_from_the_layout_fails(tmp_path):
    code, output = run(tmp_path, "reduce_fingers.spice", ports="d g s VDD")
    assert code != 0
    assert not output.exists()


def test_per_finger_keeps_every_finger(tmp_path):
    code, output = run(tmp_path, "reduce_fingers.spice", extra=["--per-finger"])
    assert code == 0
    lines = [line.split() for line in output.read_text().splitlines() if line.startswith("XM")]
    switch = [words for words in lines if words[2] == "g"]
    assert len(switch) == 3
    assert all(words[1:5] == ["d", "g", "s", "s"] and "ng=1" in words for words in switch)


def test_capacitor_order_and_orientation_do_not_matter(tmp_path):
    text = (CASES / "reduce_fingers.spice").read_text()
    shuffled = text.replace("C0 d s 0.5p", "C9 g s 12.5f").replace("C1 g s 12.5f", "C4 s d 0.5p")
    (tmp_path / "shuffled.spice").write_text(shuffled)
    code, output = run(tmp_path, "reduce_fingers.spice")
    assert code == 0
    first = output.read_text()
    assert reduce_extracted.main([str(tmp_path / "shuffled.spice"), "--geometry", str(GEOMETRY), "--subckt", "cell",
                                  "--ports", "d g s g2", "-o", str(tmp_path / "again.spice")]) == 0
    assert (tmp_path / "again.spice").read_text() == first
    assert "C0 d s 0.5p" in first and "C1 g s 12.5f" in first
