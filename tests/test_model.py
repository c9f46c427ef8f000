import dataclasses
import json
import math

import numpy as np
import pytest
import skrf

from conftest import CASES
from silepa import model
from silepa.model_bench import (BenchError, TopLevel, agreement, check_charges, class_e_drain,
                                core_tables, echoed, echoed_table, held, held_class_e, read_wrdata,
                                window)

# Ideal Class E with an RF choke at 50 % duty and infinite loaded Q, from the design equations
# of "Class-E RF Power Amplifiers", N. O. Sokal, QEX, January/February 2001:
# C = 1 / (5.4466 w R), excess reactance 1.1525 R, P = 0.576801 V^2 / R, peak 3.562 V,
# DC input resistance 1.7337 R.
SHUNT_FACTOR = 1 / 5.4466
EXCESS_REACTANCE = 1.1525
POWER_FACTOR = 0.576801
PEAK_FACTOR = 3.562
DC_RESISTANCE_FACTOR = 1.7337

# Load current I_m sin(wt + phi) with the switch on over the first half period, tan(phi) = -2/pi,
# from "Idealized operation of the class E tuned power amplifier", F. H. Raab, IEEE
# Transactions on Circuits and Systems, December 1977.
LOAD_PHASE_DEG = -32.482

F0 = model.F0
PERIOD = 1 / F0
OMEGA = 2 * np.pi * F0
R_DRAIN = 10.0
VDRAIN = 1.0
ON_CONDUCTANCE = 1e4
STEPS = 1024
STIFF_OHM = 1e-6

POWER_TOLERANCE = 0.002
TURN_ON_TOLERANCE = 1e-3

# The switch changes state within one step, so the slope at turn-on converges only in
# proportion to the step: 0.09 V/T at 1024 steps, 0.02 V/T at 4096. A doubled C gives -4.4.
SLOPE_TOLERANCE = 0.2

# The square gate crosses the switch's midpoint half a step before each edge.
HALF_STEP_DEG = 180 / STEPS


# Parts

def two_port(frequency, abcd):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=skrf.network.a2s(abcd, model.R_LOAD), z0=model.R_LOAD)


def ideal_network(excess=EXCESS_REACTANCE, harmonic_ohm=None):
    """Series reactance and a transformer from R_DRAIN to 50 ohms at f0.

    At 2 f0 to 5 f0 the network is open, or a series resistance harmonic_ohm[k - 2] to the
    50 ohm port, which passes a little of each harmonic to the output.
    """
    frequency = np.arange(1, model.HARMONICS + 1) * F0
    turns = math.sqrt(R_DRAIN / model.R_LOAD)
    abcd = np.zeros((frequency.size, 2, 2), dtype=complex)
    abcd[0] = [[turns, 1j * excess * R_DRAIN / turns], [0, 1 / turns]]
    for index in range(1, frequency.size):
        series = 1j * 1e12 if harmonic_ohm is None else harmonic_ohm[index - 1]
        abcd[index] = [[1, series], [0, 1]]
    return two_port(frequency, abcd)


def series_network(impedance):
    """A series impedance at each harmonic ahead of the 50 ohm port, from 1 f0 to 10 f0."""
    frequency = np.arange(1, 11) * F0
    abcd = np.zeros((frequency.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = impedance(np.arange(1, 11))
    return two_port(frequency, abcd)


def ideal_switch():
    """Conductance 0 below 0.5 V of gate, rising to ON_CONDUCTANCE at 1 V, linear in the drain."""
    drain = np.array([-1.0, 5.0])
    return model.Switch(np.array([0.0, 0.5, 1.0]), drain,
                        np.outer([0.0, 0.0, ON_CONDUCTANCE], drain))


def open_switch():
    return model.Switch(np.array([-1.0, 2.0]), np.array([-1.0, 5.0]), np.zeros((2, 2)))


def linear_charges(c_gg=1e-12, c_gd=0.0, c_dg=0.0, c_dd=None, drain_v=(-1.0, 5.0)):
    """Capacitances constant over the grid unless given as a function of the drain voltage."""
    drain_v = np.asarray(drain_v, dtype=float)
    gate_v = np.array([-1.0, 2.0])

    def table(value):
        values = value(drain_v) if callable(value) else np.full(drain_v.size, float(value))
        return np.tile(values, (gate_v.size, 1))

    shunt = SHUNT_FACTOR / (OMEGA * R_DRAIN) if c_dd is None else c_dd
    return model.Charges(gate_v, drain_v, table(c_gg), table(c_gd), table(c_dg), table(shunt))


def stiff_source(time, volts):
    return model.Source(np.asarray(time, dtype=float), np.asarray(volts, dtype=float),
                        np.full(model.HARMONICS, STIFF_OHM + 0j), STIFF_OHM)


def square_gate():
    step = PERIOD / STEPS
    return stiff_source([0.0, PERIOD / 2 - step, PERIOD / 2, PERIOD - step], [1.0, 1.0, 0.0, 0.0])


def sampled_source(waveform, points=256):
    time = np.arange(points) * PERIOD / points
    return stiff_source(time, waveform(time))


def parameters(switch=None, charges=None, source=None, network=None, r_dc_ohm=1e-6, vdrain=VDRAIN):
    return model.Parameters(F0, vdrain, switch or ideal_switch(), charges or linear_charges(),
                            source or square_gate(), network or ideal_network(), r_dc_ohm)


def content(**parts):
    p = parameters(**parts)
    return model.parameters_to_json(p.f0, p.vdrain, p.switch, p.charges, p.source, p.network,
                                    p.r_dc_ohm)


def write(tmp_path, data, name="parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def ideal(tmp_path):
    return model.read_parameters(write(tmp_path, content()))


@pytest.fixture
def ideal_result(ideal):
    return model.steady_state(ideal, steps=STEPS)


def textbook_power(vdrain=VDRAIN):
    return POWER_FACTOR * vdrain**2 / R_DRAIN


def power_error(result, expected=None):
    return abs(result.pout_w / (expected or textbook_power(result.vdrain)) - 1)


def turn_on(result):
    """Drain voltage and slope at turn-on, from a parabola through the last four off steps."""
    step = PERIOD / STEPS
    before = -step * np.arange(1, 5)
    fit = np.polyfit(before, result.drain_v[-2:-6:-1], 2)
    return np.polyval(fit, 0.0), np.polyval(np.polyder(fit), 0.0)


def output(result):
    """Output phasor at f0 of a result."""
    return math.sqrt(2 * model.R_LOAD * result.pout_w) * np.exp(1j * np.radians(result.phase_deg))


# Ideal Class E

def test_ideal_switch_gives_textbook_power(ideal_result):
    assert power_error(ideal_result) < POWER_TOLERANCE
    assert ideal_result.drain_eff_pct == pytest.approx(100, abs=0.5)


def test_ideal_switch_turns_on_at_zero_volts_and_zero_slope(ideal_result):
    volts, slope = turn_on(ideal_result)
    assert abs(volts) < TURN_ON_TOLERANCE * VDRAIN
    assert abs(slope * PERIOD / VDRAIN) < SLOPE_TOLERANCE
    assert ideal_result.drain_v.max() == pytest.approx(PEAK_FACTOR * VDRAIN, rel=0.01)


def test_ideal_output_follows_the_load_current(ideal_result):
    # the network's input current, -I_m sin(wt + phi), reaches rf_out through the transformer
    expected = LOAD_PHASE_DEG + 90 + HALF_STEP_DEG
    assert ideal_result.phase_deg == pytest.approx(expected, abs=0.05)


def test_ideal_switch_has_no_harmonics_at_the_output(ideal_result):
    assert np.all(ideal_result.harmonics_dbc < -150)


def test_ideal_switch_draws_the_textbook_dc_current_through_its_feed():
    # Sokal's DC input resistance in series with the feed's own resistance
    feed = 0.5 * R_DRAIN
    input_resistance = DC_RESISTANCE_FACTOR * R_DRAIN
    result = model.steady_state(parameters(r_dc_ohm=feed), steps=STEPS)
    assert result.i_dc == pytest.approx(VDRAIN / (input_resistance + feed), rel=POWER_TOLERANCE)
    drain_mean = VDRAIN - feed * result.i_dc
    assert power_error(result, textbook_power(drain_mean)) < POWER_TOLERANCE
    assert drain_mean / result.i_dc == pytest.approx(input_resistance, rel=POWER_TOLERANCE)


def textbook_drain_levels(points=8192):
    """|V_k| / |V_1| of the ideal drain waveform, from its closed form over the off half."""
    theta = 2 * np.pi * np.arange(points) / points
    amplitude = math.sqrt(1 + math.pi**2 / 4)
    phase = math.radians(LOAD_PHASE_DEG)
    off = theta - np.pi
    drain = np.where(theta >= np.pi, off + amplitude * (np.cos(off + phase) - math.cos(phase)), 0.0)
    spectrum = np.abs(np.fft.rfft(drain))
    return spectrum[1:model.HARMONICS + 1] / spectrum[1]


def test_harmonics_reach_the_output_in_their_own_order():
    # 10 kohm to 40 kohm per harmonic in series to the port barely loads the drain, so each
    # output harmonic is the textbook drain harmonic times the network's own transfer
    harmonic_ohm = 1e4 * np.array([1.0, 4.0, 2.0, 3.0])
    network = ideal_network(harmonic_ohm=harmonic_ohm)
    feed = 0.3 * R_DRAIN
    result = model.steady_state(parameters(network=network, r_dc_ohm=feed), steps=STEPS)

    load = model.load_from_network(network, feed)
    expected = 20 * np.log10(textbook_drain_levels()[1:] * np.abs(load.transfer[1:] / load.transfer[0]))
    assert result.harmonics_dbc == pytest.approx(expected, abs=0.05)
    input_resistance = DC_RESISTANCE_FACTOR * R_DRAIN
    assert result.i_dc == pytest.approx(VDRAIN / (input_resistance + feed), rel=POWER_TOLERANCE)


def test_switch_table_slopes_give_the_same_answer_on_a_finer_grid(ideal_result):
    drain = np.linspace(-1.0, 5.0, 7)
    gate = np.linspace(0.0, 1.0, 11)
    conductance = np.interp(gate, [0.0, 0.5, 1.0], [0.0, 0.0, ON_CONDUCTANCE])
    switch = model.Switch(gate, drain, np.outer(conductance, drain))
    result = model.steady_state(parameters(switch=switch), steps=STEPS)
    assert result.pout_w == pytest.approx(ideal_result.pout_w, rel=1e-6)


def test_sweep_of_ideal_switch_is_square_law_with_flat_phase(ideal):
    supplies = np.array([0.25, 0.5, 1.0])
    reference, rows = model.sweep(ideal, supplies, reference=0.5, steps=256)
    for result, phase in rows:
        assert result.pout_w == pytest.approx(textbook_power(result.vdrain), rel=0.01)
        assert abs(phase) < 0.1


# Each slip must move the answer well outside the tolerance

def test_doubled_capacitance_misses_textbook():
    result = model.steady_state(parameters(charges=linear_charges(c_dd=2 * SHUNT_FACTOR / (OMEGA * R_DRAIN))),
                                steps=STEPS)
    assert power_error(result) > 10 * POWER_TOLERANCE
    assert abs(turn_on(result)[0]) > 100 * TURN_ON_TOLERANCE * VDRAIN


def test_swapped_phase_of_network_misses_textbook():
    network = ideal_network()
    network.s = np.conj(network.s)
    result = model.steady_state(parameters(network=network), steps=STEPS)
    assert power_error(result) > 10 * POWER_TOLERANCE


def test_wrong_harmonic_index_misses_textbook(ideal):
    load = ideal.load()
    shifted = dataclasses.replace(load, admittance_s=np.roll(load.admittance_s, 1),
                                  transfer=np.roll(load.transfer, 1))
    result = model.steady_state(ideal, load=shifted, steps=STEPS)
    assert not power_error(result) < 10 * POWER_TOLERANCE


# Gate and drain together, linear

def harmonic_solution(source, charges, load, k):
    """Gate and drain phasors at k f0 of the linear circuit with the switch open."""
    s = 1j * k * OMEGA
    z = source.impedance_ohm[k - 1]
    c_gg, c_gd, c_dg, c_dd = (table[0, 0] for table in
                              (charges.c_gg, charges.c_gd, charges.c_dg, charges.c_dd))
    _, open_circuit = model.harmonics_of(source.volts, model.HARMONICS)
    matrix = np.array([[1 + z * s * c_gg, z * s * c_gd],
                       [s * c_dg, load.admittance_s[k - 1] + s * (c_dd + load.c_shunt_f)]])
    gate, drain = np.linalg.solve(matrix, [open_circuit[k - 1], 0])
    return gate, drain, s * (c_gg * gate + c_gd * drain)


def test_linear_gate_and_drain_match_their_harmonic_solution():
    # every harmonic has its own source, source impedance and network, and the gate's
    # source is not stiff, so the Miller charge, the push and the mean shift all show
    amplitudes = np.array([0.30, 0.12, 0.08, 0.05, 0.03])
    phases = np.radians([10, 70, -40, 120, -150])
    source = sampled_source(lambda t: 0.6 + sum(
        a * np.cos((k + 1) * OMEGA * t + p) for k, (a, p) in enumerate(zip(amplitudes, phases))))
    source = dataclasses.replace(source, r_high_ohm=5.0, mean_shift_ohm=3.0 - 2.0j,
                                 impedance_ohm=np.array([4 - 6j, 7 + 2j, 3 - 1j, 9 + 5j, 6 - 8j]))
    charges = linear_charges(c_gg=4e-12, c_gd=-1.0e-12, c_dg=-1.2e-12, c_dd=3e-12)
    network = series_network(lambda k: 5.0 + 20j * k)
    p = parameters(switch=open_switch(), charges=charges, source=source, network=network,
                   r_dc_ohm=0.5, vdrain=0.3)
    result = model.steady_state(p, steps=STEPS)

    load = p.load()
    solution = [harmonic_solution(source, charges, load, k) for k in range(1, model.HARMONICS + 1)]
    drain = np.array([d for _, d, _ in solution])
    out = load.transfer * drain
    levels = 20 * np.log10(np.abs(out[1:]) / abs(out[0]))
    assert result.harmonics_dbc == pytest.approx(levels, abs=0.02)
    assert result.pout_w == pytest.approx(abs(out[0]) ** 2 / (2 * model.R_LOAD), rel=2e-3)
    assert result.phase_deg == pytest.approx(np.degrees(np.angle(out[0])), abs=0.1)

    gate_mean, gate = model.harmonics_of(result.gate_v[:-1])
    assert gate == pytest.approx(np.array([g for g, _, _ in solution]), abs=1e-3)
    shift = np.real(source.mean_shift_ohm * solution[0][2])
    assert gate_mean == pytest.approx(0.6 - shift, abs=1e-5)


def test_linear_gate_and_drain_on_a_low_source_impedance():
    # The last stage and Cc as seen from the switch's fingers, 0.4 ohm to 6 ohm, with the
    # gate's charging time far below one step
    source = sampled_source(lambda t: 0.6 + 0.7 * np.cos(OMEGA * t) + 0.1 * np.cos(3 * OMEGA * t))
    source = dataclasses.replace(source, r_high_ohm=0.4, mean_shift_ohm=1.2 - 0.5j,
                                 impedance_ohm=np.array([6 - 1.5j, 2 - 2.7j, 0.7 + 1.9j, 4.7 - 1.3j, 1.2]))
    charges = linear_charges(c_gg=4e-12, c_gd=-1.8e-12, c_dg=-2.1e-12, c_dd=3e-12)
    network = series_network(lambda k: 3.0 + 3j * k)
    p = parameters(switch=open_switch(), charges=charges, source=source, network=network,
                   r_dc_ohm=0.5, vdrain=0.33)
    result = model.steady_state(p, steps=STEPS)

    load = p.load()
    solution = [harmonic_solution(source, charges, load, k) for k in range(1, model.HARMONICS + 1)]
    _, gate = model.harmonics_of(result.gate_v[:-1])
    assert gate == pytest.approx(np.array([g for g, _, _ in solution]), abs=1e-3)
    out = load.transfer[0] * solution[0][1]
    assert result.pout_w == pytest.approx(abs(out) ** 2 / (2 * model.R_LOAD), rel=2e-3)


def test_charges_with_a_growing_mode_are_reported():
    # Constant tables are the slopes of two charges, but these give both nodes a capacitance
    # matrix of negative determinant. On a 0.1 ohm source one mode grows within a few
    # picoseconds, and the period's integration runs off.
    charges = linear_charges(c_gg=1e-12, c_gd=-2e-12, c_dg=-2e-12, c_dd=1e-12)
    assert len(charges.growing()) == 9  # every grid point and cell centre
    assert len(linear_charges(c_gg=4e-12, c_gd=-1.8e-12, c_dg=-2.1e-12, c_dd=3e-12).growing()) == 0

    source = dataclasses.replace(sampled_source(lambda t: 0.6 + 0.5 * np.cos(OMEGA * t)),
                                 r_high_ohm=0.1, impedance_ohm=np.full(model.HARMONICS, 0.1 + 0j))
    p = parameters(switch=open_switch(), charges=charges, source=source,
                   network=series_network(lambda k: 3.0 + 3j * k), r_dc_ohm=0.5, vdrain=0.33)
    with np.errstate(all="ignore"), pytest.raises(model.ModelError, match="diverged"):
        model.steady_state(p, steps=STEPS)


def test_push_is_taken_at_the_drain_voltage():
    # The push is there above 0.5 V of drain only, and the drain rests at 1 V, so the
    # output follows from the network and the node as in the linear solution.
    amplitude, c_push = 0.1, 0.5e-12
    charges = linear_charges(c_dg=lambda v: np.where(v > 0.5, -c_push, 0.0),
                             drain_v=(-1.0, 0.4, 0.6, 5.0))
    source = sampled_source(lambda t: 0.2 + amplitude * np.cos(OMEGA * t))
    p = parameters(switch=open_switch(), charges=charges, source=source)
    result = model.steady_state(p, steps=STEPS)

    load = p.load()
    capacitance = SHUNT_FACTOR / (OMEGA * R_DRAIN)
    expected = load.transfer[0] * 1j * OMEGA * c_push * amplitude / (
        load.admittance_s[0] + 1j * OMEGA * capacitance)
    assert result.drain_v[:-1].mean() == pytest.approx(VDRAIN, abs=1e-6)
    assert result.pout_w == pytest.approx(abs(expected) ** 2 / (2 * model.R_LOAD), rel=1e-3)
    assert result.phase_deg == pytest.approx(np.degrees(np.angle(expected)), abs=0.1)


def test_am_pm_has_the_sign_of_the_phase_change():
    # The gate lifts by 0.3 V in the middle of the off half, below the switch's threshold,
    # and pushes the same charge into the drain at every supply. The circuit is linear in
    # the supply and that charge, so out(V) = V A + B, and at low supply the output turns
    # towards B.
    def gate(t):
        bump = np.clip(np.sin(2 * OMEGA * t - np.pi / 2), 0, None) * (t > PERIOD / 2)
        return (t < PERIOD / 2) + 0.3 * bump

    charges = linear_charges(c_dg=-2e-12)
    p = parameters(charges=charges, source=sampled_source(gate, points=STEPS))
    low, high = (output(model.steady_state(p, v, steps=STEPS)) for v in (0.2, 1.0))
    slope = (high - low) / 0.8
    offset = high - slope

    supplies = np.array([0.3, 0.6])
    reference, rows = model.sweep(p, supplies, reference=1.0, steps=STEPS)
    for (result, phase), vdrain in zip(rows, supplies):
        expected = np.degrees(np.angle((vdrain * slope + offset) / (slope + offset)))
        assert abs(expected) > 1
        assert phase == pytest.approx(expected, abs=0.02)


def test_phase_change_is_wrapped():
    assert model.phase_change(10.0, 3.0) == pytest.approx(7.0)
    assert model.phase_change(-170.0, 170.0) == pytest.approx(20.0)
    assert model.phase_change(170.0, -170.0) == pytest.approx(-20.0)


# Gate source from two runs

def test_source_is_recovered_from_two_runs():
    # A linear gate charge on a known source, the drain held still and then swinging
    points = 256
    time = np.arange(points) * PERIOD / points
    charges = linear_charges(c_gg=3.5e-12, c_gd=-1.2e-12)
    impedance = np.array([20 - 15j, 12 - 16j, 4 - 5j, 10 - 6j, 8 - 10j])
    open_circuit = np.array([0.8 - 0.3j, 0.1 + 0.2j, -0.05j, 0.02, 0.01 - 0.01j])
    open_mean, shift = 0.7, -4 - 6j
    orders = np.arange(1, model.HARMONICS + 1)
    phasors = np.exp(1j * OMEGA * np.outer(orders, time))

    gates, drains, currents = [], [], []
    for drain in (np.zeros(model.HARMONICS), np.array([0.4 - 0.2j, 0.1j, 0.05, 0.02, -0.01j])):
        s = 1j * orders * OMEGA
        gate = (open_circuit - impedance * s * -1.2e-12 * drain) / (1 + impedance * s * 3.5e-12)
        current = s * (3.5e-12 * gate - 1.2e-12 * drain)
        mean = open_mean - np.real(shift * current[0])
        currents.append(current[0])
        gates.append(mean + np.real(gate @ phasors))
        drains.append(0.3 + np.real(drain @ phasors))

    source = model.source_from_runs(F0, time, gates, drains, charges)
    assert source.impedance_ohm == pytest.approx(impedance, rel=1e-6)
    ripple = np.real(open_circuit @ phasors)
    assert source.volts - source.volts.mean() == pytest.approx(ripple, abs=1e-9)

    # only the shift along the change in current between the runs is known, and it must
    # give back both runs' means
    for gate, current in zip(gates, currents):
        mean = source.volts.mean() - np.real(source.mean_shift_ohm * current)
        assert mean == pytest.approx(gate.mean(), abs=1e-9)


def test_runs_with_the_same_gate_current_are_refused():
    time = np.arange(64) * PERIOD / 64
    gate = 0.5 + 0.3 * np.cos(OMEGA * time)
    with pytest.raises(model.ModelError, match="same gate current"):
        model.source_from_runs(F0, time, [gate, gate], [0 * time, 0 * time], linear_charges())


def test_ideal_class_e_drain_of_the_bench():
    drain, gate = class_e_drain()
    assert drain.mean() == pytest.approx(1.0)
    assert drain.max() == pytest.approx(PEAK_FACTOR, rel=1e-3)
    assert drain[-1] == 0 and drain[len(drain) // 2 - 1] == pytest.approx(0, abs=1e-5)
    assert np.degrees(np.angle(gate)) == pytest.approx(90, abs=0.1)


def test_held_drain_follows_its_phasors_from_the_window_start():
    start, _ = window()
    time = start + np.arange(64) * PERIOD / 64
    phasors = np.array([0.4 - 0.3j, 0.1j, -0.05])
    expression = held(0.33, phasors)
    expected = 0.33 + np.real(phasors @ np.exp(1j * OMEGA * np.outer([1, 2, 3], time - start)))
    assert eval(expression, {"cos": np.cos, "time": time}) == pytest.approx(expected, abs=1e-7)

    # with the ideal gate itself the drain is zero over the second half, where the gate is on
    drain = eval(held_class_e(0.33, class_e_drain()[1]), {"cos": np.cos, "time": time})
    assert drain.mean() == pytest.approx(0.33, rel=1e-3)
    assert np.abs(drain[34:62]).max() < 0.02


# Bench figures

def result_at(phase_deg, h2_dbc, pout_w=1e-2):
    return model.Result(0.3, pout_w, 40.0, phase_deg, np.array([h2_dbc, -40, -50, -60]), 0.05,
                        np.zeros(2), np.zeros(2), np.zeros(2), np.zeros(2))


def test_agreement_compares_phase_changes_and_second_harmonics():
    figures = agreement(result_at(50.0, -30.0), result_at(46.0, -29.0),
                        {"pout_dbm": 10.5, "drain_eff_pct": 45.0, "phase_deg": 52.0, "h_dbc": [-31, -40]},
                        {"pout_dbm": 6.0, "phase_deg": 48.5, "h_dbc": [-29.5, -40]})
    assert figures["ampm_model_deg"] == pytest.approx(-4.0)
    assert figures["ampm_transistor_deg"] == pytest.approx(-3.5)
    assert figures["ampm_error_deg"] == pytest.approx(0.5)
    assert figures["h2_error_db"] == pytest.approx(0.5)
    assert figures["pout_error_db"] == pytest.approx(0.5)


# Top level as the bench reads it

class Netlists:
    def __init__(self, folder):
        self.root = folder
        self.netlist = CASES / "model" / "cells.spice"


def top_level(tmp_path, text):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "silepa.spice").write_text(text)
    return TopLevel(Netlists(tmp_path))


def test_top_level_nets_and_held_drain(tmp_path):
    top = top_level(tmp_path, (CASES / "model" / "silepa.spice").read_text())
    assert top.probe("gate") == "v(xdut.sw_gate)"
    assert top.probe("drain") == "v(xdut.sw_drain)"
    assert not top.fingers and top.switch_gate == "v(xdut.sw_gate)"
    assert top.load_ports == ["drain", "rf_out", "vdrain", "vss"]
    held = top.held(tmp_path).read_text()
    assert "Xload drain rf_out VDRAIN VSS drain_hold" in held
    assert "pa_load" not in held


@pytest.mark.parametrize("old, new, message", [
    ("sw_drain drv_out VDDG core_vss pa_core", "sw_drain drv_out VDDG core_vss pa_other", "0 instances of pa_core"),
    (".ends silepa", "Xload2 d2 o2 VDRAIN VSS pa_load\n.ends silepa", "2 instances of pa_load"),
    ("Xcore drive sw_gate", "Xcore sw_gate", "5 nodes, pa_core 6 ports")])
def test_top_level_that_cannot_be_read_fails(tmp_path, old, new, message):
    text = (CASES / "model" / "silepa.spice").read_text()
    assert old in text
    with pytest.raises(BenchError, match=message):
        top_level(tmp_path, text.replace(old, new))


# Switch's capacitances behind the gate's wiring

# A linear switch (1 S) behind 0.4 ohm of gate wiring, Cc on the port's side
FINGERS_CORE = """* pa_core with a linear switch behind the gate's wiring
.subckt pa_core drive gate drain out VDDG VSS
Gswitch drain VSS gate_fingers VSS 1
Cgate gate_fingers VSS 3p
Cmiller drain gate_fingers 1p
Cdrain drain VSS 2p
Rgate_feed gate gate_fingers 0.4
Ccouple gate out 40p
.ends pa_core

.subckt pa_load drain rf_out VDRAIN VSS
Rfeed VDRAIN drain 1
.ends pa_load
"""


class CoreCorner:
    def __init__(self, folder):
        self.root = self.folder = folder
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(FINGERS_CORE)
        (folder / "spice").mkdir()
        (folder / "spice" / "silepa.spice").write_text((CASES / "model" / "silepa.spice").read_text())

    def includes(self, top=None):
        return f".include {self.netlist}\n.param r_core_drain=0.01 r_core_source=0.01"


def test_capacitances_are_taken_at_the_switch_fingers(tmp_path):
    # Through the wiring alone, the gate's charging current would delay the fingers and the
    # switch would turn that delay into 1 S x 0.4 ohm x 4 pF of apparent push.
    corner = CoreCorner(tmp_path)
    top = TopLevel(corner)
    assert top.fingers and top.switch_gate == "v(xdut.xcore.gate_fingers)"
    switch, charges = core_tables(corner, top)
    assert charges.c_gg == pytest.approx(np.full(charges.c_gg.shape, 4e-12), rel=1e-3)
    assert charges.c_gd == pytest.approx(np.full(charges.c_gd.shape, -1e-12), rel=1e-3)
    assert charges.c_dg == pytest.approx(np.full(charges.c_dg.shape, -1e-12), rel=1e-3)
    assert charges.c_dd == pytest.approx(np.full(charges.c_dd.shape, 3e-12), rel=1e-3)
    assert switch.current_a[-1, -1] == pytest.approx(1.6 / 1.01, rel=1e-4)
    check_charges(charges, 0.0)


def test_capacitances_taken_through_the_gate_wiring_are_refused():
    # The tables as the gate port alone gives them: the push and the drain's capacitance move
    # by g_m R C_gg and g_m R C_gd, with g_m rising from 0 to 2 S over the gate and falling
    # to 0 towards 0 V of drain as in triode.
    gate_v, drain_v = np.linspace(-0.2, 1.6, 19), np.linspace(-0.2, 1.5, 18)
    gate, drain = np.meshgrid(gate_v, drain_v, indexing="ij")
    transconductance = 2 * np.clip(gate - 0.4, 0, 1) * np.clip(drain / 0.3, 0, 1)
    c_gg, c_gd, c_dg, c_dd = 4e-12, -1.5e-12, -2e-12, 3e-12
    resistance = 0.4

    def tables(r):
        return model.Charges(gate_v, drain_v, np.full(gate.shape, c_gg), np.full(gate.shape, c_gd),
                             c_dg - transconductance * r * c_gg, c_dd - transconductance * r * c_gd)

    check_charges(tables(0.0), 1.5e-12)
    with pytest.raises(BenchError, match="growing mode"):
        check_charges(tables(resistance), 1.5e-12)


# Load network

def test_series_resistor_network_seen_from_drain():
    # 10 ohm in series ahead of the 50 ohm port: Y = 1/60 S, v(rf_out)/v(drain) = 50/60
    load = model.load_from_network(series_network(lambda k: 10.0 + 0 * k), 0.5)
    assert np.allclose(load.admittance_s, 1 / 60)
    assert np.allclose(load.transfer, 50 / 60)
    assert load.c_shunt_f == 0


def test_shunt_capacitance_is_fitted_above_the_kept_harmonics():
    frequency = np.arange(1, 11) * F0
    capacitance = 2e-12
    abcd = np.zeros((frequency.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = 2j * np.pi * frequency * capacitance
    load = model.load_from_network(two_port(frequency, abcd), 0.5)
    assert load.c_shunt_f == pytest.approx(capacitance, rel=1e-6)
    assert np.allclose(load.admittance_s, 1 / 50, atol=1e-9)


def test_network_short_of_the_fifth_harmonic_is_refused():
    with pytest.raises(model.ModelError, match="below 5 f0"):
        model.load_from_network(ideal_network()[0:4], 0.5)


# Parameter file

def test_parameter_file_round_trip(tmp_path, ideal):
    result = model.steady_state(ideal, steps=256)
    direct = model.steady_state(parameters(), steps=256)
    assert result.pout_w == pytest.approx(direct.pout_w, rel=1e-12)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not found"):
        model.read_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"f0_hz": 2.44e9, "vdrain_v": ')
    with pytest.raises(model.ModelError, match="not valid JSON"):
        model.read_parameters(path)


@pytest.mark.parametrize("section, key", [
    (None, "vdrain_v"), ("source", "volts"), ("source", "impedance_real_ohm"),
    ("source", "mean_shift_imag_ohm"), ("switch", "current_a"), ("charges", "c_dg_f"),
    ("network", "r_dc_ohm"), (None, "network"), (None, "charges")])
def test_missing_key_fails(tmp_path, section, key):
    data = content()
    del (data if section is None else data[section])[key]
    with pytest.raises(model.ModelError, match=f"missing key '{key}'"):
        model.read_parameters(write(tmp_path, data))


def test_capacitance_table_of_wrong_shape_fails(tmp_path):
    data = content()
    data["charges"]["c_gd_f"] = [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]
    with pytest.raises(model.ModelError, match="c_gd_f must be gate_v by drain_v"):
        model.read_parameters(write(tmp_path, data))


def test_source_with_too_few_harmonics_fails(tmp_path):
    data = content()
    data["source"]["impedance_real_ohm"] = data["source"]["impedance_real_ohm"][:4]
    with pytest.raises(model.ModelError, match="impedance_real_ohm"):
        model.read_parameters(write(tmp_path, data))


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_non_finite_value_fails(tmp_path, value):
    data = content()
    data["source"]["volts"][1] = value
    with pytest.raises(model.ModelError, match="not finite"):
        model.read_parameters(write(tmp_path, data))


def test_non_finite_scalar_fails(tmp_path):
    data = content()
    data["network"]["r_dc_ohm"] = float("nan")
    with pytest.raises(model.ModelError, match="'r_dc_ohm' is not finite"):
        model.read_parameters(write(tmp_path, data))


def test_text_in_place_of_number_fails(tmp_path):
    data = content()
    data["vdrain_v"] = "0.33 V"
    with pytest.raises(model.ModelError, match="'vdrain_v' is not a number"):
        model.read_parameters(write(tmp_path, data))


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
    output = "c 0 -0.2 -7.8e-13 1\nc 0 0 -7.6e-13 2\nc 0.05 -0.2 -7.9e-13 3\nc 0.05 0 -7.7e-13 4\n"
    first, second = echoed_table(output, "c", [0.0, 0.05], [-0.2, 0.0], count=2)
    assert np.allclose(first, [[-7.8e-13, -7.6e-13], [-7.9e-13, -7.7e-13]])
    assert np.allclose(second, [[1, 2], [3, 4]])
    with pytest.raises(BenchError, match="lacks c"):
        echoed_table(output, "c", [0.0, 0.1], [-0.2, 0.0], count=2)
    with pytest.raises(BenchError, match="bad line"):
        echoed_table("c 0 0 nan?\n", "c", [0.0], [0.0])
    with pytest.raises(BenchError, match="bad line"):
        echoed_table(output, "c", [0.0, 0.05], [-0.2, 0.0])


def test_echoed_value_is_read_once():
    assert echoed("Circuit: x\nr_dc_ohm 0.511\n", "r_dc_ohm") == pytest.approx(0.511)
    with pytest.raises(BenchError, match="0 lines"):
        echoed("Circuit: x\n", "r_dc_ohm")
    with pytest.raises(BenchError, match="not finite"):
        echoed("r_dc_ohm inf\n", "r_dc_ohm")
