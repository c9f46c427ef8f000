"""The testbench's access to a netlist's state and control flip-flops."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import seq_flops  # noqa: E402

CONTROLS = ["lp_on", "drv_on", "rf_on", "clamp", "bias_on", "fast", "ready"]


def flop(q=True, q_n=False):
    connections = {"CLK": [2], "D": [3], "RESET_B": [4]}
    if q:
        connections["Q"] = [5]
    if q_n:
        connections["Q_N"] = [6]
    return {"type": "sg13g2_dfrbp_1", "connections": connections}


def netlist(state_names=None, controls=None, extra=None):
    cells = {"_10_": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}}
    for name in state_names or [f"state[{bit}]$_DFF_PN0_" for bit in range(3)]:
        cells[name] = flop(q_n=name.startswith("state[1]"))
    for name in controls or [f"{name}$_DFFE_PN{1 if name == 'clamp' else 0}P_" for name in CONTROLS]:
        cells[name] = flop(q=not name.startswith("clamp"), q_n=name.startswith("clamp"))
    cells.update(extra or {})
    return {"modules": {"pa_seq": {"ports": {}, "cells": cells}}}


def test_finds_the_state_and_control_flip_flops():
    state, controls = seq_flops.find_flops(netlist())
    assert state == [("state[0]$_DFF_PN0_", ["Q"]), ("state[1]$_DFF_PN0_", ["Q", "Q_N"]),
                     ("state[2]$_DFF_PN0_", ["Q"])]
    assert [name for name, _ in controls] == [f"{name}$_DFFE_PN{1 if name == 'clamp' else 0}P_"
                                              for name in CONTROLS]
    text = seq_flops.write_module(state, controls, "pa_seq_tb.dut", "routed.json")
    assert ("return {pa_seq_tb.dut.\\state[2]$_DFF_PN0_ .Q, pa_seq_tb.dut.\\state[1]$_DFF_PN0_ .Q, "
            "pa_seq_tb.dut.\\state[0]$_DFF_PN0_ .Q};") in text
    assert "force pa_seq_tb.dut.\\state[1]$_DFF_PN0_ .Q_N = ~state_bit1;" in text
    # clamp has only Q_N, which is sampled and flipped
    assert "control_value = ~pa_seq_tb.dut.\\clamp$_DFFE_PN1P_ .Q_N;" in text
    assert "force pa_seq_tb.dut.\\clamp$_DFFE_PN1P_ .Q_N = control_value;" in text
    assert "control_value = ~pa_seq_tb.dut.\\drv_on$_DFFE_PN0P_ .Q;" in text
    # lp_on at index 6, above drv_on, and an index without a flip-flop stops the run
    lp_on = text.index("            6: begin")
    assert text.index("control_value = ~pa_seq_tb.dut.\\lp_on$_DFFE_PN0P_ .Q;") > lp_on
    assert text.index("            5: begin") > lp_on
    assert "default: $fatal(1," in text
    assert text.count("release ") == 3 + 1 + 7


@pytest.mark.parametrize("build, message", [
    (lambda: netlist(state_names=[f"state[{bit}]$_DFF_PN{int(bit == 0)}_" for bit in range(3)]),
     "resets to 1"),
    (lambda: netlist(state_names=[f"state[{bit}]$_DFF_PN0_" for bit in range(5)]), "re-encoded"),
    (lambda: netlist(state_names=["state[0]$_DFF_PN0_", "state[2]$_DFF_PN0_"]), r"bits \[0, 2\]"),
    (lambda: netlist(controls=[f"{name}$_DFF_PN0_" for name in CONTROLS[:-1]]), "for ready"),
    (lambda: netlist(controls=[f"{name}$_DFF_PN0_" for name in CONTROLS[1:]]), "for lp_on"),
    (lambda: netlist(extra={"fast$_DFF_PN0_": flop()}), "two flip-flops hold fast"),
    (lambda: netlist(extra={"ready$_DFFE_PN0P_": flop(q=False)}), "has no Q or Q_N"),
    (lambda: {"modules": {"top": {"cells": {}}}}, "module pa_seq not found"),
])
def test_refuses_netlists_it_cannot_upset(build, message):
    with pytest.raises(seq_flops.NetlistError, match=message):
        seq_flops.find_flops(build())


def test_main_writes_the_module(tmp_path):
    source = tmp_path / "pa_seq.json"
    source.write_text(json.dumps(netlist()))
    output = tmp_path / "flops.sv"
    assert seq_flops.main([str(source), "-o", str(output)]) == 0
    text = output.read_text()
    assert text.startswith(f"// Flip-flops of {source} ")
    assert "module pa_seq_flops;" in text and text.rstrip().endswith("endmodule")


@pytest.mark.parametrize("content", ['{"modules": {"pa_seq": ', "", None])
def test_main_fails_on_a_garbled_or_missing_netlist(tmp_path, capsys, content):
    source = tmp_path / "pa_seq.json"
    if content is not None:
        source.write_text(content)
    output = tmp_path / "flops.sv"
    assert seq_flops.main([str(source), "-o", str(output)]) == 1
    assert "seq_flops:" in capsys.readouterr().err
    assert not output.exists()
