"""pa_seq RTL inside ngspice through d_cosim, checked edge by edge."""

import shutil
import subprocess
from pathlib import Path

import pytest

from tests.helpers import require, read_wrdata, crossings

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
SIGNALS = ["clk", "rst_n", "en", "drv_on", "rf_on", "clamp", "bias_on", "fast", "ready"]


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    require("make")
    require("iverilog")
    ngspice = require("ngspice")
    subprocess.run(["make", "-f", "mk/rtl.mk", "build/rtl/pa_seq.vvp"], cwd=ROOT, check=True)
    if not (ROOT / "build/rtl/pa_seq.vvp").is_file():
        pytest.fail("build/rtl/pa_seq.vvp was not built")

    # $ROOT is normally replaced by the bench runner.
    work = tmp_path_factory.mktemp("cosim")
    wrapper = (ROOT / "benches/pa_seq_rtl.inc").read_text()
    (work / "pa_seq_rtl.inc").write_text(wrapper.replace("$ROOT", str(ROOT)))
    shutil.copy(CASES / "pa_seq_cosim.cir", work)
    (work / ".spiceinit").write_text("set num_threads=1\nset rndseed=1\n")

    result = subprocess.run([ngspice, "-b", "pa_seq_cosim.cir"], cwd=work,
                            capture_output=True, text=True, timeout=300)
    (work / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (work / "pa_seq_cosim.txt").is_file():
        pytest.fail(f"ngspice failed, log in {work / 'ngspice.log'}")

    time, columns = read_wrdata(work / "pa_seq_cosim.txt")
    edges = {name: crossings(time, columns[name], VDD / 2) for name in SIGNALS}
    clock = [when for when, kind in edges["clk"] if kind == "rise"]

    def edge_index(when):
        return max(index for index, edge in enumerate(clock) if edge < when)

    events = {}
    for name in SIGNALS[3:]:
        events[name] = []
        for when, kind in edges[name]:
            index = edge_index(when)
            events[name].append((kind, index, when - clock[index]))
    requests = [(kind, edge_index(when) + 1) for when, kind in edges["en"]]
    for name, moves in events.items():
        print(name, [(kind, index, f"{when * 1e9:.3f} ns") for kind, index, when in moves])
    return events, requests


def moves(events, name):
    return [(kind, index) for kind, index, _ in events[name]]


def test_outputs_follow_the_clock_edges(waves):
    events, _ = waves
    for name, changes in events.items():
        for kind, index, delay in changes:
            assert 0.1e-9 < delay < 0.6e-9, f"{name} {kind} {delay * 1e9:.3f} ns after edge {index}"


def test_reset_levels(waves):
    events, _ = waves
    # The model holds its outputs low until the first clock edge under reset.
    assert moves(events, "clamp")[0] == ("rise", 0)
    for name in ["drv_on", "rf_on", "bias_on", "fast", "ready"]:
        assert all(index > 3 for _, index in moves(events, name)), name


def test_wake_and_sleep(waves):
    events, requests = waves
    (_, wake_sample), (_, sleep_sample) = requests[0], requests[1]
    start = wake_sample + 2
    stop = sleep_sample + 2

    assert moves(events, "drv_on")[:2] == [("rise", start), ("fall", stop + 2)]
    assert moves(events, "rf_on")[:2] == [("rise", start + 2), ("fall", stop)]
    assert moves(events, "clamp")[1:3] == [("fall", start + 2), ("rise", stop + 1)]
    assert moves(events, "bias_on")[:2] == [("rise", start + 3), ("fall", stop + 1)]
    assert moves(events, "fast")[:2] == [("rise", start + 3), ("fall", start + 10)]
    assert moves(events, "ready") == [("rise", start + 16), ("fall", stop)]


def test_one_clock_request(waves):
    events, requests = waves
    (_, sample) = requests[2]
    assert moves(events, "drv_on")[2:] == [("rise", sample + 2), ("fall", sample + 3)]
    assert len(moves(events, "rf_on")) == 2
    assert len(moves(events, "clamp")) == 3
    assert len(moves(events, "bias_on")) == 2
    assert len(moves(events, "fast")) == 2
