from pathlib import Path

import pytest

from silepa import mim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mim"


def test_area_of_known_devices():
    found = mim.devices(CASES / "legal.spice")
    assert [name for name, _, _ in found] == ["xsmall", "xlarge", "xrf"]
    assert sum(w * l for _, w, l in found) == pytest.approx(900 + 5625 + 100)


def test_legal_file_passes(capsys):
    assert mim.main([str(CASES / "legal.spice")]) == 0
    assert "legal: 3 devices, 6625 um2" in capsys.readouterr().out


def test_oversize_device_fails(capsys):
    assert mim.main([str(CASES / "legal.spice"), str(CASES / "oversize.spice")]) == 1
    assert "xbig is 10000 um2, over MIM.g" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("Xc a b cap_cmim w=30u l=30u m=2", "has m="),
    ("Xc a b cap_cmim w=30u", "needs w and l"),
    ("Xc a b cap_cmim w=30q l=30u", "cannot read the length"),
])
def test_bad_device_fails(tmp_path, line, message):
    path = tmp_path / "bad.spice"
    path.write_text(f"* bad\n{line}\n")
    with pytest.raises(mim.MimError, match=message):
        mim.devices(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(mim.MimError, match="file not found"):
        mim.devices(tmp_path / "none.spice")


def test_schematics_within_mim_g():
    files = sorted((ROOT / "spice").glob("*.spice"))
    oversize = [(path.name, name) for path in files for name, w, l in mim.devices(path)
                if w * l > mim.MIM_G_UM2]
    assert not oversize
