import shutil
import sys
from pathlib import Path

import pytest

from conftest import CASES

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

VALUES = CASES / "datasheet" / "values.csv"


def line_of(lines, parameter, conditions=""):
    matches = [line for line in lines if line.startswith(parameter) and conditions in line]
    assert len(matches) == 1, (parameter, matches)
    return matches[0].split()


def test_min_typ_max_over_corners():
    lines = datasheet.characteristics(datasheet.read_values(VALUES))
    # figures fall with the corner order in one row and rise in the next
    assert line_of(lines, "Output power")[-7:-3] == ["6.00", "10.00", "10.00", "dBm"]
    assert line_of(lines, "Drain efficiency")[-7:-4] == ["10.0", "10.0", "14.0"]
    assert line_of(lines, "Total supply power")[-4:-2] == ["43.4", "mW"]
    assert "5.51" in line_of(lines, "Power-down current")
    assert line_of(lines, "Peak sg13_lv device voltage", "supply ramp")[-7:-3] == ["1.200", "1.300", "1.390", "V"]
    assert line_of(lines, "Current in reset")[-7:-3] == ["0.01", "0.10", "5.80", "uA"]
    assert line_of(lines, "Worst setup slack")[-3:] == ["1.234", "ns", "flow"]


def test_mismatch_samples_are_not_corners():
    lines = datasheet.characteristics(datasheet.read_values(VALUES))
    assert "99.00" not in " ".join(lines)


def test_missing_row_fails(tmp_path):
    text = VALUES.read_text().splitlines()
    (tmp_path / "values.csv").write_text("\n".join(line for line in text if not line.startswith("pae,")))
    with pytest.raises(datasheet.DatasheetError, match="pae"):
        datasheet.characteristics(datasheet.read_values(tmp_path / "values.csv"))


def test_garbled_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES.read_text().replace("43.3665", "43.3x"))
    with pytest.raises(datasheet.DatasheetError, match="bad line"):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no sign-off table"):
        datasheet.read_values(tmp_path / "values.csv")


def test_block_replaced_between_markers(tmp_path):
    rst = tmp_path / "datasheet.rst"
    begin, end = datasheet.BEGIN.format("table"), datasheet.END.format("table")
    rst.write_text(f"head\n\n{begin}\n\nold\n\n{end}\n\ntail\n")
    datasheet.write_block(rst, "table", ["new"])
    assert rst.read_text() == f"head\n\n{begin}\n\nnew\n\n{end}\n\ntail\n"
    rst.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.write_block(rst, "table", ["new"])
