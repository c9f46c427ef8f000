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


def pa_logs(tmp_path, levels):
    for corner, (h2, h3, h4, h5) in levels.items():
        folder = tmp_path / "spec" / "pa" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(
            f"info: output power 10 mW\npout_dbm = 10\nh2_dbm = {h2}\nh3_dbm = {h3}\nh4_dbm = {h4}\nh5_dbm = {h5}\n")
    return tmp_path


def test_harmonics_filter_from_the_worst_corner(tmp_path):
    levels = {corner: (-20.0, -30.0, -50.0, -45.0) for corner in datasheet.CORNERS}
    levels["ff_cold"] = (-15.0, -35.0, -38.0, -60.0)
    levels["ss_hot"] = (-25.0, -28.0, -50.0, -40.0)
    lines = datasheet.harmonics_table(pa_logs(tmp_path, levels))
    # worst, then the filter for -30 dBm and for -41.2 dBm
    assert line_of(lines, "h2")[-3:] == ["-15.0", "15.0", "26.2"]
    assert line_of(lines, "h3")[-3:] == ["-28.0", "2.0", "13.2"]
    assert line_of(lines, "h4")[-4:] == ["-38.0", "0.0", "not", "restricted"]
    assert line_of(lines, "h5")[-3:] == ["-40.0", "0.0", "1.2"]
    assert line_of(lines, "h2")[1] == "4.88"


def test_harmonics_missing_corner_fails(tmp_path):
    levels = {corner: (-20.0, -30.0, -50.0, -45.0) for corner in datasheet.CORNERS if corner != "ss_cold"}
    with pytest.raises(datasheet.DatasheetError, match="ss_cold"):
        datasheet.harmonics_table(pa_logs(tmp_path, levels))


def test_harmonics_garbled_level_fails(tmp_path):
    folder = pa_logs(tmp_path, {corner: (-20.0, -30.0, -50.0, -45.0) for corner in datasheet.CORNERS})
    log = folder / "spec" / "pa" / "tt" / "post.log"
    log.write_text(log.read_text().replace("h3_dbm = -30.0", "h3_dbm = -3O"))
    with pytest.raises(datasheet.DatasheetError, match="bad line"):
        datasheet.harmonics_table(folder)


LOADPULL = """corner,vswr,phase_deg,r_ohm,x_ohm,pout_dbm,drain_eff_pct,vpeak_v
tt,2,0,100.00,0.00,8.1,40.0,1.30
tt,2,180,25.00,0.00,11.0,45.0,1.45
tt,1.3,180,38.46,0.00,10.5,46.0,1.35
tt,1.5,180,33.33,0.00,10.7,46.0,1.40
tt,1.7,180,29.63,0.00,10.9,46.0,1.44
ff_cold,2,90,40.00,30.00,9.0,50.0,1.62
ff_cold,2,270,40.00,-30.00,9.5,52.0,1.55
ff_cold,1.3,90,47.49,13.16,10.0,50.0,1.42
ff_cold,1.5,90,46.15,19.23,10.0,50.0,1.48
ff_cold,1.7,90,44.30,24.09,10.0,50.0,1.54
"""


def test_loadpull_tables(tmp_path):
    (tmp_path / "loadpull.csv").write_text(LOADPULL)
    records = datasheet.read_loadpull(tmp_path / "loadpull.csv")
    table = datasheet.loadpull_table(records)
    assert sum(line.startswith(("tt", "ff_cold")) for line in table) == 4
    limit = datasheet.loadpull_limit(records)
    # tt holds up to 2:1; ff_cold reaches 1.5 V between 1.5 and 1.7 at its worst phase, 90 degrees
    assert line_of(limit, "tt")[-2:] == ["or", "more"]
    assert line_of(limit, "ff_cold")[1] == "90"
    assert line_of(limit, "ff_cold")[-1] == "1.57"


def test_loadpull_garbled_or_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make loadpull"):
        datasheet.read_loadpull(tmp_path / "loadpull.csv")
    (tmp_path / "loadpull.csv").write_text(LOADPULL.replace("1.62", "1.6x"))
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.read_loadpull(tmp_path / "loadpull.csv")


RUN = CASES / "datasheet" / "run"


def test_model_errors_over_corners():
    lines = datasheet.characteristics(datasheet.read_values(VALUES))
    assert line_of(lines, "Model AM-PM error")[-7:-3] == ["0.10", "0.10", "0.50", "deg"]
    assert line_of(lines, "Model second harmonic error")[-7:-4] == ["0.050", "0.250", "0.250"]


def test_model_at_low_supply_per_corner():
    lines = datasheet.model_low_supply(RUN)
    assert line_of(lines, "ss_cold") == ["ss_cold", "5.85", "5.80", "-3.45", "-3.20", "0.25",
                                         "-38.4", "-38.0", "0.40"]
    assert len([line for line in lines if line.split()[:1] and line.split()[0] in datasheet.CORNERS]) == 5


def test_model_log_without_a_low_supply_figure_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    log = tmp_path / "run" / "spec" / "model" / "ff_hot" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("h2_error_db")) + "\n")
    assert datasheet.model_corners(tmp_path / "run")
    with pytest.raises(datasheet.DatasheetError, match="no h2_error_db"):
        datasheet.model_low_supply(tmp_path / "run")


def test_loadpull_point_without_figure_is_listed_not_used(tmp_path):
    text = LOADPULL.replace("vpeak_v\n", "vpeak_v,note\n", 1)
    text = "\n".join(line + "," if line and not line.startswith("corner") else line for line in text.splitlines())
    text += "\nff_cold,2,180,25.00,0.00,,,,not settled\n"
    (tmp_path / "loadpull.csv").write_text(text)
    records = datasheet.read_loadpull(tmp_path / "loadpull.csv")
    table = datasheet.loadpull_table(records)
    assert any(line.split()[:2] == ["ff_cold", "180"] and "not settled" in line for line in table)
    # the unsettled point is not taken as the worst phase
    assert line_of(datasheet.loadpull_limit(records), "ff_cold")[1] == "90"
    (tmp_path / "loadpull.csv").write_text(text.replace(",,,,not settled", ",9.0,50.0,1.7,not settled"))
    with pytest.raises(datasheet.DatasheetError, match="note"):
        datasheet.read_loadpull(tmp_path / "loadpull.csv")


def test_low_power_rows_and_calibration():
    rows = datasheet.read_values(VALUES)
    lines = datasheet.characteristics(rows)
    assert line_of(lines, "Low-power total supply power")[-4:-2] == ["7.5", "mW"]
    assert line_of(lines, "Low-power PAE")[-7:-3] == ["10.5", "12.0", "13.0", "%"]
    calibration = datasheet.calibration_table(rows)
    assert line_of(calibration, "ss_hot") == ["ss_hot", "0.260", "11.0", "1.250", "40.0"]


def test_calibration_needs_every_corner(tmp_path):
    text = VALUES.read_text().splitlines()
    (tmp_path / "values.csv").write_text("\n".join(line for line in text if not line.startswith("lp_rail,ff_cold")))
    with pytest.raises(datasheet.DatasheetError, match="lp_rail has no figure at ff_cold"):
        datasheet.calibration_table(datasheet.read_values(tmp_path / "values.csv"))


def test_power_table_currents(tmp_path):
    path = tmp_path / "full_tt.csv"
    path.write_text("mode,corner,rail_v,pout_dbm,drain_eff_pct,pae_pct,p_total_mw,i_vdrain_ma,i_vdd_ma\n"
                    "full,tt,0.33,9.7,44.9,18.0,51.5,63.9,25.6\n")
    lines = datasheet.power_table(datasheet.read_power(path))
    assert line_of(lines, "full") == ["full", "0.330", "9.70", "44.9", "18.0", "51.5", "63.90", "25.60"]
