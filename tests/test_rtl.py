"""Directed testbench of the pa_seq RTL under Icarus."""

import subprocess
from pathlib import Path

import pytest

from tests.helpers import require

ROOT = Path(__file__).resolve().parents[1]


def test_pa_seq_testbench(tmp_path):
    iverilog = require("iverilog")
    vvp = require("vvp")
    image = tmp_path / "pa_seq_tb.vvp"

    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", "pa_seq_tb", "-o", str(image),
         str(ROOT / "rtl/pa_seq.sv"), str(ROOT / "tests/rtl/pa_seq_tb.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run([vvp, "-n", str(image)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    summary = [line for line in run.stdout.splitlines() if line.endswith("failed")]
    assert summary and summary[-1].endswith(" 0 failed"), run.stdout
