"""pa_seq mapped onto sg13g2 standard cells, at transistor level in ngspice."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tests.helpers import require, read_wrdata, crossings

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIGNALS = ["clk", "rst_n", "en", "lp", "drv_on", "rf_on", "clamp", "bias_on", "fast", "ready", "lp_on"]
OUTPUTS = SIGNALS[4:]
# every output but ready drives pa_pwrdn
PWRDN_INPUTS = [name for name in OUTPUTS if name != "ready"]
PORTS = "clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on"
VDD = 1.2

# the sequencer's share of the sleep current in the design notes' budget
LOGIC_SLEEP_BUDGET_UA = 1.0

sys.path.insert(0, str(ROOT / "scripts"))
import verilog_to_spice  # noqa: E402


def kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2"
    if not (path / "libs.tech/ngspice/.spiceinit").is_file():
        pytest.fail(f"no IHP SG13G2 kit under {pdk_root}")
    return path


@pytest.fixture(scope="module")
def mapped():
    require("make")
    require("yosys")
    kit()
    subprocess.run(["make", "-f", "mk/rtl.mk", "build/rtl/pa_seq_cells.spice"], cwd=ROOT, check=True)
    for name in ["pa_seq_cells.v", "pa_seq_cells.json", "pa_seq_cells.spice"]:
        if not (ROOT / "build/rtl" / name).is_file():
            pytest.fail(f"build/rtl/{name} was not built")
    return ROOT / "build/rtl"


@pytest.fixture(scope="module")
def runs(mapped, tmp_path_factory):
    ngspice = require("ngspice")
    pdk = kit()

    # The kit's start-up file loads the OSDI models and needs PDK set.
    work = tmp_path_factory.mktemp("cells")
    spiceinit = (pdk / "libs.tech/ngspice/.spiceinit").read_text()
    (work / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\nset rndseed=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")

    # Both decks run at once, one thread each.
    jobs = {}
    for case in ["wake", "leak"]:
        deck = (CASES / f"pa_seq_cells_{case}.cir").read_text().replace("$ROOT", str(ROOT))
        (work / f"{case}.cir").write_text(deck)
        log = open(work / f"{case}.log", "w")
        jobs[case] = (subprocess.Popen([ngspice, "-b", f"{case}.cir"], cwd=work, env=env,
                                       stdout=log, stderr=subprocess.STDOUT), log)
    for case, (process, log) in jobs.items():
        if process.wait(timeout=600) != 0:
            pytest.fail(f"ngspice {case} failed, log in {work / (case + '.log')}")
        log.close()
    return work


def simulate_gates(netlist, top, sources, work):
    iverilog = require("iverilog")
    vvp = require("vvp")
    models = kit() / "libs.ref/sg13g2_stdcell/verilog"
    image = work / f"{top}.vvp"
    build = subprocess.run(
        [iverilog, "-g2012", "-DGATE_LEVEL", "-s", top, "-o", str(image),
         str(models / "sg13g2_udp.v"), str(models / "sg13g2_stdcell.v"), str(netlist)]
        + [str(source) for source in sources],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([vvp, "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=300)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


# The testbench upsets the flip-flops that the netlist really holds, found by seq_flops.py.
def run_gate_level(netlist, work):
    flops = work / "pa_seq_flops.sv"
    found = subprocess.run([sys.executable, str(ROOT / "scripts/seq_flops.py"),
                            str(netlist.with_suffix(".json")), "-o", str(flops)],
                           capture_output=True, text=True)
    assert found.returncode == 0, found.stderr
    output = simulate_gates(netlist, "pa_seq_tb",
                            [ROOT / "tests/rtl/pa_seq_ref.sv", flops, ROOT / "tests/rtl/pa_seq_tb.sv"], work)
    upsets = re.search(r"^(\d+) upsets, sleep levels after 1 to 5 edges:((?: \d+)+)$", output, re.MULTILINE)
    assert upsets, output
    assert int(upsets.group(1)) == 280 == sum(map(int, upsets.group(2).split())), output
    assert re.search(r"^failures = 0$", output, re.MULTILINE), output


def test_mapped_netlist_passes_the_testbench(mapped, tmp_path):
    run_gate_level(mapped / "pa_seq_cells.v", tmp_path)


def routed_netlist():
    routed = ROOT / "build/flow/pa_seq_routed.v"
    for path in [routed, routed.with_suffix(".json")]:
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing; run make flow")
    return routed


# in the order that mk/flow.mk gives and the top level's instance uses
def test_routed_spice_keeps_the_sequencer_ports():
    routed = routed_netlist().with_suffix(".spice")
    if not routed.is_file():
        pytest.fail(f"{routed.relative_to(ROOT)} is missing; run make flow")
    make = (ROOT / "mk/flow.mk").read_text()
    ports = re.search(r"^SEQUENCER_PORTS := (.+)$", make, re.MULTILINE).group(1).split()
    assert ports == PORTS.split()
    subckt = re.search(r"^\.subckt pa_seq_routed (.+)$", routed.read_text(), re.MULTILINE)
    assert subckt and subckt.group(1).split() == ports + ["VDD", "VSS"]


# fill and antenna cells included, as the sleep bench simulates them
def test_routed_netlist_passes_the_testbench(tmp_path):
    run_gate_level(routed_netlist(), tmp_path)


def test_routed_netlist_resets_without_a_clock(tmp_path):
    output = simulate_gates(routed_netlist(), "pa_seq_reset_tb", [ROOT / "tests/rtl/pa_seq_reset_tb.sv"], tmp_path)
    assert re.search(r"^reset at power-up, clock still: 0 unknown outputs$", output, re.MULTILINE), output
    assert re.search(r"^reset_unknowns = 0$", output, re.MULTILINE), output
    assert re.search(r"^failures = 0$", output, re.MULTILINE), output


def test_wake_and_sleep_at_tt(runs):
    time, columns = read_wrdata(runs / "pa_seq_cells_wake.txt")
    edges = {name: crossings(time, columns[name], VDD / 2) for name in SIGNALS}
    clock = [when for when, kind in edges["clk"] if kind == "rise"]

    def edge_index(when):
        return max(index for index, edge in enumerate(clock) if edge < when)

    moves = {}
    for name in OUTPUTS:
        moves[name] = []
        for when, kind in edges[name]:
            index = edge_index(when)
            assert 0.05e-9 < when - clock[index] < 1e-9, f"{name} {kind} late after edge {index}"
            moves[name].append((kind, index))
        print(name, moves[name])

    (rise, _), (fall, _) = edges["en"]
    start = edge_index(rise) + 3
    stop = edge_index(fall) + 3
    assert moves["drv_on"] == [("rise", start), ("fall", stop + 2)]
    assert moves["rf_on"] == [("rise", start + 2), ("fall", stop)]
    assert moves["clamp"] == [("fall", start + 2), ("rise", stop + 1)]
    assert moves["bias_on"] == [("rise", start + 3), ("fall", stop + 1)]
    assert moves["fast"] == [("rise", start + 3), ("fall", start + 10)]
    assert moves["ready"] == [("rise", start + 16), ("fall", stop)]
    # lp falls partway through the burst, and lp_on holds until drv_on falls
    assert len(edges["lp"]) == 2 and start < edge_index(edges["lp"][1][0]) < stop
    assert moves["lp_on"] == [("rise", start), ("fall", stop + 2)]

    # Sleep levels near the rails at the end
    final = {name: columns[name][-1] for name in OUTPUTS}
    for name, value in final.items():
        target = VDD if name == "clamp" else 0.0
        assert abs(value - target) < 0.02 * VDD, f"{name} ends at {value:.3f} V"


def test_sleep_current_at_ff_hot(runs):
    log = (runs / "leak.log").read_text()
    current = float(re.search(r"sleep supply current (\S+) A", log).group(1))
    print(f"sleep supply current {-current * 1e6:.3f} uA")
    assert 0 < -current * 1e6 < LOGIC_SLEEP_BUDGET_UA
    assert float(re.search(r"clamp_sleep\s*=\s*(\S+)", log).group(1)) > 1.3
    assert float(re.search(r"drv_on_sleep\s*=\s*(\S+)", log).group(1)) < 0.02
    assert float(re.search(r"lp_on_sleep\s*=\s*(\S+)", log).group(1)) < 0.02


# Converter checks on small hand-made netlists
def tiny_netlist(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "netnames": {},
        "cells": cells,
    }}}


PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}
INV = {"port_directions": {"A": "input", "Y": "output"}}
NAND = {"port_directions": {"A": "input", "B": "input", "Y": "output"}}


def test_converter_orders_pins_from_the_spice_library():
    cells = {"u1": dict(INV, type="sg13g2_inv_1", connections={"A": [2], "Y": [3]})}
    text = verilog_to_spice.convert(tiny_netlist(cells), PINS, "tiny")
    assert ".subckt tiny a y VDD VSS" in text
    assert "X0 y a VDD VSS sg13g2_inv_1" in text


def test_converter_takes_the_port_order_given():
    cells = {"u1": dict(INV, type="sg13g2_inv_1", connections={"A": [2], "Y": [3]})}
    text = verilog_to_spice.convert(tiny_netlist(cells), PINS, "tiny", port_order=["y", "a"])
    assert ".subckt tiny y a VDD VSS" in text
    with pytest.raises(verilog_to_spice.NetlistError, match="do not match"):
        verilog_to_spice.convert(tiny_netlist(cells), PINS, "tiny", port_order=["a", "b"])


# As the routed netlist has them: a fill cell without pins, and a clock tree's dummy load
# whose output is left open, its direction known only from the Liberty blackbox.
def test_converter_keeps_fill_cells_and_open_outputs():
    cells = {
        "u1": dict(INV, type="sg13g2_inv_1", connections={"A": [2], "Y": [3]}),
        "fill": {"type": "sg13g2_fill_1", "port_directions": {}, "connections": {}},
        "load": {"type": "sg13g2_inv_1", "port_directions": {"A": "input"}, "connections": {"A": [2]}},
    }
    netlist = tiny_netlist(cells)
    netlist["modules"]["sg13g2_inv_1"] = {
        "attributes": {"blackbox": "00000000000000000000000000000001"},
        "ports": {"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": [3]}},
    }
    pins = dict(PINS, sg13g2_fill_1=["VDD", "VSS"])
    text = verilog_to_spice.convert(netlist, pins, "tiny")
    assert "VDD VSS sg13g2_fill_1" in text
    assert re.search(r"^X\d+ open\d+_Y a VDD VSS sg13g2_inv_1$", text, re.MULTILINE), text


@pytest.mark.parametrize("cells, message", [
    ({"u1": dict(INV, type="sg13g2_buf_1", connections={"A": [2], "Y": [3]})}, "no SPICE subcircuit"),
    ({"u1": dict(NAND, type="sg13g2_nand2_1", connections={"A": [2], "B": ["1"], "Y": [3]})}, "constant"),
    ({"u1": dict(NAND, type="sg13g2_nand2_1", connections={"A": [2], "B": [9], "Y": [3]})}, "floats"),
    ({"u1": dict(NAND, type="sg13g2_nand2_1", connections={"A": [2], "Y": [3]})}, "not connected"),
    ({"u1": dict(INV, type="sg13g2_inv_1", connections={"A": [2], "Z": [3]})}, "pin Z"),
])
def test_converter_refuses_what_it_cannot_map(cells, message):
    with pytest.raises(verilog_to_spice.NetlistError, match=message):
        verilog_to_spice.convert(tiny_netlist(cells), PINS, "tiny")


def test_converter_on_the_mapped_sequencer(mapped):
    netlist = json.loads((mapped / "pa_seq_cells.json").read_text())
    module = netlist["modules"]["pa_seq"]
    flop_pins = {
        bits[0]: f"{cell['type']}.{pin}"
        for cell in module["cells"].values() if cell["type"].startswith("sg13g2_dfrbp")
        for pin, bits in cell["connections"].items() if pin in ("Q", "Q_N")
    }
    for name in OUTPUTS:
        assert module["ports"][name]["bits"][0] in flop_pins, f"{name} is not a flip-flop output"
    text = (mapped / "pa_seq_cells.spice").read_text()
    assert f".subckt pa_seq_cells {PORTS} VDD VSS" in text


# Output loads and the bridges' edges

SDC = ROOT / "flow/pa_seq/constraint.sdc"
BRIDGES = ROOT / "benches/pa_seq_rtl.inc"


def sdc_loads():
    return {port: float(load) * 1e3 for load, port in
            re.findall(r"^set_load ([\d.]+) \[get_ports (\w+)\]$", SDC.read_text(), re.MULTILINE)}


def test_sdc_loads_cover_pa_pwrdn_at_tt(tmp_path):
    ngspice = require("ngspice")
    pdk = kit()
    models = pdk / "libs.tech/ngspice/models"
    (tmp_path / ".spiceinit").write_text((pdk / "libs.tech/ngspice/.spiceinit").read_text()
                                         + "\nset num_threads=1\n")
    (tmp_path / "corner.inc").write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerCAP.lib cap_typ", f".lib {models}/cornerRES.lib res_typ",
        ".temp 27", ".param vdd=1.2", f".include {ROOT}/spice/pa_pwrdn.spice", ""]))
    (tmp_path / "pin_load.sp").write_text((ROOT / "benches/pin_load.sp").read_text())
    run = subprocess.run([ngspice, "-b", "pin_load.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300, env=dict(os.environ, PDK="ihp-sg13g2"))
    loads = {name: float(value) for name, value in
             re.findall(r"^load_(\w+)_ff = (\S+)$", run.stdout, re.MULTILINE)}
    print(loads)
    assert sorted(loads) == sorted(PWRDN_INPUTS), run.stdout + run.stderr
    constrained = sdc_loads()
    assert sorted(constrained) == sorted(OUTPUTS)
    for name, load in loads.items():
        assert load < constrained[name] < 1.3 * load + 1, (name, load, constrained[name])
    # fast drives about 0.17 pF of gates, both cores' fast dividers
    assert 150 < loads["fast"] < 190


def test_bridges_follow_the_routed_outputs(tmp_path):
    openroad = require("openroad")
    if not (ROOT / "build/flow/results/ihp-sg13g2/pa_seq/base/6_final.odb").is_file():
        pytest.fail("the routed sequencer is missing; run make flow")
    run = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit",
                          "flow/pa_seq/output_edges.tcl"], cwd=ROOT, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    timed = re.findall(r"^(\w+)\s+(\w+)\s+delay rise ([\d.]+) fall ([\d.]+)\s+transition rise ([\d.]+) "
                       r"fall ([\d.]+)$", run.stdout, re.MULTILINE)
    assert [row[0] for row in timed] == OUTPUTS, run.stdout
    text = BRIDGES.read_text()
    for port, cell, *values in timed:
        delays = re.search(rf"^\*\s+{port}\s+(\w+)\s+(\d+)/(\d+) ps\s+(\d+)/(\d+) ps$", text, re.MULTILINE)
        assert delays, f"no line for {port} in the bridges' table"
        assert delays.group(1) == cell, (port, delays.group(1), cell)
        for written, timed_ns in zip(delays.groups()[1:], values):
            assert abs(int(written) - 1e3 * float(timed_ns)) <= 1, (port, written, timed_ns)


def test_output_edges_needs_the_routed_result(tmp_path):
    openroad = require("openroad")
    (tmp_path / "flow/pa_seq").mkdir(parents=True)
    shutil.copy(ROOT / "flow/pa_seq/output_edges.tcl", tmp_path / "flow/pa_seq")
    run = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit",
                          "flow/pa_seq/output_edges.tcl"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode != 0
    assert "6_final.odb is missing" in run.stdout + run.stderr
