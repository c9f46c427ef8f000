import dataclasses
import json
import math

import numpy as np
import pytest
import skrf

from silepa import model
from silepa.model_bench import BenchError, echoed, echoed_table, read_wrdata

# Ideal Class E with an RF choke at 50 % duty and infinite loaded Q, from the design equations
# of "Class-E RF Power Amplifiers", N. O. Sokal, QEX, January/February 2001:
# C = 1 / (5.4466 w R), excess reactance 1.1525 R, P = 0.576801 V^2 / R, peak 3.562 V.
SHUNT_FACTOR = 1 / 5.4466
EXCESS_REACTANCE = 1.1525
POWER_FACTOR = 0.576801
PEAK_FACTOR = 3.562

F0 = model.F0
PERIOD = 1 / F0
R_DRAIN = 10.0
VDRAIN = 1.0
ON_CONDUCTANCE = 1e4
STEPS = 1024

POWER_TOLERANCE = 0.002
TURN_ON_TOLERANCE = 1e-3

# The switch changes state within one step, so the slope at turn-on converges only in
# proportion to the step: 0.09 V/T at 1024 steps, 0.02 V/T at 4096. A doubled C gives -4.4.
SLOPE_TOLERANCE = 0.2


def ideal_network(excess=EXCESS_REACTANCE, open_ohm=1e12):
    """Series reactance and a transformer from R_DRAIN to 50 ohms at f0, open at 2 f0 to 5 f0."""
    frequency = np.arange(1, model.HARMONICS + 1) * F0
    turns = math.sqrt(R_DRAIN / model.R_LOAD)
    abcd = np.zeros((frequency.size, 2, 2), dtype=complex)
    for index in range(frequency.size):
        series = 1j * excess * R_DRAIN if index == 0 else 1j * open_ohm
        abcd[index] = [[turns, series / turns], [0, 1 / turns]]
    s = skrf.network.a2s(abcd, model.R_LOAD)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=model.R_LOAD)


def ideal_content(shunt_scale=1.0, network=None):
    step = PERIOD / STEPS
    capacitance = shunt_scale * SHUNT_FACTOR / (2 * np.pi * F0 * R_DRAIN)
    switch = model.Switch(np.array([0.0, 0.5, 1.0]), np.array([0.0, 0.0, ON_CONDUCTANCE]))
    charge = model.DrainCharge(np.array([-1.0, 5.0]), np.array([-capacitance, 5 * capacitance]))
    return model.parameters_to_json(
        F0, VDRAIN, [0.0, PERIOD / 2 - step, PERIOD / 2, PERIOD - step], [1.0, 1.0, 0.0, 0.0],
        switch, charge, ideal_network() if network is None else network, 1e-6)


def write(tmp_path, content, name="parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps(content))
    return path


@pytest.fixture
def ideal(tmp_path):
    return model.read_parameters(write(tmp_path, ideal_content()))


@pytest.fixture
def ideal_result(ideal):
    return model.steady_state(ideal, steps=STEPS)


def textbook_power(vdrain=VDRAIN):
    return POWER_FACTOR * vdrain**2 / R_DRAIN


def power_error(result):
    return abs(result.pout_w / textbook_power(result.vdrain) - 1)


def turn_on(result):
    """Drain voltage and slope at turn-on, from a parabola through the last four off steps."""
    step = PERIOD / STEPS
    before = -step * np.arange(1, 5)
    fit = np.polyfit(before, result.drain_v[-2:-6:-1], 2)
    return np.polyval(fit, 0.0), np.polyval(np.polyder(fit), 0.0)


# Ideal Class E

def test_ideal_switch_gives_textbook_power(ideal_result):
    assert power_error(ideal_result) < POWER_TOLERANCE
    assert ideal_result.drain_eff_pct == pytest.approx(100, abs=0.5)


def test_ideal_switch_turns_on_at_zero_volts_and_zero_slope(ideal_result):
    volts, slope = turn_on(ideal_result)
    assert abs(volts) < TURN_ON_TOLERANCE * VDRAIN
    assert abs(slope * PERIOD / VDRAIN) < SLOPE_TOLERANCE
    assert ideal_result.drain_v.max() == pytest.approx(PEAK_FACTOR * VDRAIN, rel=0.01)


def test_ideal_switch_has_no_harmonics_at_the_output(ideal_result):
    assert np.all(ideal_result.harmonics_dbc < -150)


def test_switch_table_equal_to_conductance_gives_same_answer(ideal, ideal_result):
    drain = np.array([-1.0, 0.0, 5.0])
    table = np.outer(ideal.switch.conductance_s, drain)
    switch = model.Switch(ideal.switch.gate_v, ideal.switch.conductance_s, drain, table)
    result = model.steady_state(dataclasses.replace(ideal, switch=switch), steps=STEPS)
    assert result.pout_w == pytest.approx(ideal_result.pout_w, rel=1e-6)


def test_sweep_of_ideal_switch_is_square_law_with_flat_phase(ideal):
    supplies = np.array([0.25, 0.5, 1.0])
    reference, rows = model.sweep(ideal, supplies, reference=0.5, steps=256)
    for result, phase in rows:
        assert result.pout_w == pytest.approx(textbook_power(result.vdrain), rel=0.01)
        assert abs(phase) < 0.1


def test_gate_coupling_through_linear_network(tmp_path):
    # switch held off, gate A cos(w t), constant dQ/dv_gate = -C_gd:
    # V_1 = j w C_gd A / (Y(f0) + j w C), so the output is known in size and phase
    content = ideal_content()
    amplitude, c_gd = 0.1, 0.5e-12
    time = np.arange(256) * PERIOD / 256
    content["gate"] = {"time_s": list(time),
                       "volts": list(0.2 + amplitude * np.cos(2 * np.pi * F0 * time))}
    content["gate_coupling"] = {"gate_v": [0.0, 1.0], "drain_v": [-1.0, 5.0],
                                "dq_dvg_f": [[-c_gd, -c_gd], [-c_gd, -c_gd]]}
    parameters = model.read_parameters(write(tmp_path, content))
    result = model.steady_state(parameters, steps=STEPS)

    load = parameters.load()
    omega = 2 * np.pi * F0
    capacitance = SHUNT_FACTOR / (omega * R_DRAIN)
    expected = load.transfer[0] * 1j * omega * c_gd * amplitude / (
        load.admittance_s[0] + 1j * omega * capacitance)
    assert result.pout_w == pytest.approx(abs(expected) ** 2 / (2 * model.R_LOAD), rel=1e-3)
    assert result.phase_deg == pytest.approx(np.degrees(np.angle(expected)), abs=0.1)


# Each slip must move the answer well outside the tolerance

def test_doubled_capacitance_misses_textbook(tmp_path):
    result = model.steady_state(model.read_parameters(write(tmp_path, ideal_content(2.0))),
                                steps=STEPS)
    assert power_error(result) > 10 * POWER_TOLERANCE
    assert abs(turn_on(result)[0]) > 100 * TURN_ON_TOLERANCE * VDRAIN


def test_swapped_phase_of_network_misses_textbook(tmp_path):
    network = ideal_network()
    network.s = np.conj(network.s)
    result = model.steady_state(
        model.read_parameters(write(tmp_path, ideal_content(network=network))), steps=STEPS)
    assert power_error(result) > 10 * POWER_TOLERANCE


def test_wrong_harmonic_index_misses_textbook(ideal):
    load = ideal.load()
    shifted = dataclasses.replace(load, admittance_s=np.roll(load.admittance_s, 1),
                                  transfer=np.roll(load.transfer, 1))
    result = model.steady_state(ideal, load=shifted, steps=STEPS)
    assert not power_error(result) < 10 * POWER_TOLERANCE


# Load network

def test_series_resistor_network_seen_from_drain():
    # 10 ohm in series ahead of the 50 ohm port: Y = 1/60 S, v(rf_out)/v(drain) = 50/60
    frequency = np.arange(1, 11) * F0
    abcd = np.tile(np.array([[1, 10], [0, 1]], dtype=complex), (frequency.size, 1, 1))
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=skrf.network.a2s(abcd, 50), z0=50)
    load = model.load_from_network(network, 0.5)
    assert np.allclose(load.admittance_s, 1 / 60)
    assert np.allclose(load.transfer, 50 / 60)
    assert load.c_shunt_f == 0


def test_shunt_capacitance_is_fitted_above_the_kept_harmonics():
    frequency = np.arange(1, 11) * F0
    omega = 2 * np.pi * frequency
    capacitance = 2e-12
    abcd = np.zeros((frequency.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = 1j * omega * capacitance
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=skrf.network.a2s(abcd, 50), z0=50)
    load = model.load_from_network(network, 0.5)
    assert load.c_shunt_f == pytest.approx(capacitance, rel=1e-6)
    assert np.allclose(load.admittance_s, 1 / 50, atol=1e-9)


def test_network_short_of_the_fifth_harmonic_is_refused():
    network = ideal_network()[0:4]
    with pytest.raises(model.ModelError, match="below 5 f0"):
        model.load_from_network(network, 0.5)


# Parameter file

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not found"):
        model.read_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"f0_hz": 2.44e9, "vdrain_v": ')
    with pytest.raises(model.ModelError, match="not valid JSON"):
        model.read_parameters(path)


@pytest.mark.parametrize("section, key", [
    (None, "vdrain_v"), ("gate", "volts"), ("switch", "conductance_s"),
    ("drain_charge", "charge_c"), ("network", "r_dc_ohm"), (None, "network")])
def test_missing_key_fails(tmp_path, section, key):
    content = ideal_content()
    del (content if section is None else content[section])[key]
    with pytest.raises(model.ModelError, match=f"missing key '{key}'"):
        model.read_parameters(write(tmp_path, content))


def test_gate_coupling_of_wrong_shape_fails(tmp_path):
    content = ideal_content()
    content["gate_coupling"] = {"gate_v": [0.0, 1.0], "drain_v": [-1.0, 5.0],
                                "dq_dvg_f": [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]}
    with pytest.raises(model.ModelError, match="gate_v by drain_v"):
        model.read_parameters(write(tmp_path, content))


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_non_finite_value_fails(tmp_path, value):
    content = ideal_content()
    content["gate"]["volts"][1] = value
    with pytest.raises(model.ModelError, match="not finite"):
        model.read_parameters(write(tmp_path, content))


def test_non_finite_scalar_fails(tmp_path):
    content = ideal_content()
    content["network"]["r_dc_ohm"] = float("nan")
    with pytest.raises(model.ModelError, match="'r_dc_ohm' is not finite"):
        model.read_parameters(write(tmp_path, content))


def test_text_in_place_of_number_fails(tmp_path):
    content = ideal_content()
    content["vdrain_v"] = "0.33 V"
    with pytest.raises(model.ModelError, match="'vdrain_v' is not a number"):
        model.read_parameters(write(tmp_path, content))


# Bench's reading of ngspice output

WRDATA = """ frequency       real(v(a))      imag(v(a))
 2.44e+09  5.0e-01 -2.5e-01
 4.88e+09  2.5e-01 -1.25e-01
"""


def test_wrdata_columns_are_read(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(WRDATA)
    data = read_wrdata(path, ["real(v(a))", "imag(v(a))"])
    assert np.allclose(data["frequency"], [2.44e9, 4.88e9])
    assert np.allclose(data["imag(v(a))"], [-0.25, -0.125])


def test_wrdata_with_other_columns_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(WRDATA)
    with pytest.raises(BenchError, match="columns"):
        read_wrdata(path, ["real(v(b))", "imag(v(b))"])


@pytest.mark.parametrize("text", [WRDATA.replace("-1.25e-01", "nan"),
                                  WRDATA.replace("-1.25e-01", "x"),
                                  WRDATA.replace(" -1.25e-01", ""), ""])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_wrdata(path, ["real(v(a))", "imag(v(a))"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(BenchError, match="not written"):
        read_wrdata(tmp_path / "absent.txt", ["i(vd)"])


def test_echoed_table_is_read_by_row_and_column():
    output = "dq_dvg 0 -0.2 -7.8e-13\ndq_dvg 0 0 -7.6e-13\ndq_dvg 0.05 -0.2 -7.9e-13\n" \
             "dq_dvg 0.05 0 -7.7e-13\n"
    table = echoed_table(output, "dq_dvg", [0.0, 0.05], [-0.2, 0.0])
    assert np.allclose(table, [[-7.8e-13, -7.6e-13], [-7.9e-13, -7.7e-13]])
    with pytest.raises(BenchError, match="lacks dq_dvg"):
        echoed_table(output, "dq_dvg", [0.0, 0.1], [-0.2, 0.0])
    with pytest.raises(BenchError, match="bad line"):
        echoed_table("dq_dvg 0 0 nan?\n", "dq_dvg", [0.0], [0.0])


def test_echoed_value_is_read_once():
    assert echoed("Circuit: x\nr_dc_ohm 0.511\n", "r_dc_ohm") == pytest.approx(0.511)
    with pytest.raises(BenchError, match="0 lines"):
        echoed("Circuit: x\n", "r_dc_ohm")
    with pytest.raises(BenchError, match="not finite"):
        echoed("r_dc_ohm inf\n", "r_dc_ohm")
