import numpy as np
import pytest

from conftest import CASES
from silepa import lp_bench, model, model_bench
from silepa.model_bench import BenchError, TopLevel, lp_agreement, small_core_tables, steady_deck, wire
from test_model import (OMEGA, POWER_TOLERANCE, R_DRAIN, SHUNT_FACTOR, STEPS, VDRAIN, linear_charges,
                        parameters, power_error, textbook_power)

LP_CASES = CASES / "model_lp"


# Drain capacitance of the idle switch

def test_added_drain_capacitance_keeps_textbook_class_e():
    # the ideal shunt, split between the switch's own drain and an idle switch beside it
    shunt = SHUNT_FACTOR / (OMEGA * R_DRAIN)
    drain_v = np.linspace(-1.0, 5.0, 4)
    charges = model.with_drain_capacitance(linear_charges(c_dd=0.3 * shunt), drain_v,
                                           np.full(drain_v.size, 0.7 * shunt))
    assert charges.c_dd == pytest.approx(np.full(charges.c_dd.shape, shunt), rel=1e-12)
    assert charges.c_gg == pytest.approx(linear_charges().c_gg)
    result = model.steady_state(parameters(charges=charges), steps=STEPS)
    assert power_error(result) < POWER_TOLERANCE


def test_added_drain_capacitance_follows_the_drain_voltage():
    charges = model.with_drain_capacitance(linear_charges(c_dd=1e-12, drain_v=(0.0, 1.0, 2.0)),
                                           np.array([-0.5, 0.5, 2.5]), np.array([3e-12, 2e-12, 0.0]))
    assert charges.c_dd[0] == pytest.approx([3.5e-12, 2.5e-12, 1.75e-12])
    assert charges.c_dd[1] == pytest.approx(charges.c_dd[0])

    # Q_d from 0 V to 2 V at the lowest gate, trapezoidal on the charges' grid
    drain = charges.drain.at(np.array([-1.0]), np.array([2.0]))[0][0]
    assert drain == pytest.approx(0.5 * (3.5 + 2.5) * 1e-12 + 0.5 * (2.5 + 1.75) * 1e-12)


@pytest.mark.parametrize("drain_v, c_dd, message", [
    (np.array([0.0, 5.0]), np.array([1e-12, 1e-12]), "short of"),
    (np.array([-1.0, 4.0]), np.array([1e-12, 1e-12]), "short of"),
    (np.array([-1.0, 5.0, 2.0]), np.array([1e-12, 1e-12, 1e-12]), "rising drain grid"),
    (np.array([-1.0, 5.0]), np.array([1e-12]), "rising drain grid")])
def test_added_drain_capacitance_must_cover_the_drain_grid(drain_v, c_dd, message):
    with pytest.raises(model.ModelError, match=message):
        model.with_drain_capacitance(linear_charges(), drain_v, c_dd)


# Rail for an output power

def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


@pytest.mark.parametrize("start", [None, 0.1, 1.5])
def test_rail_for_power_lands_on_the_model_curve(start):
    # the ideal switch follows the square law, so the rail is close to the textbook one, and
    # the model at the rail gives the target to within the tolerance
    target = dbm(textbook_power(0.6))
    rail, result = model.rail_for_power(parameters(), target, 0.1, 1.5, start=start, steps=256)
    assert abs(result.pout_dbm - target) <= model.RAIL_TOLERANCE_DB
    assert rail == pytest.approx(0.6, rel=0.01)
    again = model.steady_state(parameters(), rail, steps=256)
    assert again.pout_dbm == pytest.approx(target, abs=0.01)


def test_rail_for_power_starts_from_the_parameters_supply():
    target = dbm(textbook_power(0.8))
    rail, result = model.rail_for_power(parameters(vdrain=0.7), target, 0.1, 1.5, steps=256)
    assert result.vdrain == rail
    assert rail == pytest.approx(0.8, rel=0.01)


def test_rail_beyond_the_range_fails():
    with pytest.raises(model.ModelError, match="lies beyond"):
        model.rail_for_power(parameters(), dbm(textbook_power(3.0)), 0.1, 1.5, steps=256)
    with pytest.raises(model.ModelError, match="lies beyond"):
        model.rail_for_power(parameters(), dbm(textbook_power(0.05)), 0.1, 1.5, steps=256)


def test_rail_that_does_not_converge_fails():
    # one solve, far from the target
    with pytest.raises(model.ModelError, match="no supply within 0.002 dB of .* 1.40000 V"):
        model.rail_for_power(parameters(), dbm(textbook_power(0.6)), 0.1, 1.5, start=1.4,
                             iterations=1, steps=256)


@pytest.mark.parametrize("low, high", [(0.0, 1.0), (0.5, 0.5), (-0.1, 1.0)])
def test_rail_range_must_be_positive_and_rising(low, high):
    with pytest.raises(model.ModelError, match="not a range"):
        model.rail_for_power(parameters(), 0.0, low, high, steps=256)


# Small core on the top level

class Corner:
    def __init__(self, folder):
        self.root = self.folder = folder
        self.netlist = folder / "cells.spice"
        self.netlist.write_text((LP_CASES / "cells.spice").read_text())
        (folder / "spice").mkdir()
        (folder / "spice" / "silepa.spice").write_text((LP_CASES / "silepa.spice").read_text())
        self.vdrain = 0.24

    def includes(self, top=None):
        return f".include {self.netlist}\n.param r_core_drain=0.01 r_core_source=0.01"


def test_small_core_nets_and_wiring(tmp_path):
    top = TopLevel(Corner(tmp_path))
    small = top.small_core()
    assert small.cell == "pa_core_lp" and small.instance == "xcore_lp"
    assert small.switch_gate == "v(xdut.gate_lp)"
    assert small.probe("drain") == "v(xdut.lp_drain)"
    assert small.drain_wire == "0.05" and small.source_wire == "0.05"
    assert top.probe("drain") == "v(xdut.sw_drain)"


def test_wire_between_two_nets():
    body = "rcore_lp_drain lp_drain drain 0.05\nrtwo a b 1\nrtwo_again b a 2\nxthing a b cell\n"
    assert wire(body, "drain", "lp_drain", "top") == "0.05"
    assert wire(body, "drain", "drain", "top") is None
    with pytest.raises(BenchError, match="2 resistors between a and b"):
        wire(body, "a", "b", "top")
    with pytest.raises(BenchError, match="0 resistors between lp_drain and vss"):
        wire(body, "lp_drain", "vss", "top")


def test_small_core_missing_from_the_top_level_fails(tmp_path):
    corner = Corner(tmp_path)
    path = tmp_path / "spice" / "silepa.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("Xcore_lp")) + "\n")
    with pytest.raises(BenchError, match="0 instances of pa_core_lp"):
        TopLevel(corner).small_core()


def test_small_core_tables_hold_both_drains(tmp_path):
    # the linear small switch, 0.1 S from its gate behind 0.05 ohm of source wiring, and
    # pa_core's 2 pF drain and 1 pF Miller capacitance with its gate held
    corner = Corner(tmp_path)
    top = TopLevel(corner)
    switch, charges, main_drain = small_core_tables(corner, top, top.small_core())
    assert main_drain == pytest.approx(np.full(main_drain.shape, 3e-12), rel=1e-3)
    assert charges.c_gg == pytest.approx(np.full(charges.c_gg.shape, 0.5e-12), rel=1e-3)
    assert charges.c_gd == pytest.approx(np.full(charges.c_gd.shape, -0.1e-12), rel=1e-3)
    assert charges.c_dg == pytest.approx(np.full(charges.c_dg.shape, -0.1e-12), rel=1e-3)
    assert charges.c_dd == pytest.approx(np.full(charges.c_dd.shape, 3.4e-12), rel=1e-3)
    assert switch.current_a[-1, -1] == pytest.approx(0.1 * 1.6 / 1.005, rel=1e-4)


# Steady-state decks

def test_steady_deck_selects_the_core(tmp_path):
    corner = Corner(tmp_path)
    top = TopLevel(corner)
    ports = len(top.parsed.ports)
    for small, select, level in ((False, "low", "0"), (True, "high", "hold")):
        deck = steady_deck(corner, top.path, "test", "", ["v(rf_out)"], "test.raw", small=small)
        assert f"Rlp_on {select} lp_on 50" in deck
        assert f"Rlp {level} lp 50" in deck
        instance = next(line for line in deck.splitlines() if line.startswith("Xdut"))
        assert len(instance.split()) - 2 == ports
    assert "tran 4e-12 8e-08" in steady_deck(corner, top.path, "test", "", [], "test.raw", small=True)
    assert "tran 4e-12 4e-08" in steady_deck(corner, top.path, "test", "", [], "test.raw")


def test_lp_agreement_figures():
    result = model.Result(0.24, 1.02e-3, 61.0, 10.0, np.zeros(4), 7e-3, np.zeros(2), np.zeros(2),
                          np.zeros(2), np.zeros(2))
    figures = lp_agreement(result, {"pout_dbm": -0.05, "drain_eff_pct": 58.0})
    assert figures["lp_rail_model_v"] == 0.24
    assert figures["lp_pout_error_db"] == pytest.approx(dbm(1.02e-3) + 0.05)
    assert figures["lp_drain_eff_model_pct"] == 61.0
    assert figures["lp_drain_eff_transistor_pct"] == 58.0


# Start of the lp bench's search

class Trim:
    def __init__(self, folder):
        self.root = folder
        self.folder = folder


@pytest.fixture
def model_stubs(monkeypatch):
    monkeypatch.setattr(model_bench, "Corner", lambda root, folder: object())
    monkeypatch.setattr(model_bench, "TopLevel", lambda corner: object())
    monkeypatch.setattr(model_bench, "load_network", lambda corner: (None, 0.5))

    def answer(value):
        def small_core_model(corner, top, network, r_dc, report=print):
            if isinstance(value, Exception):
                raise value
            return None, value, model.Result(value, 1e-3, 60.0, 0.0, np.zeros(4), 7e-3, *[np.zeros(2)] * 4)
        monkeypatch.setattr(model_bench, "small_core_model", small_core_model)
    return answer


def test_start_rail_is_the_model_rail(tmp_path, model_stubs, capsys):
    model_stubs(0.2361234)
    assert lp_bench.start_rail(Trim(tmp_path)) == 0.23612
    assert (tmp_path / "model").is_dir()
    assert "info: model rail 0.23612 V" in capsys.readouterr().out


@pytest.mark.parametrize("failure", [model.ModelError("shooting did not converge"),
                                     BenchError("driver_lp_still.sp: ngspice failed")])
def test_start_rail_fails_with_the_model(tmp_path, model_stubs, failure):
    model_stubs(failure)
    with pytest.raises(lp_bench.BenchError, match="model rail"):
        lp_bench.start_rail(Trim(tmp_path))


def test_start_rail_outside_the_search_starts_at_its_end(tmp_path, model_stubs, capsys):
    model_stubs(lp_bench.RAIL_RANGE[1] + 0.031)
    assert lp_bench.start_rail(Trim(tmp_path)) == lp_bench.RAIL_RANGE[1]
    assert "search starts at" in capsys.readouterr().out
