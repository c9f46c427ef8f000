"""pa_seq RTL inside ngspice through d_cosim, checked edge by edge."""

import shutil
import subprocess
from pathlib import Path

import pytest

from tests.helpers import require, read_wrdata, crossings

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
SIGNALS = ["clk", "rst_n", "en", "lp", "drv_on", "rf_on", "clamp", "bias_on", "fast", "ready", "lp_on"]
OUTPUTS = SIGNALS[4:]
RESET_SAMPLE = 5e-9

# clk to port delays of the routed outputs, from the bridges' own comment
DELAYS_NS = {"drv_on": (0.633, 0.595), "rf_on": (0.606, 0.574), "clamp": (0.639, 0.647),
             "bias_on": (0.698, 0.647), "fast": (0.829, 0.758), "ready": (0.549, 0.525),
             "lp_on": (0.536, 0.517)}


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    require("make")
    require("iverilog")
    ngspice = require("ngspice")
    subprocess.run(["make", "-f", "mk/rtl.mk", "build/rtl/pa_seq_cosim.vvp"], cwd=ROOT, check=True)
    if not (ROOT / "build/rtl/pa_seq_cosim.vvp").is_file():
        pytest.fail("build/rtl/pa_seq_cosim.vvp was not built")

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

    # Edges before the first clock edge are the reset's, and are checked as levels.
    events = {}
    for name in OUTPUTS:
        events[name] = []
        for when, kind in edges[name]:
            if when < clock[0]:
                continue
            index = edge_index(when)
            events[name].append((kind, index, when - clock[index]))
    requests = [(kind, edge_index(when) + 1) for when, kind in edges["en"]]
    modes = [(kind, edge_index(when) + 1) for when, kind in edges["lp"]]
    for name, moves in events.items():
        print(name, [(kind, index, f"{when * 1e9:.3f} ns") for kind, index, when in moves])
    before_clock = {name: value_at(time, columns[name], RESET_SAMPLE) for name in SIGNALS}
    return events, requests, before_clock, modes


def value_at(time, values, when):
    return values[min(range(len(time)), key=lambda index: abs(time[index] - when))]


def moves(events, name):
    return [(kind, index) for kind, index, _ in events[name]]


def test_outputs_follow_the_clock_edges(waves):
    events, _, _, _ = waves
    for name, changes in events.items():
        for kind, index, delay in changes:
            expected = DELAYS_NS[name][0 if kind == "rise" else 1] * 1e-9
            assert abs(delay - expected) < 5e-12, f"{name} {kind} {delay * 1e9:.4f} ns after edge {index}"


def test_reset_levels_without_a_clock_edge(waves):
    events, _, before_clock, _ = waves
    assert before_clock["rst_n"] < 0.01 and before_clock["clk"] < 0.01
    assert abs(before_clock["clamp"] - VDD) < 0.01
    for name in ["drv_on", "rf_on", "bias_on", "fast", "ready", "lp_on"]:
        assert abs(before_clock[name]) < 0.01, name
        assert all(index > 3 for _, index in moves(events, name)), name


def test_wake_and_sleep(waves):
    events, requests, _, modes = waves
    (_, wake_sample), (_, sleep_sample) = requests[0], requests[1]
    start = wake_sample + 2
    stop = sleep_sample + 2

    assert moves(events, "drv_on")[:2] == [("rise", start), ("fall", stop + 2)]
    assert moves(events, "rf_on")[:2] == [("rise", start + 2), ("fall", stop)]
    assert moves(events, "clamp")[:2] == [("fall", start + 2), ("rise", stop + 1)]
    assert moves(events, "bias_on")[:2] == [("rise", start + 3), ("fall", stop + 1)]
    assert moves(events, "fast")[:2] == [("rise", start + 3), ("fall", start + 10)]
    assert moves(events, "ready") == [("rise", start + 16), ("fall", stop)]

    # lp rises before the request and falls partway through the burst, which keeps its core
    (_, mode_rise), (_, mode_fall) = modes
    assert mode_rise < wake_sample and start < mode_fall < stop
    assert moves(events, "lp_on")[:2] == [("rise", start), ("fall", stop + 2)]


def test_one_clock_request(waves):
    events, requests, _, _ = waves
    (_, sample) = requests[2]
    assert moves(events, "drv_on")[2:] == [("rise", sample + 2), ("fall", sample + 3)]
    assert len(moves(events, "rf_on")) == 2
    assert len(moves(events, "clamp")) == 2
    assert len(moves(events, "bias_on")) == 2
    assert len(moves(events, "fast")) == 2
    # lp is low by now, so the low-power core stays off
    assert len(moves(events, "lp_on")) == 2
