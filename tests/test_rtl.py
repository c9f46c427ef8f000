"""The sequencer's RTL bench: random requests against the reference model, and the reset test."""

import os
import re
import subprocess
from pathlib import Path

from tests.helpers import require

ROOT = Path(__file__).resolve().parents[1]


def test_rtl_bench(tmp_path):
    require("iverilog")
    require("vvp")
    run = subprocess.run(["bash", "scripts/rtl_bench.sh"], cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True, timeout=300)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE))
    assert figures == {"failures": "0", "reset_unknowns": "0"}, run.stdout
