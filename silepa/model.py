"""Periodic steady state of the Class-E switch and its load network, solved by shooting."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from scipy import linalg, optimize

F0 = 2.44e9
R_LOAD = 50.0
HARMONICS = 5
STEPS = 1024
SWEEP_SUPPLIES = np.round(np.arange(0.05, 0.4001, 0.01), 3)

# The shunt capacitance at the drain port is fitted on the network from this harmonic up.
SHUNT_FIT_FROM = 6

NEWTON_TOLERANCE = 1e-11
STEP_ITERATIONS = 30
STEP_TOLERANCE = 1e-13


class ModelError(ValueError):
    pass


# Parts

def gate_rows(table, table_gate, gate):
    """Rows of a gate-by-drain table at each gate voltage, linear between table rows."""
    position = np.clip(np.interp(gate, table_gate, np.arange(table_gate.size)),
                       0, table_gate.size - 1 - 1e-12)
    index = position.astype(int)
    fraction = (position - index)[:, None]
    return (1 - fraction) * table[index] + fraction * table[index + 1]


def row_value(grid, row, v):
    """Value and slope of one table row at v, linear between points and beyond the ends."""
    index = np.clip(np.searchsorted(grid, v) - 1, 0, grid.size - 2)
    slope = (row[index + 1] - row[index]) / (grid[index + 1] - grid[index])
    return row[index] + slope * (v - grid[index]), slope


@dataclass(frozen=True)
class Switch:
    """Switch current against gate and drain voltage, linear between table points."""

    gate_v: np.ndarray
    conductance_s: np.ndarray
    drain_v: np.ndarray | None = None
    current_a: np.ndarray | None = None

    @property
    def tabulated(self):
        return self.current_a is not None

    def rows(self, gate):
        """Current against drain voltage at each gate voltage, one row per time step."""
        if not self.tabulated:
            return np.interp(gate, self.gate_v, self.conductance_s)
        return gate_rows(self.current_a, self.gate_v, gate)


@dataclass(frozen=True)
class GateCoupling:
    """dQ_drain/dv_gate of the switch against gate and drain voltage, in farads.

    A moving gate pushes (dQ/dv_gate) dv_gate/dt into the drain's terminal, which the
    gate-off drain charge does not hold.
    """

    gate_v: np.ndarray
    drain_v: np.ndarray
    dq_dvg_f: np.ndarray


@dataclass(frozen=True)
class DrainCharge:
    """Charge of the switch's drain against drain voltage, extended by its end slopes."""

    drain_v: np.ndarray
    charge_c: np.ndarray

    def __post_init__(self):
        slopes = np.diff(self.charge_c) / np.diff(self.drain_v)
        object.__setattr__(self, "_slopes", np.concatenate(([slopes[0]], slopes, [slopes[-1]])))

    def charge(self, v):
        """Charge and capacitance at v."""
        index = np.searchsorted(self.drain_v, v)
        anchor = np.clip(index - 1, 0, self.drain_v.size - 1)
        return self.charge_c[anchor] + self._slopes[index] * (v - self.drain_v[anchor]), \
            self._slopes[index]


@dataclass(frozen=True)
class Load:
    """pa_load seen from the drain at DC and harmonics 1 to HARMONICS.

    admittance_s[k - 1] is Y(k f0) with the port's high-frequency shunt capacitance
    c_shunt_f taken out, since that part is kept in the time-domain node equation.
    transfer[k - 1] is v(rf_out) / v(drain) at k f0 with rf_out on 50 ohms.
    """

    admittance_s: np.ndarray
    transfer: np.ndarray
    r_dc_ohm: float
    c_shunt_f: float = 0.0


def load_from_network(network, r_dc_ohm, f0=F0, harmonics=HARMONICS, shunt=True):
    """Harmonic admittance and transfer of a two-port drain to rf_out, rf_out on R_LOAD."""
    frequencies = network.f
    if frequencies[-1] < harmonics * f0 * (1 - 1e-9):
        raise ModelError(f"network stops at {frequencies[-1]:.4g} Hz, below {harmonics} f0")

    # Port 2 terminated in its own reference, so the input reflection is s11.
    z0 = np.real(network.z0[:, 1])
    if not np.allclose(z0, R_LOAD):
        raise ModelError(f"network's port 2 must be referred to {R_LOAD} ohm")
    s11, s21 = network.s[:, 0, 0], network.s[:, 1, 0]
    z_in = np.real(network.z0[:, 0])
    admittance = (1 - s11) / (z_in * (1 + s11))
    transfer = s21 / (1 + s11) * np.sqrt(R_LOAD / z_in)

    def at(values, frequency):
        return np.interp(frequency, frequencies, values.real) + 1j * np.interp(
            frequency, frequencies, values.imag)

    orders = np.arange(1, harmonics + 1)
    y = at(admittance, orders * f0)
    h = at(transfer, orders * f0)

    # Shunt C from Im Y = w C - 1/(w L) above the last harmonic kept
    c_shunt = 0.0
    high = frequencies >= SHUNT_FIT_FROM * f0 * (1 - 1e-9)
    if shunt and np.count_nonzero(high) >= 2:
        omega = 2 * np.pi * frequencies[high]
        basis = np.column_stack((omega, -1 / omega))
        (c_fit, _), *_ = linalg.lstsq(basis, admittance[high].imag)
        c_shunt = max(float(c_fit), 0.0)
    y = y - 1j * orders * 2 * np.pi * f0 * c_shunt
    return Load(y, h, float(r_dc_ohm), c_shunt)


# Parameter file

def _number(data, key, where):
    if key not in data:
        raise ModelError(f"{where}: missing key {key!r}")
    try:
        value = float(data[key])
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {key!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {key!r} is not finite")
    return value


def _array(data, key, where, ndim=1, min_points=2):
    if key not in data:
        raise ModelError(f"{where}: missing key {key!r}")
    try:
        value = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {key!r} is not an array of numbers") from None
    if value.ndim != ndim or value.shape[0] < min_points:
        raise ModelError(f"{where}: {key!r} must be {ndim}-D with at least {min_points} rows")
    if not np.all(np.isfinite(value)):
        raise ModelError(f"{where}: {key!r} holds values that are not finite")
    return value


def _section(data, key, where):
    if key not in data:
        raise ModelError(f"{where}: missing key {key!r}")
    if not isinstance(data[key], dict):
        raise ModelError(f"{where}: {key!r} must be a table")
    return data[key]


def _increasing(values, key, where):
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"{where}: {key!r} must be strictly increasing")


@dataclass(frozen=True)
class Parameters:
    f0: float
    vdrain: float
    gate_time: np.ndarray
    gate_v: np.ndarray
    switch: Switch
    drain_charge: DrainCharge
    network: skrf.Network
    r_dc_ohm: float
    gate_coupling: GateCoupling | None = None
    extra: dict = field(default_factory=dict)

    def load(self, shunt=True):
        return load_from_network(self.network, self.r_dc_ohm, self.f0, shunt=shunt)


def parse_parameters(data, where="parameters"):
    if not isinstance(data, dict):
        raise ModelError(f"{where}: top level must be a table")
    f0 = _number(data, "f0_hz", where)
    vdrain = _number(data, "vdrain_v", where)
    if f0 <= 0 or vdrain <= 0:
        raise ModelError(f"{where}: f0_hz and vdrain_v must be positive")

    gate = _section(data, "gate", where)
    gate_time = _array(gate, "time_s", f"{where}: gate")
    gate_v = _array(gate, "volts", f"{where}: gate")
    _increasing(gate_time, "time_s", f"{where}: gate")
    if gate_time.shape != gate_v.shape:
        raise ModelError(f"{where}: gate time_s and volts differ in length")
    if gate_time[0] < 0 or gate_time[-1] >= 1 / f0:
        raise ModelError(f"{where}: gate time_s must lie in one period [0, 1/f0)")

    section = _section(data, "switch", where)
    switch_gate = _array(section, "gate_v", f"{where}: switch")
    _increasing(switch_gate, "gate_v", f"{where}: switch")
    conductance = _array(section, "conductance_s", f"{where}: switch")
    if conductance.shape != switch_gate.shape or np.any(conductance < 0):
        raise ModelError(f"{where}: switch conductance_s must be one value >= 0 a gate voltage")
    drain_v = current = None
    if "current_a" in section:
        drain_v = _array(section, "drain_v", f"{where}: switch")
        _increasing(drain_v, "drain_v", f"{where}: switch")
        current = _array(section, "current_a", f"{where}: switch", ndim=2)
        if current.shape != (switch_gate.size, drain_v.size):
            raise ModelError(f"{where}: switch current_a must be gate_v by drain_v")
    switch = Switch(switch_gate, conductance, drain_v, current)

    section = _section(data, "drain_charge", where)
    charge_v = _array(section, "drain_v", f"{where}: drain_charge")
    _increasing(charge_v, "drain_v", f"{where}: drain_charge")
    charge = _array(section, "charge_c", f"{where}: drain_charge")
    if charge.shape != charge_v.shape:
        raise ModelError(f"{where}: drain_charge drain_v and charge_c differ in length")
    if np.any(np.diff(charge) <= 0):
        raise ModelError(f"{where}: drain_charge must rise with drain voltage")

    section = _section(data, "network", where)
    frequency = _array(section, "frequency_hz", f"{where}: network")
    _increasing(frequency, "frequency_hz", f"{where}: network")
    s_real = _array(section, "s_real", f"{where}: network", ndim=3)
    s_imag = _array(section, "s_imag", f"{where}: network", ndim=3)
    if s_real.shape != (frequency.size, 2, 2) or s_imag.shape != s_real.shape:
        raise ModelError(f"{where}: network s_real and s_imag must be frequencies by 2 by 2")
    z0 = _number(section, "z0_ohm", f"{where}: network")
    r_dc = _number(section, "r_dc_ohm", f"{where}: network")
    if r_dc <= 0 or z0 <= 0:
        raise ModelError(f"{where}: network r_dc_ohm and z0_ohm must be positive")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=s_real + 1j * s_imag, z0=z0, name="pa_load")

    # gate coupling is optional, and the drain sees no gate edge without it
    coupling = None
    if "gate_coupling" in data:
        section = _section(data, "gate_coupling", where)
        name = f"{where}: gate_coupling"
        coupling_gate = _array(section, "gate_v", name)
        coupling_drain = _array(section, "drain_v", name)
        _increasing(coupling_gate, "gate_v", name)
        _increasing(coupling_drain, "drain_v", name)
        table = _array(section, "dq_dvg_f", name, ndim=2)
        if table.shape != (coupling_gate.size, coupling_drain.size):
            raise ModelError(f"{name}: dq_dvg_f must be gate_v by drain_v")
        coupling = GateCoupling(coupling_gate, coupling_drain, table)

    extra = data.get("extra", {})
    return Parameters(f0, vdrain, gate_time, gate_v, switch, DrainCharge(charge_v, charge),
                      network, r_dc, coupling, extra if isinstance(extra, dict) else {})


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: parameter file not found")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: parameter file is not valid JSON ({error})") from None
    return parse_parameters(data, str(path))


def parameters_to_json(f0, vdrain, gate_time, gate_v, switch, drain_charge, network, r_dc_ohm,
                       gate_coupling=None, extra=None):
    """The parameter file's content, as parse_parameters reads it."""
    section = {"gate_v": list(map(float, switch.gate_v)),
               "conductance_s": list(map(float, switch.conductance_s))}
    if switch.tabulated:
        section["drain_v"] = list(map(float, switch.drain_v))
        section["current_a"] = np.asarray(switch.current_a, dtype=float).tolist()
    content = {
        "f0_hz": float(f0),
        "vdrain_v": float(vdrain),
        "gate": {"time_s": list(map(float, gate_time)), "volts": list(map(float, gate_v))},
        "switch": section,
        "drain_charge": {"drain_v": list(map(float, drain_charge.drain_v)),
                         "charge_c": list(map(float, drain_charge.charge_c))},
        "network": {"frequency_hz": list(map(float, network.f)),
                    "z0_ohm": float(np.real(network.z0[0, 0])),
                    "s_real": network.s.real.tolist(), "s_imag": network.s.imag.tolist(),
                    "r_dc_ohm": float(r_dc_ohm)},
        "extra": extra or {},
    }
    if gate_coupling is not None:
        content["gate_coupling"] = {"gate_v": list(map(float, gate_coupling.gate_v)),
                                    "drain_v": list(map(float, gate_coupling.drain_v)),
                                    "dq_dvg_f": np.asarray(gate_coupling.dq_dvg_f).tolist()}
    return content


# Steady state

@dataclass
class Result:
    vdrain: float
    pout_w: float
    drain_eff_pct: float
    phase_deg: float
    harmonics_dbc: np.ndarray
    i_dc: float
    time: np.ndarray
    drain_v: np.ndarray
    unknowns: np.ndarray

    @property
    def pout_dbm(self):
        return 10 * np.log10(self.pout_w / 1e-3)


class Circuit:
    """The drain node over one period of N steps, for any number of trial unknowns at once."""

    def __init__(self, f0, gate_time, gate_v, switch, drain_charge, load, steps=STEPS,
                 gate_coupling=None):
        self.f0 = f0
        self.period = 1 / f0
        self.steps = steps
        self.h = self.period / steps
        self.time = np.arange(steps + 1) * self.h
        self.switch = switch
        self.drain_charge = drain_charge
        self.load = load
        self.orders = np.arange(1, load.admittance_s.size + 1)

        # gate and switch at every step, the gate read periodically
        wrapped = np.concatenate((gate_time, [gate_time[0] + self.period]))
        values = np.concatenate((gate_v, [gate_v[0]]))
        self.gate = np.interp(self.time % self.period, wrapped, values)
        self.switch_rows = switch.rows(self.gate)

        # current that the gate's slope pushes into the drain, per drain voltage
        self.gate_coupling = gate_coupling
        if gate_coupling is not None:
            before = np.interp((self.time - self.h) % self.period, wrapped, values)
            after = np.interp((self.time + self.h) % self.period, wrapped, values)
            slope = (after - before) / (2 * self.h)
            self.coupling_rows = gate_rows(gate_coupling.dq_dvg_f, gate_coupling.gate_v,
                                           self.gate) * slope[:, None]

        self.phasors = np.exp(1j * np.outer(self.orders, 2 * np.pi * f0 * self.time))

    def switch_current(self, step, v):
        """Current into the switch's drain and its slope against drain voltage at one step."""
        if self.switch.tabulated:
            current, slope = row_value(self.switch.drain_v, self.switch_rows[step], v)
        else:
            g = self.switch_rows[step]
            current, slope = g * v, np.full_like(v, g)
        if self.gate_coupling is not None:
            pushed, change = row_value(self.gate_coupling.drain_v, self.coupling_rows[step], v)
            current, slope = current + pushed, slope + change
        return current, slope

    def charge(self, v):
        q, c = self.drain_charge.charge(v)
        return q + self.load.c_shunt_f * v, c + self.load.c_shunt_f

    def load_current(self, i_dc, i_harmonics):
        """i_load(t) = I0 + Re sum I_k e^(j k w t) on the step grid, one column a trial."""
        return i_dc[None, :] + np.real(self.phasors.T @ i_harmonics)

    def integrate(self, v_start, i_load):
        """BDF2 (backward Euler for the first step) on dq/dt = i_load - i_switch."""
        v = np.empty_like(i_load)
        v[0] = v_start
        q_now, _ = self.charge(v_start)
        q_before = None
        for n in range(1, self.steps + 1):
            if q_before is None:
                history, weight = q_now, 1.0
            else:
                history, weight = (4 * q_now - q_before) / 3, 2 / 3
            guess = v[n - 1].copy()
            for _ in range(STEP_ITERATIONS):
                q, c = self.charge(guess)
                current, slope = self.switch_current(n, guess)
                error = q - history - weight * self.h * (i_load[n] - current)
                change = error / (c + weight * self.h * slope)
                guess -= change
                if np.max(np.abs(change)) < STEP_TOLERANCE:
                    break
            v[n] = guess
            q_before, q_now = q_now, self.charge(guess)[0]
        return v

    def spectrum(self, v):
        """V0 and V_k (peak phasors) of the samples over one period, one column a trial."""
        samples = v[:-1]
        mean = samples.mean(axis=0)
        harmonics = 2 * (np.conj(self.phasors[:, :-1]) @ samples) / self.steps
        return mean, harmonics

    def residuals(self, unknowns, vdrain):
        """Periodicity, the DC equation and the network's equation at each harmonic.

        unknowns: rows v(0), I0 and Re, Im of I_k, one column per trial.
          r0 = v(T) - v(0)                         periodicity of the drain
          r1 = R_dc I0 - (vdrain - V0)             DC path from VDRAIN through the feed
          r_k = (I_k + Y_k V_k) / max |Y_k|        network at k f0, re and im, in volts
        """
        count = self.orders.size
        i_harmonics = unknowns[2::2][:count] + 1j * unknowns[3::2][:count]
        v = self.integrate(unknowns[0], self.load_current(unknowns[1], i_harmonics))
        mean, harmonics = self.spectrum(v)
        network = (i_harmonics + self.load.admittance_s[:, None] * harmonics) * self.scale
        rows = [v[-1] - v[0], self.load.r_dc_ohm * unknowns[1] - (vdrain - mean)]
        for k in range(count):
            rows.extend((network[k].real, network[k].imag))
        return np.array(rows), v

    @property
    def scale(self):
        largest = np.max(np.abs(self.load.admittance_s))
        return 1 / largest if largest > 0 else 1.0


def _jacobian(circuit, x, vdrain):
    """Residuals at x and their finite-difference Jacobian, all trials in one integration."""
    size = x.size
    steps = np.maximum(1e-7 * np.abs(x), 1e-9)
    trials = np.repeat(x[:, None], size + 1, axis=1)
    trials[np.arange(size), np.arange(1, size + 1)] += steps
    values, waveforms = circuit.residuals(trials, vdrain)
    jacobian = (values[:, 1:] - values[:, :1]) / steps[None, :]
    return values[:, 0], jacobian, waveforms[:, 0]


def solve_circuit(circuit, vdrain, guess=None, iterations=40):
    """Newton on the unknowns until the residuals vanish; returns unknowns and drain waveform."""
    count = circuit.orders.size
    if guess is None:
        guess = np.zeros(2 + 2 * count)
        guess[1] = 0.1 * vdrain / max(circuit.load.r_dc_ohm, 1.0)

    def function(x):
        values, jacobian, _ = _jacobian(circuit, x, vdrain)
        return values, jacobian

    solution = optimize.root(function, guess, jac=True, method="hybr",
                             options={"xtol": NEWTON_TOLERANCE, "maxfev": 20 * iterations})
    values, _, waveform = _jacobian(circuit, solution.x, vdrain)
    if not np.all(np.isfinite(values)) or np.max(np.abs(values)) > 1e-9 + 1e-7 * vdrain:
        raise ModelError(f"shooting did not converge at vdrain {vdrain:.4g} V: "
                         f"{solution.message}, largest residual {np.max(np.abs(values)):.3g}")
    return solution.x, waveform


def steady_state(parameters, vdrain=None, load=None, steps=STEPS, guess=None):
    """Output power, drain efficiency, output phase and harmonics at one drain supply."""
    vdrain = parameters.vdrain if vdrain is None else float(vdrain)
    load = parameters.load() if load is None else load
    circuit = Circuit(parameters.f0, parameters.gate_time, parameters.gate_v, parameters.switch,
                      parameters.drain_charge, load, steps, parameters.gate_coupling)
    return _result(circuit, vdrain, *solve_circuit(circuit, vdrain, guess))


def _result(circuit, vdrain, unknowns, waveform):
    load = circuit.load
    _, harmonics = circuit.spectrum(waveform[:, None])
    output = load.transfer * harmonics[:, 0]
    pout = abs(output[0]) ** 2 / (2 * R_LOAD)
    i_dc = unknowns[1]
    p_dc = vdrain * i_dc
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(np.abs(output[1:]) / abs(output[0]))
    return Result(vdrain, pout, 100 * pout / p_dc if p_dc > 0 else float("nan"),
                  float(np.degrees(np.angle(output[0]))), levels, i_dc,
                  circuit.time, waveform, unknowns)


def sweep(parameters, supplies=SWEEP_SUPPLIES, reference=None, steps=STEPS):
    """AM-AM and AM-PM over the drain supply; phase relative to the reference supply's."""
    reference = parameters.vdrain if reference is None else reference
    load = parameters.load()
    circuit = Circuit(parameters.f0, parameters.gate_time, parameters.gate_v, parameters.switch,
                      parameters.drain_charge, load, steps, parameters.gate_coupling)
    start = _result(circuit, reference, *solve_circuit(circuit, reference))
    results = {}
    supplies = np.asarray(supplies, dtype=float)

    # continuation outwards from the reference supply
    for direction in (supplies[supplies >= reference], supplies[supplies < reference][::-1]):
        previous = start
        for vdrain in direction:
            guess = previous.unknowns * (vdrain / previous.vdrain)
            previous = _result(circuit, vdrain, *solve_circuit(circuit, vdrain, guess))
            results[float(vdrain)] = previous

    rows = []
    for vdrain in supplies:
        result = results[float(vdrain)]
        phase = (result.phase_deg - start.phase_deg + 180) % 360 - 180
        rows.append((result, phase))
    return start, rows
