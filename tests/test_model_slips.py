import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).resolve().parent.parent
SLIPS = CASES / "model_slips"

# each planted slip and the model tests that must catch it
CAUGHT_BY = {
    "harmonic_network_order": ["test_harmonics_reach_the_output_in_their_own_order",
                               "test_ideal_switch_gives_textbook_power"],
    "harmonic_report_order": ["test_harmonics_reach_the_output_in_their_own_order",
                              "test_linear_gate_and_drain_match_their_harmonic_solution"],
    "am_pm_sign": ["test_am_pm_has_the_sign_of_the_phase_change",
                   "test_agreement_compares_phase_changes_and_second_harmonics"],
    "feed_resistance_dropped": ["test_ideal_switch_draws_the_textbook_dc_current_through_its_feed"],
    "push_at_zero_drain": ["test_push_is_taken_at_the_drain_voltage"],
}


def copy_project(folder):
    shutil.copytree(ROOT / "silepa", folder / "silepa", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests" / "cases").mkdir(parents=True)
    for name in ("conftest.py", "test_model.py"):
        shutil.copy(ROOT / "tests" / name, folder / "tests" / name)
    shutil.copytree(CASES / "model", folder / "tests" / "cases" / "model")
    shutil.copy(ROOT / "pyproject.toml", folder / "pyproject.toml")


def failed_tests(folder, names):
    """Names among the given model tests that fail in the copy, after every one of them ran."""
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "tests/test_model.py",
                             "-k", " or ".join(names)],
                            cwd=folder, capture_output=True, text=True, timeout=1200)
    assert result.returncode in (0, 1), result.stdout + result.stderr
    failed = {line.split("::")[1].split()[0] for line in result.stdout.splitlines()
              if line.startswith("FAILED tests/test_model.py::")}
    summary = result.stdout.strip().splitlines()[-1]
    ran = sum(int(word) for word, kind in zip(summary.split(), summary.split()[1:])
              if kind.rstrip(",") in ("passed", "failed") and word.isdigit())
    assert ran == len(names), result.stdout
    return failed


def test_every_slip_has_its_patch():
    assert sorted(path.stem for path in SLIPS.glob("*.patch")) == sorted(CAUGHT_BY)


def test_catching_tests_pass_on_a_clean_copy(tmp_path):
    copy_project(tmp_path)
    names = sorted({name for names in CAUGHT_BY.values() for name in names})
    assert failed_tests(tmp_path, names) == set()


@pytest.mark.parametrize("slip", sorted(CAUGHT_BY))
def test_slip_is_caught(tmp_path, slip):
    copy_project(tmp_path)
    patch = SLIPS / f"{slip}.patch"
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert failed_tests(tmp_path, CAUGHT_BY[slip]) == set(CAUGHT_BY[slip])
