"""The sequencer's logic bench: the testbench and the reset test on the RTL and on its cell netlist."""

import os
import re
import subprocess
from pathlib import Path

from tests.helpers import require

ROOT = Path(__file__).resolve().parents[1]


def test_rtl_bench(tmp_path):
    for tool in ["make", "yosys", "iverilog", "vvp"]:
        require(tool)
    run = subprocess.run(["bash", "scripts/rtl_bench.sh"], cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True, timeout=300)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE))
    assert figures == {"failures": "0", "reset_unknowns": "0"}, run.stdout
    for level in ["rtl", "cells"]:
        assert re.search(rf"^{level}: 0 failed checks in the testbench, 0 in the reset test, "
                         r"0 unknown outputs after reset$", run.stdout, re.MULTILINE), run.stdout
        upsets = re.search(rf"^{level}: (\d+) upsets, sleep levels after 1 to 5 edges:((?: \d+)+)$",
                           run.stdout, re.MULTILINE)
        assert upsets, run.stdout
        assert int(upsets.group(1)) == 280 == sum(map(int, upsets.group(2).split())), run.stdout
