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


def run(tmp_path, case, ports="d g s g2"):
    output = tmp_path / "reduced.spice"
    code = reduce_extracted.main([str(CASES / case), "--subckt", "cell", "--ports", ports, "-o", str(output)])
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
    # the flipped finger adds its source junction to the drain's, and m carries the sum
    assert merged["ad"] == pytest.approx((1.9e-12 + 3.4e-12 + 1.9e-12) / 3, rel=1e-5)
    assert merged["as"] == pytest.approx(1.9e-12)
    assert merged["pd"] == pytest.approx((10.38e-6 + 20.68e-6 + 10.38e-6) / 3, rel=1e-5)


def test_the_margin_view_keeps_the_full_overlap(tmp_path):
    output = tmp_path / "margin.spice"
    code = reduce_extracted.main([str(CASES / "reduce_fingers.spice"), "--subckt", "cell", "--ports", "d g s g2",
                                  "--pre-layout", "1", "-o", str(output)])
    assert code == 0
    merged = devices(output.read_text())[("d", "g", "s", "s")]
    assert merged["pre_layout"] == "1"
    assert merged["m"] == 3


def test_fingers_of_unequal_width_do_not_merge(tmp_path):
    text = (CASES / "reduce_fingers.spice").read_text().replace("ps=20.68u w=10u", "ps=20.68u w=5u")
    (tmp_path / "unequal.spice").write_text(text)
    code = reduce_extracted.main([str(tmp_path / "unequal.spice"), "--subckt", "cell", "--ports", "d g s g2",
                                  "-o", str(tmp_path / "out.spice")])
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
    output = tmp_path / "fingers.spice"
    code = reduce_extracted.main([str(CASES / "reduce_fingers.spice"), "--subckt", "cell", "--ports", "d g s g2",
                                  "--per-finger", "-o", str(output)])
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
    assert reduce_extracted.main([str(tmp_path / "shuffled.spice"), "--subckt", "cell", "--ports", "d g s g2",
                                  "-o", str(tmp_path / "again.spice")]) == 0
    assert (tmp_path / "again.spice").read_text() == first
    assert "C0 d s 0.5p" in first and "C1 g s 12.5f" in first
