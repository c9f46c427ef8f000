"""The kit's wide-line space rules on the drawn core and on drawn cases (scripts/wide_metal_space.py)."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import CASES
from helpers import require

ROOT = Path(__file__).parents[1]
SCRIPT = ROOT / "scripts" / "wide_metal_space.py"
RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / (
    "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
CORE = ROOT / "build" / "layout" / "pa_core.gds"


def check(gds, rules=RULES):
    result = subprocess.run([require("klayout"), "-b", "-rd", f"gds={gds}", "-rd", f"rules={rules}",
                             "-r", str(SCRIPT)], capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout


def found(text):
    return sorted(re.findall(r"^\S+/(M\d\.[ef]): ([\d.]+) um", text, re.M))


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    gds = tmp_path_factory.mktemp("wide_space") / "cases.gds"
    subprocess.run([require("klayout"), "-b", "-rd", f"out={gds}", "-r", str(CASES / "wide_space" / "draw.py")],
                   check=True, timeout=600)
    return gds


def test_drawn_core_keeps_every_wide_line_space():
    if not CORE.is_file():
        pytest.fail(f"{CORE} is missing: run make layout")
    code, text = check(CORE)
    assert code == 0, text
    assert text.rstrip().endswith("wide-line space: 0 violations in pa_core (10 rules)")


def test_cases_report_each_planted_gap_once(cases):
    code, text = check(cases)
    assert code == 1
    assert found(text) == [("M1.e", "0.210"), ("M2.f", "0.500"), ("M3.e", "0.210")]
    assert "3 violations in cases" in text
    assert "at (9.000, 2.355)" in text


def test_missing_gds_cannot_run(tmp_path):
    code, text = check(tmp_path / "none.gds")
    assert code == 2
    assert "cannot run" in text


def test_rule_table_without_a_rule_cannot_run(tmp_path, cases):
    table = tmp_path / "rules.json"
    table.write_text('{"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0}}')
    code, text = check(cases, table)
    assert code == 2
    assert "has no 'M1_f'" in text
